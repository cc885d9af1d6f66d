* ------------------------------------------------------------------------------------------
* sequencer_cosim.spice  gate-level sequencer in Icarus with kit output buffers
* ------------------------------------------------------------------------------------------
* The synthesised netlist runs in Icarus through d_cosim (build/seq/sequencer_cosim.vvp from
* make seq-netlist, with spice/sequencer_cosim.v around it). Every control goes through a
* kit buffer on VDDD, so the wires and level shifters see transistor edges. VSS must be the
* ground node, because the bridges are referred to it.
* An unknown that reaches ngspice drives its buffer at mid-rail, so it cannot pass for a level.
* An output that is unknown from the start is never sent and holds its reset level, so the
* wrapper's own flag (known) must stay high from the first clock edge after reset.

.subckt sequencer_cosim clk rst_n expose lv_rst0 lv_rst1 lv_rst2 lv_rst3
+ lv_sel0 lv_sel1 lv_sel2 lv_sel3 lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir
+ valid known VDDD VSS

* ---- bridge and netlist models --------------------------------------------------------------
.model input_bridge  adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model output_bridge dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)
.model invert_bridge dac_bridge(out_low={vddd} out_high=0 out_undef={vddd/2} t_rise=100p t_fall=100p)
.model flag_bridge   dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p)
.model sequencer_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer_cosim.vvp"] delay=100p

* ---- gate netlist ------------------------------------------------------------------------
ainputs [clk rst_n expose] [dclk drst_n dexpose] input_bridge
asequencer [dclk drst_n dexpose] [drst0 drst1 drst2 drst3 dsel0 dsel1 dsel2 dsel3
+ dcs0 dcs1 dcs2 dcs3 dphi1 dphi2 dphir dvalid dknown] sequencer_netlist

* ---- bridges -----------------------------------------------------------------------------
* bits that reset high arrive inverted
ahigh [drst0 drst1 drst2 drst3 dsel3 dcs0 dcs1 dcs2 dcs3 dphir]
+ [brst0 brst1 brst2 brst3 bsel3 bcs0 bcs1 bcs2 bcs3 bphir] invert_bridge
alow  [dsel0 dsel1 dsel2 dphi1 dphi2 dvalid] [bsel0 bsel1 bsel2 bphi1 bphi2 bvalid] output_bridge
aknown [dknown] [known] flag_bridge

* ---- output buffers ----------------------------------------------------------------------
xbrst0  lv_rst0 brst0 VDDD VSS sg13g2_buf_1
xbrst1  lv_rst1 brst1 VDDD VSS sg13g2_buf_1
xbrst2  lv_rst2 brst2 VDDD VSS sg13g2_buf_1
xbrst3  lv_rst3 brst3 VDDD VSS sg13g2_buf_1
xbsel0  lv_sel0 bsel0 VDDD VSS sg13g2_buf_1
xbsel1  lv_sel1 bsel1 VDDD VSS sg13g2_buf_1
xbsel2  lv_sel2 bsel2 VDDD VSS sg13g2_buf_1
xbsel3  lv_sel3 bsel3 VDDD VSS sg13g2_buf_1
xbcs0   lv_cs0  bcs0  VDDD VSS sg13g2_buf_1
xbcs1   lv_cs1  bcs1  VDDD VSS sg13g2_buf_1
xbcs2   lv_cs2  bcs2  VDDD VSS sg13g2_buf_1
xbcs3   lv_cs3  bcs3  VDDD VSS sg13g2_buf_1
xbphi1  lv_phi1 bphi1 VDDD VSS sg13g2_buf_1
xbphi2  lv_phi2 bphi2 VDDD VSS sg13g2_buf_1
xbphir  lv_phir bphir VDDD VSS sg13g2_buf_1
xbvalid valid   bvalid VDDD VSS sg13g2_buf_1
.ends sequencer_cosim
