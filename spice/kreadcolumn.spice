* ------------------------------------------------------------------------------------------
* kreadcolumn.spice  top level of the readout channel
* ------------------------------------------------------------------------------------------
* The sequencer netlist is made from rtl/sequencer.sv at build time (make seq-netlist).

.include channel.spice
.include ../build/seq/sequencer.spice

* Control wires run about 300 um from the logic to the drivers.
.subckt control_wires lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VSS
xwire0  lv_rst0 VSS cparasitic c=60f
xwire1  lv_rst1 VSS cparasitic c=60f
xwire2  lv_rst2 VSS cparasitic c=60f
xwire3  lv_rst3 VSS cparasitic c=60f
xwire4  lv_sel0 VSS cparasitic c=60f
xwire5  lv_sel1 VSS cparasitic c=60f
xwire6  lv_sel2 VSS cparasitic c=60f
xwire7  lv_sel3 VSS cparasitic c=60f
xwire8  lv_cs0  VSS cparasitic c=60f
xwire9  lv_cs1  VSS cparasitic c=60f
xwire10 lv_cs2  VSS cparasitic c=60f
xwire11 lv_cs3  VSS cparasitic c=60f
xwire12 lv_phi1 VSS cparasitic c=60f
xwire13 lv_phi2 VSS cparasitic c=60f
xwire14 lv_phir VSS cparasitic c=60f
.ends control_wires

.subckt kreadcolumn E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3
+ OUTP OUTN clk rst_n expose valid pix0 pix1 pix2 pix3 exp frame VDDA VDDD VSS

xseq clk rst_n expose lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir valid pix0 pix1 pix2 pix3 exp frame
+ VDDD VSS sequencer

xwires lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VSS control_wires

xchannel E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3
+ OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD VSS channel
.ends kreadcolumn
