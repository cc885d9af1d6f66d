* kreadcolumn conversion gain, one pixel read at 0 e- and at 10,000 e-
* ------------------------------------------------------------------------------------------
* Reads 0 and 1 warm the common-mode loop up. Read 2 samples pixel 0,0 with dark current
* only, then 10,000 e- arrive after its transfer, and read 3 samples them. The output is
* taken at the end of each transfer, and the gain keeps its sign.

.include include/bench_channel.spice
.include include/controls.spice

* KLU solves the matrix: at slow_cold it took a quarter less time than Sparse 1.3 and
* moved no printed figure (design notes, item 10.3).
.option klu

.param tick     = 15.625n
.param period   = 32
.param tp       = {period*tick}
.param tsample  = {25*tick}
.param tinject  = {2*tp + 27*tick}
.param charge   = 10000

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

xcontrols lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD 0 read_controls
xbench E0 E4 OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD 0 bench_channel
xcharge E0 0 ase_pulse electrons={charge} ton={tinject} tw=60n

.csparam tstop={4*tp} tdark={2*tp + tsample} tcharged={3*tp + tsample} electrons={charge}

.control
set num_threads=1
save v(outp) v(outn)
tran 1n $&tstop 0 3n
let vdiff = v(outp) - v(outn)
meas tran out_dark    find vdiff at=$&tdark
meas tran out_charged find vdiff at=$&tcharged
let cg_uv = (out_charged - out_dark)/electrons*1e6
print cg_uv
.endc
.end
