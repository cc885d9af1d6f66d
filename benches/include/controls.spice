* ------------------------------------------------------------------------------------------
* controls.spice  logic-level row read controls for short benches
* ------------------------------------------------------------------------------------------
* One row read takes `period` ticks and repeats: PHI1 with every CS on, the row reset, then
* the transfer (PHI2) of one column, as the sequencer does it. PHI1 and PHI2 last p1 and p2
* ticks (9 and 6 in the product). The first period starts as the sequencer's reset state:
* the row in reset until its reset slot and every CS closed until PHI1 ends, so the operating
* point has a reset pixel and a DC path to every Cs top plate. Row 0 stays selected and rows
* 1 to 3 stay in reset.
* Each control is a PWL source with 100 ps edges driving a kit buffer through 100 ohm.

.subckt logic_drive SOURCE OUT VDDD VSS
rsource SOURCE in 100
xbuffer OUT in VDDD VSS sg13g2_buf_2
.ends logic_drive

.subckt control_drive srst0 srst1 srst2 srst3 ssel0 ssel1 ssel2 ssel3 scs0 scs1 scs2 scs3
+ sphi1 sphi2 sphir lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD VSS
xdrst0 srst0 lv_rst0 VDDD VSS logic_drive
xdrst1 srst1 lv_rst1 VDDD VSS logic_drive
xdrst2 srst2 lv_rst2 VDDD VSS logic_drive
xdrst3 srst3 lv_rst3 VDDD VSS logic_drive
xdsel0 ssel0 lv_sel0 VDDD VSS logic_drive
xdsel1 ssel1 lv_sel1 VDDD VSS logic_drive
xdsel2 ssel2 lv_sel2 VDDD VSS logic_drive
xdsel3 ssel3 lv_sel3 VDDD VSS logic_drive
xdcs0  scs0  lv_cs0  VDDD VSS logic_drive
xdcs1  scs1  lv_cs1  VDDD VSS logic_drive
xdcs2  scs2  lv_cs2  VDDD VSS logic_drive
xdcs3  scs3  lv_cs3  VDDD VSS logic_drive
xdphi1 sphi1 lv_phi1 VDDD VSS logic_drive
xdphi2 sphi2 lv_phi2 VDDD VSS logic_drive
xdphir sphir lv_phir VDDD VSS logic_drive
.ends control_drive

.subckt read_controls lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD VSS
+ tick=15.625n period=32 p1=9 p2=6 column=0
.param tr  = 100p
.param hi  = {vddd}
.param tp  = {period*tick}
.param ton1 = {tick}
.param toff1 = {(1+p1)*tick}
.param trst = {(2+p1)*tick}
.param trsto = {(6+p1)*tick}
.param tb   = {(9+p1)*tick}
.param ton2 = {(10+p1)*tick}
.param toff2 = {(10+p1+p2)*tick}
.param tphir = {(11+p1+p2)*tick}
.param a0 = {column == 0 ? vddd : 0}
.param a1 = {column == 1 ? vddd : 0}
.param a2 = {column == 2 ? vddd : 0}
.param a3 = {column == 3 ? vddd : 0}

* ---- sources ------------------------------------------------------------------------------
vrst0 srst0 VSS pwl(0 {hi} {trsto} {hi} {trsto+tr} 0 {tp} 0 {tp+trst} 0 {tp+trst+tr} {hi}
+ {tp+trsto} {hi} {tp+trsto+tr} 0 {2*tp} 0) r={tp}
vhigh shigh VSS dc {hi}
vphi1 sphi1 VSS pwl(0 0 {ton1} 0 {ton1+tr} {hi} {toff1} {hi} {toff1+tr} 0 {tp} 0) r=0
vphi2 sphi2 VSS pwl(0 0 {ton2} 0 {ton2+tr} {hi} {toff2} {hi} {toff2+tr} 0 {tp} 0) r=0
vphir sphir VSS pwl(0 {hi} {tb} {hi} {tb+tr} 0 {tphir} 0 {tphir+tr} {hi} {tp} {hi}) r=0
vcs0 scs0 VSS pwl(0 {hi} {toff1} {hi} {toff1+tr} 0 {ton2} 0 {ton2+tr} {a0} {toff2} {a0}
+ {toff2+tr} 0 {tp} 0 {tp+ton1} 0 {tp+ton1+tr} {hi} {tp+toff1} {hi} {tp+toff1+tr} 0
+ {tp+ton2} 0 {tp+ton2+tr} {a0} {tp+toff2} {a0} {tp+toff2+tr} 0 {2*tp} 0) r={tp}
vcs1 scs1 VSS pwl(0 {hi} {toff1} {hi} {toff1+tr} 0 {ton2} 0 {ton2+tr} {a1} {toff2} {a1}
+ {toff2+tr} 0 {tp} 0 {tp+ton1} 0 {tp+ton1+tr} {hi} {tp+toff1} {hi} {tp+toff1+tr} 0
+ {tp+ton2} 0 {tp+ton2+tr} {a1} {tp+toff2} {a1} {tp+toff2+tr} 0 {2*tp} 0) r={tp}
vcs2 scs2 VSS pwl(0 {hi} {toff1} {hi} {toff1+tr} 0 {ton2} 0 {ton2+tr} {a2} {toff2} {a2}
+ {toff2+tr} 0 {tp} 0 {tp+ton1} 0 {tp+ton1+tr} {hi} {tp+toff1} {hi} {tp+toff1+tr} 0
+ {tp+ton2} 0 {tp+ton2+tr} {a2} {tp+toff2} {a2} {tp+toff2+tr} 0 {2*tp} 0) r={tp}
vcs3 scs3 VSS pwl(0 {hi} {toff1} {hi} {toff1+tr} 0 {ton2} 0 {ton2+tr} {a3} {toff2} {a3}
+ {toff2+tr} 0 {tp} 0 {tp+ton1} 0 {tp+ton1+tr} {hi} {tp+toff1} {hi} {tp+toff1+tr} 0
+ {tp+ton2} 0 {tp+ton2+tr} {a3} {tp+toff2} {a3} {tp+toff2+tr} 0 {2*tp} 0) r={tp}

