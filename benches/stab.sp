* kreadcolumn stab: loop gain of sc_amp in its three feedback states, differential and common mode
* ------------------------------------------------------------------------------------------
* stab.sp  loop gain of the amplifier in every feedback state
* ------------------------------------------------------------------------------------------
* The loops are broken only at the loop-break ports of sc_amp (AOP/AON against OUTP/OUTN,
* CMI against CMC), so the same deck runs on the drawn cell. Inductors of 1 TH hold the DC
* point and are open over the whole sweep.

.include include/ase.spice
.include include/sampler.spice
.include ../spice/pixel_array.spice
.include ../spice/sc_amp.spice

.param big = 1e12

vdda VDDA 0 {vdd}
xbias VDDA 0 VBN VBNC VBP VBPC VBCM VCM VRST VAB bias

* ---- columns ------------------------------------------------------------------------------
* Row 0 is selected and every pixel is held in reset, so each column sits at its reset level
* behind its own follower, sink and line.
vrstb RSTB 0 dc 0
vsel0 SEL0 0 dc {vdd}
vsel  SELX 0 dc 0
xarray E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3
+ COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 RSTB RSTB RSTB RSTB SEL0 SELX SELX SELX
+ VRST VAB VDDA 0 pixel_array
xsink0  COL0  VBN VBNC 0 col_sink
xsink1  COL1  VBN VBNC 0 col_sink
xsink2  COL2  VBN VBNC 0 col_sink
xsink3  COL3  VBN VBNC 0 col_sink
xsinkd0 COLD0 VBN VBNC 0 col_sink
xsinkd1 COLD1 VBN VBNC 0 col_sink
xsinkd2 COLD2 VBN VBNC 0 col_sink
xsinkd3 COLD3 VBN VBNC 0 col_sink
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

* ---- switch lines -------------------------------------------------------------------------
* Static levels, set for each state in the control section.
vcs0  CS0   0 dc 0
vcs1  CS1   0 dc 0
vcs2  CS2   0 dc 0
vcs3  CS3   0 dc 0
vcsb0 CSB0  0 dc 0
vcsb1 CSB1  0 dc 0
vcsb2 CSB2  0 dc 0
vcsb3 CSB3  0 dc 0
vphir PHIR  0 dc 0
vphirb PHIRB 0 dc 0
vphi1 PHI1  0 dc 0
vphi1b PHI1B 0 dc 0
vphi2 PHI2  0 dc 0
vphi2b PHI2B 0 dc 0
vhold HOLD  0 dc 0
vholdb HOLDB 0 dc 0

* ---- amplifier and its loads --------------------------------------------------------------
xamp COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 OUTP OUTN AOP AON CMC CMI CS0 CS1 CS2 CS3
+ CSB0 CSB1 CSB2 CSB3 PHIR PHIRB PHI1 PHI1B PHI2 PHI2B VCM VBP VBPC VBN VBNC VBCM VDDA 0
+ sc_amp
xloadp OUTP 0 sampler
xloadn OUTN 0 sampler

* ---- DC holders on the labelled inner nets ------------------------------------------------
* An open PHIR or CS switch leaves the summing nodes or top plates with no DC path, so the
* reset state's connections are restored through inductors. Where the switch is closed they
* only sit beside it.
lfp xamp.sp OUTN {big}
lfn xamp.sn OUTP {big}
ltp0 xamp.tp0 xamp.sp {big}
ltn0 xamp.tn0 xamp.sn {big}
ltp1 xamp.tp1 xamp.sp {big}
ltn1 xamp.tn1 xamp.sn {big}
ltp2 xamp.tp2 xamp.sp {big}
ltn2 xamp.tn2 xamp.sn {big}
ltp3 xamp.tp3 xamp.sp {big}
ltn3 xamp.tn3 xamp.sn {big}

* ---- DC of CMI in the transfer state ------------------------------------------------------
* CMC has no DC path while PHIR is open. A second sc_cmfb, held in PHIR by HOLD only in that
* state, senses the outputs through inductors and sets CMI as the refresh does, so the output
* common mode sits where the closed loop puts it. A fixed source would leave it to the OTA's
* offset. With PHIR closed the cell's own CMFB holds CMC and HOLD stays low.
xcmfbdc OUTPD OUTND VCM VBCM CMCD HOLD HOLDB 0 VDDA VDDA 0 sc_cmfb
ldcp OUTP OUTPD {big}
ldcn OUTN OUTND {big}
ldcc CMCD CMI {big}

* ---- Tian probes --------------------------------------------------------------------------
* The differential loop is broken at both OTA outputs and driven in antiphase, the
* common-mode loop between CMC and CMI. Each probe takes a voltage run and a current run.
vdm2p probep AOP dc 0
vdm1p probep OUTP dc 0 ac 0
idmp 0 probep dc 0 ac 0
vdm2n proben AON dc 0
vdm1n proben OUTN dc 0 ac 0 180
idmn 0 proben dc 0 ac 0 180
vcm2 probec CMI dc 0
vcm1 probec CMC dc 0 ac 0
icm 0 probec dc 0 ac 0

.csparam high = {vdd}

.control
set num_threads=1
let low = 0
let failed = 0

