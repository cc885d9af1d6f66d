* kreadcolumn power, first row of READ with the sequencer as kit transistors
* ------------------------------------------------------------------------------------------
* The stimulus is the frame's up to the end of row 0: release at 4 ticks, FLUSH, EXPOSE of
* about 28 ticks, then READ. Shorter stimuli stopped with 'timestep too small'. VDDA and VDDD
* power is averaged over the 64 ticks of row 0 from the rise of frame.

.include ../spice/kreadcolumn.spice
.include include/ase.spice
.include include/frame_pattern.spice
.include include/sampler.spice
.include include/controls.spice

* KLU solves the matrix, as in the other transient benches; at tt it gave the same power
* (design notes, item 10.3).
.option klu

.param tick     = 15.625n
.param trelease = {4*tick}
.param tcharge  = {15*tick}
.param twidth   = {10*tick}
.param texpose  = {28*tick}
.param tstop    = {96*tick}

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

.csparam tstop={tstop} tick={tick} vhalf={vddd/2} supply={vdd} logic={vddd}

.control
set num_threads=1
save v(frame) i(vdda) i(vddd)
tran 1n $&tstop 0 3n

* ---- power over one row -------------------------------------------------------------------
meas tran read_start when v(frame)=$&vhalf rise=1
let read_end = read_start + 64*tick
meas tran analog_a avg i(vdda) from=$&read_start to=$&read_end
meas tran logic_a  avg i(vddd) from=$&read_start to=$&read_end
echo "rail vdda $&supply $&analog_a"
echo "rail vddd $&logic $&logic_a"
.endc
.end