* ---- buffers ------------------------------------------------------------------------------
xdrive srst0 shigh shigh shigh shigh VSS VSS VSS scs0 scs1 scs2 scs3 sphi1 sphi2 sphir
+ lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD VSS control_drive
.ends read_controls

* ---- reads of columns 0 and 3 -------------------------------------------------------------
* Each read transfers column 0 and then column 3 in the sequencer's first two column slots
* (b = 18 and 29), so column 3's top plates float through column 0's whole transfer. The run
* opens with a lead-in of `lead` ticks in the reset state, long enough for the supplies to
* rise from zero and the bias to start; the row's reset ends 14 ticks before read 0, so that
* a charge can reach the pixel before read 0 samples it. Read 0 keeps every CS closed from
* the operating point until its PHI1 ends.
.subckt pair_read_controls lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD VSS
+ tick=15.625n period=62 lead=144
.param tr  = 100p
.param hi  = {vddd}
.param tp  = {period*tick}
.param t0  = {lead*tick}
.param t1  = {t0 + tp}
.param ton1  = {1*tick}
.param toff1 = {10*tick}
.param trst  = {11*tick}
.param trsto = {15*tick}
.param b0 = {18*tick}
.param b3 = {29*tick}

* ---- sources ------------------------------------------------------------------------------
vrst0 srst0 VSS pwl(0 {hi} {t0-14*tick} {hi} {t0-14*tick+tr} 0 {t0} 0 {t0+trst} 0
+ {t0+trst+tr} {hi} {t0+trsto} {hi} {t0+trsto+tr} 0 {t1} 0) r={t0}
vhigh shigh VSS dc {hi}
vphi1 sphi1 VSS pwl(0 0 {t0} 0 {t0+ton1} 0 {t0+ton1+tr} {hi} {t0+toff1} {hi} {t0+toff1+tr} 0
+ {t1} 0) r={t0}
vphi2 sphi2 VSS pwl(0 0 {t0} 0
+ {t0+b0+tick} 0 {t0+b0+tick+tr} {hi} {t0+b0+7*tick} {hi} {t0+b0+7*tick+tr} 0
+ {t0+b3+tick} 0 {t0+b3+tick+tr} {hi} {t0+b3+7*tick} {hi} {t0+b3+7*tick+tr} 0 {t1} 0) r={t0}
vphir sphir VSS pwl(0 {hi} {t0} {hi}
+ {t0+b0} {hi} {t0+b0+tr} 0 {t0+b0+8*tick} 0 {t0+b0+8*tick+tr} {hi}
+ {t0+b3} {hi} {t0+b3+tr} 0 {t0+b3+8*tick} 0 {t0+b3+8*tick+tr} {hi} {t1} {hi}) r={t0}
vcs0 scs0 VSS pwl(0 {hi} {t0+toff1} {hi} {t0+toff1+tr} 0
+ {t0+b0+tick} 0 {t0+b0+tick+tr} {hi} {t0+b0+7*tick} {hi} {t0+b0+7*tick+tr} 0
+ {t1} 0 {t1+ton1} 0 {t1+ton1+tr} {hi} {t1+toff1} {hi} {t1+toff1+tr} 0
+ {t1+b0+tick} 0 {t1+b0+tick+tr} {hi} {t1+b0+7*tick} {hi} {t1+b0+7*tick+tr} 0 {t1+tp} 0)
+ r={t1}
* columns 1 and 2 sample in PHI1 and are not transferred, so one source serves both
vcs12 scs12 VSS pwl(0 {hi} {t0+toff1} {hi} {t0+toff1+tr} 0
+ {t1} 0 {t1+ton1} 0 {t1+ton1+tr} {hi} {t1+toff1} {hi} {t1+toff1+tr} 0 {t1+tp} 0) r={t1}
vcs3 scs3 VSS pwl(0 {hi} {t0+toff1} {hi} {t0+toff1+tr} 0
+ {t0+b3+tick} 0 {t0+b3+tick+tr} {hi} {t0+b3+7*tick} {hi} {t0+b3+7*tick+tr} 0
+ {t1} 0 {t1+ton1} 0 {t1+ton1+tr} {hi} {t1+toff1} {hi} {t1+toff1+tr} 0
+ {t1+b3+tick} 0 {t1+b3+tick+tr} {hi} {t1+b3+7*tick} {hi} {t1+b3+7*tick+tr} 0 {t1+tp} 0)
+ r={t1}

* ---- buffers ------------------------------------------------------------------------------
xdrive srst0 shigh shigh shigh shigh VSS VSS VSS scs0 scs12 scs12 scs3 sphi1 sphi2 sphir
+ lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD VSS control_drive
.ends pair_read_controls
