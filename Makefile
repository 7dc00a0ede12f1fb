# ROWAN-RAIL build: schematics to netlists, calibration logic to a d_cosim library

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := rr_bias rr_core rr_replica rr_buffer rr_pass rr_divider rr_softstart
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.DELETE_ON_ERROR:
.PHONY: all netlists cosim layout layout_plot function test crossings clean

all: netlists cosim layout

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line and its continuations, so they are restored for standalone decks.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set undo_type memory' $<
	sed -i -e '/^\*\*\.subckt /,/^[^*]/ s/^\*+/+/' -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# CALIBRATION LOGIC
COSIM_RTL := rtl/rr_cal.sv rtl/rr_cal_cosim.sv

cosim: build/cosim/rr_cal_cosim.so

# vlnggen takes the library name from a .v argument and ignores .sv, so the wrapper goes in as a .v copy.
# It also exits 0 when Verilator fails, so the library is checked by name.
build/cosim/rr_cal_cosim.so: $(COSIM_RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp rtl/rr_cal_cosim.sv build/cosim/rr_cal_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module rr_cal_cosim rr_cal_cosim.v ../../rtl/rr_cal.sv </dev/null
	test -f $@

# CORE LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/rr_core.gds

# Magic carries on after an error in its script, so the GDS is removed first and must exist at the end.
build/layout/rr_core.gds: layout/rr_core.tcl build/xschem/rr_core.spice
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rr_core.tcl </dev/null >build/layout/magic.log 2>&1
	@test -f $@ || { tail -n 20 build/layout/magic.log; exit 1; }
	@tail -n 1 build/layout/magic.log

layout_plot: doc/rr_core_layout.png

doc/rr_core_layout.png: build/layout/rr_core.gds layout/plot_layout.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/plot_layout.py $< $@

# MAIN JOB AND TESTS
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

FUNCTION_RUN := build/signoff/rowan_rail.sim.function/spec/function/tt

# Python packages for the plot script
build/pydeps.stamp: requirements.txt
	@mkdir -p build
	python3 -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	touch $@

function: all build/pydeps.stamp
	signoff sim signoff/rowan_rail.toml function --corner tt
	python3 tb/plot_function.py $(FUNCTION_RUN)/function_wave.txt doc/function_tt.png

test: all
	python3 -m unittest discover -s tests
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j 8 || status=1; \
	done; exit $$status

# SWEEPS OUTSIDE CI
# The crossings of the corners run outside CI, and doc/crossings.md keeps their result.
crossings: all
	python3 tb/crossings.py 4

clean:
	rm -rf build
