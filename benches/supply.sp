* kreadcolumn supply step, one 20 mV VDDA edge between the two samples of a pixel
* ------------------------------------------------------------------------------------------
* Row 0 is read eight times in one transient with 30,000 e- on pixel 0,0 at every read, and
* each read transfers columns 0, 1 and 3. The first read warms the channel up, so that every
* later read follows one of the same charge. Reads 0 and 1 have no edge, and read 1 is the
* reference of every placement. Reads 2 to 6 each get exactly one 20 mV rise of VDDA, at
* one placement each: during the row reset, 5 ns before PHI2 ends, mid-PHI2, just after
* PHIR opens (these four judged on column 0), and mid-PHI2 of column 1's transfer, judged on
* column 3, whose top plates float from PHI1 until its own transfer. VDDA falls back 3 ticks
* after a column-0 sample and settles for 23 ticks before the next PHI1, and the run ends
* at the last judged sample. Read 0 against the reference, on both columns, is the null
* case. Several edges in one read would superpose and could cancel, so each read has one.

.include include/bench_channel.spice
.include include/controls.spice

.param tick    = 15.625n
.param period  = 50
.param lead    = 16
.param tp      = {period*tick}
.param t0      = {lead*tick}
.param tedge   = 2n
.param step    = 0.02
.param sample0 = {25*tick}
.param sample3 = {47*tick}
.param back0   = {28*tick}
.param inject  = {30*tick}

* ---- placements ---------------------------------------------------------------------------
.param place1 = {t0 + 3*tp + 12.5*tick}
.param place2 = {t0 + 4*tp + sample0 - 5n}
.param place3 = {t0 + 5*tp + 22*tick}
.param place4 = {t0 + 6*tp + 18.5*tick}
.param place5 = {t0 + 7*tp + 33*tick}

* ---- supplies -----------------------------------------------------------------------------
vsource VSOURCE 0 pwl(0 {vdd}
+ {place1} {vdd} {place1+tedge} {vdd+step} {t0+3*tp+back0} {vdd+step} {t0+3*tp+back0+tedge} {vdd}
+ {place2} {vdd} {place2+tedge} {vdd+step} {t0+4*tp+back0} {vdd+step} {t0+4*tp+back0+tedge} {vdd}
+ {place3} {vdd} {place3+tedge} {vdd+step} {t0+5*tp+back0} {vdd+step} {t0+5*tp+back0+tedge} {vdd}
+ {place4} {vdd} {place4+tedge} {vdd+step} {t0+6*tp+back0} {vdd+step} {t0+6*tp+back0+tedge} {vdd}
+ {place5} {vdd} {place5+tedge} {vdd+step})
rsource VSOURCE VDDA 1
vddd VDDD 0 {vddd}

* The reference ladder's taps start at their divider ratios of VDDA (18, 34 and 35 units of
* 50). Fast_hot mismatch sample 8 found no operating point from all-zero nodes (gmin and
* source stepping both failed, design notes item 6.9); the ladder is linear and has one
* solution, so this guess cannot choose a different state of the bias core.
.nodeset v(xbench.xchannel.vcm)={18/50*vdd} v(xbench.xchannel.vab)={34/50*vdd}
+ v(xbench.xchannel.vrst)={35/50*vdd}

xcontrols lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD 0 split_read_controls
+ period={period} lead={lead}
xbench E0 E4 OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD 0 bench_channel

* ---- charge -------------------------------------------------------------------------------
* Each charge lands on pixel 0,0 after column 0's transfer of the read before, while column 1
* transfers, and the first one during the lead-in, after its reset.
xcharge0 E0 0 ase_pulse electrons=30000 ton={4*tick} tw=60n
xcharge1 E0 0 ase_pulse electrons=30000 ton={t0 + 0*tp + inject} tw=60n
xcharge2 E0 0 ase_pulse electrons=30000 ton={t0 + 1*tp + inject} tw=60n
xcharge3 E0 0 ase_pulse electrons=30000 ton={t0 + 2*tp + inject} tw=60n
xcharge4 E0 0 ase_pulse electrons=30000 ton={t0 + 3*tp + inject} tw=60n
xcharge5 E0 0 ase_pulse electrons=30000 ton={t0 + 4*tp + inject} tw=60n
xcharge6 E0 0 ase_pulse electrons=30000 ton={t0 + 5*tp + inject} tw=60n
xcharge7 E0 0 ase_pulse electrons=30000 ton={t0 + 6*tp + inject} tw=60n

