* kreadcolumn bias: start-up of the drawn bias alone after VDDA ramps of 1 us and 100 us
* ------------------------------------------------------------------------------------------
* bias.sp  start-up of the extracted bias with the capacitance of its loads
* ------------------------------------------------------------------------------------------
* The method is the one of the channel's start-up bench. Two kit devices hold the core in
* its zero-current state (PG at VDDA, VBN at VSS) until VDDA passes 90 %, then release it
* with a 10 ns edge, so that only the start-up circuit can move the core. The start-up time
* runs from that release to the last moment that the current of the sensed column sink lies
* more than 5 % from its value at the operating point with VDDA at its final value, and the
* run goes on until 4 us after the ramp ends. Where the current is still off at the end, or
* the operating point has no running bias, the time from the release to the end is printed,
* so the row fails. The worse ramp is kept.
*
* The sensed load is one drawn column sink, its column tied to VDDA, which keeps its
* cascode saturated at every corner. Every other load in the channel is a kit MIM capacitor
* of the same capacitance on its line. The gate capacitances are the cgg of the schematic
* devices at the channel's reset-state operating point at tt (all rows in reset, row 3
* selected); each side below gives that capacitance with the model's 1.5 fF/um2 and
* 40 aF/um.
*   line   load                                                          fF      side (um)
*   VBN    7 sink mirrors (8.81 each), OTA MSN and MSP (11.30 each)      84.3    7.44
*   VBNC   7 sink cascodes (17.16 each)                                  120.1   8.89
*   VBP    OTA tail MT (638.3), MPSN and MPSP (124.5 each), MGS (24.6)   911.8   24.60
*   VBPC   OTA cascodes MPCN and MPCP (29.05 each)                       58.1    6.17
*   VBCM   CMFB tail MT                                                  25.1    4.03
*   VCM    CMFB reference pair M3 and M4 (27.0 each)                     54.0    5.95
*   VAB    32 pixel clamp gates (2.65 each)                              84.9    7.47
*   VRST   32 pixel nodes through their reset switches: C_pix (23.7),   880.6   24.18
*          the follower gate, clamp source and a-Se (0.2), and both
*          sides of each reset switch

* ---- supply and bias ----------------------------------------------------------------------
* tstart is repeated in the control block, where every vector that outlives one
* analysis is made before the first, so that it belongs to no analysis' plot.
.param tramp     = 1u
.param tstart    = 0.2u
.param reference = 0
.param trelease  = {tstart + 0.9*tramp}

vdda VDDA 0 pwl(0 {reference*vdd} {tstart} {reference*vdd} {tstart+tramp} {vdd})
xbias VDDA 0 VBN VBNC VBP VBPC VBCM VCM VRST VAB bias

* ---- core hold ----------------------------------------------------------------------------
* The PMOS gate goes to the final VDDA while VDDA is still rising, so it stays off.
vholdn holdn 0 pwl(0 {(1-reference)*vdd} {trelease} {(1-reference)*vdd} {trelease+10n} 0)
vholdp holdp 0 pwl(0 {reference*vdd} {trelease} {reference*vdd} {trelease+10n} {vdd})
xholdn VBN holdn 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xholdp xbias.pg holdp VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=1 m=1

* ---- sensed column sink -------------------------------------------------------------------
xsink0 VDDA VBN VBNC SINK0 col_sink
vsense SINK0 0 dc 0

* ---- loads --------------------------------------------------------------------------------
xcvbn  VBN  0 cap_cmim w=7.44u  l=7.44u
xcvbnc VBNC 0 cap_cmim w=8.89u  l=8.89u
xcvbp  VBP  0 cap_cmim w=24.60u l=24.60u
xcvbpc VBPC 0 cap_cmim w=6.17u  l=6.17u
xcvbcm VBCM 0 cap_cmim w=4.03u  l=4.03u
xcvcm  VCM  0 cap_cmim w=5.95u  l=5.95u
xcvab  VAB  0 cap_cmim w=7.47u  l=7.47u
xcvrst VRST 0 cap_cmim w=24.18u l=24.18u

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
  echo "ramp $&tr s: released at $&trelease s, sink at $&ilast A, last off 5 % at $&tlast s"
  let k = k + 1
end

let start_us = start[0]
if start[1] > start[0]
  let start_us = start[1]
end
print start_us
.endc
.end
