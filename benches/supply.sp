* kreadcolumn supply step, one 20 mV VDDA edge between the two samples of a pixel
* ------------------------------------------------------------------------------------------
* Row 0 is read seven times in one transient with 30,000 e- on pixel 0,0 at every read, and
* each read transfers column 0 and then column 3. The first read warms the channel up, so
* that every later read follows one of the same charge. Reads 1 and 2 have no edge, and read
* 2 is the reference of every placement. Reads 3 to 6 each get exactly one 20 mV rise of
* VDDA: during the row reset, 5 ns before column 0's PHI2 ends, mid-PHI2 of column 0, and
* just after PHIR opens, each judged on column 0. The mid-PHI2 edge of read 5 is judged on
* column 3 too (placement 5): it comes during another column's transfer, while column 3's
* top plates float between its two samples. VDDA falls back 2 ticks after column 3's sample
* and settles for 25 ticks before the next PHI1. Read 1 against the reference, on both
* columns, is the null case. Several edges in one read would superpose and could cancel, so
* each read has one.
* The supplies rise from zero in the lead-in, so the operating point is the unpowered one.
* At full supply, slow_cold mismatch sample 2 found no operating point from any start that
* ngspice tries (design notes, item 10.1); a power-up needs none, and the bias starts within
* 0.45 us of its ramp (start-up bench), long before read 0.

.include include/bench_channel.spice
.include include/controls.spice

* KLU solves the matrix: at slow_cold, Sparse 1.3's factorisation took ten times as long
* for the same iterations (design notes, item 10.3), and no figure moved.
.option klu

.param tick    = 15.625n
.param period  = 62
.param lead    = 144
.param tp      = {period*tick}
.param t0      = {lead*tick}
.param tedge   = 2n
.param step    = 0.02
.param tramp   = 0.5u
.param sample0 = {25*tick}
.param sample3 = {36*tick}
.param back    = {38*tick}
.param inject  = {41*tick}

* ---- placements ---------------------------------------------------------------------------
.param place1 = {t0 + 3*tp + 12.5*tick}
.param place2 = {t0 + 4*tp + sample0 - 5n}
.param place3 = {t0 + 5*tp + 22*tick}
.param place4 = {t0 + 6*tp + 18.5*tick}

* ---- supplies -----------------------------------------------------------------------------
vsource VSOURCE 0 pwl(0 0 {tramp} {vdd}
+ {place1} {vdd} {place1+tedge} {vdd+step} {t0+3*tp+back} {vdd+step} {t0+3*tp+back+tedge} {vdd}
+ {place2} {vdd} {place2+tedge} {vdd+step} {t0+4*tp+back} {vdd+step} {t0+4*tp+back+tedge} {vdd}
+ {place3} {vdd} {place3+tedge} {vdd+step} {t0+5*tp+back} {vdd+step} {t0+5*tp+back+tedge} {vdd}
+ {place4} {vdd} {place4+tedge} {vdd+step})
rsource VSOURCE VDDA 1
vddd VDDD 0 pwl(0 0 {0.4*tramp} {vddd})

xcontrols lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD 0 pair_read_controls
+ period={period} lead={lead}
xbench E0 E4 OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD 0 bench_channel

* ---- charge -------------------------------------------------------------------------------
* Each charge lands on pixel 0,0 after column 3's sample of the read before, and the first
* one in the lead-in, after its reset.
xcharge0 E0 0 ase_pulse electrons=30000 ton={t0 - 12*tick} tw=60n
xcharge1 E0 0 ase_pulse electrons=30000 ton={t0 + 0*tp + inject} tw=60n
xcharge2 E0 0 ase_pulse electrons=30000 ton={t0 + 1*tp + inject} tw=60n
xcharge3 E0 0 ase_pulse electrons=30000 ton={t0 + 2*tp + inject} tw=60n
xcharge4 E0 0 ase_pulse electrons=30000 ton={t0 + 3*tp + inject} tw=60n
xcharge5 E0 0 ase_pulse electrons=30000 ton={t0 + 4*tp + inject} tw=60n
xcharge6 E0 0 ase_pulse electrons=30000 ton={t0 + 5*tp + inject} tw=60n

* ---- samples ------------------------------------------------------------------------------
.csparam tstop={t0 + 6*tp + sample0 + tick}
.csparam null0={t0 + 1*tp + sample0} null3={t0 + 1*tp + sample3}
.csparam ref0={t0 + 2*tp + sample0} ref3={t0 + 2*tp + sample3}
.csparam at1={t0 + 3*tp + sample0} at2={t0 + 4*tp + sample0} at3={t0 + 5*tp + sample0}
.csparam at4={t0 + 6*tp + sample0} at5={t0 + 5*tp + sample3}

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
