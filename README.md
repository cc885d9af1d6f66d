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
 sequencer (sg13g2_stdcell, 64 MHz) -> row_driver -> RSTB[3:0], SEL[3:0]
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
| bias          | xschem/bias.sch         | beta multiplier with rppd and start-up; 50-unit rppd ladder; VBNC bypassed |
| pixel_array, row_driver, clk_driver, sc_amp, channel, kreadcolumn | spice/*.spice | hand-written levels above the leaf cells; sc_amp has loop-break ports AOP, AON and CMI |
| sc_amp layout | layout/sc_amp.tcl       | Magic script: common-centroid capacitor array with a dummy ring, ABBA input pair, twin switches mirrored about one axis |
| sequencer     | rtl/sequencer.sv        | SystemVerilog, synthesised to sg13g2_stdcell |

## 2. Results

The channel's figures below come from run ci3, a whole `bash .ci/run` in a clean clone with
an empty HOME on 2026-12-23, and run ci4 on the final commit gave the same figures
(doc/design_notes.md, section 7). They are schematic figures:
the leaf cells are netlisted by xschem, and sc_amp is its schematic with wire loads taken
from the extraction of its layout. The drawn sc_amp is signed off alone in the same run
(section 2.2), but the frame does not yet read all pixels on the extracted cell, so the
channel's rows stay on the schematic (signoff/pending, sc_amp_extracted_channel). Supply
figures are the worst of 12 mismatch samples at each corner.

### 2.1 Channel

| Row (limit)                          | tt      | slow_cold | fast_hot | State |
|--------------------------------------|---------|-----------|----------|-------|
| conversion gain (6 to 12 uV/e-)      | 8.99    | 8.27      | 9.77     | met |
| INL (1 % FS)                         | 0.027   | 0.013     | 0.067    | met |
| supply step (1 mV, stretch 0.3 mV)   | 0.097   | 0.092     | 0.109    | met, stretch met |
| read noise at 70 C (220 e- rms)      | 188     | 196       | 181      | met, estimate |
| PHI1 settling at 0 / 70 C (0.1 %)    | 0.023 / 0.025 | 0.011 / 0.013 | 0.022 / 0.029 | met |
| PHI2 settling at 0 / 70 C (0.1 %)    | 0.0015 / 0.0016 | 0.0062 / 0.0080 | 0.0012 / 0.0009 | met |
| DM phase margin (60 deg)             | 83.6    | 84.1      | 82.9     | met |
| CM phase margin (45 deg)             | 83.4    | 83.3      | 83.6     | met |
| bias start-up (2 us)                 | 0.48    | 0.62      | 0.37     | met |
| frame, pixels read (16)              | 16      | 16        | 16       | met |
| power at tt, one row of READ (3 mW)  | 1.90    |           |          | met |
| model against transistors (2 %)      |         |           |          | not built |
| sequencer bench                      | 0 failures, 9,163 cycles, 0 unknowns | | | met |
| flow slack and routing               |         |           |          | not built |

The read noise is an estimate from .noise of the PHI1 and PHI2 configurations plus the
analytic kT/C terms, the PHIR term with the summing node's capacitance from the bench's own
AC run. Start-up is timed from VDDA passing 90 % with the bias core held at zero current
until then, so only the start-up circuit can start it. The frame bench co-simulates the
synthesised sequencer in Icarus, and the power bench runs it as the kit's transistor-level
cells.

### 2.2 Drawn amplifier

The drawn sc_amp passed DRC, LVS and its own row in run ci3 (signoff/sc_amp.toml), all on
the extracted layout. Its area is 21,591 um2 and the C-only extraction holds 965 fF of wiring
(doc/design_notes.md, section 6).

| Row (limit)                          | tt      | slow_cold | fast_hot |
|--------------------------------------|---------|-----------|----------|
| amp_settle at 0 / 70 C (0.1 %)       | 0.039 / 0.044 | 0.072 / 0.071 | 0.003 / 0.011 |

![sc_amp layout](doc/img/sc_amp_layout.png)

### 2.3 Supply step by placement

Each judged read gets one 20 mV VDDA edge at one placement. The table below gives the
differential output change of each placement over the 12 mismatch samples of each corner in
run ci3, in mV, as mean and sigma. The mean is the systematic part and the sigma the part
that mismatch makes. The edge 5 ns before PHI2 ends keeps a small systematic part, and
every other placement is set by mismatch. The null read, which has no edge, stays below
0.0001 mV.

| Placement               | tt             | slow_cold      | fast_hot       |
|-------------------------|----------------|----------------|----------------|
| during the row reset    | -0.000 / 0.051 | -0.003 / 0.040 | -0.004 / 0.058 |
| 5 ns before PHI2 ends   | -0.043 / 0.024 | -0.052 / 0.024 | -0.022 / 0.033 |
| mid-PHI2                | -0.012 / 0.055 | -0.013 / 0.050 | -0.006 / 0.068 |
| just after PHIR opens   | -0.013 / 0.052 | -0.018 / 0.046 | -0.007 / 0.064 |

The same bench prints the change of OUTP alone, 2.38 to 2.55 mV over all corners and
samples, so the twin paths reject the step more than twenty times better than one side of
the amplifier does.

## 3. Use

The channel is built from source and simulated with the commands below. xschem netlists
the leaf cells, Yosys synthesises the sequencer, Icarus compiles its gate netlist for the
co-simulated frame, a converter writes its kit-cell SPICE netlist, and Magic draws sc_amp.

```
make typical    # netlists, synthesis, layout, and the frame bench at the typical corner
make test       # unit tests, then signoff run on every configuration in signoff/
```

The recorded runs outside CI are the targets below. Their results are in
doc/design_notes.md, failures too.

| Target                 | Run |
|------------------------|-----|
| `make corners`         | signoff run of the channel, then the three targets below |
| `make mismatch`        | gain bench, 30 mismatch samples at tt (runs/mismatch.toml) |
| `make crossings`       | gain, settle, stab, startup and supply at the nine crossings (runs/recorded.toml) |
| `make overrange`       | over-range read at the three corners (runs/recorded.toml) |
| `make layout`          | sc_amp drawn, signed off alone (signoff/sc_amp.toml), and its picture |
| `make frame-cells`     | the frame with the transistor-level sequencer at tt, against the co-simulated one |
| `make shifter-crossing`| level shifter at VDDD 1.08 V, VDDA 3.6 V, sf devices, 0 C |
| `make seq-bench`       | sequencer bench in Icarus |

`make model`, `make datasheet` and `make sweep-ripple` are not built yet and stop with a
message.

The project needs the `signoff` command, which judges every row of the specification at
each corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI prints. The
project also needs ngspice with d_cosim, xschem, Yosys, Icarus Verilog, Magic, Netgen,
KLayout and the IHP SG13G2 PDK under $PDK_ROOT, and pytest, which .ci/run installs. CI
prints the time of each check and bench and its own CPU time.

## 4. Documents

| Document              | Content |
|-----------------------|---------|
| doc/design_review.rst | findings of the plan's reviews, with the bench or run that covers each |
| doc/img/sc_amp_layout.png | the drawn amplifier (KLayout, from make layout) |
| doc/design_notes.md   | every design failure met so far, with its cause and fix |
| signoff/pending       | rows not met and parts not built yet, with their reasons |

Background on a-Se readout is in *Design of a Readout Amplifier for a-Se/CMOS Heterogeneous
X-Ray Imaging in 130 nm CMOS* (M. Huerta, 2023) and *Evaluation of a Direct Detection
Selenium-CMOS 8x8 Passive Pixel Sensor Array for Digital X-Ray Imaging Applications*
(B. Hadji, 2010).
