# ------------------------------------------------------------------------------------------
# Makefile  kreadcolumn build, benches and sign-off
# ------------------------------------------------------------------------------------------

SHELL       := /bin/bash
export PDK  := ihp-sg13g2
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
PYTHON      ?= python3
# a Python with the klayout module, for the layout pictures
PYTHON_EXE  ?= python3
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG      := signoff/kreadcolumn.toml

CELLS       := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(CELLS:%=build/netlist/%.spice)

.PHONY: all build netlists typical test unit signoff overrange corners layout model datasheet \
        sweep-ripple model-fault clean

all: build

build: check netlists seq-netlist layout-build

# ---- main runs -------------------------------------------------------------------------------
typical: build
	@$(PROGRESS) build/signoff/kreadcolumn signoff sim $(CONFIG) frame --corner tt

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
	@$(PROGRESS) build/signoff/kreadcolumn signoff run $(CONFIG)
	$(MAKE) mismatch crossings overrange-corners

# ---- drawn cells ----------------------------------------------------------------------------
layout: layout-build
	@for cell in sc_amp $(LEAVES); do \
	    $(PROGRESS) build/signoff/$$cell signoff run signoff/$$cell.toml || exit 1; \
	done
	$(MAKE) layout-png

# ---- model, ripple sweep and datasheet ------------------------------------------------------
# make model runs the model bench at every corner. The ripple sweep and the datasheet read the
# recorded results of the last whole sign-off run in runs/results (make results RUN=name).
MODEL_OUT  := build/model
RESULTS    := runs/results
RESULT_RUN  = $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' $(RESULTS)/run.toml)

model: build
	@$(PROGRESS) $(MODEL_OUT) signoff sim -j $(SIGNOFF_JOBS) $(CONFIG) model --out $(MODEL_OUT)

sweep-ripple:
	$(PYTHON) model/sweep_ripple.py --run "$(RESULT_RUN)" --out doc/sweep_ripple.md \
	    --png doc/img/sweep_ripple.png $(foreach corner,tt slow_cold fast_hot,$(RESULTS)/model_$(corner).json)

datasheet: datasheet-build

# The model-moving fault, recorded: the pixel MIM at half its area, in a copy of the tracked files.
FAULT_COPY := build/model_fault
model-fault:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git ls-files -z | rsync -a --from0 --files-from=- . $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -s -p1 < tests/faults/pixel_mim_half.patch && $(MAKE) -s build && \
	    signoff sim -j 2 signoff/kreadcolumn.toml model --corner tt --out build/model

# ---- leaf netlists from xschem --------------------------------------------------------------
# xschem comments out the top cell's .subckt and .ends lines, so restore them for plain ngspice
netlists: check $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(HOME)/.xschem build/netlist/raw
	cd xschem && xschem --rcfile xschemrc -n -s -q -x -o $(CURDIR)/build/netlist/raw \
	    --tcl 'set undo_type memory' $*.sch
	@test -s build/netlist/raw/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' build/netlist/raw/$*.spice > $@

clean:
	rm -rf build

-include mk/*.mk
