* column sink settling under the pixel followers and the sampling load
* ------------------------------------------------------------------------------------------
* column.sp  column sink settling after full-scale column steps
* ------------------------------------------------------------------------------------------
* The amplifier is held in its sampling state (PHIR and every CS closed), so every column
* drives its Cs into the summing node that the OTA holds in unity feedback, the heaviest
* load a column meets. The four active columns of row 0 step together, because the OTA
* takes the charge of all four. A reset holds the pixel node at VRST, so the rising step is
* timed from the reset's release, and the transfer reads that level 156 ns after it.

.include include/ase.spice
.include include/sampler.spice
.include ../spice/pixel_array.spice
.include ../spice/sc_amp.spice

.param tr     = 1n
.param tick   = 15.625n
.param trel   = {8*tick}
.param tfall  = 1u
.param trise  = {tfall + 600n}
.param trup   = {trise + 4*tick}
.param tstop  = {trup + 520n}

vdda VDDA 0 {vdd}
xbias VDDA 0 VBN VBNC VBP VBPC VBCM VCM VRST VAB bias

* ---- pixels: row 0 selected, rows 1 to 3 in reset ----------------------------------------
xase0  E0  0 ase
xase1  E1  0 ase
xase2  E2  0 ase
xase3  E3  0 ase
xhit0  E0  0 ase_pulse electrons=60000 ton={tfall} tw=3n
xhit1  E1  0 ase_pulse electrons=60000 ton={tfall} tw=3n
xhit2  E2  0 ase_pulse electrons=60000 ton={tfall} tw=3n
xhit3  E3  0 ase_pulse electrons=60000 ton={tfall} tw=3n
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
+ COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 RSTB0 0 0 0 SEL0 0 0 0 VRST VAB VDDA 0 pixel_array

* ---- row 0 lines from the row driver's line buffers ----------------------------------------
* in reset from the start and released at trel; the reset that makes the rising step lasts
* four ticks, as in a row read
vrst  rst_drive 0 pwl(0 {vdd} {trel} {vdd} {trel+tr} 0 {trise} 0 {trise+tr} {vdd}
+ {trup} {vdd} {trup+tr} 0)
vsel  sel_drive 0 0
rrst  rst_drive rst_in 100
rsel  sel_drive sel_in 100
xrstp RSTB0 rst_in VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xrstn RSTB0 rst_in 0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1
xselp SEL0  sel_in VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xseln SEL0  sel_in 0    0    sg13_hv_nmos w=0.75u l=0.45u ng=1

* ---- column sinks ----------------------------------------------------------------------------
xsink0  COL0  VBN VBNC 0 col_sink
xsink1  COL1  VBN VBNC 0 col_sink
xsink2  COL2  VBN VBNC 0 col_sink
xsink3  COL3  VBN VBNC 0 col_sink
xsinkd0 COLD0 VBN VBNC 0 col_sink
xsinkd1 COLD1 VBN VBNC 0 col_sink
xsinkd2 COLD2 VBN VBNC 0 col_sink
xsinkd3 COLD3 VBN VBNC 0 col_sink

* ---- amplifier in the sampling state -------------------------------------------------------
xamp COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 OUTP OUTN OUTP OUTN CMC CMC
+ VDDA VDDA VDDA VDDA 0 0 0 0
+ VDDA 0 VDDA 0 0 VDDA VCM VBP VBPC VBN VBNC VBCM VDDA 0 sc_amp
xloadp OUTP 0 sampler
xloadn OUTN 0 sampler

.csparam tstop={tstop}
.csparam start2={tfall} early2={tfall+80n} final2={tfall+500n}
.csparam start1={trise} early1={trup+80n} final1={trup+500n}

.control
set num_threads=1
save v(col0) v(col1) v(col2) v(col3)
tran 0.5n $&tstop 0 2n

* ---- each active column's step and its error at 80 ns ------------------------------------
* The step runs to the value 500 ns after it and the error is the value at 80 ns less that.
* The measured values come in steps of 10 uV, about 0.005 % of the step. A failed
* measurement keeps the value set here, and the run then exits with an error.
let failed = 0
let col_start = -1
let col_early = -1
let col_final = -1
meas tran col_start find v(col0) at=$&start1
meas tran col_early find v(col0) at=$&early1
meas tran col_final find v(col0) at=$&final1
let failed = failed + (col_start lt 0) + (col_early lt 0) + (col_final lt 0)
let col_step = col_final - col_start
let col_error = col_early - col_final
echo "column 1 0 $&col_step $&col_error"

let col_start = -1
let col_early = -1
let col_final = -1
meas tran col_start find v(col1) at=$&start1
meas tran col_early find v(col1) at=$&early1
meas tran col_final find v(col1) at=$&final1
let failed = failed + (col_start lt 0) + (col_early lt 0) + (col_final lt 0)
let col_step = col_final - col_start
let col_error = col_early - col_final
echo "column 1 1 $&col_step $&col_error"

let col_start = -1
let col_early = -1
let col_final = -1
meas tran col_start find v(col2) at=$&start1
meas tran col_early find v(col2) at=$&early1
meas tran col_final find v(col2) at=$&final1
let failed = failed + (col_start lt 0) + (col_early lt 0) + (col_final lt 0)
let col_step = col_final - col_start
let col_error = col_early - col_final
echo "column 1 2 $&col_step $&col_error"

let col_start = -1
let col_early = -1
let col_final = -1
meas tran col_start find v(col3) at=$&start1
meas tran col_early find v(col3) at=$&early1
meas tran col_final find v(col3) at=$&final1
let failed = failed + (col_start lt 0) + (col_early lt 0) + (col_final lt 0)
let col_step = col_final - col_start
let col_error = col_early - col_final
echo "column 1 3 $&col_step $&col_error"

let col_start = -1
let col_early = -1
let col_final = -1
meas tran col_start find v(col0) at=$&start2
meas tran col_early find v(col0) at=$&early2
meas tran col_final find v(col0) at=$&final2
let failed = failed + (col_start lt 0) + (col_early lt 0) + (col_final lt 0)
let col_step = col_final - col_start
let col_error = col_early - col_final
echo "column 2 0 $&col_step $&col_error"

let col_start = -1
let col_early = -1
let col_final = -1
meas tran col_start find v(col1) at=$&start2
meas tran col_early find v(col1) at=$&early2
meas tran col_final find v(col1) at=$&final2
let failed = failed + (col_start lt 0) + (col_early lt 0) + (col_final lt 0)
let col_step = col_final - col_start
let col_error = col_early - col_final
echo "column 2 1 $&col_step $&col_error"

let col_start = -1
let col_early = -1
let col_final = -1
meas tran col_start find v(col2) at=$&start2
meas tran col_early find v(col2) at=$&early2
meas tran col_final find v(col2) at=$&final2
let failed = failed + (col_start lt 0) + (col_early lt 0) + (col_final lt 0)
let col_step = col_final - col_start
let col_error = col_early - col_final
echo "column 2 2 $&col_step $&col_error"

let col_start = -1
let col_early = -1
let col_final = -1
meas tran col_start find v(col3) at=$&start2
meas tran col_early find v(col3) at=$&early2
meas tran col_final find v(col3) at=$&final2
let failed = failed + (col_start lt 0) + (col_early lt 0) + (col_final lt 0)
let col_step = col_final - col_start
let col_error = col_early - col_final
echo "column 2 3 $&col_step $&col_error"

if failed > 0
  echo "column: a measurement failed"
  quit 1
end
quit 0
.endc
.end
