# brace-rail build and checks
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export TMPDIR ?= /tmp

CELLS := ldo_bias ldo_core ldo_pass ldo_inmux ldo_divider ldo_cout trim_lshift trim_comp level_up
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc --tcl 'set top_is_subckt 1'
COSIM := build/cosim/trim_sar_cosim.so
SPEC ?= build/signoff/brace_rail/spec
RECORDS ?= build/records
PLOT_OPTIONS ?=

.PHONY: all build netlist cosim gds rulecheck layout-image typical sar sar-flow records test unit signoff pending crossings clean

# the whole circuit at the typical corner
all: build typical

build: netlist cosim

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd build/netlist && $(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $(CURDIR)/$< > $*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

cosim: $(COSIM)

DRAWN := ldo_bias ldo_core ldo_pass ldo_inmux ldo_divider ldo_cout trim_lshift trim_comp level_up
GDS := $(DRAWN:%=build/gds/%.gds)

gds: $(GDS)

# IHP's PCells load from the kit's KLayout folder
build/gds/%.gds: layout/%.py layout/kit.py build/netlist/%.spice
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/$*.py \
	  -rd netlist=build/netlist/$*.spice -rd gds=build/gds/$*.tmp.gds
	mv build/gds/$*.tmp.gds $@

rulecheck: $(GDS)
	@for gds in $(GDS); do python3 tools/rulecheck.py $$gds || exit 1; done

layout-image: $(DRAWN:%=doc/img/%_layout.png) doc/img/leaves_layout.png

doc/img/leaves_layout.png: $(GDS) layout/leaves_image.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/leaves_image.py -rd gds="$(GDS)" \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=$@

doc/img/%_layout.png: build/gds/%.gds layout/snapshot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snapshot.py -rd gds=$< \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=$@

# datasheet curves from a finished signoff run and the trim model's records
.PHONY: plots
plots:
	python3 -m pip install --quiet matplotlib
	python3 tools/plots.py --spec $(SPEC) --records $(RECORDS) $(PLOT_OPTIONS)

# vlnggen names the library after the first .v file on its command line
$(COSIM): benches/cosim/trim_sar_cosim.v rtl/trim_sar.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --top-module trim_sar_cosim \
	  $(CURDIR)/benches/cosim/trim_sar_cosim.v $(CURDIR)/rtl/trim_sar.sv > vlnggen.log 2>&1
	@test -s $@ || { tail -n 20 build/cosim/vlnggen.log >&2; exit 1; }

# every bench of the regulator at tt, side by side in one signoff call, with its exit status
BENCHES = $(shell python3 -c 'import tomllib; print(*(b["name"] for b in tomllib.load(open("signoff/brace_rail.toml", "rb"))["bench"]))')

typical: build gds
	signoff sim signoff/brace_rail.toml $(BENCHES) --corner tt

# controller benches in Icarus
sar:
	python3 benches/sar/run.py sar_bench
	python3 benches/sar/run.py sar_reset

# what CI runs
test: build gds unit rulecheck signoff pending

unit:
	python3 -m pytest -q tests

# The regulator's run takes every core in the background, and the drawn blocks' runs go one
# after another beside it on two more, each into its own log, which is printed when its run
# ends. make's job flags are cleared first, because the OpenROAD flow that one bench runs is
# not safe under an inherited -j.
BLOCK_CONFIGS := $(filter-out signoff/brace_rail.toml,$(CONFIGS))
REGULATOR_CORES ?= $(shell nproc)
BLOCK_CORES ?= 2

signoff: build gds
	@mkdir -p build/logs
	@unset MAKEFLAGS MFLAGS MAKELEVEL; status=0; \
	signoff run signoff/brace_rail.toml -j $(REGULATOR_CORES) > build/logs/brace_rail.log 2>&1 & regulator=$$!; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(BLOCK_CORES) > build/logs/$$name.log 2>&1 || status=$$?; \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	done; \
	wait $$regulator || status=$$?; \
	echo "== signoff run signoff/brace_rail.toml"; cat build/logs/brace_rail.log; \
	exit $$status

# trim_sar through the OpenROAD flow, into build/sar_flow
sar-flow:
	python3 flow/sar_flow.py

# trim residual over the span at three corners and the yield over 1000 offsets, on the model
records: build gds
	python3 tools/model_records.py --out build/records

# block benches at the crossings of the ranges, outside CI
crossings: build
	tools/crossings

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
