* kreadcolumn model block run: OTA open-loop gain and the capacitor unit
* ------------------------------------------------------------------------------------------
* ota.sp  open-loop DC gain of the OTA and the capacitor unit
* ------------------------------------------------------------------------------------------
* Each output is fed back to the opposite input through 1 Gohm, which sets the operating
* point with the inputs at the output common mode, as the summing nodes are in reset. The
* signal reaches the inputs through 1 F, so at 1 Hz the loop is open. sc_cmfb holds CMC by
* charge and has no DC path, so for the OTA alone a controlled source holds the output
* common mode near VCM. With a gain of 100 in that loop, or without the nodeset, the
* operating point does not converge.

.param vcmc = 0.8

vdda VDDA 0 {vdd}
xbias VDDA 0 VBN VBNC VBP VBPC VBCM VCM VRST VAB bias
xota INP INN OUTP OUTN CMC VBP VBPC VBN VBNC VDDA 0 ota
ecm CMC 0 vol='vcmc + 10*(0.5*(v(outp) + v(outn)) - v(vcm))'

* ---- open loop at 1 Hz --------------------------------------------------------------------
rfbp OUTN INP 1e9
rfbn OUTP INN 1e9
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac 0.5 180
ccoupp sigp INP 1
ccoupn sign INN 1

* ---- capacitor unit -----------------------------------------------------------------------
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=5.71u l=5.71u

.nodeset v(outp)={18/50*vdd} v(outn)={18/50*vdd} v(inp)={18/50*vdd} v(inn)={18/50*vdd}

.control
set num_threads=1
op
let out_cm = 0.5*(v(outp) + v(outn))
let cm_error_mv = (out_cm - v(vcm))*1e3
print cm_error_mv
ac lin 1 1 1
let a0 = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
print a0
ac lin 1 1e6 1e6
let c_unit_ff = mag(i(vunit))/(2*pi*1e6)*1e15
print c_unit_ff
.endc
.end
