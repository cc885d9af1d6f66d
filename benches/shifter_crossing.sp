level shifter crossing at VDDD 1.08 V, VDDA 3.6 V, hv and lv mos_sf, 0 C
* ------------------------------------------------------------------------------------------
* shifter_crossing.sp  level shifter at its worst supply crossing
* ------------------------------------------------------------------------------------------
* No locked corner holds this crossing, so the deck names its own libraries. Run it with
* `make shifter-crossing`, which supplies the kit's .spiceinit (OSDI models, model path).

.lib cornerMOSlv.lib mos_sf
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/level_shifter.spice
.temp 0
.options method=gear reltol=1e-4

* ---- supplies and input ------------------------------------------------------------------
vvddd vddd 0 1.08
vvdda vdda 0 3.6
vdrive drive 0 pwl(0 0 20n 0 20.2n 1.08 70n 1.08 70.2n 0)
xdrive in drive vddd 0 sg13g2_buf_1

* ---- shifter with the largest next stage of the drivers ----------------------------------
xshift in out outb vddd vdda 0 level_shifter
xloadp  line  out  vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xloadn  line  out  0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1
xloadbp lineb outb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xloadbn lineb outb 0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1
xwire  line  0 cparasitic c=150f
xwireb lineb 0 cparasitic c=150f

.control
set num_threads=1
save v(in) v(out) v(outb) i(vvdda)
tran 10p 120n

* ---- delays from IN at VDDD/2 to each output at VDDA/2 -----------------------------------
* A failed measurement keeps the value set here, and the run then exits with an error.
let out_rise = -1
let out_fall = -1
let outb_rise = -1
let outb_fall = -1
meas tran out_rise  trig v(in) val=0.54 rise=1 targ v(out)  val=1.8 rise=1
meas tran outb_fall trig v(in) val=0.54 rise=1 targ v(outb) val=1.8 fall=1
meas tran out_fall  trig v(in) val=0.54 fall=1 targ v(out)  val=1.8 fall=1
meas tran outb_rise trig v(in) val=0.54 fall=1 targ v(outb) val=1.8 rise=1
if (out_rise < 0) | (out_fall < 0) | (outb_rise < 0) | (outb_fall < 0)
  echo "shifter_crossing: a delay measurement failed"
  quit 1
end

* ---- idle VDDA current with IN high and with IN low --------------------------------------
meas tran idle_high avg i(vvdda) from=55n to=68n
meas tran idle_low  avg i(vvdda) from=105n to=118n

let out_rise_ns = out_rise*1e9
let out_fall_ns = out_fall*1e9
let outb_rise_ns = outb_rise*1e9
let outb_fall_ns = outb_fall*1e9
let idle_high_na = -idle_high*1e9
let idle_low_na = -idle_low*1e9
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "idle_high_na = $&idle_high_na"
echo "idle_low_na = $&idle_low_na"
quit 0
.endc
.end
