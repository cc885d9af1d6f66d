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
 a-Se E[15:0] -> pixel array, 4 active columns  -> COL[c]  -> Cs_p[c] -CS[c]-> SP -+
 dark ED[3:0] -> pixel array, 4 dark unit lines -> COLD[c] -> Cs_n[c] -CS[c]-> SN -+-> OTA -> OUTP, OUTN
                 col_sink x8 (cascoded)                      Cf_p SP->OUTN, Cf_n SN->OUTP, PHIR resets
                                                             switched-capacitor CMFB sets the output CM
 sequencer (sg13g2_stdcell, 64 MHz) -> row_driver -> RSTB[3:0], SEL[3:0]
                               -> clk_driver -> CS/CSB[3:0], PHI1, PHI2, PHIR (3.3 V)
 bias: constant-gm core with start-up; rppd ladder across VDDA for VRST, VAB and VCM
```

Each row holds four active pixels and one dark pixel. The dark pixel is four pixel units
under one shielded electrode ED[r], with their nodes, RSTB and SEL joined. Unit c drives its
own dark line COLD[c] and sink into Cs_n[c], so every Cs_n[c] sees one follower, one sink
and one line in every phase, exactly as its twin Cs_p[c] does. The specification's 4x5 array
counts pixels: four rows of four active pixels and one dark pixel.

| Block         | Source                  | Content |
|---------------|-------------------------|---------|
| pixel         | xschem/pixel.sch        | hv PMOS hard reset, hv NMOS follower and select, cap_cmim node (31.2 fF at tt extracted, in the model bench of run ci14; 29.5 fF on the schematic, run ci13), hv NMOS over-range clamp from VAB |
| col_sink      | xschem/col_sink.sch     | cascoded hv NMOS sink, 1.5 unit currents, one on each of the eight column lines |
| level_shifter | xschem/level_shifter.sch| 1.2 V to 3.3 V, cross-coupled hv PMOS with hv NMOS pull-downs |
| ota           | xschem/ota.sch          | folded cascode, hv PMOS input pair, fully differential |
| sc_cmfb       | xschem/sc_cmfb.sch      | switched-capacitor common-mode feedback, error amplifier in PHIR |
| tgate         | xschem/tgate.sch        | hv transmission gate |
| bias          | xschem/bias.sch         | beta multiplier with rppd and start-up; 50-unit rppd ladder; VBNC bypassed |
| pixel_array, row_driver, clk_driver, sc_amp, channel, kreadcolumn | spice/*.spice | hand-written levels above the leaf cells; each dark pixel is four units under one electrode, each on its own dark line; sc_amp has loop-break ports AOP, AON and CMI |
| sc_amp layout | layout/sc_amp.tcl       | Magic script: common-centroid capacitor array with a dummy ring and a dummy column beside Cf, ABBA input pair, twin switches mirrored about one axis, grounded shields between the switch lines |
| pixel layout  | layout/pixel.tcl        | Magic script: 7.35 x 6.2 um pitch that tiles in both directions (row lines on M3 and the tap and NWell strips edge to edge in x, COL on M2 edge to edge in y; `make pixel-tile`); MIM beside the follower gate, clamp drawn as two 2 um fingers with E on their shared middle stripe, the reset drain straight under the node bar; every dark unit is this cell |
| col_sink layout | layout/col_sink.tcl   | mirror and cascode in one gate row over one tap strip; VBN and VBNC run below the grounded tap strip and its VSS track, away from the column, which leaves on M3 at the top |
| bias layout   | layout/bias.tcl         | 50 rppd units of 1 x 18 um interleaved in one row with a dummy at each end, each tap's units centred on the row's centre line; MP1 and MP2 in a D B B A B B D row; decoupling MIMs over their taps; PG labelled |
| level_shifter layout | layout/level_shifter.tcl | the two halves mirrored about one axis, OUT and OUTB each driving its own output inverter, NB and NT crossing once |
| sequencer     | rtl/sequencer.sv        | SystemVerilog, synthesised to sg13g2_stdcell |

## 2. Results

The figures below come from run ci14: a clean-clone `bash .ci/run` of commit 8472e60 with
an empty HOME, which gave SIGNOFF PASS on all six configurations in 4087 s and 258 CPU-min,
over the 180 CPU-min budget (design notes, item 11.8; carried in signoff/pending). Every
drawn cell (sc_amp, pixel, col_sink, bias, level_shifter) is simulated as the C-only
extraction of its script in layout/, and the levels above them are hand-written SPICE with
estimated row, column and control wire loads. Design notes item 11.9 sets these figures
against run ci13, where only sc_amp was drawn. The output at 0 e- comes from `make
mismatch` on commit 8b23fae with schematic leaves (design notes, section 9). The datasheet
(doc/datasheet.md, from `make datasheet`) and doc/sweep_ripple.md still give the figures of
run ci13 and of the recorded runs made on its clone (design notes, item 10.5).

### 2.1 Channel

| Row (limit)                          | tt      | slow_cold | fast_hot | Source |
|--------------------------------------|---------|-----------|----------|--------|
| conversion gain (6 to 12 uV/e-)      | 8.14    | 7.56      | 8.76     | extracted, ci14 |
| INL (1 % FS)                         | 0.045   | 0.027     | 0.092    | extracted, ci14 |
| read noise at 70 C (220 e- rms)      | 155.8   | 160.8     | 151.0    | extracted, ci14, estimate |
| PHI1 settling at 0 / 70 C (0.1 %)    | 0.0012 / 0.0008 | 0.0009 / 0.0009 | 0.0011 / 0.0011 | extracted, ci14 |
| PHI2 settling at 0 / 70 C (0.1 %)    | 0.0002 / 0.0004 | 0.0018 / 0.0029 | 0.0001 / 0.00003 | extracted, ci14 |
| DM phase margin, worst state (60 deg) | 73.4   | 74.9      | 71.4     | extracted, ci14 |
| CM phase margin, worst state (45 deg) | 72.7   | 73.3      | 71.9     | extracted, ci14 |
| bias start-up (2 us)                 | 0.31    | 0.43      | 0.21     | extracted, ci14 |
| supply step, 12 mismatch samples (1 mV) | 0.087 | 0.093   | 0.092    | extracted, ci14 |
| frame, pixels read (16)              | 16      | 16        | 16       | extracted, ci14 |
| output at 0 e-, 30 mismatch samples  | -0.30 mV mean, 3.49 mV sigma | | | extracted sc_amp, schematic leaves, make mismatch |
| power at tt, one row of READ (3 mW)  | 2.13    |           |          | extracted, ci14 |
| model against transistors (2 %)      | 1.06    | 1.00      | 1.14     | model, ci14 |
| sequencer bench (RTL)                | 0 failures, 0 unknowns, 9163 cycles | | | RTL, ci14 |
| routed sequencer, setup / hold slack (0 ns) | 6.20 / 0.0996 | | | routed netlist, ci14 |

The read noise is an estimate from .noise of the PHI1 and PHI2 configurations plus the
analytic terms, each counted once: the pixel resets with the dark node's own capacitance,
the dark-current shot noise of both pixels over the frame's longest integration (3.6 us,
5.3 e-) and the PHIR kT/C with the summing node's capacitance. The sampling kT/C of Cs is
inside the PHI1 integral. Settling is the worst of one column and all four columns
stepping full scale, after a zero row and the reverse, on every twin pair. Stability is the
worst of the transfer, sampling and reset states. Start-up is timed from VDDA passing 90 %
with the bias core held at zero current until then.

### 2.2 Drawn leaves

Each leaf is signed off alone by its own configuration in run ci14 (SIGNOFF PASS, DRC clean,
LVS matched, its row on the extraction, with every drawn neighbour of its bench extracted
too). Sizes are bounding boxes; the pixel tiles at a pitch of 7.35 x 6.2 um in both
directions, and nine abutted copies pass the kit's DRC deck (`make pixel-tile`). The channel's
area, counted as its drawn cells and the logic, is 57,294 um2: 32 pixel units (1,691 um2),
8 column sinks (703), the bias (11,918), 15 level shifters (3,454), sc_amp (34,055) and the
sequencer's routed core of 76 x 72 um (5,472). The drivers' line inverters are not drawn and
are not in that sum.

| Leaf          | Size (um)       | Wiring (fF) | Row (limit)                       | Worst, ci14 |
|---------------|-----------------|-------------|-----------------------------------|-------------|
| pixel         | 8.53 x 6.2      | 14.9        | pixel_inl (1 % FS), 0 to 60,000 e- | 0.087 (fast_hot) |
| col_sink      | 8.92 x 9.85     | 10.5        | column_settle at 80 ns, 0 and 70 C (0.1 %) | 0.031 (slow_cold, 70 C) |
| bias          | 115.6 x 103.1   | 404.4       | bias_start (2 us)                 | 0.27 (slow_cold) |
| level_shifter | 15.6 x 14.76    | 17.1        | shift_delay at VDDA 3.0 and 3.6 V (5 ns) | 1.25 (slow_cold, 3.6 V) |

![pixel layout](doc/img/pixel_layout.png) ![col_sink layout](doc/img/col_sink_layout.png)
![level_shifter layout](doc/img/level_shifter_layout.png) ![bias layout](doc/img/bias_layout.png)

### 2.3 Drawn amplifier

The redrawn sc_amp passed DRC, LVS and its own row in its sign-off run on commit 8b23fae
(signoff/sc_amp.toml, SIGNOFF PASS, extracted), and again in runs ci12 and ci14, with the same
figures. Its area is 34,055 um2, and the C-only
extraction holds 1,742 fF of wiring. Every twin pair's coupling to every aggressor differs
by at most 0.044 fF between the twins (scripts/coupling.py, design notes, item 9.8).

| Row (limit)                          | tt      | slow_cold | fast_hot |
|--------------------------------------|---------|-----------|----------|
| amp_settle at 0 / 70 C (0.1 %)       | 0.0007 / 0.0006 | 0.0052 / 0.0096 | 0.0004 / 0 |

amp_settle is the worse of the PHI1 sample on each of the eight capacitors and the PHI2
transfer, with the four active lines stepping full scale through 9 kohm each. A figure of
0 means that the held value did not move by one printed digit (10 uV) between 80 ns and the
end of the phase.

![sc_amp layout](doc/img/sc_amp_layout.png)

### 2.4 Supply step by placement

Each judged read gets one 20 mV VDDA edge at one placement, in one transient with edge-free
reads as the reference; the deck powers up from zero and each read transfers column 0 and
then column 3 (design notes, items 10.1 and 10.3). The table gives the differential output
change of each placement over the 12 mismatch samples of each corner, as mean / sigma in
mV, from run ci14 (the clean-clone .ci/run of commit 8472e60, every drawn cell extracted).

| Placement                           | tt              | slow_cold       | fast_hot        |
|-------------------------------------|-----------------|-----------------|-----------------|
| during the row reset                | -0.005 / 0.039  | -0.011 / 0.039  | -0.005 / 0.043  |
| 5 ns before PHI2 ends               | -0.003 / 0.016  | -0.002 / 0.013  | -0.005 / 0.019  |
| mid-PHI2                            | -0.016 / 0.045  | -0.014 / 0.043  | -0.015 / 0.049  |
| just after PHIR opens               | -0.014 / 0.046  | -0.013 / 0.042  | -0.013 / 0.047  |
| column 0's transfer, on column 3    | -0.022 / 0.036  | -0.022 / 0.036  | -0.023 / 0.041  |

The worst of the 36 samples is 0.093 mV (slow_cold sample 8, on column 3), within the 0.3
mV stretch row; the null reads stay within 0.019 mV. In run ci12 (schematic leaves) the
worst was 0.165 mV; design notes item 11.9 says why the two sample sets differ.

## 3. Use

The channel is built from source and simulated with the commands below. xschem netlists
the leaf cells, Yosys synthesises the sequencer, Icarus compiles its gate netlist for the
co-simulated frame, a converter writes its kit-cell SPICE netlist, and Magic draws sc_amp and
the four analog leaves.

```
make typical    # netlists, synthesis, layout, and the frame bench at the typical corner
make test       # unit tests, then signoff run on every configuration in signoff/
```

### 3.1 Set-up

The project needs the `signoff` command, which judges every row of the specification at
each corner, and these tools on PATH: ngspice with d_cosim, xschem, Yosys, Icarus Verilog
(iverilog, vvp), Magic, Netgen, KLayout, OpenROAD with OpenSTA (sta), rsync, patch and git.
OpenROAD-flow-scripts must be in $FLOW_HOME (default /opt/orfs/flow) and the IHP SG13G2 PDK
under $PDK_ROOT (default /opt/pdk). The Python packages that the project imports are
installed from PyPI with pip, as .ci/run does:

```
python3 -m pip install pytest numpy matplotlib klayout
mkdir -p $HOME/.xschem
make check
```

Python 3.11 or later is needed. `make check` prints one line for each missing kit, tool or
Python module and fails, and every build runs it first. PYTHON (default python3) runs the
scripts, and PYTHON_EXE (default python3) draws the layout picture, so it must have the
klayout module. Both, and PDK_ROOT, can be set on the make command line.

### 3.2 Targets

`make help` prints the table below. The recorded runs outside CI have their results in the
kreadcolumn design notes, failures too. The long targets print a line as each bench run
starts and ends, because signoff itself prints nothing until its last run is done. Times
are wall times on the 8-core machine of the design notes, with at most four decks at once.
`make sweep-ripple` and `make datasheet` replace their documents only after every step has
succeeded.

| Target                  | Run                                                   | Inputs                                  | Typical time |
|-------------------------|-------------------------------------------------------|-----------------------------------------|--------------|
| `make check`            | kit, tools and Python modules, one line for each missing | PDK_ROOT, PATH, PYTHON, PYTHON_EXE, FLOW_HOME | 1 s |
| `make build`            | check, netlists, synthesis and the drawn cells        | xschem/, rtl/, layout/                  | 1 min        |
| `make typical`          | build, then the frame bench at tt                     | benches/frame.sp, spice/                | 6 min        |
| `make unit`             | unit tests                                            | tests/                                  | 10 s         |
| `make test`             | unit tests, then signoff run on every configuration   | signoff/*.toml, benches/                | 70 min (130 on 2 cores) |
| `make corners`          | signoff run of the channel, then the three below      | signoff/kreadcolumn.toml, runs/         | 75 min       |
| `make mismatch`         | gain bench, 30 mismatch samples at tt                 | runs/mismatch.toml                      | 11 min       |
| `make crossings`        | gain, settle, stab, startup and supply at nine crossings | runs/recorded.toml                   | 15 min       |
| `make overrange`        | over-range read at the three corners                  | runs/recorded.toml                      | 4 min        |
| `make layout`           | each drawn cell signed off alone, and its picture     | layout/, signoff/CELL.toml              | 10 min       |
| `make pixel-tile`       | kit DRC deck on nine drawn pixels abutted at their pitch | layout/pixel.tcl                     | 20 s         |
| `make frame-cells`      | frame with the transistor-level sequencer, against co-simulation | benches/frame_cells.sp, benches/frame.sp | 60 min |
| `make shifter-crossing` | level shifter at VDDD 1.08 V, VDDA 3.6 V, sf, 0 C     | benches/shifter_crossing.sp             | 1 min        |
| `make seq-bench`        | sequencer bench in Icarus                             | rtl/sequencer.sv, tb/seq/               | 2 s          |
| `make flow-bench`       | sequencer through the stock OpenROAD flow, slack, violations | flow/, rtl/sequencer.sv, FLOW_HOME | 1.5 min     |
| `make model`            | model bench at every corner                           | model/, benches/noise.sp, gain.sp, supply.sp | 5 min   |
| `make model-fault`      | model bench at tt with the pixel MIM at half its area | tests/faults/pixel_mim_half.patch       | 3 min        |
| `make sweep-ripple`     | model under VDDA ripple, 1 kHz to 10 MHz, doc/sweep_ripple.md | runs/results/model_*.json       | 4 s          |
| `make results RUN=name` | copies a whole sign-off run's figures into runs/results | build/signoff, build/runs             | 1 s          |
| `make datasheet`        | doc/datasheet.md and its plots                        | runs/results, build/layout (reruns amp) | 1 min        |
| `make help`             | this table                                            |                                         |              |

The flow bench also runs the sequencer bench on the routed netlist against the same
reference model as the RTL, so the function of the routed sequencer is shown by simulation
and not by an equivalence check. The model bench runs its block decks, the model and a
transistor gain run in one command, and the model-moving fault runs in a copy of the
tracked files.

SIGNOFF PASS is the only verdict that signs off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which CI prints. CI prints the time of each check and
bench and its own CPU time.

## 4. Documents

| Document              | Content |
|-----------------------|---------|
| doc/design_review.rst | findings of the plan's reviews, with the bench or run that covers each |
| doc/img/*_layout.png  | the drawn amplifier and leaves (KLayout, from make layout) |
| doc/datasheet.md      | the datasheet, generated by scripts/datasheet.py from runs/results |
| doc/sweep_ripple.md   | supply ripple against frequency, generated by model/sweep_ripple.py |
| runs/results          | figures of run ci13 and of the recorded runs, copied by scripts/collect_results.py |
| doc/design_notes.md   | every design failure met so far, with its cause and fix |
| signoff/pending       | rows not met and parts not built yet, with their reasons |

Background on a-Se readout is in *Design of a Readout Amplifier for a-Se/CMOS Heterogeneous
X-Ray Imaging in 130 nm CMOS* (M. Huerta, 2023) and *Evaluation of a Direct Detection
Selenium-CMOS 8x8 Passive Pixel Sensor Array for Digital X-Ray Imaging Applications*
(B. Hadji, 2010).
