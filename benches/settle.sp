* kreadcolumn settling of PHI1 and PHI2, full-scale pixel after a full-scale previous row
* ------------------------------------------------------------------------------------------
* Row 1 holds a full-scale pixel and is reset, so column 0 sits at row 1's reset level. Row
* 0, also at full scale, is then selected and sampled in a 500 ns PHI1, reset, and
* transferred in a 500 ns PHI2. Each phase is judged 80 ns after its control edge against
* its value at 500 ns, as a share of the step it settles. PHI1 is judged on the voltage that
* the twin sampling capacitors hold, PHI2 on the differential output.

.include include/bench_channel.spice
.include include/controls.spice

.param tick   = 15.625n
.param tr     = 100p
.param hi     = {vddd}
.param phase  = {32*tick}
.param tsel   = {30*tick}
.param tphi1  = {31*tick}
.param trst   = {tphi1 + phase + tick}
.param tphir  = {trst + 7*tick}
.param tphi2  = {tphir + tick}
.param tstop  = {tphi2 + phase + 2*tick}

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* ---- controls -----------------------------------------------------------------------------
vrst0 srst0 0 pwl(0 {hi} {2*tick} {hi} {2*tick+tr} 0 {trst} 0 {trst+tr} {hi} {trst+4*tick} {hi}
+ {trst+4*tick+tr} 0)
vrst1 srst1 0 pwl(0 {hi} {2*tick} {hi} {2*tick+tr} 0 {20*tick} 0 {20*tick+tr} {hi} {24*tick} {hi}
+ {24*tick+tr} 0)
vsel0 ssel0 0 pwl(0 0 {tsel} 0 {tsel+tr} {hi})
vsel1 ssel1 0 pwl(0 {hi} {tphi1} {hi} {tphi1+tr} 0)
vphi1 sphi1 0 pwl(0 0 {tphi1} 0 {tphi1+tr} {hi} {tphi1+phase} {hi} {tphi1+phase+tr} 0)
vphi2 sphi2 0 pwl(0 0 {tphi2} 0 {tphi2+tr} {hi} {tphi2+phase} {hi} {tphi2+phase+tr} 0)
vphir sphir 0 pwl(0 {hi} {tphir} {hi} {tphir+tr} 0)
vcs0  scs0  0 pwl(0 {hi} {2*tick} {hi} {2*tick+tr} 0 {tphi1} 0 {tphi1+tr} {hi} {tphi1+phase} {hi} {tphi1+phase+tr} 0
+ {tphi2} 0 {tphi2+tr} {hi} {tphi2+phase} {hi} {tphi2+phase+tr} 0)
vcs   scs   0 pwl(0 {hi} {2*tick} {hi} {2*tick+tr} 0 {tphi1} 0 {tphi1+tr} {hi} {tphi1+phase} {hi} {tphi1+phase+tr} 0)
vhigh shigh 0 dc {hi}
vlow  slow  0 dc 0
xdrive srst0 srst1 shigh shigh ssel0 ssel1 slow slow scs0 scs scs scs sphi1 sphi2 sphir
+ lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD 0 control_drive

* ---- channel and charges ------------------------------------------------------------------
xbench E0 E4 OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD 0 bench_channel
xcharge0 E0 0 ase_pulse electrons=60000 ton={4*tick} tw=60n
xcharge4 E4 0 ase_pulse electrons=60000 ton={4*tick} tw=60n

.csparam tstop={tstop} start1={tphi1} early1={tphi1+80n} final1={tphi1+phase}
.csparam start2={tphi2} early2={tphi2+80n} final2={tphi2+phase}

.control
set num_threads=1
save v(outp) v(outn) v(xbench.xchannel.col0) v(xbench.xchannel.cold0) v(xbench.xchannel.xamp.sp) v(xbench.xchannel.xamp.sn)
tran 1n $&tstop
let vdiff = v(outp) - v(outn)
let held = v(xbench.xchannel.col0) - v(xbench.xchannel.xamp.sp) - v(xbench.xchannel.cold0) + v(xbench.xchannel.xamp.sn)
meas tran held_start find held at=$&start1
meas tran held_early find held at=$&early1
meas tran held_final find held at=$&final1
meas tran out_start  find vdiff at=$&start2
meas tran out_early  find vdiff at=$&early2
meas tran out_final  find vdiff at=$&final2
echo "settle 1 $&held_start $&held_early $&held_final"
echo "settle 2 $&out_start $&out_early $&out_final"
.endc
.end
