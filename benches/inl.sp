* kreadcolumn integral nonlinearity, one pixel read at 0 to 60,000 e- in 10,000 e- steps
* ------------------------------------------------------------------------------------------
* Reads 0 and 1 warm the common-mode loop up. Read 2 samples pixel 0,0 with dark current
* only, and each later read samples the charge that arrived after the previous transfer.

.include include/bench_channel.spice
.include include/controls.spice

* KLU solves the matrix: at slow_cold it took a quarter less time than Sparse 1.3 and
* moved no printed figure (design notes, item 10.3).
.option klu

.param tick    = 15.625n
.param period  = 32
.param tp      = {period*tick}
.param tsample = {25*tick}
.param tgap    = {27*tick}

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

xcontrols lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD 0 read_controls
xbench E0 E4 OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD 0 bench_channel

* ---- charges ------------------------------------------------------------------------------
xcharge1 E0 0 ase_pulse electrons=10000 ton={2*tp + tgap} tw=60n
xcharge2 E0 0 ase_pulse electrons=20000 ton={3*tp + tgap} tw=60n
xcharge3 E0 0 ase_pulse electrons=30000 ton={4*tp + tgap} tw=60n
xcharge4 E0 0 ase_pulse electrons=40000 ton={5*tp + tgap} tw=60n
xcharge5 E0 0 ase_pulse electrons=50000 ton={6*tp + tgap} tw=60n
xcharge6 E0 0 ase_pulse electrons=60000 ton={7*tp + tgap} tw=60n

.csparam tstop={9*tp} t0={2*tp + tsample} t1={3*tp + tsample} t2={4*tp + tsample}
.csparam t3={5*tp + tsample} t4={6*tp + tsample} t5={7*tp + tsample} t6={8*tp + tsample}

.control
set num_threads=1
save v(outp) v(outn)
tran 1n $&tstop 0 3n
let vdiff = v(outp) - v(outn)
meas tran out0 find vdiff at=$&t0
meas tran out1 find vdiff at=$&t1
meas tran out2 find vdiff at=$&t2
meas tran out3 find vdiff at=$&t3
meas tran out4 find vdiff at=$&t4
meas tran out5 find vdiff at=$&t5
meas tran out6 find vdiff at=$&t6
echo "sample 0 0 $&out0"
echo "sample 1 10000 $&out1"
echo "sample 2 20000 $&out2"
echo "sample 3 30000 $&out3"
echo "sample 4 40000 $&out4"
echo "sample 5 50000 $&out5"
echo "sample 6 60000 $&out6"
.endc
.end
