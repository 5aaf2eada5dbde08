SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
N ?=
SEED ?= 1
JOBS ?= 1
TESTS ?= tests
HOME ?= /tmp

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SYMBOLS := $(wildcard cells/sym/*.sym)
CELL_BENCHES := $(sort $(basename $(notdir $(wildcard benches/cells/[a-z]*.py))))
N_ARG = $(if $(N),--n $(N))
PACKAGES := build/packages.stamp

# benches read the job count from IWADCC_JOBS, handed to each run explicitly so that signoff never sees it
BENCH = IWADCC_JOBS=$(JOBS) $(PYTHON)
unexport IWADCC_JOBS

# a bad corner, N, seed or job count stops make before it builds anything, in a bench's one-line
# form "GOAL failed: REASON", which make prefixes with its file and line
GOAL := $(or $(firstword $(MAKECMDGOALS)),all)
CHOICE_FAULT := $(shell $(PYTHON) -m iwadcc.corners $(GOAL) "$(CORNER)" "$(N)" "$(SEED)" "$(JOBS)" 2>&1)
$(if $(CHOICE_FAULT),$(error $(CHOICE_FAULT)))

.PHONY: all build netlists cosim osdi packages cells loop dco test check
.DELETE_ON_ERROR:

all: build

build: netlists cosim osdi

netlists: $(NETLISTS)

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p $(@D)
	@touch $@

# xschem exits 0 on a bad schematic, so the netlist is checked for its subcircuit
build/netlist/%.spice: cells/%.sch $(SYMBOLS) xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $< > /dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlists failed: xschem wrote no .subckt $* into $@" >&2; rm -f $@; exit 1; }

-include rtl/rtl.mk
-include model/model.mk
-include benches/dcc.mk

# the targets of the included files that run python
fit model model-sweep model-sweep-reset dcc dcc-seeds dcc-extremes dcc-phase dcc-offset logic: $(PACKAGES)

cells: $(PACKAGES) netlists
	@for bench in $(CELL_BENCHES); do echo "== $$bench"; $(BENCH) -m benches.cells.$$bench --corner $(CORNER) || exit 1; done

loop: $(PACKAGES) build
	$(BENCH) -m benches.loop --corner $(CORNER) $(N_ARG)

dco: $(PACKAGES) netlists
	@for vdd in 0.665 0.735; do for temp in -40 125; do \
	  echo "== dco $(CORNER) vdd=$$vdd temp=$$temp"; \
	  $(BENCH) -m benches.dco --corner $(CORNER) --vdd $$vdd --temp $$temp || exit 1; done; done

test: $(PACKAGES) build
	$(PYTHON) -m pytest -q -n $(JOBS) --maxschedchunk 1 $(TESTS)

check: test
	signoff run signoff/iwadcc.toml
