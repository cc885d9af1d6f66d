* kreadcolumn startup: bias start-up after VDDA ramps of 1 us and 100 us
* ------------------------------------------------------------------------------------------
* startup.sp  start-up of the constant-gm bias with its real loads
* ------------------------------------------------------------------------------------------
* The start-up time runs from VDDA passing 90 % of its final value to the last moment that
* the current of column sink 0 lies more than 5 % from its final value. It is clamped at zero
* where the current settles before VDDA reaches 90 %, and the worse of the two ramps is kept.

.include include/sampler.spice
.include ../spice/sc_amp.spice

* tstart is repeated in the control block
.param tramp = 1u
.param tstart = 0.2u

vdda VDDA 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
xbias VDDA 0 VBN VBNC VBP VBPC VBCM VCM VRST VAB bias

* ---- columns: followers modelled as a source at one third of VDDA through 2 kohm ----------
ecol colsrc 0 VDDA 0 0.33
rcol0 colsrc COLS0 2k
rcol1 colsrc COL1 2k
rcol2 colsrc COL2 2k
rcol3 colsrc COL3 2k
rcold colsrc COLD 2k
vsense COLS0 COL0 dc 0
xsink0 COL0 VBN VBNC 0 col_sink
xsink1 COL1 VBN VBNC 0 col_sink
xsink2 COL2 VBN VBNC 0 col_sink
xsink3 COL3 VBN VBNC 0 col_sink
xsinkd COLD VBN VBNC 0 col_sink

* ---- amplifier in reset: PHIR on, every CS open ---------------------------------------------
xamp COL0 COL1 COL2 COL3 COLD OUTP OUTN 0 0 0 0 VDDA VDDA VDDA VDDA
+ VDDA 0 VDDA 0 0 VDDA VCM VBP VBPC VBN VBNC VBCM VDDA 0 sc_amp
xloadp OUTP 0 sampler
xloadn OUTN 0 sampler

.control
set num_threads=1
let start = vector(2)
let ramps = vector(2)
let ramps[0] = 1e-6
let ramps[1] = 100e-6
let k = 0
while k < 2
  let tr = ramps[k]
  alterparam tramp = $&tr
  reset
  let tend = 0.2e-6 + ramps[k] + 6e-6
  tran 2n $&tend
  let isink = i(vsense)
  let ifinal = isink[length(isink)-1]
  let dev = abs(isink/ifinal - 1)
  meas tran tlast when dev=0.05 cross=last
  let t90 = 0.2e-6 + 0.9*ramps[k]
  let start[k] = (tlast - t90)*1e6
  if start[k] < 0
    let start[k] = 0
  end
  echo "ramp $&tr s: final sink current $&ifinal A, within 5 % after $&tlast s"
  let k = k + 1
end
let start_us = start[0]
if start[1] > start[0]
  let start_us = start[1]
end
print start_us
.endc
.end
