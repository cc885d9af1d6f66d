kreadcolumn over-range, 200 ke- and 2 Me- in pixel 0,0 with 10 ke- in pixel 0,1
* ------------------------------------------------------------------------------------------
* overrange.sp  over-range pixel, its neighbour and the next read
* ------------------------------------------------------------------------------------------
* Row 0 is read five times with the product's row schedule (64 ticks, all four columns).
* Read 1 is the reference (30 ke- and 10 ke-), reads 2 and 3 put 200 ke- and 2 Me- on
* pixel 0,0, and read 4 repeats the reference. The 10 ke- neighbour in reads 2 and 3 and
* both pixels in read 4 must match read 1 within 1 % of full scale. It is a recorded run,
* not a row: `make overrange` runs it through runs/recorded.toml at the three corners.

.include include/bench_channel.spice
.include include/controls.spice

.param tick   = 15.625n
.param tr     = 100p
.param hi     = {vddd}
.param tp     = {64*tick}
.param tgap   = {58.5*tick}

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* ---- row schedule, first period in the reset state, then repeated ------------------------
.param b0 = {18*tick}
.param b1 = {29*tick}
.param b2 = {40*tick}
.param b3 = {51*tick}
vrst0 srst0 0 pwl(0 {hi} {15*tick} {hi} {15*tick+tr} 0 {tp} 0 {tp+11*tick} 0 {tp+11*tick+tr} {hi}
+ {tp+15*tick} {hi} {tp+15*tick+tr} 0 {2*tp} 0) r={tp}
vphi1 sphi1 0 pwl(0 0 {tick} 0 {tick+tr} {hi} {10*tick} {hi} {10*tick+tr} 0 {tp} 0) r=0
vphi2 sphi2 0 pwl(0 0
+ {b0+tick} 0 {b0+tick+tr} {hi} {b0+7*tick} {hi} {b0+7*tick+tr} 0
+ {b1+tick} 0 {b1+tick+tr} {hi} {b1+7*tick} {hi} {b1+7*tick+tr} 0
+ {b2+tick} 0 {b2+tick+tr} {hi} {b2+7*tick} {hi} {b2+7*tick+tr} 0
+ {b3+tick} 0 {b3+tick+tr} {hi} {b3+7*tick} {hi} {b3+7*tick+tr} 0 {tp} 0) r=0
vphir sphir 0 pwl(0 {hi}
+ {b0} {hi} {b0+tr} 0 {b0+8*tick} 0 {b0+8*tick+tr} {hi}
+ {b1} {hi} {b1+tr} 0 {b1+8*tick} 0 {b1+8*tick+tr} {hi}
+ {b2} {hi} {b2+tr} 0 {b2+8*tick} 0 {b2+8*tick+tr} {hi}
+ {b3} {hi} {b3+tr} 0 {b3+8*tick} 0 {b3+8*tick+tr} {hi} {tp} {hi}) r=0
vcs0 scs0 0 pwl(0 {hi} {10*tick} {hi} {10*tick+tr} 0
+ {b0+tick} 0 {b0+tick+tr} {hi} {b0+7*tick} {hi} {b0+7*tick+tr} 0 {tp} 0
+ {tp+tick} 0 {tp+tick+tr} {hi} {tp+10*tick} {hi} {tp+10*tick+tr} 0
+ {tp+b0+tick} 0 {tp+b0+tick+tr} {hi} {tp+b0+7*tick} {hi} {tp+b0+7*tick+tr} 0 {2*tp} 0) r={tp}
vcs1 scs1 0 pwl(0 {hi} {10*tick} {hi} {10*tick+tr} 0
+ {b1+tick} 0 {b1+tick+tr} {hi} {b1+7*tick} {hi} {b1+7*tick+tr} 0 {tp} 0
+ {tp+tick} 0 {tp+tick+tr} {hi} {tp+10*tick} {hi} {tp+10*tick+tr} 0
+ {tp+b1+tick} 0 {tp+b1+tick+tr} {hi} {tp+b1+7*tick} {hi} {tp+b1+7*tick+tr} 0 {2*tp} 0) r={tp}
vcs2 scs2 0 pwl(0 {hi} {10*tick} {hi} {10*tick+tr} 0
+ {b2+tick} 0 {b2+tick+tr} {hi} {b2+7*tick} {hi} {b2+7*tick+tr} 0 {tp} 0
+ {tp+tick} 0 {tp+tick+tr} {hi} {tp+10*tick} {hi} {tp+10*tick+tr} 0
+ {tp+b2+tick} 0 {tp+b2+tick+tr} {hi} {tp+b2+7*tick} {hi} {tp+b2+7*tick+tr} 0 {2*tp} 0) r={tp}
vcs3 scs3 0 pwl(0 {hi} {10*tick} {hi} {10*tick+tr} 0
+ {b3+tick} 0 {b3+tick+tr} {hi} {b3+7*tick} {hi} {b3+7*tick+tr} 0 {tp} 0
+ {tp+tick} 0 {tp+tick+tr} {hi} {tp+10*tick} {hi} {tp+10*tick+tr} 0
+ {tp+b3+tick} 0 {tp+b3+tick+tr} {hi} {tp+b3+7*tick} {hi} {tp+b3+7*tick+tr} 0 {2*tp} 0) r={tp}
vhigh shigh 0 dc {hi}
vlow  slow  0 dc 0
xdrive srst0 shigh shigh shigh shigh slow slow slow scs0 scs1 scs2 scs3 sphi1 sphi2 sphir
+ lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD 0 control_drive

