* level shifter delay with its real driver and load
* ------------------------------------------------------------------------------------------
* shifter.sp  level shifter delay from IN to OUT and OUTB
* ------------------------------------------------------------------------------------------

.param tr    = 100p
.param trise = 20n
.param tfall = 70n

vvddd VDDD 0 {vddd}
vvdda VDDA 0 {vdd}

* ---- input from the logic ----------------------------------------------------------------
* A kit buffer on VDDD, fed like every logic control of the benches, drives the 60 fF of
* control wire from the sequencer.
vdrive drive 0 pwl(0 0 {trise} 0 {trise+tr} {vddd} {tfall} {vddd} {tfall+tr} 0)
rdrive drive drive_in 100
xdrive in drive_in VDDD 0 sg13g2_buf_2
xwin   in 0 cparasitic c=60f

* ---- shifter and its load ----------------------------------------------------------------
* Both outputs drive the largest next stage of the drivers, a row line buffer with its
* 160 fF of row line, so that either output is judged at its worst.
xshift in out outb VDDD VDDA 0 level_shifter
xloadp  line  out  VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xloadn  line  out  0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1
xloadbp lineb outb VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xloadbn lineb outb 0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1
xwline  line  0 cparasitic c=160f
xwlineb lineb 0 cparasitic c=160f

.csparam tstop={tfall + 50n}
.csparam half_d={vddd/2} half_a={vdd/2}

.control
set num_threads=1
save v(in) v(out) v(outb)
tran 10p $&tstop

* ---- delays from IN at VDDD/2 to each output at VDDA/2 -----------------------------------
* A failed measurement keeps the value set here, and the run then exits with an error.
let out_rise = -1
let out_fall = -1
let outb_rise = -1
let outb_fall = -1
meas tran out_rise  trig v(in) val=$&half_d rise=1 targ v(out)  val=$&half_a rise=1
meas tran outb_fall trig v(in) val=$&half_d rise=1 targ v(outb) val=$&half_a fall=1
meas tran out_fall  trig v(in) val=$&half_d fall=1 targ v(out)  val=$&half_a fall=1
meas tran outb_rise trig v(in) val=$&half_d fall=1 targ v(outb) val=$&half_a rise=1
if (out_rise <= 0) | (out_fall <= 0) | (outb_rise <= 0) | (outb_fall <= 0)
  echo "shifter: a delay measurement failed"
  quit 1
end

let delays = vector(4)
let delays[0] = out_rise*1e9
let delays[1] = out_fall*1e9
let delays[2] = outb_rise*1e9
let delays[3] = outb_fall*1e9
let delay_ns = vecmax(delays)
echo delays in ns for OUT rising and falling then OUTB rising and falling: $&delays
echo "delay_ns = $&delay_ns"
quit 0
.endc
.end