* ---- states -------------------------------------------------------------------------------
* transfer: PHI2 of column 0, PHIR open and CS0 closed
* sample:   PHI1, PHIR and every CS closed
* reset:    PHIR closed and every CS open, between two transfers
set names = ( transfer sample reset )
set worst_dm = 1000
set worst_cm = 1000
foreach index 1 2 3
  set state = $names[$index]
  let phir = high
  let cs0 = high
  let cs123 = high
  let phi1 = low
  let phi2 = low
  let hold = low
  if $index = 1
    let phir = low
    let cs123 = low
    let phi2 = high
    let hold = high
  end
  if $index = 2
    let phi1 = high
  end
  if $index = 3
    let cs0 = low
    let cs123 = low
  end
  let phirb = high - phir
  let csb0 = high - cs0
  let csb123 = high - cs123
  let phi1b = high - phi1
  let phi2b = high - phi2
  let holdb = high - hold
  alter vphir = $&phir
  alter vphirb = $&phirb
  alter vcs0 = $&cs0
  alter vcsb0 = $&csb0
  alter vcs1 = $&cs123
  alter vcs2 = $&cs123
  alter vcs3 = $&cs123
  alter vcsb1 = $&csb123
  alter vcsb2 = $&csb123
  alter vcsb3 = $&csb123
  alter vphi1 = $&phi1
  alter vphi1b = $&phi1b
  alter vphi2 = $&phi2
  alter vphi2b = $&phi2b
  alter vhold = $&hold
  alter vholdb = $&holdb

  * differential loop, voltage then current injection
  alter @vdm1p[acmag]=1
  alter @vdm1n[acmag]=1
  ac dec 40 1k 10g
  set run1 = $curplot
  alter @vdm1p[acmag]=0
  alter @vdm1n[acmag]=0
  alter @idmp[acmag]=1
  alter @idmn[acmag]=1
  ac dec 40 1k 10g
  set run2 = $curplot
  alter @idmp[acmag]=0
  alter @idmn[acmag]=0

  * common-mode loop
  alter @vcm1[acmag]=1
  ac dec 40 1k 10g
  set run3 = $curplot
  alter @vcm1[acmag]=0
  alter @icm[acmag]=1
  ac dec 40 1k 10g
  alter @icm[acmag]=0

  * Tian: T = 1/(1/(2(i1 v2 - v1 i2) + v1 + i2) - 1)
  let tdm = 1/(1/(2*({$run1}.i(vdm1p)*{$run2}.v(probep)-{$run1}.v(probep)*{$run2}.i(vdm1p))+{$run1}.v(probep)+{$run2}.i(vdm1p))-1)
  let tcm = 1/(1/(2*({$run3}.i(vcm1)*v(probec)-{$run3}.v(probec)*i(vcm1))+{$run3}.v(probec)+i(vcm1))-1)
  let dm_db = db(tdm)
  let cm_db = db(tcm)
  let dm_ph = 180/pi*cph(tdm)
  let cm_ph = 180/pi*cph(tcm)

  * each loop must start as negative feedback and fall through 0 dB
  let ok = 1
  if real(tdm[0]) <= 0 | dm_db[0] <= 0 | dm_db[length(dm_db)-1] >= 0 | abs(dm_ph[0]) > 30
    echo "error: in the $state state the differential loop gain does not fall through 0 dB from a positive DC value"
    let ok = 0
  end
  if real(tcm[0]) <= 0 | cm_db[0] <= 0 | cm_db[length(cm_db)-1] >= 0 | abs(cm_ph[0]) > 30
    echo "error: in the $state state the common-mode loop gain does not fall through 0 dB from a positive DC value"
    let ok = 0
  end
  if ok = 0
    let failed = 1
  else
    meas ac f_dm_$state when dm_db=0 fall=1
    meas ac f_cm_$state when cm_db=0 fall=1
    meas ac ph_dm_$state find dm_ph when dm_db=0 fall=1
    meas ac ph_cm_$state find cm_ph when cm_db=0 fall=1
    let pm_dm = 180 + ph_dm_$state
    let pm_cm = 180 + ph_cm_$state
    let pm_dm_{$state}_deg = pm_dm
    let pm_cm_{$state}_deg = pm_cm
    let ugf_dm_{$state}_mhz = f_dm_$state/1e6
    let ugf_cm_{$state}_mhz = f_cm_$state/1e6
    let a0_dm_{$state}_db = dm_db[0]
    let a0_cm_{$state}_db = cm_db[0]
    print pm_dm_{$state}_deg pm_cm_{$state}_deg ugf_dm_{$state}_mhz ugf_cm_{$state}_mhz
    print a0_dm_{$state}_db a0_cm_{$state}_db
    if pm_dm < $worst_dm
      set worst_dm = "$&pm_dm"
    end
    if pm_cm < $worst_cm
      set worst_cm = "$&pm_cm"
    end
  end
  destroy all
end

if failed = 1
  quit 1
end

* ---- worst state --------------------------------------------------------------------------
let pm_dm_deg = $worst_dm
let pm_cm_deg = $worst_cm
print pm_dm_deg pm_cm_deg
.endc
.end
