* kreadcolumn frame with the sequencer as kit transistors (make frame-cells)
* ------------------------------------------------------------------------------------------
* The frame bench's stimulus and samples, with the synthesised netlist of kit cells at
* transistor level in place of the co-simulated one. rst_n is low from time 0, because the
* transistor flops settle into reset in the operating point. It takes about an hour at tt, so
* it is recorded and kept out of CI.

.include ../spice/kreadcolumn.spice
.include include/ase.spice
.include include/frame_pattern.spice
.include include/sampler.spice
.include include/controls.spice

.param tick     = 15.625n
.param trelease = {4*tick}
.param tcharge  = {15*tick}
.param twidth   = {10*tick}
.param texpose  = {28*tick}
.param tstop    = {300*tick}

* ---- supplies -----------------------------------------------------------------------------
* The bench's own drivers sit on vbench, so VDDD carries only the channel's logic.
vdda   VDDA   0 {vdd}
vddd   VDDD   0 {vddd}
vbench VBENCH 0 {vddd}

* ---- clock, reset and expose --------------------------------------------------------------
vclock  sclock  0 pulse(0 {vddd} {tick/2} 100p 100p {tick/2-100p} {tick})
vreset  sreset  0 pwl(0 0 {trelease} 0 {trelease+100p} {vddd})
vexpose sexpose 0 pwl(0 {vddd} {texpose} {vddd} {texpose+100p} 0)
xdclock  sclock  clk    VBENCH 0 logic_drive
xdreset  sreset  rst_n  VBENCH 0 logic_drive
xdexpose sexpose expose VBENCH 0 logic_drive

* ---- channel ------------------------------------------------------------------------------
xtop E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3
+ OUTP OUTN clk rst_n expose valid pix0 pix1 pix2 pix3 exp frame VDDA VDDD 0 kreadcolumn
xloadp OUTP 0 sampler
xloadn OUTN 0 sampler

* Logic outputs go to the next stage's inputs.
xwvalid valid 0 cparasitic c=10f
xwpix0  pix0  0 cparasitic c=10f
xwpix1  pix1  0 cparasitic c=10f
xwpix2  pix2  0 cparasitic c=10f
xwpix3  pix3  0 cparasitic c=10f
xwexp   exp   0 cparasitic c=10f
xwframe frame 0 cparasitic c=10f

* ---- sensor models ------------------------------------------------------------------------
xpattern E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3 0
+ frame_pattern ton={tcharge} tw={twidth}

.csparam tstop={tstop} vhalf={vddd/2} supply={vdd} logic={vddd}

.control
set num_threads=1
save v(outp) v(outn) v(valid) v(frame) i(vdda) i(vddd)
tran 1n $&tstop 0 3n
let vdiff = v(outp) - v(outn)

* ---- power over READ ----------------------------------------------------------------------
meas tran read_start when v(frame)=$&vhalf rise=1
meas tran read_end   when v(frame)=$&vhalf fall=1
meas tran analog_a avg i(vdda) from=$&read_start to=$&read_end
meas tran logic_a  avg i(vddd) from=$&read_start to=$&read_end
let power_mw = -(analog_a*supply + logic_a*logic)*1e3
print power_mw

* ---- pixel samples ------------------------------------------------------------------------
meas tran t0 when v(valid)=$&vhalf fall=1
meas tran out0 find vdiff at=$&t0
echo "sample 0 60000 $&out0"
meas tran t1 when v(valid)=$&vhalf fall=2
meas tran out1 find vdiff at=$&t1
echo "sample 1 0 $&out1"
meas tran t2 when v(valid)=$&vhalf fall=3
meas tran out2 find vdiff at=$&t2
echo "sample 2 28000 $&out2"
meas tran t3 when v(valid)=$&vhalf fall=4
meas tran out3 find vdiff at=$&t3
echo "sample 3 44000 $&out3"
meas tran t4 when v(valid)=$&vhalf fall=5
meas tran out4 find vdiff at=$&t4
echo "sample 4 8000 $&out4"
meas tran t5 when v(valid)=$&vhalf fall=6
meas tran out5 find vdiff at=$&t5
echo "sample 5 52000 $&out5"
meas tran t6 when v(valid)=$&vhalf fall=7
meas tran out6 find vdiff at=$&t6
echo "sample 6 20000 $&out6"
meas tran t7 when v(valid)=$&vhalf fall=8
meas tran out7 find vdiff at=$&t7
echo "sample 7 36000 $&out7"
meas tran t8 when v(valid)=$&vhalf fall=9
meas tran out8 find vdiff at=$&t8
echo "sample 8 56000 $&out8"
meas tran t9 when v(valid)=$&vhalf fall=10
meas tran out9 find vdiff at=$&t9
echo "sample 9 4000 $&out9"
meas tran t10 when v(valid)=$&vhalf fall=11
meas tran out10 find vdiff at=$&t10
echo "sample 10 40000 $&out10"
meas tran t11 when v(valid)=$&vhalf fall=12
meas tran out11 find vdiff at=$&t11
echo "sample 11 12000 $&out11"
meas tran t12 when v(valid)=$&vhalf fall=13
meas tran out12 find vdiff at=$&t12
echo "sample 12 24000 $&out12"
meas tran t13 when v(valid)=$&vhalf fall=14
meas tran out13 find vdiff at=$&t13
echo "sample 13 48000 $&out13"
meas tran t14 when v(valid)=$&vhalf fall=15
meas tran out14 find vdiff at=$&t14
echo "sample 14 16000 $&out14"
meas tran t15 when v(valid)=$&vhalf fall=16
meas tran out15 find vdiff at=$&t15
echo "sample 15 32000 $&out15"
.endc
.end
