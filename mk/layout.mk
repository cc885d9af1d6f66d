# ------------------------------------------------------------------------------------------
# layout.mk  drawn sc_amp, its LVS schematic and picture
# ------------------------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout-build layout-png

layout-build: $(LAYOUT_DIR)/sc_amp.gds build/netlist/sc_amp_lvs.spice

# Magic writes the .mag views of the top cell and its generator cells next to the GDS.
$(LAYOUT_DIR)/sc_amp.gds: layout/sc_amp.tcl
	@mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sc_amp.tcl > $(LAYOUT_DIR)/magic.log 2>&1 \
	    || { cat $(LAYOUT_DIR)/magic.log; exit 1; }
	@test -s $@ && test -s $(LAYOUT_DIR)/sc_amp.mag || { cat $(LAYOUT_DIR)/magic.log; exit 1; }

# ---- schematic for LVS and the models configuration --------------------------------------
# sc_amp with the netlists of its children; their .end lines would stop the reader early
build/netlist/sc_amp_lvs.spice: build/netlist/ota.spice build/netlist/sc_cmfb.spice \
        build/netlist/tgate.spice spice/sc_amp.spice
	sed -e '/^\.end$$/d' $^ > $@

# ---- picture ------------------------------------------------------------------------------
layout-png: $(LAYOUT_DIR)/sc_amp.gds
	@mkdir -p doc/img
	$(PYTHON_EXE) layout/sc_amp_png.py $< doc/img/sc_amp_layout.png
