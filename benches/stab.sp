* kreadcolumn stab: loop gain of the transfer phase, differential and common mode
* ------------------------------------------------------------------------------------------
* stab.sp  loop gain of the amplifier in the transfer phase
* ------------------------------------------------------------------------------------------
* Inductors of 1 TH hold the DC point and are open over the whole sweep.

.include include/sampler.spice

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
rcold colsrc COLD 2k

* ---- switch levels in PHI2 of column 0 ----------------------------------------------------
vhigh ON 0 {vdd}
vlow OFF 0 0

* ---- sampling capacitors and column switches ------------------------------------------------
xcsp0_0 TP0 COL0 cap_cmim w=8.1u l=8.1u
xcsp0_1 TP0 COL0 cap_cmim w=8.1u l=8.1u
xcsn0_0 TN0 COLD cap_cmim w=8.1u l=8.1u
xcsn0_1 TN0 COLD cap_cmim w=8.1u l=8.1u
xcsp1_0 TP1 COL1 cap_cmim w=8.1u l=8.1u
xcsp1_1 TP1 COL1 cap_cmim w=8.1u l=8.1u
xcsn1_0 TN1 COLD cap_cmim w=8.1u l=8.1u
xcsn1_1 TN1 COLD cap_cmim w=8.1u l=8.1u
xcsp2_0 TP2 COL2 cap_cmim w=8.1u l=8.1u
xcsp2_1 TP2 COL2 cap_cmim w=8.1u l=8.1u
xcsn2_0 TN2 COLD cap_cmim w=8.1u l=8.1u
xcsn2_1 TN2 COLD cap_cmim w=8.1u l=8.1u
xcsp3_0 TP3 COL3 cap_cmim w=8.1u l=8.1u
xcsp3_1 TP3 COL3 cap_cmim w=8.1u l=8.1u
xcsn3_0 TN3 COLD cap_cmim w=8.1u l=8.1u
xcsn3_1 TN3 COLD cap_cmim w=8.1u l=8.1u
xswp0 TP0 SP ON OFF VDDA 0 tgate
xswn0 TN0 SN ON OFF VDDA 0 tgate
xswp1 TP1 SP OFF ON VDDA 0 tgate
xswn1 TN1 SN OFF ON VDDA 0 tgate
xswp2 TP2 SP OFF ON VDDA 0 tgate
xswn2 TN2 SN OFF ON VDDA 0 tgate
xswp3 TP3 SP OFF ON VDDA 0 tgate
xswn3 TN3 SN OFF ON VDDA 0 tgate

* ---- feedback, reset switches open ----------------------------------------------------------
xcfp SP OUTNL cap_cmim w=8.1u l=8.1u
xcfn SN OUTPL cap_cmim w=8.1u l=8.1u
xrsp SP OUTNL OFF ON VDDA 0 tgate
xrsn SN OUTPL OFF ON VDDA 0 tgate
lfp SP OUTNL {big}
lfn SN OUTPL {big}

* Open switches leave the other top plates with no DC path, which defeats the operating point.
ltp1 TP1 SP {big}
ltn1 TN1 SN {big}
ltp2 TP2 SP {big}
ltn2 TN2 SN {big}
ltp3 TP3 SP {big}
ltn3 TN3 SN {big}

* ---- amplifier, CMFB in PHI2 and the loads ------------------------------------------------
xota SP SN OUTP OUTN CMCO VBP VBPC VBN VBNC VDDA 0 ota
xcmfb OUTPL OUTNL VCM VBCM CMCF OFF ON ON OFF VDDA 0 sc_cmfb
xloadp OUTPL 0 sampler
xloadn OUTNL 0 sampler

* ---- estimated wire loads, as in sc_amp ---------------------------------------------------
xwsp SP 0 cparasitic c=20f
xwsn SN 0 cparasitic c=20f
xwtp0 TP0 0 cparasitic c=5f
xwtn0 TN0 0 cparasitic c=5f
xwtp1 TP1 0 cparasitic c=5f
xwtn1 TN1 0 cparasitic c=5f
xwtp2 TP2 0 cparasitic c=5f
xwtn2 TN2 0 cparasitic c=5f
xwtp3 TP3 0 cparasitic c=5f
xwtn3 TN3 0 cparasitic c=5f
xwop OUTPL 0 cparasitic c=30f
xwon OUTNL 0 cparasitic c=30f
xwcmc CMCF 0 cparasitic c=5f

* ---- DC of CMC ---------------------------------------------------------------------------
* CMC has no DC path in PHI2, so a second sc_cmfb held in PHIR sets it through inductors, as
* the refresh does.
xcmfbdc OUTPD OUTND VCM VBCM CMCD ON OFF OFF ON VDDA 0 sc_cmfb
ldcp OUTPL OUTPD {big}
ldcn OUTNL OUTND {big}
ldcc CMCD CMCO {big}

* ---- Tian probes --------------------------------------------------------------------------
* The differential loop is broken at both OTA outputs and driven in antiphase, the
* common-mode loop at CMC. Each probe takes a voltage run and a current run.
vdm2p probep OUTP dc 0
vdm1p probep OUTPL dc 0 ac 0
idmp 0 probep dc 0 ac 0
vdm2n proben OUTN dc 0
vdm1n proben OUTNL dc 0 ac 0 180
idmn 0 proben dc 0 ac 0 180
vcm2 probec CMCO dc 0
vcm1 probec CMCF dc 0 ac 0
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

* common-mode loop at CMC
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
