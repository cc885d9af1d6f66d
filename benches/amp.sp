* kreadcolumn amp: settling of the drawn sc_amp alone, PHI1 sample and PHI2 transfer
* ------------------------------------------------------------------------------------------
* amp.sp  settling of the drawn amplifier alone
* ------------------------------------------------------------------------------------------
* Every column is driven through 2 kohm, the follower's source impedance, and the four
* active columns take a full-scale step together at the start of PHI1, the worst charge
* the OTA has to absorb. The dark column stays at the reset level. The columns return to
* the reset level before the transfer of column 0. Each phase is judged 80 ns after it
* starts against its value at 500 ns, as a share of the step it settles: PHI1 on the
* voltage that the column 0 twins hold, PHI2 on the differential output. The controls come
* from kit buffers and the real level shifters, the biases from the bias cell.

.include include/controls.spice
.include include/sampler.spice
.include ../spice/clk_driver.spice
.include ../spice/sc_amp.spice
.include ../build/netlist/level_shifter.spice
.include ../build/netlist/bias.spice

.param tick  = 15.625n
.param tr    = 100p
.param hi    = {vddd}
.param phase = {32*tick}
.param vcol  = 1.0
.param vfs   = 0.27
.param tphi1 = {4*tick}
.param tend1 = {tphi1 + phase}
.param trst  = {tend1 + tick}
.param tphir = {trst + 7*tick}
.param tphi2 = {tphir + tick}
.param tstop = {tphi2 + phase + 2*tick}

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
xbias VDDA 0 VBN VBNC VBP VBPC VBCM VCM VRST VAB bias

* ---- columns ------------------------------------------------------------------------------
vsig colsig 0 pwl(0 {vcol} {tphi1} {vcol} {tphi1+1n} {vcol-vfs} {trst} {vcol-vfs}
+ {trst+1n} {vcol})
vdark coldark 0 {vcol}
rcol0 colsig COL0 2k
rcol1 colsig COL1 2k
rcol2 colsig COL2 2k
rcol3 colsig COL3 2k
rcold0 coldark COLD0 2k
rcold1 coldark COLD1 2k
rcold2 coldark COLD2 2k
rcold3 coldark COLD3 2k

* ---- controls -----------------------------------------------------------------------------
* PHIR and every CS start closed, as in the sequencer's reset state.
vphi1 sphi1 0 pwl(0 0 {tphi1} 0 {tphi1+tr} {hi} {tend1} {hi} {tend1+tr} 0)
vphi2 sphi2 0 pwl(0 0 {tphi2} 0 {tphi2+tr} {hi} {tphi2+phase} {hi} {tphi2+phase+tr} 0)
vphir sphir 0 pwl(0 {hi} {tphir} {hi} {tphir+tr} 0)
vcs0  scs0  0 pwl(0 {hi} {tend1} {hi} {tend1+tr} 0 {tphi2} 0 {tphi2+tr} {hi} {tphi2+phase} {hi}
+ {tphi2+phase+tr} 0)
vcs   scs   0 pwl(0 {hi} {tend1} {hi} {tend1+tr} 0)
vlow  slow  0 dc 0
xdrive slow slow slow slow slow slow slow slow scs0 scs scs scs sphi1 sphi2 sphir
+ lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD 0 control_drive
xclk lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 PHI1 PHI1B PHI2 PHI2B PHIR PHIRB VDDD VDDA 0 clk_driver

* ---- amplifier, loop-break ports joined as in the channel ---------------------------------
xamp COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 OUTP OUTN OUTP OUTN CMC CMC CS0 CS1 CS2 CS3
+ CSB0 CSB1 CSB2 CSB3 PHIR PHIRB PHI1 PHI1B PHI2 PHI2B VCM VBP VBPC VBN VBNC VBCM VDDA 0
+ sc_amp
xloadp OUTP 0 sampler
xloadn OUTN 0 sampler

.csparam tstop={tstop} start1={tphi1} early1={tphi1+80n} final1={tend1}
.csparam start2={tphi2} early2={tphi2+80n} final2={tphi2+phase} vfs={vfs}

.control
set num_threads=1
save v(outp) v(outn) v(col0) v(cold0) v(xamp.tp0) v(xamp.tn0)
tran 0.5n $&tstop
let vdiff = v(outp) - v(outn)
let held = v(col0) - v(xamp.tp0) - v(cold0) + v(xamp.tn0)
meas tran held_start find held at=$&start1
meas tran held_early find held at=$&early1
meas tran held_final find held at=$&final1
meas tran out_start  find vdiff at=$&start2
meas tran out_early  find vdiff at=$&early2
meas tran out_final  find vdiff at=$&final2

* a phase that barely moves would make any error look small
let step1 = abs(held_final - held_start)
let step2 = abs(out_final - out_start)
if step1 < 0.5*vfs | step2 < vfs
  echo "error: the sampled step or the transferred step is far below full scale"
  quit 1
end
let phi1_pct = 100*abs(held_early - held_final)/step1
let phi2_pct = 100*abs(out_early - out_final)/step2
let settle_pct = phi1_pct
if phi2_pct > phi1_pct
  let settle_pct = phi2_pct
end
print step1 step2 phi1_pct phi2_pct settle_pct
.endc
.end
