# VESAL build and simulation

CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/vesal.toml
BENCHES := top pd settle ota loop offset ota_offset bias noise phases

corner_tt_27 := tt_27
corner_ss_-40 := ss_m40
corner_ss_105 := ss_105
corner_ff_105 := ff_105
CORNER_NAME := $(corner_$(CORNER)_$(TEMP))

.PHONY: all cosim sim mc test signoff check-corner clean gds layout logic datasheet gatelevel model wire-loads pictures

all: cosim

# Verilator exits 0 through vlnggen even when it fails, so the old library is
# removed first and the new one must exist afterwards.
cosim: build/vesal_cosim.so

build/vesal_cosim.so: rtl/vesal_sequencer.sv rtl/vesal_cosim.v
	rm -f $@
	mkdir -p build
	cd build && ngspice vlnggen ../rtl/vesal_sequencer.sv ../rtl/vesal_cosim.v > vlnggen.log 2>&1
	test -f $@ || { cat build/vlnggen.log; exit 1; }

check-corner:
	@test -n "$(CORNER_NAME)" || { echo "no corner CORNER=$(CORNER) TEMP=$(TEMP); the corners are tt 27, ss -40, ss 105 and ff 105" >&2; exit 2; }

# every bench at one corner, nominal devices, side by side
JOBS ?= $(shell nproc)

sim: check-corner cosim gds
	@$(MAKE) --no-print-directory -j$(JOBS) -O $(addprefix sim-,$(BENCHES))

sim-%:
	signoff sim $(CONFIG) $* --corner $(CORNER_NAME) --samples 0 --out build/sim/$*

# fixed-seed mismatch run of the offset bench
mc: check-corner cosim gds
	signoff sim $(CONFIG) offset --corner $(CORNER_NAME) --samples 30 --out build/mc

test:
	python3 -m pytest -q tests

signoff: cosim gds
	signoff run $(CONFIG)

# Drawn blocks, one Magic script each. gds only draws, so that a planted
# layout fault can rebuild them.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DRAWN := $(sort $(basename $(notdir $(wildcard layout/vesal_*.tcl))))

gds: $(addprefix gds-,$(DRAWN))

gds-%: layout/%.tcl layout/geometry.tcl
	rm -f build/gds/$*.gds
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/gds/$*.log 2>&1
	test -f build/gds/$*.gds || { tail -20 build/gds/$*.log; exit 1; }
	@tail -1 build/gds/$*.log

# draw, check DRC, LVS and extraction of each drawn block, and render it
layout: gds $(addprefix layout-,$(DRAWN))

layout-%: gds-%
	signoff run signoff/$*.toml --only drc,lvs,pex
	$(MAKE) --no-print-directory picture-$*

pictures: $(addprefix picture-,$(DRAWN))

picture-%:
	$(PYTHON_EXE) layout/render.py build/gds/$*.gds doc/$*_layout.png

# benches/wire_loads.spice from the core's extraction
wire-loads: gds-vesal_core
	signoff extract signoff/vesal_core.toml vesal_core --out build/wire_loads/log --to build/wire_loads
	python3 scripts/wire_loads.py build/wire_loads/vesal_core.spice benches/wire_loads.spice

# sequencer's own bench and reset test
logic:
	python3 scripts/logic.py

# datasheet from the last `signoff run` of each configuration
RUN ?= the sign-off run in build/signoff
SIGNOFF_CONFIGS := signoff/vesal.toml signoff/vesal_core.toml signoff/vesal_bias.toml signoff/vesal_phases.toml signoff/vesal_crossed.toml

datasheet:
	python3 scripts/datasheet.py --run "$(RUN)" --out doc/datasheet.md --readme README.md $(SIGNOFF_CONFIGS)

# gate-level sequencer for the pd bench, from the flow's own synthesis step
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
GATELEVEL := build/gatelevel
GATELEVEL_NETLIST := $(GATELEVEL)/synth/results/sky130hd/vesal_sequencer/base/1_2_yosys.v

gatelevel: $(GATELEVEL)/vesal_sequencer.spice

sim signoff: gatelevel

# The flow gets a clean environment, because MAKEFLAGS would hand it our
# command-line variables (CORNER among them).
$(GATELEVEL)/vesal_sequencer.spice: rtl/vesal_sequencer.sv flow/config.mk flow/constraint.sdc flow/clock_gate.tcl flow/clock_gate_map.v scripts/gatelevel_spice.py
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf $(GATELEVEL)
	mkdir -p $(GATELEVEL)/synth
	cd $(GATELEVEL)/synth && env -u MAKEFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  WORK_HOME=$(CURDIR)/$(GATELEVEL)/synth DESIGN_CONFIG=$(CURDIR)/flow/config.mk synth > ../synth.log 2>&1 \
	  || { tail -20 ../synth.log; exit 1; }
	yosys -q -p "read_liberty -lib $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; read_verilog $(GATELEVEL_NETLIST); hierarchy -top vesal_sequencer; write_json $(GATELEVEL)/vesal_sequencer.json"
	python3 scripts/gatelevel_spice.py $(GATELEVEL)/vesal_sequencer.json $(KIT_HD)/spice/sky130_fd_sc_hd.spice vesal_sequencer $@

# behavioural model, fitted at one corner
model: check-corner gds
	signoff sim $(CONFIG) model --corner $(CORNER_NAME) --samples 0 --out build/model

clean:
	rm -rf build
