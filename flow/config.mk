# ------------------------------------------------------------------
# config.mk: ORFS settings of the sequencer on sky130hd
# ------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The stock flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
# Padding keeps room for pin access between the dense mux cells. With none,
# the detailed router began from 977 violations at 35 % utilisation and
# still had 528 after three iterations of about three minutes each.
export CORE_UTILIZATION                   = 25
export PLACE_DENSITY                      = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 4
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Final report
export PRE_FINAL_REPORT_TCL  = $(FLOW_DIR)/rename.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