* ---- channel and charges ------------------------------------------------------------------
xbench E0 E4 OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD 0 bench_channel
xover0 E0 0 ase_pulse electrons=30000   ton={0*tp + tgap} tw=60n
xover1 E0 0 ase_pulse electrons=200000  ton={1*tp + tgap} tw=60n
xover2 E0 0 ase_pulse electrons=2000000 ton={2*tp + tgap} tw=60n
xover3 E0 0 ase_pulse electrons=30000   ton={3*tp + tgap} tw=60n
xnext0 xbench.e1 0 ase_pulse electrons=10000 ton={0*tp + tgap} tw=60n
xnext1 xbench.e1 0 ase_pulse electrons=10000 ton={1*tp + tgap} tw=60n
xnext2 xbench.e1 0 ase_pulse electrons=10000 ton={2*tp + tgap} tw=60n
xnext3 xbench.e1 0 ase_pulse electrons=10000 ton={3*tp + tgap} tw=60n

.csparam tstop={5*tp} span={tp} first={25*tick} second={36*tick}

.control
set num_threads=1
save v(outp) v(outn) v(e0) v(xbench.xchannel.col0)
tran 1n $&tstop 0 3n
let vdiff = v(outp) - v(outn)
let t11 = span + first
let t12 = span + second
let t21 = 2*span + second
let t31 = 3*span + second
let t41 = 4*span + first
let t42 = 4*span + second
meas tran ref_pixel  find vdiff at=$&t11
meas tran ref_next   find vdiff at=$&t12
meas tran next_200k  find vdiff at=$&t21
meas tran next_2m    find vdiff at=$&t31
meas tran after_pixel find vdiff at=$&t41
meas tran after_next  find vdiff at=$&t42
meas tran node_min   min v(e0)
meas tran column_min min v(xbench.xchannel.col0)

* ---- errors in % of full scale, full scale from the reference's 30 ke- ---------------------
let full_scale = 2*ref_pixel
let next_200k_pct = 100*abs(next_200k - ref_next)/full_scale
let next_2m_pct = 100*abs(next_2m - ref_next)/full_scale
let after_pixel_pct = 100*abs(after_pixel - ref_pixel)/full_scale
let after_next_pct = 100*abs(after_next - ref_next)/full_scale
print next_200k_pct
print next_2m_pct
print after_pixel_pct
print after_next_pct
let worst_pct = max(max(next_200k_pct, next_2m_pct), max(after_pixel_pct, after_next_pct))
print worst_pct
.endc
.end
