* kreadcolumn startup: bias start-up after VDDA ramps of 1 us and 100 us
* ------------------------------------------------------------------------------------------
* startup.sp  start-up of the constant-gm bias with its real loads
* ------------------------------------------------------------------------------------------
* A VDDA ramp alone pushes enough charge into the beta multiplier to start it, even with no
* start-up device. Two kit devices that the bench drives therefore hold the core in its
* zero-current state (PG at VDDA, VBN at VSS) until VDDA passes 90 %, and release it with a
* 10 ns edge. From then on only the start-up circuit can move the core, and the release
* edges couple towards the zero-current state, not away from it.
* The start-up time runs from that release to the last moment that the current of column
* sink 0 lies more than 5 % from its value at the operating point with VDDA at its final
* value, and the run goes on until 4 us after the ramp ends. Where the current is still off
* at the end, or the operating point has no running bias, the time from the release to the
* end is printed, so the row fails. The worse ramp is kept.

.include include/ase.spice
.include include/sampler.spice
.include ../spice/pixel_array.spice
.include ../spice/sc_amp.spice

* Starting guesses for the operating point at the final VDDA, at the reset state's levels:
* pixel nodes at VRST (0.7 VDDA), columns one follower V_GS below, outputs and CMC near VCM.
* With the start-up device removed (the planted fault), Newton found no operating point at
* slow_cold without them, so the row had no value (design notes, item 10.2). A nodeset only
* starts the iteration: the solution is the circuit's own, and no element is added.
.nodeset v(e0)={0.7*vdd} v(e1)={0.7*vdd} v(e2)={0.7*vdd} v(e3)={0.7*vdd} v(e4)={0.7*vdd}
+ v(e5)={0.7*vdd} v(e6)={0.7*vdd} v(e7)={0.7*vdd} v(e8)={0.7*vdd} v(e9)={0.7*vdd}
+ v(e10)={0.7*vdd} v(e11)={0.7*vdd} v(e12)={0.7*vdd} v(e13)={0.7*vdd} v(e14)={0.7*vdd}
+ v(e15)={0.7*vdd} v(ed0)={0.7*vdd} v(ed1)={0.7*vdd} v(ed2)={0.7*vdd} v(ed3)={0.7*vdd}
+ v(col0)={0.7*vdd-1} v(col1)={0.7*vdd-1} v(col2)={0.7*vdd-1} v(col3)={0.7*vdd-1}
+ v(cold0)={0.7*vdd-1} v(cold1)={0.7*vdd-1} v(cold2)={0.7*vdd-1} v(cold3)={0.7*vdd-1}
+ v(outp)={0.36*vdd} v(outn)={0.36*vdd} v(cmc)={0.36*vdd}

* tstart is repeated in the control block, where every vector that outlives one
* analysis is made before the first, so that it belongs to no analysis' plot.
.param tramp     = 1u
.param tstart    = 0.2u
.param reference = 0
.param trelease  = {tstart + 0.9*tramp}

* ---- supply and bias ----------------------------------------------------------------------
vdda VDDA 0 pwl(0 {reference*vdd} {tstart} {reference*vdd} {tstart+tramp} {vdd})
xbias VDDA 0 VBN VBNC VBP VBPC VBCM VCM VRST VAB bias

* ---- core hold ----------------------------------------------------------------------------
* The PMOS gate goes to the final VDDA while VDDA is still rising, so it stays off.
vholdn holdn 0 pwl(0 {(1-reference)*vdd} {trelease} {(1-reference)*vdd} {trelease+10n} 0)
vholdp holdp 0 pwl(0 {reference*vdd} {trelease} {reference*vdd} {trelease+10n} {vdd})
xholdn VBN holdn 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xholdp xbias.pg holdp VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=1 m=1

* ---- pixels in the sequencer's reset state: every row in reset, row 3 selected ------------
xase0  E0  0 ase
xase1  E1  0 ase
xase2  E2  0 ase
xase3  E3  0 ase
xase4  E4  0 ase
xase5  E5  0 ase
xase6  E6  0 ase
xase7  E7  0 ase
xase8  E8  0 ase
xase9  E9  0 ase
xase10 E10 0 ase
xase11 E11 0 ase
xase12 E12 0 ase
xase13 E13 0 ase
xase14 E14 0 ase
xase15 E15 0 ase
xdark0 ED0 0 ase units=4
xdark1 ED1 0 ase units=4
xdark2 ED2 0 ase units=4
xdark3 ED3 0 ase units=4
xarray E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3
+ COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 0 0 0 0 0 0 0 VDDA VRST VAB VDDA 0 pixel_array

* ---- column sinks -------------------------------------------------------------------------
* sink 0 returns through the current sense
xsink0 COL0 VBN VBNC SINK0 col_sink
vsense SINK0 0 dc 0
xsink1 COL1 VBN VBNC 0 col_sink
xsink2 COL2 VBN VBNC 0 col_sink
xsink3 COL3 VBN VBNC 0 col_sink
xsinkd0 COLD0 VBN VBNC 0 col_sink
xsinkd1 COLD1 VBN VBNC 0 col_sink
xsinkd2 COLD2 VBN VBNC 0 col_sink
xsinkd3 COLD3 VBN VBNC 0 col_sink

* ---- amplifier in the reset state: PHIR and every CS closed -------------------------------
xamp COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 OUTP OUTN OUTP OUTN CMC CMC
+ VDDA VDDA VDDA VDDA 0 0 0 0
+ VDDA 0 0 VDDA 0 VDDA VCM VBP VBPC VBN VBNC VBCM VDDA 0 sc_amp
xloadp OUTP 0 sampler
xloadn OUTN 0 sampler

.control
set num_threads=1
let tstart = 0.2e-6
let window = 4e-6
let start = vector(2)
let ramps = vector(2)
let ramps[0] = 1e-6
let ramps[1] = 100e-6
let k = 0
let tr = 0
let trelease = 0
let tend = 0
let tlast = 0
let ilast = 0
let running = 1

* ---- running current at the final VDDA ----------------------------------------------------
alterparam reference = 1
reset
op
let iref = i(vsense)
set iref = "$&iref"
let iref_ua = iref*1e6
print iref_ua
if abs(iref) < 1e-6
  echo "the bias is not running at the operating point with VDDA at its final value"
  let running = 0
end
alterparam reference = 0

* ---- ramps --------------------------------------------------------------------------------
while k < 2
  let tr = ramps[k]
  alterparam tramp = $&tr
  reset
  let trelease = tstart + 0.9*ramps[k]
  let tend = tstart + ramps[k] + window
  tran 2n $&tend 0 20n
  let off = abs(i(vsense) - $iref) gt 0.05*abs($iref)
  let tlast = vecmax(off*time)
  let ilast = i(vsense)[length(time)-1]
  let start[k] = (tlast - trelease)*1e6
  if start[k] < 0
    let start[k] = 0
  end
  if off[length(off)-1] = 1 | running = 0
    echo "ramp $&tr s: no start within the run, so the time from the release to its end is kept"
    let start[k] = (tend - trelease)*1e6
  end
  echo "ramp $&tr s: released at $&trelease s, sink 0 at $&ilast A, last off 5 % at $&tlast s"
  let k = k + 1
end

let start_us = start[0]
if start[1] > start[0]
  let start_us = start[1]
end
print start_us
.endc
.end
