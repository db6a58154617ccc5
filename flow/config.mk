# vesal_sequencer in OpenROAD-flow-scripts, sky130hd
export DESIGN_NAME = vesal_sequencer
export PLATFORM = sky130hd

VESAL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(VESAL_FLOW)/../rtl/vesal_sequencer.sv
export SDC_FILE = $(VESAL_FLOW)/constraint.sdc
export SYNTH_CANONICALIZE_TCL = $(VESAL_FLOW)/clock_gate.tcl
export POST_FINAL_REPORT_TCL = $(VESAL_FLOW)/final.tcl

# timing corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# In the flattened block, Magic's full rules find the input poly contact of
# clkdlybuf4s15 short of licon.8a, twice in every instance, so the flow must
# not pick it as a port or hold buffer.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2

# The kit's ss model of pfet_01v8_hvt at W = 0.42 and L = 0.5 fails ngspice's
# BSIM4 parameter check (negative Dsub and Pclm), and only dlygate4sd3_1 uses
# that size. Run anyway, the macro drew 6.6 uA in power-down at ss_105, so the
# hold repair must take another delay cell.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# floorplan
export DIE_AREA = 0 0 25.3 43.52
export CORE_AREA = 1.38 2.72 23.92 40.8
export PLACE_DENSITY = 0.75
export IO_CONSTRAINTS = $(VESAL_FLOW)/pins.tcl
export PDN_TCL = $(VESAL_FLOW)/pdn.tcl
export PRE_GLOBAL_PLACE_TCL = $(VESAL_FLOW)/place_clock_gate.tcl

# Signals route on met1 to met3 only, so that met4 and met5 stay free over
# the block for the macro's wiring.
export MIN_CLK_ROUTING_LAYER = met2
export MAX_ROUTING_LAYER = met3

export NUM_CORES = 2
