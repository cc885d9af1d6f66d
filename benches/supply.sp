* kreadcolumn supply step, one 20 mV VDDA edge between the two samples of a pixel
* ------------------------------------------------------------------------------------------
* Read 0 comes before any edge, so the two runs must agree there to numerical noise: it is
* the null case. Reads 1 to 4 each get exactly one 20 mV rise of
* VDDA between PHI1 and the end of the judged transfer, at one placement each: during the
* row reset, 5 ns before PHI2 ends, mid-PHI2, and after PHIR opens just before PHI2. VDDA
* falls back after each transfer and settles for 21 ticks before the next PHI1. The same
* source runs at 0 V step for the reference, in the same process, and the figure is the
* worst difference of the judged output between the runs. Several edges per read would
* superpose and could cancel, so each read has one.

.include include/bench_channel.spice
.include include/controls.spice

.param tick    = 15.625n
.param period  = 48
.param tp      = {period*tick}
.param tsample = {25*tick}
.param tback   = {28*tick}
.param tedge   = 2n
.param step    = 0

* ---- placements ---------------------------------------------------------------------------
.param place1 = {1*tp + 12.5*tick}
.param place2 = {2*tp + tsample - 5n}
.param place3 = {3*tp + 22*tick}
.param place4 = {4*tp + 18.5*tick}

* ---- supplies -----------------------------------------------------------------------------
vsource VSOURCE 0 pwl(0 {vdd}
+ {place1} {vdd} {place1+tedge} {vdd+step} {1*tp+tback} {vdd+step} {1*tp+tback+tedge} {vdd}
+ {place2} {vdd} {place2+tedge} {vdd+step} {2*tp+tback} {vdd+step} {2*tp+tback+tedge} {vdd}
+ {place3} {vdd} {place3+tedge} {vdd+step} {3*tp+tback} {vdd+step} {3*tp+tback+tedge} {vdd}
+ {place4} {vdd} {place4+tedge} {vdd+step} {4*tp+tback} {vdd+step} {4*tp+tback+tedge} {vdd})
rsource VSOURCE VDDA 1
vddd VDDD 0 {vddd}

* The reference ladder's taps start at their divider ratios of VDDA (18, 34 and 35 units of
* 50). Fast_hot mismatch sample 8 found no operating point from all-zero nodes (gmin and
* source stepping both failed, design notes item 6.9); the ladder is linear and has one
* solution, so this guess cannot choose a different state of the bias core.
.nodeset v(xbench.xchannel.vcm)={18/50*vdd} v(xbench.xchannel.vab)={34/50*vdd}
+ v(xbench.xchannel.vrst)={35/50*vdd}

xcontrols lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD 0 read_controls period=48
xbench E0 E4 OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD 0 bench_channel

* Pixel 0,0 holds 30,000 e- at every read after the first.
xcharge0 E0 0 ase_pulse electrons=30000 ton={0*tp + 36*tick} tw=60n
xcharge1 E0 0 ase_pulse electrons=30000 ton={1*tp + 36*tick} tw=60n
xcharge2 E0 0 ase_pulse electrons=30000 ton={2*tp + 36*tick} tw=60n
xcharge3 E0 0 ase_pulse electrons=30000 ton={3*tp + 36*tick} tw=60n

.csparam tstop={5*tp} t0={1*tp + tsample} t1={2*tp + tsample} t2={3*tp + tsample}
.csparam t3={4*tp + tsample} t4={0*tp + tsample}

.control
set num_threads=1
option reltol=1e-5
save v(outp) v(outn)
* The 0.1 ns first step keeps the step control from stopping at the first PHI1 edge: with
* 1 ns, two fast_hot mismatch samples stopped there with 'timestep too small' (design notes,
* item 6.8). Another fast_hot sample gave the same outputs to 0.1 uV with either step.

* ---- reference, 0 V step ------------------------------------------------------------------
alterparam step=0
reset
tran 0.1n $&tstop 0 3n
let vdiff = v(outp) - v(outn)
meas tran ref_d0 find vdiff at=$&t0
meas tran ref_d1 find vdiff at=$&t1
meas tran ref_d2 find vdiff at=$&t2
meas tran ref_d3 find vdiff at=$&t3
meas tran ref_d4 find vdiff at=$&t4
meas tran ref_p0 find v(outp) at=$&t0
meas tran ref_p1 find v(outp) at=$&t1
meas tran ref_p2 find v(outp) at=$&t2
meas tran ref_p3 find v(outp) at=$&t3
meas tran ref_p4 find v(outp) at=$&t4
set keep_d0 = $&ref_d0
set keep_d1 = $&ref_d1
set keep_d2 = $&ref_d2
set keep_d3 = $&ref_d3
set keep_d4 = $&ref_d4
set keep_p0 = $&ref_p0
set keep_p1 = $&ref_p1
set keep_p2 = $&ref_p2
set keep_p3 = $&ref_p3
set keep_p4 = $&ref_p4
destroy all

* ---- 20 mV steps --------------------------------------------------------------------------
alterparam step=0.02
reset
tran 0.1n $&tstop 0 3n
let vdiff = v(outp) - v(outn)
meas tran step_d0 find vdiff at=$&t0
meas tran step_d1 find vdiff at=$&t1
meas tran step_d2 find vdiff at=$&t2
meas tran step_d3 find vdiff at=$&t3
meas tran step_d4 find vdiff at=$&t4
meas tran step_p0 find v(outp) at=$&t0
meas tran step_p1 find v(outp) at=$&t1
meas tran step_p2 find v(outp) at=$&t2
meas tran step_p3 find v(outp) at=$&t3
meas tran step_p4 find v(outp) at=$&t4
let delta_d0 = step_d0 - $keep_d0
let delta_d1 = step_d1 - $keep_d1
let delta_d2 = step_d2 - $keep_d2
let delta_d3 = step_d3 - $keep_d3
let delta_d4 = step_d4 - $keep_d4
let delta_p0 = step_p0 - $keep_p0
let delta_p1 = step_p1 - $keep_p1
let delta_p2 = step_p2 - $keep_p2
let delta_p3 = step_p3 - $keep_p3
let delta_p4 = step_p4 - $keep_p4
echo "step 0 $&delta_d0 $&delta_p0"
echo "step 1 $&delta_d1 $&delta_p1"
echo "step 2 $&delta_d2 $&delta_p2"
echo "step 3 $&delta_d3 $&delta_p3"
echo "step 4 $&delta_d4 $&delta_p4"
.endc
.end
