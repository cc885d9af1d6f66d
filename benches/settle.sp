* kreadcolumn settling of PHI1 and PHI2, one column and all four columns stepping full scale
* ------------------------------------------------------------------------------------------
* Two reads in each transient. Read A samples row 0 at full scale after row 1, a zero row
* whose reset level the columns hold, so the stepping columns fall by full scale in PHI1. Read
* B samples row 2, a zero row, after row 3, which holds full scale unreset as the last row of
* EXPOSE does at the start of READ, so the columns rise by full scale. The first transient
* steps column 0 alone, the second all four columns. Each phase lasts 500 ns and is judged 80
* ns after its control edge against its value at 500 ns: PHI1 on the voltage that each twin
* pair of sampling capacitors holds, PHI2 on the differential output of column 0.

.include include/bench_channel.spice
.include include/controls.spice

* KLU solves the matrix: at slow_cold it took a quarter less time than Sparse 1.3 and
* moved no printed figure (design notes, item 10.3).
.option klu

.param tick  = 15.625n
.param tr    = 100p
.param hi    = {vddd}
.param phase = {32*tick}
.param wide  = 0

* ---- read A: row 0 after row 1 ------------------------------------------------------------
.param tsela  = {30*tick}
.param tphi1a = {31*tick}
.param trsta  = {tphi1a + phase + tick}
.param tphira = {trsta + 7*tick}
.param tphi2a = {tphira + tick}
.param tenda  = {tphi2a + phase}

* ---- read B: row 2 after row 3 ------------------------------------------------------------
* Row 3 is selected 20 ticks ahead of row 2, so the columns start from its full-scale level.
.param tsel3  = {tenda + 2*tick}
.param tselb  = {tsel3 + 20*tick}
.param tphi1b = {tselb + tick}
.param trstb  = {tphi1b + phase + tick}
.param tphirb = {trstb + 7*tick}
.param tphi2b = {tphirb + tick}
.param tendb  = {tphi2b + phase}
.param tstop  = {tendb + 2*tick}

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* ---- controls -----------------------------------------------------------------------------
* Every row is reset for the first two ticks, with every CS closed, so the operating point
* has reset pixels and a DC path to every top plate.
vrst0 srst0 0 pwl(0 {hi} {2*tick} {hi} {2*tick+tr} 0 {trsta} 0 {trsta+tr} {hi} {trsta+4*tick} {hi}
+ {trsta+4*tick+tr} 0)
vrst1 srst1 0 pwl(0 {hi} {2*tick} {hi} {2*tick+tr} 0 {20*tick} 0 {20*tick+tr} {hi} {24*tick} {hi}
+ {24*tick+tr} 0)
vrst2 srst2 0 pwl(0 {hi} {2*tick} {hi} {2*tick+tr} 0 {trstb} 0 {trstb+tr} {hi} {trstb+4*tick} {hi}
+ {trstb+4*tick+tr} 0)
vrst3 srst3 0 pwl(0 {hi} {2*tick} {hi} {2*tick+tr} 0)
vsel0 ssel0 0 pwl(0 0 {tsela} 0 {tsela+tr} {hi} {tsel3+tick} {hi} {tsel3+tick+tr} 0)
vsel1 ssel1 0 pwl(0 {hi} {tphi1a} {hi} {tphi1a+tr} 0)
vsel2 ssel2 0 pwl(0 0 {tselb} 0 {tselb+tr} {hi})
vsel3 ssel3 0 pwl(0 0 {tsel3} 0 {tsel3+tr} {hi} {tphi1b} {hi} {tphi1b+tr} 0)
vphi1 sphi1 0 pwl(0 0 {tphi1a} 0 {tphi1a+tr} {hi} {tphi1a+phase} {hi} {tphi1a+phase+tr} 0
+ {tphi1b} 0 {tphi1b+tr} {hi} {tphi1b+phase} {hi} {tphi1b+phase+tr} 0)
vphi2 sphi2 0 pwl(0 0 {tphi2a} 0 {tphi2a+tr} {hi} {tenda} {hi} {tenda+tr} 0
+ {tphi2b} 0 {tphi2b+tr} {hi} {tendb} {hi} {tendb+tr} 0)
vphir sphir 0 pwl(0 {hi} {tphira} {hi} {tphira+tr} 0 {tenda+tick} 0 {tenda+tick+tr} {hi}
+ {tphirb} {hi} {tphirb+tr} 0)
vcs0  scs0  0 pwl(0 {hi} {2*tick} {hi} {2*tick+tr} 0
+ {tphi1a} 0 {tphi1a+tr} {hi} {tphi1a+phase} {hi} {tphi1a+phase+tr} 0
+ {tphi2a} 0 {tphi2a+tr} {hi} {tenda} {hi} {tenda+tr} 0
+ {tphi1b} 0 {tphi1b+tr} {hi} {tphi1b+phase} {hi} {tphi1b+phase+tr} 0
+ {tphi2b} 0 {tphi2b+tr} {hi} {tendb} {hi} {tendb+tr} 0)
vcs   scs   0 pwl(0 {hi} {2*tick} {hi} {2*tick+tr} 0
+ {tphi1a} 0 {tphi1a+tr} {hi} {tphi1a+phase} {hi} {tphi1a+phase+tr} 0
+ {tphi1b} 0 {tphi1b+tr} {hi} {tphi1b+phase} {hi} {tphi1b+phase+tr} 0)
xdrive srst0 srst1 srst2 srst3 ssel0 ssel1 ssel2 ssel3 scs0 scs scs scs sphi1 sphi2 sphir
+ lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD 0 control_drive

