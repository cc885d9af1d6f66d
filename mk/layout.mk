# ------------------------------------------------------------------------------------------
# layout.mk  drawn cells, LVS schematics and pictures
# ------------------------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout-build layout-png

LEAVES     := pixel col_sink bias level_shifter

layout-build: $(LAYOUT_DIR)/sc_amp.gds build/netlist/sc_amp_lvs.spice $(LEAVES:%=$(LAYOUT_DIR)/%.gds)

# Magic writes the .mag views of the top cell and its generator cells next to the GDS.
$(LAYOUT_DIR)/sc_amp.gds: layout/sc_amp.tcl layout/draw.tcl
	@mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sc_amp.tcl > $(LAYOUT_DIR)/magic.log 2>&1 \
	    || { cat $(LAYOUT_DIR)/magic.log; exit 1; }
	@test -s $@ && test -s $(LAYOUT_DIR)/sc_amp.mag || { cat $(LAYOUT_DIR)/magic.log; exit 1; }

# ---- drawn leaves ------------------------------------------------------------------------
# Each leaf's script works in its own folder, so that the generator cells of two scripts
# never share a .mag file.
define draw_leaf
	@mkdir -p $(LAYOUT_DIR)/$*
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > $(LAYOUT_DIR)/$*.log 2>&1 \
	    || { cat $(LAYOUT_DIR)/$*.log; exit 1; }
	@test -s $@ && test -s $(LAYOUT_DIR)/$*/$*.mag || { cat $(LAYOUT_DIR)/$*.log; exit 1; }
endef

DRAWN      := $(filter-out bias,$(LEAVES))
$(DRAWN:%=$(LAYOUT_DIR)/%.gds): $(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl
	$(draw_leaf)

# Magic writes the bias ladder's rppd units without EXTBlock, so KLayout adds it to the GDS.
$(LAYOUT_DIR)/bias.gds: $(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl layout/bias_gds.py
	$(draw_leaf)
	$(PYTHON_EXE) layout/bias_gds.py $@

# ---- schematic for LVS and the models configuration --------------------------------------
# sc_amp with the netlists of its children; their .end lines would stop the reader early
build/netlist/sc_amp_lvs.spice: build/netlist/ota.spice build/netlist/sc_cmfb.spice \
        build/netlist/tgate.spice spice/sc_amp.spice
	sed -e '/^\.end$$/d' $^ > $@

# ---- picture ------------------------------------------------------------------------------
layout-png: $(LAYOUT_DIR)/sc_amp.gds $(LEAVES:%=$(LAYOUT_DIR)/%.gds)
	@mkdir -p doc/img
	$(PYTHON_EXE) layout/sc_amp_png.py $< doc/img/sc_amp_layout.png
	@for cell in $(LEAVES); do \
	    $(PYTHON_EXE) layout/leaf_png.py $(LAYOUT_DIR)/$$cell.gds doc/img/$${cell}_layout.png || exit 1; \
	done

# ---- pixel tiling ----------------------------------------------------------------------------
# signoff checks the pixel alone; this runs the kit's DRC deck on nine copies abutted at the
# pitch of layout/pixel.tcl, and fails unless the deck reports that it found nothing.
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
.PHONY: pixel-tile
pixel-tile: $(LAYOUT_DIR)/pixel.gds
	@rm -rf $(LAYOUT_DIR)/pixel_tile && mkdir -p $(LAYOUT_DIR)/pixel_tile
	$(PYTHON_EXE) layout/pixel_tile.py $< layout/pixel.tcl $(LAYOUT_DIR)/pixel_tile/tile.gds
	$(PYTHON_EXE) $(KIT_DRC) --path=$(LAYOUT_DIR)/pixel_tile/tile.gds --topcell=pixel_tile \
	    --run_dir=$(LAYOUT_DIR)/pixel_tile/drc --no_density --mp=1 > $(LAYOUT_DIR)/pixel_tile/drc.log 2>&1 || true
	@grep -q "DRC Check Passed" $(LAYOUT_DIR)/pixel_tile/drc.log \
	    && echo "pixel-tile: 3 x 3 pixels at the drawn pitch, no DRC violation" \
	    || { grep -i "error" $(LAYOUT_DIR)/pixel_tile/drc.log | grep -v " 0 error" | head -20; \
	         echo "pixel-tile: the tiled pixel fails DRC or the deck did not finish"; exit 1; }
