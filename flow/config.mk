# vesal_sequencer in OpenROAD-flow-scripts, sky130hd
export DESIGN_NAME = vesal_sequencer
export PLATFORM = sky130hd

VESAL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(VESAL_FLOW)/../rtl/vesal_sequencer.sv
export SDC_FILE = $(VESAL_FLOW)/constraint.sdc
export SYNTH_CANONICALIZE_TCL = $(VESAL_FLOW)/clock_gate.tcl
export POST_FINAL_REPORT_TCL = $(VESAL_FLOW)/corner_slack.tcl

# timing corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.35

export NUM_CORES = 2
