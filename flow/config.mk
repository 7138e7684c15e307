export PLATFORM    = asap7
export DESIGN_NAME = ptap_ctrl

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# SOURCES
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ptap_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/ptap_ctrl.sdc

# CORNERS
# Synthesis maps to the slow library. The later steps time and repair both library corners,
# where the platform alone would take one.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# REPAIR, IN PS
export HOLD_SLACK_MARGIN = 20

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
