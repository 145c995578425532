# ============================================================================
# constraint.sdc: celer_ctrl clock, ports and derates
# ============================================================================

current_design celer_ctrl

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
# 10 MHz, ten times the nominal 1 MHz of the always-on clock
set period    100.0
set io_share  0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ---------------------------------------------------------------------------
# Drive, load and derate
# ---------------------------------------------------------------------------
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs
set_max_transition 1.5 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Port budgets
# ---------------------------------------------------------------------------
# Counted from the registers' mean clock arrival once the tree is built, as
# the sign-off timing does. en, vref_ok and rst_n reach asynchronous clears
# and keep the same budget, so recovery and removal are timed on them.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside [expr {$period * $io_share}] $inputs
set_output_delay {*}$outside [expr {$period * $io_share}] $outputs
