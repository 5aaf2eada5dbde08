SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
N ?=
HOME ?= /tmp

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SYMBOLS := $(wildcard cells/sym/*.sym)

.PHONY: all netlists test
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on a bad schematic, so the netlist is checked for its subcircuit
build/netlist/%.spice: cells/%.sch $(SYMBOLS) xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $< > /dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests
