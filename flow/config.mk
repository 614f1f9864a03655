# ==============================================================================
# config.mk   Stock OpenROAD flow settings for minocta_ctrl
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = minocta_ctrl
export DESIGN_NICKNAME    = minocta_ctrl
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Synthesis maps at the slow corner, and every repair step sees both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# Repair after the tree runs in post_cts.tcl, once the port budgets follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export MINOCTA_SDC            = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
