# ------------------------------------------------------------------------------------------
# check.mk  kit, tools and Python modules that the targets need
# ------------------------------------------------------------------------------------------

CHECK_TOOLS   := xschem ngspice iverilog vvp yosys magic netgen klayout openroad sta signoff \
                 rsync patch git
CHECK_MODULES := pytest numpy matplotlib tomllib
KIT_PARTS     := libs.tech/ngspice/models libs.tech/magic/ihp-sg13g2.magicrc \
                 libs.ref/sg13g2_stdcell

.PHONY: check

# Every missing item gets one line of its own, and the target fails after the last of them.
check:
	@missing=0; kit="$(PDK_ROOT)/ihp-sg13g2"; \
	if [ ! -d "$$kit" ]; then \
	    echo "check: no IHP SG13G2 kit at $$kit (set PDK_ROOT)"; missing=1; \
	else \
	    for part in $(KIT_PARTS); do \
	        [ -e "$$kit/$$part" ] || { echo "check: the kit at $$kit has no $$part"; missing=1; }; \
	    done; \
	fi; \
	for tool in $(CHECK_TOOLS); do \
	    command -v "$$tool" > /dev/null || { echo "check: $$tool is not on PATH"; missing=1; }; \
	done; \
	flow_home="$${FLOW_HOME:-/opt/orfs/flow}"; \
	[ -f "$$flow_home/Makefile" ] || \
	    { echo "check: no OpenROAD-flow-scripts at $$flow_home (set FLOW_HOME)"; missing=1; }; \
	if ! command -v "$(PYTHON)" > /dev/null; then \
	    echo "check: $(PYTHON) is not on PATH (set PYTHON)"; missing=1; \
	else \
	    for module in $(CHECK_MODULES); do \
	        $(PYTHON) -c "import importlib.util, sys; sys.exit(importlib.util.find_spec('$$module') is None)" \
	            2> /dev/null || { echo "check: $(PYTHON) has no Python module $$module"; missing=1; }; \
	    done; \
	fi; \
	if ! command -v "$(PYTHON_EXE)" > /dev/null; then \
	    echo "check: $(PYTHON_EXE) is not on PATH (set PYTHON_EXE)"; missing=1; \
	else \
	    $(PYTHON_EXE) -c "import importlib.util, sys; sys.exit(importlib.util.find_spec('klayout') is None)" \
	        2> /dev/null || { echo "check: $(PYTHON_EXE) has no Python module klayout (set PYTHON_EXE)"; missing=1; }; \
	fi; \
	exit $$missing
