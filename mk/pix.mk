# ------------------------------------------------------------------------------------------
# pix.mk  recorded pixel-side runs
# ------------------------------------------------------------------------------------------

.PHONY: shifter-crossing

# The deck names its own corner libraries, so it runs in plain ngspice from a folder that
# holds the kit's .spiceinit (OSDI models and the model search path).
shifter-crossing: build/netlist/level_shifter.spice
	@mkdir -p build/shifter_crossing
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/shifter_crossing/
	set -o pipefail; cd build/shifter_crossing && \
	    ngspice -b $(CURDIR)/benches/shifter_crossing.sp 2>&1 | tee shifter_crossing.log | \
	    grep -E '^[a-z_]+ = '
