# ROWAN-RAIL build: schematics to netlists, calibration logic to a d_cosim library

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := rr_bias rr_core rr_buffer rr_pass rr_divider rr_softstart
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim clean

all: netlists cosim

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line, so it is restored for standalone decks.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set undo_type memory' $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# CALIBRATION LOGIC
cosim:

clean:
	rm -rf build
