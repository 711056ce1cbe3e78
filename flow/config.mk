# ------------------------------------------------------------------------------
# config.mk    ORFS design configuration of pll_control
# ------------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(realpath $(FLOW_DESIGN_DIR)/..)
SKY130_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ==============================================================================
# Design
# ==============================================================================

export PLATFORM              = sky130hd
export DESIGN_NAME           = pll_control
export DESIGN_NICKNAME       = pll_control
export SYNTH_HDL_FRONTEND    = slang
export VERILOG_FILES         = $(filter-out %_cosim.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/pll_*.sv)))
export SDC_FILE              = $(FLOW_DESIGN_DIR)/constraint.sdc

# ==============================================================================
# Corners
# ==============================================================================
# Timing is repaired at both corners at once. The hold margin covers the
# difference between the placement's wire estimate and the routed parasitics.

export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES        = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN    = 0.1
export HOLD_SLACK_MARGIN     = 0.1

# ==============================================================================
# Floorplan and placement
# ==============================================================================

export CORE_UTILIZATION      = 40
export PLACE_DENSITY         = 0.60
export CORE_MARGIN           = 2

# ==============================================================================
# Reports
# ==============================================================================
# The final metrics give only the worst slack over both corners, so the final
# report step also writes each corner's own (6_corners.rpt).

export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corners.tcl
