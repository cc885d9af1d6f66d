* kreadcolumn pixel: the drawn pixel read on its column at 0 to 60,000 e- in 10,000 e- steps
* ------------------------------------------------------------------------------------------
* pixel.sp  integral nonlinearity of the drawn pixel on its column
* ------------------------------------------------------------------------------------------
* Frames as the sequencer runs them: FLUSH (8 ticks, every row in reset), EXPOSE (28 ticks,
* as in the frame bench) and READ of rows 0 to 3 (64 ticks each). The pixel under test is
* in row 3, which is read last, so its node holds its charge and dark current for the
* longest integration of the frame (3.6 us) while rows 0 to 2 drive the column. Frame 0
* warms the bias up: the pixel resets pull VRST about 2 mV below its operating point within
* the first frame, which read 0 e- 1.5 mV high and alone made 0.49 % FS at tt. Frame k + 1
* then injects k times 10,000 e- during EXPOSE, and the column is sampled as PHI1 ends in
* row 3's read (tick 10), when CS would open on the sampling capacitor.
* The column carries the sink, four pixels (three unselected while row 3 is read), its
* estimated wire and the sampling load: Cs of four half units to a top plate that a closed
* switch holds at VCM, as the amplifier's input tgate does through PHI1. Sink, bias and
* level shifters are the drawn cells, so the row simulates every cell's extraction. The row lines come from
* the row driver's level shifters and inverters on VDDA, each with the 160 fF wire estimate
* of the array.

.include ../spice/row_driver.spice
.include include/ase.spice
.include include/controls.spice

* KLU solves the matrix: with Sparse 1.3 the fast_hot run stopped with 'timestep too small'
* on the bias core's PG node as the four reset lines rose together at the end of FLUSH.
.option klu

.param tick   = 15.625n
.param tr     = 100p
.param hi     = {vddd}
.param frame  = {292*tick}
.param expose = {8*tick}
.param read3  = {228*tick}

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
xbias VDDA 0 VBN VBNC VBP VBPC VBCM VCM VRST VAB bias

* ---- row controls -------------------------------------------------------------------------
* One frame, repeated. Row r is read from tick 36 + 64 r: SEL[r] rises at tick 0 of its
* read, the previous row's SEL falls at tick 1, RSTB[r] is low from tick 11 to 15. SEL3
* stays on from row 3's read through the next FLUSH and EXPOSE.
.param f0 = {8*tick}
.param r0 = {36*tick}
.param r1 = {100*tick}
.param r2 = {164*tick}
.param r3 = {228*tick}
vrst0 srst0 0 pwl(0 {hi} {f0} {hi} {f0+tr} 0 {r0+11*tick} 0 {r0+11*tick+tr} {hi}
+ {r0+15*tick} {hi} {r0+15*tick+tr} 0 {frame-tr} 0 {frame} {hi}) r=0
vrst1 srst1 0 pwl(0 {hi} {f0} {hi} {f0+tr} 0 {r1+11*tick} 0 {r1+11*tick+tr} {hi}
+ {r1+15*tick} {hi} {r1+15*tick+tr} 0 {frame-tr} 0 {frame} {hi}) r=0
vrst2 srst2 0 pwl(0 {hi} {f0} {hi} {f0+tr} 0 {r2+11*tick} 0 {r2+11*tick+tr} {hi}
+ {r2+15*tick} {hi} {r2+15*tick+tr} 0 {frame-tr} 0 {frame} {hi}) r=0
vrst3 srst3 0 pwl(0 {hi} {f0} {hi} {f0+tr} 0 {r3+11*tick} 0 {r3+11*tick+tr} {hi}
+ {r3+15*tick} {hi} {r3+15*tick+tr} 0 {frame-tr} 0 {frame} {hi}) r=0
vsel0 ssel0 0 pwl(0 0 {r0} 0 {r0+tr} {hi} {r1+tick} {hi} {r1+tick+tr} 0 {frame} 0) r=0
vsel1 ssel1 0 pwl(0 0 {r1} 0 {r1+tr} {hi} {r2+tick} {hi} {r2+tick+tr} 0 {frame} 0) r=0
vsel2 ssel2 0 pwl(0 0 {r2} 0 {r2+tr} {hi} {r3+tick} {hi} {r3+tick+tr} 0 {frame} 0) r=0
vsel3 ssel3 0 pwl(0 {hi} {r0+tick} {hi} {r0+tick+tr} 0 {r3} 0 {r3+tr} {hi} {frame} {hi}) r=0
xdrst0 srst0 lv_rst0 VDDD 0 logic_drive
xdrst1 srst1 lv_rst1 VDDD 0 logic_drive
xdrst2 srst2 lv_rst2 VDDD 0 logic_drive
xdrst3 srst3 lv_rst3 VDDD 0 logic_drive
xdsel0 ssel0 lv_sel0 VDDD 0 logic_drive
xdsel1 ssel1 lv_sel1 VDDD 0 logic_drive
xdsel2 ssel2 lv_sel2 VDDD 0 logic_drive
xdsel3 ssel3 lv_sel3 VDDD 0 logic_drive
xrow lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ RSTB0 RSTB1 RSTB2 RSTB3 SEL0 SEL1 SEL2 SEL3 VDDD VDDA 0 row_driver
xwrstb0 RSTB0 0 cparasitic c=160f
xwrstb1 RSTB1 0 cparasitic c=160f
xwrstb2 RSTB2 0 cparasitic c=160f
xwrstb3 RSTB3 0 cparasitic c=160f
xwsel0  SEL0  0 cparasitic c=160f
xwsel1  SEL1  0 cparasitic c=160f
xwsel2  SEL2  0 cparasitic c=160f
xwsel3  SEL3  0 cparasitic c=160f

