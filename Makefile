# YAMTAC build: leaf netlists from xschem, controller checks, tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists layout generated test clean function crossings sensitivity pulse-1g pulse-mismatch device-sigma

all: netlists layout generated

netlists: $(NETLISTS)

# ml8 with its cells, as .mag files for signoff (which writes the GDS)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ml8.mag

build/layout/ml8.mag: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ml8.tcl < /dev/null > build/layout/ml8.log 2>&1 || { tail -20 build/layout/ml8.log; exit 1; }
	test -s $@

# xschem comments out the top cell's .subckt line (and its continuation lines) and joins
# a bus port's bits with commas, so both are undone here for the levels that include them.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build/xschem/tmp.$* $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e '/^\.subckt /,/^\*\.[io]/{s/^\*+ /+ /;s/,/ /g}' -e 's/^\*\*\.ends/.ends/' build/xschem/tmp.$*/$*.spice > $@
	rm -rf build/xschem/tmp.$*

# every generated file typed out again under build/generated, for signoff's rebuilt check
GENERATORS := gen_levels gen_search_path gen_benches gen_cal_loads gen_pulse_bench gen_ml_leaves gen_ml_replica \
              gen_pulse_gen gen_wl_driver
generated: netlists
	rm -rf build/generated
	for generator in $(GENERATORS); do OUTPUT_ROOT=build/generated python3 scripts/$$generator.py > /dev/null || exit 1; done

function: netlists layout
	signoff sim signoff/yamtac.toml function --corner tt

# pulse bench with 1 Gohm beside the IREF source instead of the datasheet's 10 Mohm
pulse-1g: netlists layout
	signoff sim signoff/yamtac.toml pulse --corner tt --at riref=1G

test: netlists layout
	python3 -m pip install -q --disable-pip-version-check pytest
	python3 -m pytest -q tests

# The datasheet's plots in doc/, each from the --out folders of the signoff runs given here
# (scripts/plot_datasheet.py names the runs that drew the committed ones).
.PHONY: plots
PLOT_RUNS := PULSE_RUN WRITE_MARGIN_RUN MODEL_RUNS WEAK_CODE_RUN SEARCH_RUN ENERGY_RUN
plots:
	$(foreach name,$(PLOT_RUNS),$(if $($(name)),,$(error plots: give $(name), a signoff run folder)))
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 scripts/plot_datasheet.py pulse $(PULSE_RUN)
	python3 scripts/plot_datasheet.py critical $(WRITE_MARGIN_RUN)
	python3 scripts/plot_datasheet.py failure $(MODEL_RUNS)
	python3 scripts/plot_datasheet.py screen $(PULSE_RUN) $(WEAK_CODE_RUN) $(MODEL_RUNS)
	python3 scripts/plot_datasheet.py search $(SEARCH_RUN)
	python3 scripts/plot_datasheet.py energy $(ENERGY_RUN)

# each block's shortest bench at the crossings of the ranges, outside CI; its tables go into doc/crossings.md
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ff_hot_rc_high,ss_cold_rc_low
CROSSING_BENCHES := pulse powerup search sense_offset weak_code

crossings: netlists layout
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 \
	  --out build/crossings; status=$$?; cat build/crossings/spec/table.md; exit $$status

# Two-sigma threshold shift of each device of a cell half, both writes bisected, at every corner.
# About 2.5 CPU minutes a corner; the figures go to build/sensitivity/CORNER.log.
CORNERS := tt ss_cold ff_hot sf_cold fs_hot
sensitivity: netlists layout
	@mkdir -p build/sensitivity
	for corner in $(CORNERS); do \
	  signoff sim scripts/sweeps.toml sensitivity --corner $$corner -j 1 --out build/sensitivity/$$corner \
	    > build/sensitivity/$$corner.log 2>&1 || exit 1; \
	done
	python3 scripts/sensitivity_table.py build/sensitivity

# code 10's width over 300 mismatch samples at tt (about 13 CPU minutes); doc/pulse_gen.md has the result
pulse-mismatch: netlists layout
	signoff sim scripts/sweeps.toml code10_width --corner tt --samples 300 -j 3 --out build/pulse_mismatch

# threshold sigma of each cell device size, 200 diode-connected devices at tt (doc/cell_sizing.md)
device-sigma:
	python3 scripts/device_sigma.py --count 200

# screen_ctrl through the kit's stock ORFS flow (build/flow), rerun only when the RTL, config or SDC change
.PHONY: flow
flow:
	python3 scripts/controller_flow.py

clean:
	rm -rf build
