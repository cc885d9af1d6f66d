* ------------------------------------------------------------------------------------------
* channel.spice  readout channel below the sequencer
* ------------------------------------------------------------------------------------------
* Logic-level controls carry the prefix lv_ because SPICE node names ignore case, so cs0 and
* CS0 would be one node.

.include pixel_array.spice
.include row_driver.spice
.include clk_driver.spice
.include sc_amp.spice

.subckt channel E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3
+ OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD VSS

* ---- pixels and column sinks --------------------------------------------------------------
xarray E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3
+ COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 RSTB0 RSTB1 RSTB2 RSTB3 SEL0 SEL1 SEL2 SEL3 VRST VAB VDDA VSS
+ pixel_array
xsink0 COL0 VBN VBNC VSS col_sink
xsink1 COL1 VBN VBNC VSS col_sink
xsink2 COL2 VBN VBNC VSS col_sink
xsink3 COL3 VBN VBNC VSS col_sink
xsinkd0 COLD0 VBN VBNC VSS col_sink
xsinkd1 COLD1 VBN VBNC VSS col_sink
xsinkd2 COLD2 VBN VBNC VSS col_sink
xsinkd3 COLD3 VBN VBNC VSS col_sink

* ---- bias and references ------------------------------------------------------------------
xbias VDDA VSS VBN VBNC VBP VBPC VBCM VCM VRST VAB bias

* ---- drivers ------------------------------------------------------------------------------
xrow lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ RSTB0 RSTB1 RSTB2 RSTB3 SEL0 SEL1 SEL2 SEL3 VDDD VDDA VSS row_driver
xclk lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 PHI1 PHI1B PHI2 PHI2B PHIR PHIRB VDDD VDDA VSS clk_driver

* ---- amplifier ----------------------------------------------------------------------------
* loop-break ports joined here
xamp COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 OUTP OUTN OUTP OUTN CMC CMC CS0 CS1 CS2 CS3
+ CSB0 CSB1 CSB2 CSB3 PHIR PHIRB PHI1 PHI1B PHI2 PHI2B VCM VBP VBPC VBN VBNC VBCM VDDA VSS
+ sc_amp
.ends channel
