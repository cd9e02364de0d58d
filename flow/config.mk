# ----------------------------------------------------------------------------
# config.mk : ORFS design configuration of chivra_duty
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# design
# ----------------------------------------------------------------------------
export DESIGN_NAME   = chivra_duty
export PLATFORM      = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/chivra_duty.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# The controller is synthesised for the 50 MHz clock of constraint.sdc, so that
# its least lead, 383.35 ns, comes to 20 cycles (run.sh checks the two agree).
export VERILOG_TOP_PARAMS = CLK_PERIOD_PS 20000

# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# conb_1 beside some cells breaks npc.2 in the GDS, so it is padded before
# every legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# ----------------------------------------------------------------------------
# timing repair
# ----------------------------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100
