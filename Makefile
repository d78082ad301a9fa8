# brace-rail build
SHELL := /bin/bash
CELLS := ldo_bias ldo_core ldo_pass ldo_inmux ldo_divider ldo_cout trim_lshift trim_comp level_up
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc --tcl 'set top_is_subckt 1'

.PHONY: netlist
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd build/netlist && $(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $(CURDIR)/$<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }
