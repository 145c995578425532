# ============================================================================
# config.mk: ORFS design configuration of celer_ctrl on sky130hd
# ============================================================================

FLOW_DIR  := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR  := $(abspath $(FLOW_DIR)/..)
LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = celer_ctrl
export DESIGN_NICKNAME    = celer_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ROOT_DIR)/logic/celer_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook after it
# finds the constraints under this name instead.
export CELER_SDC_FILE     = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The controller runs from vin (1.65 to 1.95 V). Slow is 1.60 V at -40 C,
# the slower end at that supply because of temperature inversion; fast is
# 1.95 V at -40 C. Synthesis keeps the platform's typical library.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5 5 55 55
export PLACE_DENSITY      = 0.55

# ---------------------------------------------------------------------------
# Timing repair
# ---------------------------------------------------------------------------
# Repair after the tree runs in the hook, once the port delays have been
# set again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_slack.tcl
