# YAMTAC build: leaf netlists from xschem, controller checks, tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists test clean function pulse-1g

all: netlists

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line (and its continuation lines) and joins
# a bus port's bits with commas, so both are undone here for the levels that include them.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build/xschem/tmp.$* $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e '/^\.subckt /,/^\*\.[io]/{s/^\*+ /+ /;s/,/ /g}' -e 's/^\*\*\.ends/.ends/' build/xschem/tmp.$*/$*.spice > $@
	rm -rf build/xschem/tmp.$*

function: netlists
	signoff sim signoff/yamtac.toml function --corner tt

# pulse bench with 1 Gohm beside the IREF source instead of the datasheet's 10 Mohm
pulse-1g: netlists
	signoff sim signoff/yamtac.toml pulse --corner tt --at riref=1G

test: netlists
	python3 -m pip install -q --disable-pip-version-check pytest numpy
	python3 -m pytest -q tests

clean:
	rm -rf build
