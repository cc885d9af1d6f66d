* kreadcolumn read noise estimate at 70 C, .noise of the chain plus analytic kT/C
* ------------------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the clocked channel is held in two static
* states and its noise integrated in each. PHI1: row 0 selected, PHIR and every CS on; the
* noise held on the twin Cs of column 0 is integrated from 100 kHz and referred to the
* output with Cs/Cf = 2. PHI2: PHIR open, CS0 on; the output noise is integrated from 1 MHz.
* Noiseless resistors give every floating node a DC point: 1 Gohm from the two pixel nodes
* to VRST (1 mV drop at the 1 pA dark current) and from the open top plates to the summing
* nodes, and 10 Mohm across each Cf and from CMC to its PHI1 value. At fast_hot, 1 Gohm
* across Cf let junction leakage push the PHI2 operating point off. The 10 Mohm poles sit
* near 160 kHz, so the PHI2 band starts at 1 MHz; correlated double sampling about 0.5 us
* apart takes out most noise below that anyway. A 100 kHz AC current into pixel 0,0 gives
* the conversion gain and the node capacitance that refer the output to electrons, and a
* second one into the dark electrode gives the dark node's own capacitance.
* The analytic part is counted once each: the pixel resets, 2kT (C_a + C_a^2/C_d) with the
* active node C_a and the dark node C_d (two resets of each, the dark one referred to an
* active pixel's charge), the dark-current shot noise of both pixels over the integration
* time, and on each side the PHIR term kT (Cf + C_sum)/Cf^2. The sampling kT/C of Cs is not
* added, because the switch noise that makes it is inside the PHI1 integral. Cf + C_sum is
* the capacitance of the summing node when PHIR opens with every CS open. It is read from AC
* currents into the summing nodes in that state, with both outputs held at AC ground by
* capacitors that are 1e-21 F in every other run and 1 F in that one. Two side circuits
* check that an rppd resistor and an on tgate give kT/C when their noise is integrated on a
* capacitor.

.include include/bench_channel.spice
.include include/controls.spice

* With the extracted bias, the PHI2 state's operating point at 27 C found no solution by gmin
* or source stepping and fell back to a transient one. A 1 Tohm shunt at every node, 1000
* times weaker than the DC holders below, lets it converge.
.option rshunt=1e12

.param hi = {vddd}

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* ---- static controls ----------------------------------------------------------------------
vhigh shigh 0 dc {hi}
vlow  slow  0 dc 0
vphir sphir 0 dc {hi}
vcs   scs   0 dc {hi}
vcs0  scs0  0 dc {hi}
vphi2 sphi2 0 dc 0
xdrive slow shigh shigh shigh shigh slow slow slow scs0 scs scs scs scs sphi2 sphir
+ lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDD 0 control_drive

* ---- channel ------------------------------------------------------------------------------
xbench E0 E4 OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD 0 bench_channel
iprobe 0 E0 dc 0 ac 1n
iprobed 0 xbench.ed0 dc 0 ac 0

* ---- DC holders, noiseless ----------------------------------------------------------------
rholdp E0 xbench.xchannel.vrst 1e9 noisy=0
rholdd xbench.ed0 xbench.xchannel.vrst 1e9 noisy=0
rcfp xbench.xchannel.xamp.sp OUTN 1e7 noisy=0
rcfn xbench.xchannel.xamp.sn OUTP 1e7 noisy=0
rtp1 xbench.xchannel.xamp.tp1 xbench.xchannel.xamp.sp 1e9 noisy=0
rtp2 xbench.xchannel.xamp.tp2 xbench.xchannel.xamp.sp 1e9 noisy=0
rtp3 xbench.xchannel.xamp.tp3 xbench.xchannel.xamp.sp 1e9 noisy=0
rtn1 xbench.xchannel.xamp.tn1 xbench.xchannel.xamp.sn 1e9 noisy=0
rtn2 xbench.xchannel.xamp.tn2 xbench.xchannel.xamp.sn 1e9 noisy=0
rtn3 xbench.xchannel.xamp.tn3 xbench.xchannel.xamp.sn 1e9 noisy=0
rtp0 xbench.xchannel.xamp.tp0 xbench.xchannel.xamp.sp 1e9 noisy=0
rtn0 xbench.xchannel.xamp.tn0 xbench.xchannel.xamp.sn 1e9 noisy=0

* CMC floats outside PHIR, where the CMFB holds it by charge, so the PHI2 state holds it at
* the value that the PHI1 state's operating point gives it. Open until then.
vcmchold cmchold 0 dc 0
rcmchold cmchold xbench.xchannel.cmc 1e15 noisy=0

* ---- summing-node capacitance ------------------------------------------------------------
isump 0 xbench.xchannel.xamp.sp dc 0 ac 0
isumn 0 xbench.xchannel.xamp.sn dc 0 ac 0 180
cgroundp OUTP 0 1e-21
cgroundn OUTN 0 1e-21

* ---- charge held on the twin Cs of column 0 -----------------------------------------------
eheld held 0 vol='v(xbench.xchannel.xamp.tp0) - v(xbench.xchannel.col0) - v(xbench.xchannel.xamp.tn0) + v(xbench.xchannel.cold0)'

* ---- side checks of the kit's noise models ------------------------------------------------
vcheck scheck 0 dc 1.2 ac 1
xrcheck scheck rnode 0 rppd w=0.5u l=20u
xccheck rnode 0 cap_cmim w=8.1u l=8.1u
xtcheck scheck tnode VDDA 0 VDDA 0 tgate
xctcheck tnode 0 cap_cmim w=8.1u l=8.1u

* The simulator's temperature, read back as a voltage for the kT terms
btemperature temperature 0 v=temper
* Cf is two 5.71 um half units in the drawn amplifier; the side checks use one 8.1 um unit.
.csparam logic={vddd} qe=1.602177e-19 boltzmann=1.380649e-23 unit_f={cap_carea*8.1*8.1 + 40e-18*4*8.1}
.csparam cf_f={2*(cap_carea*5.71*5.71 + 40e-18*4*5.71)}

* The integration time is the frame bench's longest, row 3 from the end of FLUSH to its
* signal sample. The a-Se model gives 1 pA a pixel unit, so the dark electrode's four units
* take 4 pA.
.csparam tint=3.6u idark_active=1p idark_dark=4p

.control
set num_threads=1
op
let kt_now = boltzmann*(v(temperature) + 273.15)
set kt = "$&kt_now"
let cmc_now = v(xbench.xchannel.cmc)
set cmc_dc = "$&cmc_now"

* ---- PHI1 state and the side checks -------------------------------------------------------
noise v(held) iprobe dec 20 1e5 1e10
set held_rms = "$&onoise_total"
noise v(rnode) vcheck dec 20 1e3 1e11
set rppd_rms = "$&onoise_total"
noise v(tnode) vcheck dec 20 1e3 1e11
set tgate_rms = "$&onoise_total"

* ---- PHI2 state ---------------------------------------------------------------------------
* alter keeps the PHI1 solution as the starting point of the next operating point
alter vcmchold dc=$cmc_dc
alter rcmchold r=1e7
alter vphir dc=0
alter vcs dc=0
alter vphi2 dc=$&logic
noise v(outp,outn) iprobe dec 20 1e6 1e10
set phi2_rms = "$&onoise_total"

* ---- conversion gain and node capacitance -------------------------------------------------
* At 100 kHz the 10 Mohm bridges would load Cf, so they go to 1 Gohm for the AC run, which
* starts from the PHI2 solution. CMC keeps its 10 Mohm, because 1 Gohm there fails the
* operating point at fast_hot, and it bears on the common mode only.
alter rcfp r=1e9
alter rcfn r=1e9
ac lin 1 1e5 1e5
let omega = 2*pi*1e5
let node_f = 1e-9/(omega*mag(v(e0)))
let cg_v = mag(v(outp,outn))*omega*qe/1e-9
set node_f = "$&node_f"
set cg_v = "$&cg_v"
alter @iprobe[acmag]=0
alter @iprobed[acmag]=1e-9
ac lin 1 1e5 1e5
let dark_f = 1e-9/(2*pi*1e5*mag(v(xbench.ed0)))
if dark_f < 2*$node_f
  echo "error: the dark node reads less than two active nodes"
  quit 1
end
set dark_f = "$&dark_f"
alter @iprobed[acmag]=0

* ---- summing-node capacitance when PHIR opens ---------------------------------------------
* The two nodes are driven in antiphase, as the differential output sees their noise, and
* the imaginary part of the admittance is taken, so the holders do not enter the figure.
alter rcfp r=1e7
alter rcfn r=1e7
alter vcs0 dc=0
alter vphi2 dc=0
alter cgroundp capacitance=1
alter cgroundn capacitance=1
alter @iprobe[acmag]=0
alter @isump[acmag]=1e-9
alter @isumn[acmag]=1e-9
ac lin 1 1e6 1e6
let island_p = imag(1e-9/v(xbench.xchannel.xamp.sp))/(2*pi*1e6)
let island_n = imag(-1e-9/v(xbench.xchannel.xamp.sn))/(2*pi*1e6)
if mag(v(outp)) > 1e-3*mag(v(xbench.xchannel.xamp.sp)) | mag(v(outn)) > 1e-3*mag(v(xbench.xchannel.xamp.sn))
  echo "error: the outputs are not at AC ground in the summing-node run"
  quit 1
end
if island_p < cf_f | island_n < cf_f
  echo "error: a summing node reads less than its own Cf"
  quit 1
end
set island_p = "$&island_p"
set island_n = "$&island_n"

* ---- sum ----------------------------------------------------------------------------------
let pixel_e2 = 2*$kt*($node_f + $node_f^2/$dark_f)/qe^2
let shot_e2 = (idark_active + idark_dark*($node_f/$dark_f)^2)*tint/qe
let caps_v2 = $kt*($island_p + $island_n)/cf_f^2
let chain_e2 = ((2*$held_rms)^2 + $phi2_rms^2)/$cg_v^2
let noise_e = sqrt(pixel_e2 + shot_e2 + caps_v2/$cg_v^2 + chain_e2)
let pixel_ktc_e = sqrt(pixel_e2)
let shot_e = sqrt(shot_e2)
let dark_node_ff = $dark_f*1e15
let chain_e = sqrt(chain_e2)
let chain_uv = sqrt((2*$held_rms)^2 + $phi2_rms^2)*1e6
let island_ff = ($island_p + $island_n)/2*1e15
let node_ff = $node_f*1e15
let csum_ff = (($island_p + $island_n)/2 - cf_f)*1e15
let phir_ktc_e = sqrt($kt*($island_p + $island_n)/cf_f^2)/$cg_v
let noise_cg_uv = $cg_v*1e6
let rppd_ktc_ratio = $rppd_rms^2/($kt/unit_f)
let tgate_ktc_ratio = $tgate_rms^2/($kt/unit_f)
print noise_e
print pixel_ktc_e
print chain_e
print node_ff
print dark_node_ff
print shot_e
print csum_ff
print island_ff
print chain_uv
print phir_ktc_e
print noise_cg_uv
print rppd_ktc_ratio
print tgate_ktc_ratio
if rppd_ktc_ratio < 0.8
  echo "rppd gives too little noise: the estimate cannot rely on it"
  quit 1
end
if tgate_ktc_ratio < 0.8
  echo "an on tgate gives too little noise: the estimate cannot rely on it"
  quit 1
end
.endc
.end
