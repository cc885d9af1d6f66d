# kreadcolumn

kreadcolumn is a differential double-sampling readout channel for a direct-conversion
amorphous-selenium X-ray flat-panel imager, built at transistor level on IHP SG13G2. One
channel reads a group of 4x4 three-transistor pixels through one fully differential
switched-capacitor amplifier at 4 Mpixel/s. Each pixel is sampled against a shielded dark
pixel in the same row, at the same instants and through a twin path, so a supply step that
lands between the signal and reset samples reaches both amplifier inputs as common mode.
Supply-step rejection is the channel's headline figure.

## 1. Block diagram

The signal path runs from the pixel electrodes to the differential output as shown below.

```
 a-Se E[15:0] -> pixel array, 4 active columns -> COL[c] -> Cs_p[c] -CS[c]-> SP -+
 dark ED[3:0] -> pixel array, dark column      -> COLD   -> Cs_n[c] -CS[c]-> SN -+-> OTA -> OUTP, OUTN
                 col_sink x5 (cascoded)                      Cf_p SP->OUTN, Cf_n SN->OUTP, PHIR resets
                                                             switched-capacitor CMFB sets the output CM
 sequencer (kit cells, 64 MHz) -> row_driver -> RSTB[3:0], SEL[3:0]
                               -> clk_driver -> CS/CSB[3:0], PHI1, PHI2, PHIR (3.3 V)
 bias: constant-gm core with start-up; rppd ladder across VDDA for VRST, VAB and VCM
```

| Block         | Source                  | Content |
|---------------|-------------------------|---------|
| pixel         | xschem/pixel.sch        | hv PMOS hard reset, hv NMOS follower and select, cap_cmim node (29 fF), hv NMOS over-range clamp from VAB |
| col_sink      | xschem/col_sink.sch     | cascoded hv NMOS sink, 1.5 unit currents |
| level_shifter | xschem/level_shifter.sch| 1.2 V to 3.3 V, cross-coupled hv PMOS with hv NMOS pull-downs |
| ota           | xschem/ota.sch          | folded cascode, hv PMOS input pair, fully differential |
| sc_cmfb       | xschem/sc_cmfb.sch      | switched-capacitor common-mode feedback, error amplifier in PHIR |
| tgate         | xschem/tgate.sch        | hv transmission gate |
| bias          | xschem/bias.sch         | beta multiplier with rppd and start-up; 50-unit rppd ladder |
| pixel_array, row_driver, clk_driver, sc_amp, channel, kreadcolumn | spice/*.spice | hand-written levels above the leaf cells |
| sequencer     | rtl/sequencer.sv        | SystemVerilog, synthesised to sg13g2_stdcell |

## 2. Results

The figures below come from the schematic (leaf cells netlisted by xschem, estimated wire
loads, no layout yet). They are from run ci2, a `signoff run` of signoff/kreadcolumn.toml in
a clean clone on 2026-12-22 (doc/design_notes.md, section 6), except read noise, which is
from `signoff sim signoff/kreadcolumn.toml noise` after the noise bench was mended
(section 4.4). Supply figures are the worst of 12 mismatch samples at each corner. Run ci2
failed one row, read noise at fast_hot,
whose operating point did not converge; the mended bench gives the figures shown. The frame
bench at tt took 62 min in ci2, slow_cold 74 min and fast_hot 55 min, and the whole CI run
took 100.5 min on the project's 8-core machine.

| Row (limit)                          | tt      | slow_cold | fast_hot | State |
|--------------------------------------|---------|-----------|----------|-------|
| conversion gain (6 to 12 uV/e-)      | 8.99    | 8.27      | 9.77     | met |
| INL (1 % FS)                         | 0.028   | 0.015     | 0.069    | met |
| supply step (1 mV, stretch 0.3 mV)   | 0.221   | 0.208     | 0.222    | met, stretch met |
| read noise at 70 C (220 e- rms)      | 180     | 188       | 172      | met, estimate |
| PHI1 settling at 0 / 70 C (0.1 %)    | 0.005 / 0.005 | 0.003 / 0.019 | 0.007 / 0.008 | met |
| PHI2 settling at 0 / 70 C (0.1 %)    | 0.001 / 0.001 | 0.004 / 0.005 | 0.0005 / 0.0007 | met |
| DM phase margin (60 deg)             | 83.0    | 83.7      | 82.4     | met |
| CM phase margin (45 deg)             | 82.7    | 82.2      | 83.2     | met |
| bias start-up (2 us)                 | 0       | 0         | 0        | met |
| frame, pixels read (16)              | 16      | 16        | 16       | met |
| frame, fitted gain (uV/e-) / INL (% FS) | 9.00 / 0.028 | 8.28 / 0.028 | 9.80 / 0.073 | printed |
| power at tt (3 mW)                   | 1.88    |           |          | met |
| model against transistors (2 %)      |         |           |          | not built |
| sequencer bench                      | 0 failures, 9,163 cycles, 0 unknowns | | | met |
| flow slack and routing               |         |           |          | not built |

The supply-step figure is the differential output change for one 20 mV VDDA step between
the two samples of a pixel. The same bench prints the change of OUTP alone, 2.12 to 2.23 mV
over all corners and samples, so the twin paths reject the step about ten times better than
one side of the amplifier does. Start-up reads 0 us because the bias current is within 5 %
of its final value before VDDA passes 90 %. The supply bench's null read, two runs with no
step between the samples, agrees to 0.00005 mV.

## 3. Use

The channel is built from source and simulated with the commands below. xschem netlists
the leaf cells, Yosys synthesises the sequencer, and a converter writes its kit-cell SPICE
netlist.

```
make typical    # netlists, synthesis, and the frame bench at the typical corner
make test       # unit tests, then signoff run on every configuration in signoff/
```

Other targets are `make overrange` (over-range run at tt), `make shifter-crossing` (level
shifter at VDDD 1.08 V, VDDA 3.6 V, sf devices, 0 C) and `make seq-bench` (sequencer bench
in Icarus). `make corners`, `make layout`, `make model`, `make datasheet` and
`make sweep-ripple` are not built yet and stop with a message.

The project needs the `signoff` command, which judges every row of the specification at
each corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI prints. The
project also needs ngspice, xschem, Yosys, Icarus Verilog and the IHP SG13G2 PDK under
$PDK_ROOT, and pytest, which .ci/run installs.

## 4. Documents

| Document              | Content |
|-----------------------|---------|
| doc/design_review.rst | findings of the plan's reviews, with the bench or run that covers each |
| doc/design_notes.md   | every design failure met so far, with its cause and fix |
| signoff/pending       | rows not met and parts not built yet, with their reasons |

Background on a-Se readout is in *Design of a Readout Amplifier for a-Se/CMOS Heterogeneous
X-Ray Imaging in 130 nm CMOS* (M. Huerta, 2023) and *Evaluation of a Direct Detection
Selenium-CMOS 8x8 Passive Pixel Sensor Array for Digital X-Ray Imaging Applications*
(B. Hadji, 2010).
