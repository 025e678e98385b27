# wispram build, benches and sign-off

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/wispram.toml
BENCH ?= checkerboard
CORNER ?= typ
OUT ?= build/sim/$(BENCH)-$(CORNER)

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist array cosim cosim-check layout layout-png schematic-png flow flow-ffstore ffstore model-table datasheet-plots results-tables budget-table sim timing reduced-check crossings wiring-spread test signoff clean

all: netlist array layout cosim

netlist: $(NETLISTS)

# xschem comments out the top .subckt line; it is put back so that plain ngspice reads the file too
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

array: netlist
	$(PYTHON) spice/array.py --check
	$(PYTHON) benches/retention_ic.py --check

# the Verilator library of the self-test for d_cosim; vlnggen only takes .v names
cosim: build/cosim/march_cosim.so

build/cosim/march_cosim.so: rtl/march.sv rtl/march_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/march.sv build/cosim/march.sv
	cp rtl/march_cosim.sv build/cosim/march_cosim.v
	cd build/cosim && ngspice vlnggen march_cosim.v march.sv
	test -f $@

cosim-check: cosim
	iverilog -g2012 -o build/cosim/standin benches/cosim_standin.v
	cd build/cosim && ngspice -b ../../benches/cosim_check.sp > cosim_check.log 2>&1 || { tail -20 cosim_check.log; exit 1; }
	@grep -i "error\|pass\|fail" build/cosim/cosim_check.log | tail -3

# the drawn cells into build/layout: each script in layout/ but the rules that they all source
# The bank places the other drawn cells, so it runs last.
LAYOUT_SCRIPTS := $(filter-out layout/rules.tcl layout/bank.tcl,$(wildcard layout/*.tcl)) layout/bank.tcl
layout:
	@mkdir -p build/layout
	for script in $(LAYOUT_SCRIPTS); do \
	    PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $$script || exit 1; \
	done

# doc/layout.png, a generated picture of the drawn core, committed beside its script
layout-png: layout
	klayout -zz -r doc/layout_png.py

# doc/bitcell.png, doc/senseamp.png and doc/dff.png, generated from the schematics and committed
schematic-png:
	$(PYTHON) doc/schematic_png.py --rcfile $(XSCHEMRC) bitcell senseamp dff

# the self-test controller through the kit's OpenROAD flow at slow and fast, into build/flow
flow:
	flow/run.sh march

# the flip-flop store that the macro replaces, through the same flow
flow-ffstore:
	flow/run.sh ffstore

# the flip-flop store through the flow, then its standby at fast and energy at typical on the kit's cells, outside CI
ffstore:
	flow/run.sh ffstore
	$(PYTHON) benches/ffstore.py build/flow/ffstore/results/ihp-sg13g2/ffstore/base/6_final.v --out build/ffstore/sim

# the timed model's parameters at each corner, from a recorded sign-off run (RUN, LABEL names it)
RUN ?= build/signoff/wispram
model-table:
	$(PYTHON) rtl/model_corners.py $(RUN) "$(LABEL)" > rtl/wispram_model_corners.svh.tmp
	mv rtl/wispram_model_corners.svh.tmp rtl/wispram_model_corners.svh

# the datasheet's curves from a recorded sign-off run (RUN, LABEL names it)
datasheet-plots:
	$(PYTHON) doc/datasheet_plots.py $(RUN) "$(LABEL)"

# the results tables of README.md and doc/datasheet.md from the same run and the drawn core's (CORE)
CORE ?= build/signoff/core
results-tables:
	$(PYTHON) doc/results_tables.py $(RUN) $(CORE) "$(LABEL)"

# the README's simulation budget from the same run and the log that .ci/run printed (CI_LOG)
budget-table:
	$(PYTHON) doc/budget_table.py $(RUN) $(CORE) $(CI_LOG) README.md "$(LABEL)"

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(OUT) -j 1

# ten cycles of the whole array at typical, timed (the simulation budget's base figure)
timing: all
	signoff sim benches/timing.toml whole10 --corner typ --out build/timing -j 1

# the checkerboard on the whole extracted array at typical, to set beside the reduced array's, outside CI
reduced-check: all
	signoff sim benches/timing.toml checkerboard_whole checkerboard --corner typ --out build/reduced-check -j 2

# each block's shortest bench at the corner crossings, outside CI
crossings:
	signoff sim benches/crossings.toml write_margin sense_trip vref_settle codes retention --corner ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs -j 2 --out build/crossings

# the codes bench at slow and fast with the extracted wiring at the kit's wcs and bcs factors, outside CI
wiring-spread: all
	$(PYTHON) benches/wiring_spread.py --out build/wiring-spread

test: all cosim-check
	$(PYTHON) -m unittest discover -s tests -t . -q

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
