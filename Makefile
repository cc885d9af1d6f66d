# ------------------------------------------------------------------------------------------
# Makefile  kreadcolumn build, benches and sign-off
# ------------------------------------------------------------------------------------------

SHELL       := /bin/bash
export PDK  := ihp-sg13g2
PYTHON      ?= python3
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG      := signoff/kreadcolumn.toml

CELLS       := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(CELLS:%=build/netlist/%.spice)

.PHONY: all build netlists typical test unit signoff overrange corners layout model datasheet \
        sweep-ripple clean

all: build

build: netlists seq-netlist layout-build

# ---- main runs -------------------------------------------------------------------------------
typical: build
	signoff sim $(CONFIG) frame --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration is signed off whole, and any failed one fails the target. At most four
# runs share the machine: on this project's 8-core machine eight parallel decks took nearly
# twice the CPU time of each deck alone (design notes, section 7), and a 2-core machine
# takes two.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	    exit $$status

test: unit signoff

overrange: overrange-corners

# The specification's corners with mismatch, then the recorded runs of mk/runs.mk.
corners: build
	signoff run $(CONFIG)
	$(MAKE) mismatch crossings overrange-corners

# ---- drawn amplifier and later stages ---------------------------------------------------------
layout: layout-build
	signoff run signoff/sc_amp.toml
	$(MAKE) layout-png

model datasheet sweep-ripple:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

# ---- leaf netlists from xschem --------------------------------------------------------------
# xschem comments out the top cell's .subckt and .ends lines, so restore them for plain ngspice
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(HOME)/.xschem build/netlist/raw
	cd xschem && xschem --rcfile xschemrc -n -s -q -x -o $(CURDIR)/build/netlist/raw \
	    --tcl 'set undo_type memory' $*.sch
	@test -s build/netlist/raw/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' build/netlist/raw/$*.spice > $@

clean:
	rm -rf build

-include mk/*.mk
