* kreadcolumn frame, 16 pixels read at 4 Mpixel/s with the sequencer co-simulated
* ------------------------------------------------------------------------------------------
* The sequencer is its synthesised gate netlist in Icarus, driving the channel through kit
* buffers. After rst_n rises it runs FLUSH (8 ticks), EXPOSE while expose is high, then READ.
* The charge pattern puts a small charge after full scale in the next column, so Cf reset
* residue shows up. Each pixel is sampled as valid falls, at the end of its transfer.

.include ../spice/kreadcolumn_cosim.spice
.include include/ase.spice
.include include/frame_pattern.spice
.include include/sampler.spice
.include include/controls.spice

* KLU solves the matrix: at slow_cold it took a quarter less time than Sparse 1.3 and
* moved no printed figure (design notes, item 10.3).
.option klu

.param tick     = 15.625n
.param tassert  = 2n
.param trelease = {4*tick}
.param tcharge  = {15*tick}
.param twidth   = {10*tick}
.param texpose  = {28*tick}
.param tstop    = {284*tick}

* ---- supplies -----------------------------------------------------------------------------
vdda   VDDA   0 {vdd}
vddd   VDDD   0 {vddd}
vbench VBENCH 0 {vddd}

* ---- clock, reset and expose --------------------------------------------------------------
* rst_n starts high and falls before the first clock edge, so that reset acts on a real
* negedge in Icarus whatever its input held before time 0.
vclock  sclock  0 pulse(0 {vddd} {tick/2} 100p 100p {tick/2-100p} {tick})
vreset  sreset  0 pwl(0 {vddd} {tassert} {vddd} {tassert+100p} 0 {trelease} 0
+ {trelease+100p} {vddd})
vexpose sexpose 0 pwl(0 {vddd} {texpose} {vddd} {texpose+100p} 0)
xdclock  sclock  clk    VBENCH 0 logic_drive
xdreset  sreset  rst_n  VBENCH 0 logic_drive
xdexpose sexpose expose VBENCH 0 logic_drive

* ---- channel ------------------------------------------------------------------------------
xtop E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3
+ OUTP OUTN clk rst_n expose valid known VDDA VDDD 0 kreadcolumn_cosim
xloadp OUTP 0 sampler
xloadn OUTN 0 sampler
xwvalid valid 0 cparasitic c=10f

* ---- sensor models ------------------------------------------------------------------------
xpattern E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3 0
+ frame_pattern ton={tcharge} tw={twidth}

.csparam tstop={tstop} tick={tick} vhalf={vddd/2} logic={vddd}

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for any XSPICE device, which nearly doubled the run time
* while moving no sample by more than 0.14 mV, so the default is kept as in the other benches.
set xtrtol=7
* Trapezoidal integration: on the extracted sc_amp, gear took 6.5 CPU-min at slow_cold
* against 4.8 with trap, and trap moved no sample by more than 0.26 mV at any corner
* (design notes, item 7.6).
option method=trap
save v(outp) v(outn) v(valid) v(known)
tran 1n $&tstop 0 3n
let vdiff = v(outp) - v(outn)

* ---- unknown controls ---------------------------------------------------------------------
* Controls change only at clock edges, so the time that known is low, counted from the first
* clock edge and taken in ticks, is the number of ticks with an unknown control.
let tfirst = tick/2
meas tran known_integral integ v(known) from=$&tfirst to=$&tstop
let unknown_span = (tstop - tfirst - known_integral/logic)/tick
print unknown_span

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
