DROCAL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DROCAL_ROOT := $(abspath $(DROCAL_FLOW)/..)

export DESIGN_NAME = drocal_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DROCAL_ROOT)/rtl/drocal_seq.sv
export SDC_FILE           = $(DROCAL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# Slow and fast bracket the logic supply (1.71 to 1.89 V) and 0 to 70 C.
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# Spread out, so the detailed router needs fewer passes on met1.
export CORE_UTILIZATION = 25
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.40

export NUM_CORES = 2

export POST_FINAL_REPORT_TCL = $(DROCAL_FLOW)/corner_slack.tcl
