* kreadcolumn stab: loop gain of sc_amp in the transfer phase, differential and common mode
* ------------------------------------------------------------------------------------------
* stab.sp  loop gain of the amplifier in the transfer phase
* ------------------------------------------------------------------------------------------
* The loops are broken only at the loop-break ports of sc_amp (AOP/AON against OUTP/OUTN,
* CMI against CMC), so the same deck runs on the drawn cell. Inductors of 1 TH hold the DC
* point and are open over the whole sweep.

.include include/sampler.spice
.include ../spice/sc_amp.spice

.param vcol = 1.0
.param big  = 1e12

vdda VDDA 0 {vdd}
xbias VDDA 0 VBN VBNC VBP VBPC VBCM VCM VRST VAB bias

* ---- columns, 2 kohm source ---------------------------------------------------------------
vcol colsrc 0 {vcol}
rcol0 colsrc COL0 2k
rcol1 colsrc COL1 2k
rcol2 colsrc COL2 2k
rcol3 colsrc COL3 2k
rcold0 colsrc COLD0 2k
rcold1 colsrc COLD1 2k
rcold2 colsrc COLD2 2k
rcold3 colsrc COLD3 2k

* ---- switch levels in PHI2 of column 0 ----------------------------------------------------
vhigh ON 0 {vdd}
vlow OFF 0 0

* ---- amplifier and its loads --------------------------------------------------------------
xamp COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 OUTP OUTN AOP AON CMC CMI
+ ON OFF OFF OFF OFF ON ON ON
+ OFF ON OFF ON ON OFF VCM VBP VBPC VBN VBNC VBCM VDDA 0 sc_amp
xloadp OUTP 0 sampler
xloadn OUTN 0 sampler

* ---- DC holders on the labelled inner nets ------------------------------------------------
* With PHIR and three CS switches open, the summing nodes and three top-plate pairs have no
* DC path, so the PHIR state's connections are restored through inductors.
lfp xamp.sp OUTN {big}
lfn xamp.sn OUTP {big}
ltp1 xamp.tp1 xamp.sp {big}
ltn1 xamp.tn1 xamp.sn {big}
ltp2 xamp.tp2 xamp.sp {big}
ltn2 xamp.tn2 xamp.sn {big}
ltp3 xamp.tp3 xamp.sp {big}
ltn3 xamp.tn3 xamp.sn {big}

* ---- DC of CMI ---------------------------------------------------------------------------
* CMC has no DC path in PHI2. A second sc_cmfb held in PHIR senses the outputs through
* inductors and sets CMI, as the refresh does, so the output common mode sits where the
* closed loop puts it at every corner. A fixed source would leave it to the OTA's offset.
xcmfbdc OUTPD OUTND VCM VBCM CMCD ON OFF OFF ON VDDA 0 sc_cmfb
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

.control
set num_threads=1

* differential loop, voltage then current injection
alter @vdm1p[acmag]=1
alter @vdm1n[acmag]=1
ac dec 40 1k 10g
alter @vdm1p[acmag]=0
alter @vdm1n[acmag]=0
alter @idmp[acmag]=1
alter @idmn[acmag]=1
ac dec 40 1k 10g
alter @idmp[acmag]=0
alter @idmn[acmag]=0

* common-mode loop
alter @vcm1[acmag]=1
ac dec 40 1k 10g
alter @vcm1[acmag]=0
alter @icm[acmag]=1
ac dec 40 1k 10g

* Tian: T = 1/(1/(2(i1 v2 - v1 i2) + v1 + i2) - 1)
setplot ac2
let tdm = 1/(1/(2*(ac1.i(vdm1p)*ac2.v(probep)-ac1.v(probep)*ac2.i(vdm1p))+ac1.v(probep)+ac2.i(vdm1p))-1)
let tcm = 1/(1/(2*(ac3.i(vcm1)*ac4.v(probec)-ac3.v(probec)*ac4.i(vcm1))+ac3.v(probec)+ac4.i(vcm1))-1)
let dm_db = db(tdm)
let cm_db = db(tcm)
let dm_ph = 180/pi*cph(tdm)
let cm_ph = 180/pi*cph(tcm)

* the loop must start as negative feedback and fall through 0 dB
let ok = 1
if real(tdm[0]) <= 0 | dm_db[0] <= 0 | dm_db[length(dm_db)-1] >= 0
  echo "error: the differential loop gain does not fall through 0 dB from a positive DC value"
  let ok = 0
end
if real(tcm[0]) <= 0 | cm_db[0] <= 0 | cm_db[length(cm_db)-1] >= 0
  echo "error: the common-mode loop gain does not fall through 0 dB from a positive DC value"
  let ok = 0
end
if abs(dm_ph[0]) > 30 | abs(cm_ph[0]) > 30
  echo "error: the loop phase at the start of the sweep is not that of negative feedback"
  let ok = 0
end
if ok = 0
  quit 1
end

meas ac f_dm when dm_db=0 fall=1
meas ac f_cm when cm_db=0 fall=1
meas ac ph_dm find dm_ph when dm_db=0 fall=1
meas ac ph_cm find cm_ph when cm_db=0 fall=1
let pm_dm_deg = 180 + ph_dm
let pm_cm_deg = 180 + ph_cm
let ugf_dm_mhz = f_dm/1e6
let ugf_cm_mhz = f_cm/1e6
let tau_dm_ns = 1e9/(2*pi*f_dm)
let a0_loop_dm_db = dm_db[0]
print pm_dm_deg pm_cm_deg ugf_dm_mhz ugf_cm_mhz tau_dm_ns a0_loop_dm_db
.endc
.end
