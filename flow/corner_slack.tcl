# ============================================================================
# corner_slack.tcl: worst setup and hold slack of each corner
# ============================================================================

# Recovery and removal of the asynchronous clears count with setup and hold.
set sta_recovery_removal_checks_enabled 1

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  puts $report [format "%-6s setup %.4f" $corner $setup]
  puts $report [format "%-6s hold  %.4f" $corner $hold]
}
close $report
