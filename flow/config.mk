# spin_sequencer on sky130hd, for OpenROAD-flow-scripts (make DESIGN_CONFIG=flow/config.mk)
CORSPIN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CORSPIN_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = spin_sequencer
export PLATFORM = sky130hd

# Yosys's own reader stops at the return in the sequencer's functions, so slang reads it
export VERILOG_FILES = $(abspath $(CORSPIN_FLOW)/../rtl/spin_sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CORSPIN_FLOW)/sequencer.sdc

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# The stock flow repairs the one corner it is given, so it gets both ends of the range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CORSPIN_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CORSPIN_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing is repaired after the tree by post_cts.tcl, once the SDC has been read again
# with propagated clocks. The flow has unset SDC_FILE by then, so it goes by its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CORSPIN_FLOW)/post_cts.tcl
export CORSPIN_SDC = $(SDC_FILE)