* ---- samples ------------------------------------------------------------------------------
.csparam tstop={t0 + 7*tp + sample3 + tick}
.csparam null0={t0 + 1*tp + sample0} null3={t0 + 1*tp + sample3}
.csparam ref0={t0 + 2*tp + sample0} ref3={t0 + 2*tp + sample3}
.csparam at1={t0 + 3*tp + sample0} at2={t0 + 4*tp + sample0} at3={t0 + 5*tp + sample0}
.csparam at4={t0 + 6*tp + sample0} at5={t0 + 7*tp + sample3}

.control
set num_threads=1
* The reference and the stepped reads share one transient, so reltol 1e-4 suffices: at tt it
* moved no figure by more than 0.6 uV against 1e-5 and took about half the CPU time. A
* largest step of 10 ns instead of 3 ns saved 9 % of the time points but moved the edge 5 ns
* before PHI2 ends by 1.7 uV. There is no reset here, which would restore the options of the
* netlist header.
option reltol=1e-4
save v(outp) v(outn)
* The 0.1 ns first step keeps the step control from stopping at the first PHI1 edge: with
* 1 ns, two fast_hot mismatch samples stopped there with 'timestep too small' (design notes,
* item 6.8). Another fast_hot sample gave the same outputs to 0.1 uV with either step.
tran 0.1n $&tstop 0 3n
let vdiff = v(outp) - v(outn)

* ---- reference read -----------------------------------------------------------------------
meas tran ref_d0 find vdiff at=$&ref0
meas tran ref_p0 find v(outp) at=$&ref0
meas tran ref_d3 find vdiff at=$&ref3
meas tran ref_p3 find v(outp) at=$&ref3

* ---- null case and placements -------------------------------------------------------------
* A failed meas leaves its vector undefined, so its step line cannot be read and the bench
* fails.
meas tran null_d0 find vdiff at=$&null0
meas tran null_p0 find v(outp) at=$&null0
meas tran null_d3 find vdiff at=$&null3
meas tran null_p3 find v(outp) at=$&null3
meas tran step_d1 find vdiff at=$&at1
meas tran step_p1 find v(outp) at=$&at1
meas tran step_d2 find vdiff at=$&at2
meas tran step_p2 find v(outp) at=$&at2
meas tran step_d3 find vdiff at=$&at3
meas tran step_p3 find v(outp) at=$&at3
meas tran step_d4 find vdiff at=$&at4
meas tran step_p4 find v(outp) at=$&at4
meas tran step_d5 find vdiff at=$&at5
meas tran step_p5 find v(outp) at=$&at5

let delta_d1 = step_d1 - ref_d0
let delta_p1 = step_p1 - ref_p0
let delta_d2 = step_d2 - ref_d0
let delta_p2 = step_p2 - ref_p0
let delta_d3 = step_d3 - ref_d0
let delta_p3 = step_p3 - ref_p0
let delta_d4 = step_d4 - ref_d0
let delta_p4 = step_p4 - ref_p0
let delta_d5 = step_d5 - ref_d3
let delta_p5 = step_p5 - ref_p3
let null_dd0 = null_d0 - ref_d0
let null_dp0 = null_p0 - ref_p0
let null_dd3 = null_d3 - ref_d3
let null_dp3 = null_p3 - ref_p3
echo "step 0 $&delta_d1 $&delta_p1"
echo "step 1 $&delta_d2 $&delta_p2"
echo "step 2 $&delta_d3 $&delta_p3"
echo "step 3 $&delta_d4 $&delta_p4"
echo "step 4 $&null_dd0 $&null_dp0"
echo "step 5 $&delta_d5 $&delta_p5"
echo "step 6 $&null_dd3 $&null_dp3"
.endc
.end
