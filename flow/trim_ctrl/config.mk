# ----------------------------------------------------------------------------
# config.mk   Stock OpenROAD flow settings for trim_ctrl
# ----------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/../..)
CORNER_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = trim_ctrl
export PLATFORM      = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/constraint.sdc

# The flow reads the SDC period as picoseconds for ABC, and this SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The flow unsets SDC_FILE before clock tree synthesis, so the post-CTS
# hook finds the constraints under a name of its own.
export TRIM_SDC_FILE := $(FLOW_DESIGN_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.50

# ----------------------------------------------------------------------------
# Timing corners and repair
# ----------------------------------------------------------------------------

# Temperature inversion makes -40 C the slow end at 1.60 V. On the routed
# block ss_n40C_1v60 leaves 0.42 ns less setup slack than ss_100C_1v60, and
# ff_n40C_1v95 leaves 14 ps less hold slack than ff_100C_1v95.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl
