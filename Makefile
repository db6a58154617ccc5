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

.PHONY: all cosim sim mc test signoff check-corner clean gds layout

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

# vesal_core layout: draw only, so that a planted layout fault can rebuild it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

gds:
	rm -f build/gds/vesal_core.gds
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vesal_core.tcl < /dev/null > build/gds/vesal_core.log 2>&1
	test -f build/gds/vesal_core.gds || { tail -20 build/gds/vesal_core.log; exit 1; }
	@tail -1 build/gds/vesal_core.log

# draw, check DRC, LVS and extraction, and render the picture
layout: gds
	signoff run signoff/vesal_core.toml --only drc,lvs,pex
	$(PYTHON_EXE) layout/render.py build/gds/vesal_core.gds doc/vesal_core_layout.png

clean:
	rm -rf build
