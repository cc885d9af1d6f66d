# ------------------------------------------------------------------------------------------
# help.mk  targets, their inputs and typical times
# ------------------------------------------------------------------------------------------

.PHONY: help

# The same table stands in section 3 of the README. Times are wall times on the 8-core
# machine of the design notes, with at most four decks at once.
help:
	@printf '%-24s %-58s %-40s %s\n' \
	    Target Run Inputs "Typical time" \
	    "make check" "kit, tools and Python modules, one line for each missing" "PDK_ROOT, PATH, PYTHON, PYTHON_EXE, FLOW_HOME" "1 s" \
	    "make build" "check, netlists, synthesis and the drawn cells" "xschem/, rtl/, layout/" "1 min" \
	    "make typical" "build, then the frame bench at tt" "benches/frame.sp, spice/" "6 min" \
	    "make unit" "unit tests" "tests/" "10 s" \
	    "make test" "unit tests, then signoff run on every configuration" "signoff/*.toml, benches/" "70 min (130 on 2 cores)" \
	    "make corners" "signoff run of the channel, then the three below" "signoff/kreadcolumn.toml, runs/" "75 min" \
	    "make mismatch" "gain bench, 30 mismatch samples at tt" "runs/mismatch.toml" "11 min" \
	    "make crossings" "gain, settle, stab, startup and supply at nine crossings" "runs/recorded.toml" "15 min" \
	    "make overrange" "over-range read at the three corners" "runs/recorded.toml" "4 min" \
	    "make layout" "each drawn cell signed off alone, and its picture" "layout/, signoff/CELL.toml" "10 min" \
	    "make pixel-tile" "kit DRC deck on nine drawn pixels abutted at their pitch" "layout/pixel.tcl" "20 s" \
	    "make frame-cells" "frame with the transistor-level sequencer, against co-simulation" "benches/frame_cells.sp, benches/frame.sp" "60 min" \
	    "make shifter-crossing" "level shifter at VDDD 1.08 V, VDDA 3.6 V, sf, 0 C" "benches/shifter_crossing.sp" "1 min" \
	    "make seq-bench" "sequencer bench in Icarus" "rtl/sequencer.sv, tb/seq/" "2 s" \
	    "make flow-bench" "sequencer through the stock OpenROAD flow, slack, violations" "flow/, rtl/sequencer.sv, FLOW_HOME" "1.5 min" \
	    "make model" "model bench at every corner" "model/, benches/noise.sp, gain.sp, supply.sp" "5 min" \
	    "make model-fault" "model bench at tt with the pixel MIM at half its area" "tests/faults/pixel_mim_half.patch" "3 min" \
	    "make sweep-ripple" "model under VDDA ripple, 1 kHz to 10 MHz, doc/sweep_ripple.md" "runs/results/model_*.json" "4 s" \
	    "make results RUN=name" "copies a whole sign-off run's figures into runs/results" "build/signoff, build/runs" "1 s" \
	    "make datasheet" "doc/datasheet.md and its plots" "runs/results, build/layout (reruns amp)" "1 min" \
	    "make help" "this table" "" ""
