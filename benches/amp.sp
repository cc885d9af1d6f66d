* kreadcolumn amp: settling of the drawn sc_amp alone, PHI1 sample and PHI2 transfer
* ------------------------------------------------------------------------------------------
* amp.sp  settling of the drawn amplifier alone
* ------------------------------------------------------------------------------------------
* Every column line is driven through 9 kohm, the output impedance of a pixel follower with
* its sink at slow_cold (8.9 kohm; 8.2 at tt, 7.8 at fast_hot). The four active lines take
* a full-scale step together at the start of PHI1, the most charge the OTA has to absorb,
* while the four dark lines stay at the dark level. The active lines return to the reset
* level before the transfer of column 0. Each phase is judged 80 ns after it starts against
* its value at 500 ns: PHI1 on the voltage that each of the eight sampling capacitors holds,
* PHI2 on the differential output. The controls come from kit buffers and the real level
* shifters, the biases from the bias cell.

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
.param rsf   = 9k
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
rcol0  colsig  COL0  {rsf}
rcol1  colsig  COL1  {rsf}
rcol2  colsig  COL2  {rsf}
rcol3  colsig  COL3  {rsf}
rcold0 coldark COLD0 {rsf}
rcold1 coldark COLD1 {rsf}
rcold2 coldark COLD2 {rsf}
rcold3 coldark COLD3 {rsf}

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
save v(outp) v(outn) v(col0) v(col1) v(col2) v(col3) v(cold0) v(cold1) v(cold2) v(cold3)
+ v(xamp.tp0) v(xamp.tp1) v(xamp.tp2) v(xamp.tp3) v(xamp.tn0) v(xamp.tn1) v(xamp.tn2) v(xamp.tn3)
tran 0.5n $&tstop
let vdiff = v(outp) - v(outn)

* PHI1 on each capacitor. A failed meas would keep its old value, so each trio is cleared first.
set case = 0
foreach column 0 1 2 3
  let held = v(col$column) - v(xamp.tp$column)
  unlet held_start held_early held_final
  meas tran held_start find held at=$&start1
  meas tran held_early find held at=$&early1
  meas tran held_final find held at=$&final1
  let case = $case + 1
  set case = "$&case"
  echo "settle 1 $case $&held_start $&held_early $&held_final"
end
foreach column 0 1 2 3
  let held = v(cold$column) - v(xamp.tn$column)
  unlet held_start held_early held_final
  meas tran held_start find held at=$&start1
  meas tran held_early find held at=$&early1
  meas tran held_final find held at=$&final1
  let case = $case + 1
  set case = "$&case"
  echo "settle 1 $case $&held_start $&held_early $&held_final"
end

* PHI2 on the output
meas tran out_start find vdiff at=$&start2
meas tran out_early find vdiff at=$&early2
meas tran out_final find vdiff at=$&final2
echo "settle 2 9 $&out_start $&out_early $&out_final"

* a transfer that barely moves would make any error look small
if abs(out_final - out_start) < vfs
  echo "error: the transferred step is far below full scale"
  quit 1
end
.endc
.end
