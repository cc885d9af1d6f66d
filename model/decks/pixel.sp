* kreadcolumn model block run: pixel node capacitance and follower gain
* ------------------------------------------------------------------------------------------
* pixel.sp  pixel node capacitance and follower gain with its sink
* ------------------------------------------------------------------------------------------
* Row 0 stays selected, as it is at both samples of a read, so the follower's gate
* capacitance is bootstrapped as it is then. Pixel 0,0 is reset and released, and
* 10,000 e- arrive once the node and its column have settled. The node falls by Q/C_pix
* and the column by A_sf times that.

.include ../../spice/pixel_array.spice
.include ../../spice/row_driver.spice
.include ../../benches/include/ase.spice
.include ../../benches/include/controls.spice

.param tick     = 15.625n
.param tr       = 100p
.param hi       = {vddd}
.param trelease = {8*tick}
.param tbefore  = {40*tick}
.param tinject  = {42*tick}
.param tafter   = {72*tick}
.param charge   = 10000

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
xbias VDDA 0 VBN VBNC VBP VBPC VBCM VCM VRST VAB bias

* ---- row controls -------------------------------------------------------------------------
vrst0 srst0 0 pwl(0 {hi} {trelease} {hi} {trelease+tr} 0)
vhigh shigh 0 dc {hi}
vlow  slow  0 dc 0
xdrst0 srst0 lv_rst0 VDDD 0 logic_drive
xdrst1 shigh lv_rst1 VDDD 0 logic_drive
xdrst2 shigh lv_rst2 VDDD 0 logic_drive
xdrst3 shigh lv_rst3 VDDD 0 logic_drive
xdsel0 shigh lv_sel0 VDDD 0 logic_drive
xdsel1 slow  lv_sel1 VDDD 0 logic_drive
xdsel2 slow  lv_sel2 VDDD 0 logic_drive
xdsel3 slow  lv_sel3 VDDD 0 logic_drive
xrow lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ RSTB0 RSTB1 RSTB2 RSTB3 SEL0 SEL1 SEL2 SEL3 VDDD VDDA 0 row_driver

* ---- pixels, sensors and sinks ------------------------------------------------------------
xarray E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3
+ COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 RSTB0 RSTB1 RSTB2 RSTB3 SEL0 SEL1 SEL2 SEL3 VRST VAB VDDA 0
+ pixel_array
xase0  E0  0 ase
xase1  E1  0 ase
xase2  E2  0 ase
xase3  E3  0 ase
xase4  E4  0 ase
xase5  E5  0 ase
xase6  E6  0 ase
xase7  E7  0 ase
xase8  E8  0 ase
xase9  E9  0 ase
xase10 E10 0 ase
xase11 E11 0 ase
xase12 E12 0 ase
xase13 E13 0 ase
xase14 E14 0 ase
xase15 E15 0 ase
xdark0 ED0 0 ase units=4
xdark1 ED1 0 ase units=4
xdark2 ED2 0 ase units=4
xdark3 ED3 0 ase units=4
xsink0 COL0 VBN VBNC 0 col_sink
xsink1 COL1 VBN VBNC 0 col_sink
xsink2 COL2 VBN VBNC 0 col_sink
xsink3 COL3 VBN VBNC 0 col_sink
xsinkd0 COLD0 VBN VBNC 0 col_sink
xsinkd1 COLD1 VBN VBNC 0 col_sink
xsinkd2 COLD2 VBN VBNC 0 col_sink
xsinkd3 COLD3 VBN VBNC 0 col_sink
xcharge E0 0 ase_pulse electrons={charge} ton={tinject} tw=60n

.csparam tstop={tafter} tbefore={tbefore} tafter={tafter} electrons={charge}

.control
set num_threads=1
save v(e0) v(col0)
tran 0.5n $&tstop
meas tran node_before find v(e0) at=$&tbefore
meas tran node_after find v(e0) at=$&tafter
meas tran column_before find v(col0) at=$&tbefore
meas tran column_after find v(col0) at=$&tafter
let node_step = node_before - node_after
let c_pix_ff = electrons*1.602177e-19/node_step*1e15
let a_sf = (column_before - column_after)/node_step
print c_pix_ff
print a_sf
.endc
.end
