# molar-bins build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := bias ota bootstrap_switch readout_mux phase_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xhome

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem, so it gets one of its own
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschemrc
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

clean:
	rm -rf build