* ---- channel and charges ------------------------------------------------------------------
* Rows 0 and 3 take full scale in column 0, and in columns 1 to 3 when wide is 1.
xbench E0 E4 OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD 0 bench_channel
xcharge0  E0          0 ase_pulse electrons=60000 ton={4*tick} tw=60n
xcharge1  xbench.e1   0 ase_pulse electrons={wide*60000} ton={4*tick} tw=60n
xcharge2  xbench.e2   0 ase_pulse electrons={wide*60000} ton={4*tick} tw=60n
xcharge3  xbench.e3   0 ase_pulse electrons={wide*60000} ton={4*tick} tw=60n
xcharge12 xbench.e12  0 ase_pulse electrons=60000 ton={4*tick} tw=60n
xcharge13 xbench.e13  0 ase_pulse electrons={wide*60000} ton={4*tick} tw=60n
xcharge14 xbench.e14  0 ase_pulse electrons={wide*60000} ton={4*tick} tw=60n
xcharge15 xbench.e15  0 ase_pulse electrons={wide*60000} ton={4*tick} tw=60n

.csparam tstop={tstop}
.csparam start1a={tphi1a} early1a={tphi1a+80n} final1a={tphi1a+phase}
.csparam start2a={tphi2a} early2a={tphi2a+80n} final2a={tenda}
.csparam start1b={tphi1b} early1b={tphi1b+80n} final1b={tphi1b+phase}
.csparam start2b={tphi2b} early2b={tphi2b+80n} final2b={tendb}

.control
set num_threads=1
set case = 0
foreach columns 0 1
  alterparam wide=$columns
  reset
  save v(outp) v(outn)
  + v(xbench.xchannel.col0) v(xbench.xchannel.col1) v(xbench.xchannel.col2) v(xbench.xchannel.col3)
  + v(xbench.xchannel.cold0) v(xbench.xchannel.cold1) v(xbench.xchannel.cold2) v(xbench.xchannel.cold3)
  + v(xbench.xchannel.xamp.tp0) v(xbench.xchannel.xamp.tp1) v(xbench.xchannel.xamp.tp2) v(xbench.xchannel.xamp.tp3)
  + v(xbench.xchannel.xamp.tn0) v(xbench.xchannel.xamp.tn1) v(xbench.xchannel.xamp.tn2) v(xbench.xchannel.xamp.tn3)
  tran 1n $&tstop 0 3n
  let vdiff = v(outp) - v(outn)

  * PHI1 on each twin pair, both reads. A failed meas would keep its old value, so each
  * trio is cleared first.
  foreach column 0 1 2 3
    let held = v(xbench.xchannel.col$column) - v(xbench.xchannel.xamp.tp$column) - v(xbench.xchannel.cold$column) + v(xbench.xchannel.xamp.tn$column)
    unlet held_start held_early held_final
    meas tran held_start find held at=$&start1a
    meas tran held_early find held at=$&early1a
    meas tran held_final find held at=$&final1a
    let case = $case + 1
    set case = "$&case"
    echo "settle 1 $case $&held_start $&held_early $&held_final"
    unlet held_start held_early held_final
    meas tran held_start find held at=$&start1b
    meas tran held_early find held at=$&early1b
    meas tran held_final find held at=$&final1b
    let case = $case + 1
    set case = "$&case"
    echo "settle 1 $case $&held_start $&held_early $&held_final"
  end

  * PHI2 on the output, both reads
  unlet out_start out_early out_final
  meas tran out_start find vdiff at=$&start2a
  meas tran out_early find vdiff at=$&early2a
  meas tran out_final find vdiff at=$&final2a
  let case = $case + 1
  set case = "$&case"
  echo "settle 2 $case $&out_start $&out_early $&out_final"
  unlet out_start out_early out_final
  meas tran out_start find vdiff at=$&start2b
  meas tran out_early find vdiff at=$&early2b
  meas tran out_final find vdiff at=$&final2b
  let case = $case + 1
  set case = "$&case"
  echo "settle 2 $case $&out_start $&out_early $&out_final"
  destroy all
end
.endc
.end
