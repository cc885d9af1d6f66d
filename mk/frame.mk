# ------------------------------------------------------------------------------------------
# frame.mk  recorded frame with the transistor-level sequencer
# ------------------------------------------------------------------------------------------

FRAME_CELLS := build/frame_cells

.PHONY: frame-cells

# The transistor-level frame is no bench of the sign-off configuration, so it runs from a
# copy of that configuration with one more bench. Both frames run at tt, about an hour in all.
# A frame that misses a row must still be compared, so signoff's verdict is ignored here and
# the compare fails on any log without its 16 samples.
frame-cells: build
	rm -rf $(FRAME_CELLS)
	@mkdir -p $(FRAME_CELLS)
	@{ cat $(CONFIG); printf '\n[[bench]]\nname = "frame_cells"\ndeck = "benches/frame_cells.sp"\n'; \
	   printf 'post = "python3 scripts/measure.py frame-cells"\nminutes = 120\n'; } \
	    > $(FRAME_CELLS)/kreadcolumn.toml
	-@$(PROGRESS) $(FRAME_CELLS)/cells signoff sim $(FRAME_CELLS)/kreadcolumn.toml frame_cells --corner tt \
	    --out $(FRAME_CELLS)/cells -j 1
	-@$(PROGRESS) $(FRAME_CELLS)/cosim signoff sim $(CONFIG) frame --corner tt --out $(FRAME_CELLS)/cosim -j 1
	$(PYTHON) scripts/measure.py compare $(FRAME_CELLS)/cosim/spec/frame/tt/run.log \
	    $(FRAME_CELLS)/cells/spec/frame_cells/tt/run.log
