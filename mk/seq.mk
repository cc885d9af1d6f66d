# ------------------------------------------------------------------------------------------
# seq.mk  sequencer testbench, synthesis and kit-cell netlist
# ------------------------------------------------------------------------------------------

PYTHON        ?= python3
SEQ_BUILD     := build/seq
SEQ_RTL       := rtl/sequencer.sv
SEQ_BENCH     := tb/seq/sequencer_model.sv tb/seq/sequencer_tb.sv
STDCELL       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
STDCELL_VLOG  := $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v
COSIM_TOP     := spice/sequencer_cosim.v

.PHONY: seq-bench seq-netlist seq-cosim seq-unit

# ---- logic testbench ----------------------------------------------------------------------
# Only the three figures reach stdout. A bench that stops early prints fewer and fails.
seq-bench: $(SEQ_BUILD)/sequencer_tb.vvp
	@cd $(SEQ_BUILD) && vvp -n sequencer_tb.vvp > bench.log
	@grep -E '^(failures|cycles_checked|unknowns) = [0-9]+$$' $(SEQ_BUILD)/bench.log \
	    > $(SEQ_BUILD)/bench.figures || true
	@test $$(wc -l < $(SEQ_BUILD)/bench.figures) -eq 3 || { cat $(SEQ_BUILD)/bench.log; exit 1; }
	@cat $(SEQ_BUILD)/bench.figures

$(SEQ_BUILD)/sequencer_tb.vvp: $(SEQ_RTL) $(SEQ_BENCH)
	@mkdir -p $(SEQ_BUILD)
	@iverilog -g2012 -s sequencer_tb -o $@ $^

# ---- synthesis and SPICE netlist ----------------------------------------------------------
seq-netlist: $(SEQ_BUILD)/sequencer.spice $(SEQ_BUILD)/sequencer_cosim.vvp

$(SEQ_BUILD)/sequencer.v: $(SEQ_RTL) scripts/seq_synth.tcl scripts/sg13g2_set_dff_map.v
	@mkdir -p $(SEQ_BUILD)
	LIBERTY=$(STDCELL_LIB) RTL=$(SEQ_RTL) NETLIST=$@ TMPDIR=/tmp \
	    yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/seq_synth.tcl
	@grep -E 'cells$$' $(SEQ_BUILD)/sequencer.stat

$(SEQ_BUILD)/sequencer.spice: $(SEQ_BUILD)/sequencer.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< --cells $(STDCELL_SPICE) --liberty $(STDCELL_LIB) -o $@

# ---- gate netlist for d_cosim -------------------------------------------------------------
# Without a timescale ahead of the netlist Icarus runs it in 1 s units, and its outputs never
# change within a run of microseconds. The kit's models print 'sorry: ifnone with an
# edge-sensitive path' for every flop, which is harmless and filtered out.
seq-cosim: $(SEQ_BUILD)/sequencer_cosim.vvp

$(SEQ_BUILD)/timescale.v:
	@mkdir -p $(SEQ_BUILD)
	@printf '`timescale 1ns/1ps\n' > $@

$(SEQ_BUILD)/sequencer_cosim.vvp: $(SEQ_BUILD)/timescale.v $(COSIM_TOP) $(SEQ_BUILD)/sequencer.v
	set -o pipefail; iverilog -g2012 -DFUNCTIONAL -s sequencer_cosim -o $@ $^ $(STDCELL_VLOG) 2>&1 | \
	    { grep -v 'sorry: ifnone with an edge-sensitive path' || true; }

# ---- converter tests ----------------------------------------------------------------------
seq-unit:
	$(PYTHON) -m pytest -q tests/test_verilog_to_spice.py
