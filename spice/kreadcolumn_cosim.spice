* ------------------------------------------------------------------------------------------
* kreadcolumn_cosim.spice  top level with the co-simulated sequencer
* ------------------------------------------------------------------------------------------
* The transistor-level top (kreadcolumn) is kept for the power bench and frame-cells.

.include kreadcolumn.spice
.include sequencer_cosim.spice

.subckt kreadcolumn_cosim E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15
+ ED0 ED1 ED2 ED3 OUTP OUTN clk rst_n expose valid known VDDA VDDD VSS

xseq clk rst_n expose lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir valid known VDDD VSS sequencer_cosim

xwires lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VSS control_wires

xchannel E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3
+ OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD VSS channel
.ends kreadcolumn_cosim
