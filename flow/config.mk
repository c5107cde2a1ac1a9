export PLATFORM            = asap7
export DESIGN_NAME         = komring_ctrl
export DESIGN_NICKNAME     = komring_ctrl

export FLOW_DIR           := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES       = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE            = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# LIBRARY CORNERS
# synthesis on the slow library; the flow repairs and reports at both ends
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 20

# FLOORPLAN
export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.60

# per-corner slack of the routed block, after the stock final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corners.tcl