* ---- column -------------------------------------------------------------------------------
xpix0 E0 COL RSTB0 SEL0 VRST VAB VDDA 0 pixel
xpix1 E1 COL RSTB1 SEL1 VRST VAB VDDA 0 pixel
xpix2 E2 COL RSTB2 SEL2 VRST VAB VDDA 0 pixel
xpix3 E3 COL RSTB3 SEL3 VRST VAB VDDA 0 pixel
xase0 E0 0 ase
xase1 E1 0 ase
xase2 E2 0 ase
xase3 E3 0 ase
xsink COL VBN VBNC 0 col_sink
xwcol COL 0 cparasitic c=80f

* ---- sampling load ------------------------------------------------------------------------
xcs0 TP COL cap_cmim w=5.71u l=5.71u
xcs1 TP COL cap_cmim w=5.71u l=5.71u
xcs2 TP COL cap_cmim w=5.71u l=5.71u
xcs3 TP COL cap_cmim w=5.71u l=5.71u
* the closed switch is the amplifier's input tgate, drawn inside sc_amp, so its two kit
* devices stand here with the tgate's sizes
xcswn TP VDDA VCM 0 sg13_hv_nmos w=6u l=0.45u ng=2 m=1
xcswp VCM 0 TP VDDA sg13_hv_pmos w=6u l=0.4u ng=2 m=1

* ---- charges ------------------------------------------------------------------------------
xcharge1 E3 0 ase_pulse electrons=10000 ton={2*frame + expose + 4*tick} tw={10*tick}
xcharge2 E3 0 ase_pulse electrons=20000 ton={3*frame + expose + 4*tick} tw={10*tick}
xcharge3 E3 0 ase_pulse electrons=30000 ton={4*frame + expose + 4*tick} tw={10*tick}
xcharge4 E3 0 ase_pulse electrons=40000 ton={5*frame + expose + 4*tick} tw={10*tick}
xcharge5 E3 0 ase_pulse electrons=50000 ton={6*frame + expose + 4*tick} tw={10*tick}
xcharge6 E3 0 ase_pulse electrons=60000 ton={7*frame + expose + 4*tick} tw={10*tick}

.csparam frame={frame} sample={frame + read3 + 10*tick} tstop={7*frame + read3 + 16*tick}

.control
set num_threads=1
save v(col)
tran 1n $&tstop 0 3n

* Each sample is cleared first, so a failed meas leaves a short sample line, which the
* post-processing rejects, instead of an old value.
let k = 0
while k < 7
  let at = k*frame + sample
  let electrons = k*10000
  unlet held
  meas tran held find v(col) at=$&at
  echo "sample $&k $&electrons $&held"
  let k = k + 1
end
.endc
.end
