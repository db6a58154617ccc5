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

.PHONY: all cosim sim mc test signoff check-corner clean gds layout logic datasheet flow gatelevel model wire-loads pictures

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
DRAWN := $(sort $(basename $(notdir $(wildcard layout/vesal.tcl layout/vesal_*.tcl))))

gds: $(addprefix gds-,$(DRAWN))

gds-%: layout/%.tcl layout/geometry.tcl
	rm -f build/gds/$*.gds
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/gds/$*.log 2>&1
	test -f build/gds/$*.gds || { tail -20 build/gds/$*.log; exit 1; }
	@tail -1 build/gds/$*.log

gds-vesal_top: gds-vesal_core gds-vesal_bias gds-vesal_phases
gds-vesal: gds-vesal_top | build/flow/sources.sha256

# draw, check DRC, LVS and extraction of each drawn block and of the macro
# with its LEF, and render them
LAYOUT_CONFIGS := vesal_core vesal_bias vesal_phases vesal_macro
checks := drc,lvs,pex
checks_vesal_macro := drc,lvs,pex,lef

layout: gds $(addprefix layout-,$(LAYOUT_CONFIGS))
	$(MAKE) --no-print-directory pictures

layout-%: gds gatelevel
	signoff run signoff/$*.toml --only $(or $(checks_$*),$(checks))

# vesal_top looks the same as the macro, so only the macro is rendered
pictures: $(addprefix picture-,$(filter-out vesal_top,$(DRAWN)))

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
SIGNOFF_CONFIGS := signoff/vesal.toml signoff/vesal_core.toml signoff/vesal_bias.toml signoff/vesal_phases.toml signoff/vesal_crossed.toml signoff/vesal_macro.toml

datasheet:
	python3 scripts/datasheet.py --run "$(RUN)" --out doc/datasheet.md --readme README.md $(SIGNOFF_CONFIGS)

# The sequencer is routed once, here, and the flow bench only reads this run.
FLOW := build/flow
FLOW_RESULTS := $(FLOW)/results/sky130hd/vesal_sequencer/base
FLOW_SOURCES := rtl/vesal_sequencer.sv flow/route.sh flow/pin_metal.py $(wildcard flow/*.mk flow/*.tcl flow/*.sdc flow/*.v)

flow: $(FLOW)/sources.sha256

$(FLOW)/sources.sha256: $(FLOW_SOURCES)
	flow/route.sh $(FLOW) $(FLOW_SOURCES)

# gate-level sequencer for the pd bench and the macro's LVS, from the routed netlist
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
GATELEVEL := build/gatelevel
SEQUENCER_PORTS := clk rst_n pd bias_en run ready

gatelevel: $(GATELEVEL)/vesal_sequencer.spice

sim signoff: gatelevel

$(GATELEVEL)/vesal_sequencer.spice: $(FLOW)/sources.sha256 scripts/gatelevel_spice.py
	rm -rf $(GATELEVEL)
	mkdir -p $(GATELEVEL)
	yosys -q -p "read_verilog -lib $(KIT_HD)/verilog/sky130_fd_sc_hd__blackbox.v; read_verilog $(FLOW_RESULTS)/6_final_cells.v; hierarchy -top vesal_sequencer -purge_lib; write_json $(GATELEVEL)/vesal_sequencer.json"
	python3 scripts/gatelevel_spice.py $(GATELEVEL)/vesal_sequencer.json $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
	  vesal_sequencer $@ --ports "$(SEQUENCER_PORTS)"

# behavioural model, fitted at one corner
model: check-corner gds
	signoff sim $(CONFIG) model --corner $(CORNER_NAME) --samples 0 --out build/model

clean:
	rm -rf build
