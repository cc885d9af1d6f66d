# kreadcolumn design notes

Each design failure met while building the channel is kept here with its cause and fix.
Figures name the run that made them. Unless marked otherwise they come from schematic
simulations: plain ngspice decks written while designing a block, or `signoff sim` runs of the
project's benches.

## 1. Pixel side and drivers

**1.1 Driver inputs shorted to their outputs.** The first driver run drew 5.8 mA and made no
edges. SPICE node names ignore case, so a logic input named cs0 and a switch line named CS0
were one node. The logic-level inputs of the drivers and the channel now carry the prefix lv_.

**1.2 The over-range clamp cannot reach 1.4 V within its leakage limit.** The clamp is an hv
NMOS from VDDA to the pixel node with its gate on VAB, a fixed fraction of VDDA. Holding
1.28 uA (2 Me- over 250 ns) at slow_cold while leaking at most 0.27 pA (10 e- in 6 us) at a
full-scale node at fast_hot spans about 6.7 decades at 60 to 70 mV per decade, plus the spread
of the clamp's threshold. That is about 0.5 V more than VAB = 0.69 VDDA allows. VAB was set
to 0.69 VDDA with a 4/1 device. The node then holds at 1.09 V at slow_cold with 2 Me- instead
of 1.4 V, and the column stays at 0.12 V or more with the sink at 70 % of its current (plain
ngspice runs of the pixel with a sink and ideal VRST and VAB sources, 200 ke- and 2 Me-). A
VAB that follows an hv NMOS threshold, from a replica in the bias cell, would restore the
1.4 V level and is listed as an open item.

**1.3 Diode clamp rejected.** A dpantenna clamp from VAB takes its current from the ladder
(20 pixels at 1.3 uA is more than the 20 uA ladder), and ngspice gave it a leak of about 1 pA
at 0.3 V of reverse bias in every bench.

**1.4 Pixel node too large after the clamp was added.** The 4/1 clamp added 2.5 fF and the
node read 31 fF, so the MIM went from 4.07 um to 3.92 um square (29.2 fF at tt).

**1.5 Clock buffers oversized.** At 8/3 um they gave 0.23 ns edges and needless switch
charge kick. They were cut to 1.2/0.45 um, which gives 0.9 to 1.1 ns at slow_cold.

**1.6 First VBNC stand-in out of contract.** A 0.5/1 diode put the sink's mirror drain at
0.33 V. The bias must keep the mirror drain at or above about 0.2 V at slow_cold, because the
mirror loses about 5 % more current at 0.165 V.

## 2. Amplifier, CMFB and bias

**2.1 Unit current twice its target.** The first constant-gm core gave IU = 19.5 uA because its
rppd was too short. RB was raised to 53 um (w = 1 um), for IU = 10.2 uA at tt.

**2.2 OTA DC gain of 44.6 dB.** A cascode biased at the VBNC density held the fold node at
0.21 V and put the VBN sinks in triode. The fold now carries wide CMC sinks (136/1 um), a
2 IU VBN floor sink and a 112/2 um cascode in weak inversion. A0 is 71.0, 70.6 and 71.6 dB
at tt, slow_cold and fast_hot (plain ngspice runs of the OTA with ideal supplies of its bias
lines).

**2.3 Output common mode 0.19 V above VCM.** The CMFB error amplifier had a diode load and
too little gain. It now has a mirror load and 1/4 um inputs, which give high gain at low gm,
so the sense capacitors still set the loop dynamics.

**2.4 A 90 mV common-mode jump when PHIR opened.** A full-size switch injected its channel
charge onto CMC. A 0.6/0.45 um NMOS cut the jump to 10 mV.

**2.5 PHI2 time constant of 9.5 to 9.8 ns at slow_cold.** The 165 fF input capacitance of
the first pair cut the feedback factor to about 0.18. The input length went to 0.4 um with
a 26 IU tail, for 6.78 ns at slow_cold (stab bench, loop crossover 23.5 MHz).

**2.6 Loop-gain bench settled in the wrong state.** With floating top plates its operating
point fell back to ngspice's transient one, in which the loop-break inductors are open, and
the outputs sat at 2.6 V. Inductors from the unused top plates to the summing nodes fixed
it. 1 GH inductors still shifted the 100 Hz reference phase by 5 degrees, so they are 1 TH
and the sweep starts at 1 kHz.

**2.7 OTA current over its budget at fast_hot.** The OTA draws 398 uA at tt, 317 uA at
slow_cold and 517 uA at fast_hot, because the constant-gm current rises 29 % there. A tail
15 % smaller keeps 450 uA at every corner but puts the slow_cold time constant over 7.5 ns.
The budget is held at tt, where the power row is judged, and this is an open item.

## 3. Sequencer

**3.1 Non-overlap at the start of READ.** Ending EXPOSE on the edge that samples expose low
let PHI2 fall and row 0's PHIR rise on the same edge. That EXPOSE tick is now a non-overlap
tick and READ starts one tick later.

**3.2 Set flops built from reset flops and inverters.** The kit has no flop with an
asynchronous set, and Yosys inverted D and Q around a reset flop. A techmap now maps such
flops onto sg13g2_dfrbp_1 read at Q_N, and a plain techmap pass after it removes the inverters
that the map file left.

**3.3 Width slip.** A compare of a 2-bit row with an integer loop index was 32 bits wide, so
sel[3] never cleared. The index is cast to 2 bits.

**3.4 Transistor-level cost.** The synthesised sequencer is 112 kit cells and 1,406
transistors. A gate-level ngspice run at tt cost about 570 CPU s per simulated microsecond at
reltol 1e-4 with the time step capped at 1 ns, against about 40 s for the analog channel
alone. The frame bench caps the step at 3 ns to bring this down; its run time is recorded
in the README.

## 4. Channel and benches

**4.1 Operating point of the channel failed.** In the planned reset state every CS is open,
so the sixteen Cs top plates touch only capacitors and open switches. Newton, gmin and source
stepping all failed, and ngspice fell back to its transient operating point, which the plan
forbids (a plain ngspice run of the frame deck with `op`). The sequencer now closes every CS
while rst_n is low, so each top plate has a DC path to a summing node held by the OTA in
unity feedback; the first FLUSH edge opens them. The short benches start in the same state.
Every bench now fails when ngspice reports a transient operating point (scripts/measure.py).

**4.2 PHI1 missed 0.1 % in 80 ns.** The settle bench read 0.13 % (0 C) and 0.24 % (70 C)
at tt. A scratch copy of the run printed each node's error at 80 ns: column 0 was within
10 uV, but the dark column, which carries the four twin Cs, was 0.40 mV away and pulled SN
with it. The pixel follower went from 2/1 um to 4/0.5 um (same gate area, so the node
capacitance, 1/f noise and matching stay), and the same copy then read 10 uV, 0.005 %.

**4.3 Supply null case above 0.03 mV.** With the null read after the four stepped reads, the
last restore of VDDA had not settled through the ladder's decoupling (about 90 ns) and the
null read gave 0.034 to 0.045 mV at tt with mismatch. The null read now comes first, before
any edge, where it measures the numerical agreement of the two runs alone.

**4.4 Noise bench operating points.** The PHI2 state has no DC point: CMC is held by charge
outside PHIR, and the summing nodes only by Cf. Noiseless resistors hold the pixel nodes (1
Gohm, since 1 Tohm dropped 1 V at the 1 pA dark current), the open top plates, each Cf and
CMC, which is held at the value that the PHI1 state's operating point gives it. The PHI2
state is reached with alter rather than a reset, so its operating point starts from the PHI1
solution. At fast_hot and 70 C, 1 Gohm across each Cf still failed: junction leakage moved
the summing nodes, and ngspice fell back to its transient operating point, which then failed
too (signoff run ci2). The Cf and CMC holders are 10 Mohm in the noise runs, the PHI2 band
starts at 1 MHz, above their 160 kHz pole, and the holders return to 1 Gohm for the 100 kHz
AC run that gives the conversion gain.

**4.5 CI signed off the limits file as a configuration.** The first CI attempt ran
`signoff run` on every signoff/*.toml, the included kreadcolumn.limits.toml among them. The
Makefile now filters out *.limits.toml.

**4.6 Start-up bench passed with the start-up device removed.** With XMS1 of the bias cell
left out, the old bench read 0.29 us at tt, because the VDDA ramp pushed charge into the
core and started it. Two kit devices driven by the bench (an NMOS on VBN and a PMOS on the
bias cell's PG node) now hold the core at zero current until VDDA passes 90 %, then release
it with a 10 ns edge whose kick points towards zero current. A nodeset was not used, because
it acts only on the operating point at time 0. With the device removed the bench reads
14 us, the whole window after release, at all three corners (scratch runs of a patched
copy, the planted fault startup_removed). The bias now carries the pixel array, the five
sinks and sc_amp instead of a controlled-source follower.

**4.7 Noise bench held a floating node once CMC became a port.** The noise bench held
xamp.cmc, which no longer existed inside sc_amp once CMC became a port, so its holder hung
on a new floating node and the operating point fell back to a transient one at tt. The
holder now reaches the channel's own CMC. At fast_hot the gain run failed its operating
point with 1 Gohm on CMC, so CMC keeps 10 Mohm there, which moves the tt gain by less than
1e-5.

## 5. Recorded runs outside the locked rows

**5.1 Over-range (make overrange).** Row 0 is read five times with the product's row
schedule. Read 1 is the reference (30 ke- on pixel 0,0 and 10 ke- on its neighbour in
column 1), reads 2 and 3 put 200 ke- and 2 Me- on pixel 0,0, and read 4 repeats the
reference. The table below gives the errors against read 1 as a share of full scale (twice
the 30 ke- output), from `make overrange` (runs/recorded.toml) on the extracted sc_amp as
finally drawn (item 6.7), with the bias of item 6.4, run on 2026-12-23 in 6.7 CPU-min. The
project's own row overrange_recovery holds them to 1 % FS.

| Reading                        | tt    | slow_cold | fast_hot |
|--------------------------------|-------|-----------|----------|
| neighbour after 200 ke-        | 0.116 | 0.156     | 0.063    |
| neighbour after 2 Me-          | 0.111 | 0.162     | 0.060    |
| pixel 0,0 in the next read     | 0.007 | 0.029     | 0.012    |
| neighbour in the next read     | 0.002 | 0.006     | 0.000    |
| pixel node, lowest (V)         | 1.21  | 0.98      | 1.44     |
| column 0, lowest (V)           | 0.38  | 0.16      | 0.61     |

The layout before item 6.7 (full-width CS tracks, no dummy columns) gave 0.093, 0.126 and
0.045 % for the neighbour after 200 ke-.

The first extracted layout gave 0.53 to 0.87 % for the neighbour. Its COL0 bottom-plate
lane ran 0.6 um from the top-plate lane of TN1, the dark twin of column 1, with 0.27 fF
between them. Over-range swings column 0 by about 1.2 V between its samples, and 0.27 fF
against the 215 fF of a floating top plate gives about 1.5 mV there, or 3 mV at the output.
Scratch copies of the slow_cold run with the bias change undone gave 0.96 % and 0.85 %, so
the bias change did not cause it. Each row-0 bottom-plate lane now runs over its own unit's
top-plate lane, which ends below it, 1.2 um from the next unit's lane, and grounded shields
separate the top-plate pairs of different columns in the bus under the array. On the
schematic the neighbour's error was 0.022 to 0.048 %.

The clamp holds the node at 0.98 V at slow_cold and 1.44 V at fast_hot instead of 1.4 V
(item 1.2). No device then sees more than VDDA across it, and the next read recovers within
0.04 % FS, so the clamp level stays an open plan item and not a failure.

**5.2 Level shifter crossing (make shifter-crossing, schematic).** At VDDD 1.08 V, VDDA
3.6 V, hv and lv sf devices and 0 C, OUT rises in 0.56 ns and falls in 0.70 ns, and OUTB
rises in 0.61 ns and falls in 0.65 ns, against the 5 ns budget. The shifter draws 3 pA from
VDDA with its input high or low.

**5.3 Crossings (make crossings).** Item 10.5 repeats these runs on the circuit of section 9. Each block's shortest bench was run once at each
crossing that the specification's ranges allow and its three corners miss: gain (pixel and
sink), settle (amplifier and switches), stab (both loops), startup (bias) and supply (the
twins, nominal devices, no mismatch). The runs used runs/recorded.toml, the bias of item
6.4 and the extracted sc_amp as finally drawn (item 6.7), on 2026-12-23, and took
28.9 CPU-min. The table below gives the figures against the specification's limits. Every
figure is met, so no block needed mending there. The same runs on the first drawn layout
gave gains 0.04 to 0.05 uV/e- higher, PHI1 settling within 0.005 %, phase margins within
0.2 deg and the same start-up times; the supply step is lower now at every crossing, by
0.01 to 0.08 mV (it was 0.242 mV at ff_cold_high then).

| Crossing     | Process, res/cap | VDDA, VDDD, temp  | Gain uV/e- | PHI1 % | PHI2 %  | PM DM/CM deg | Start us | Step mV |
|--------------|------------------|-------------------|------------|--------|---------|--------------|----------|---------|
| ss_hot       | ss, wcs          | 3.0, 1.08, 70 C   | 7.69       | 0.024  | 0.0042  | 83.0 / 82.1  | 0.57     | 0.086   |
| ff_hot_low   | ff, bcs          | 3.0, 1.08, 70 C   | 8.96       | 0.050  | 0.0013  | 81.6 / 83.1  | 0.39     | 0.169   |
| ff_cold_high | ff, bcs          | 3.6, 1.32, 0 C    | 9.35       | 0.021  | 0.0013  | 81.4 / 83.3  | 0.38     | 0.165   |
| sf_cold      | sf, typ          | 3.0, 1.08, 0 C    | 8.44       | 0.037  | 0.0016  | 82.2 / 82.9  | 0.52     | 0.177   |
| sf_hot       | sf, typ          | 3.0, 1.08, 70 C   | 8.26       | 0.034  | 0.0016  | 82.3 / 82.4  | 0.49     | 0.134   |
| fs_cold      | fs, typ          | 3.0, 1.08, 0 C    | 8.49       | 0.029  | 0.0016  | 82.4 / 83.2  | 0.50     | 0.123   |
| fs_hot       | fs, typ          | 3.0, 1.08, 70 C   | 8.31       | 0.029  | 0.0016  | 82.4 / 82.6  | 0.46     | 0.096   |
| ss_bcs       | ss, bcs          | 3.3, 1.2, 27 C    | 9.06       | 0.035  | 0.0011  | 81.7 / 82.5  | 0.41     | 0.154   |
| ff_wcs       | ff, wcs          | 3.3, 1.2, 27 C    | 8.00       | 0.034  | 0.0021  | 82.7 / 82.7  | 0.53     | 0.132   |

Each supply run's null read stayed below 0.0001 mV. The level shifter's own crossing is
item 5.2.

**5.4 Mismatch at tt (make mismatch).** The gain bench was run with 30 fixed-seed
mismatch samples at tt (runs/mismatch.toml, bias of item 6.4, extracted sc_amp as finally
drawn (item 6.7), on 2026-12-23, 21.0 CPU-min). The table below gives the conversion gain
and the differential output at 0 e-, which is the dark level that the next stage must
accept.

| Figure                     | Mean      | Sigma    | Lowest    | Highest   |
|----------------------------|-----------|----------|-----------|-----------|
| conversion gain, uV/e-     | 8.497     | 0.028    | 8.447     | 8.540     |
| output at 0 e-, mV         | -12.4     | 2.2      | -17.0     | -8.4      |

Most of the offset at 0 e- is systematic (-12 mV mean against a 2.2 mV spread), and its
source was not separated by a run. On the first drawn layout the same run gave 8.540 +-
0.025 uV/e- and -14.0 +- 2.5 mV. The next stage must accept -17 mV to -8 mV at tt.

## 6. Drawn amplifier

**6.1 The kit generator's guard ring fails the pSD rules.** The Magic generator's guard ring
puts its implant too close to the gate ends (pSD.i1 and pSD.j1 of the kit's deck). The
script draws its own tap strip 0.6 um under each device row and one well per row instead.

**6.2 Joined gates left an M2 spacing error.** Joining the gates of a generator device with
full drain and source via coverage put two M2 shapes too close. The via coverage is set
below 100 %.

**6.3 Conversion gain 4.9 % lower on the extracted amplifier.** At tt the gain bench gave
8.55 uV/e- with the first extracted sc_amp against 8.99 uV/e- on the schematic. The summing
nodes carry 45.6 fF (SP) and 43.8 fF (SN) of wiring against the 20 fF estimated, and the
top-plate bus under the array runs beside the output lines. The coupling is thought to add
to Cf, which the drop fits; it was not separated by a run. Both sides carry it alike, so
the twins still match within 1.5 fF.

**6.4 amp_settle missed at slow_cold.** The first run of the drawn amplifier alone gave
0.105 % at slow_cold and 0 C against 0.1 %, with PHI1 the worse phase. At 80 ns the held
error was 283 uV, of which 272 uV was COL0 less COLD and only 10 uV SP less SN. The output
common mode was still falling at 0.185 mV/ns, and through 2 kohm the dark column's four Cs
twins (800 fF) draw four times column 0's current, which gives about 0.22 mV. Two things
kept the common mode moving: VBNC was not decoupled, so the fold-node step kicked it
through the cascode gates (+23 mV, back after 80 to 100 ns), and the CMFB integrator wound
up on the common-mode dip while PHIR was closed. The attempts below were scratch runs of
copies of the bench at slow_cold, then signoff runs of the kept ones.

| Attempt | Change                                 | Worst amp_settle | Outcome |
|---------|----------------------------------------|------------------|---------|
| 1       | VBCM current alone (0.25, 1 or 2 IU)   | 0.068 to 0.096 % | not kept alone |
| 2       | 2 pF cap_cmim on VBNC                  | 0.073 %          | passes; a VBPC bypass changed nothing |
| 3       | 2 pF on VBNC, VBCM at IU/4             | 0.047 %          | rejected: the channel's settle_phi1 rose to 0.087 % at slow_cold, 70 C |
| 4       | 4 pF on VBNC, VBCM at 1.5 IU           | 0.066 %          | rejected: the start-up bench stopped with 'timestep too small' at fast_hot |
| 5       | 2 pF on VBNC, VBCM at 1.5 IU           | 0.071 %          | kept |

With attempt 5, `signoff run signoff/sc_amp.toml` passed, and the channel's stab, settle,
gain and start-up rows held at the three corners. PHI1 settling in the channel moved from
0.040 % to 0.024 % at its worst, but at tt and 0 C from 0.0004 % to 0.017 %. Start-up at
fast_hot went from 0.22 us to 0.36 us, because the VBNC capacitor delays the sinks.

**6.5 The frame misses on the extracted amplifier.** With sc_amp simulated as its
extraction, the frame bench read 8 of 16 pixels at tt (fitted INL 1.58 % FS), 12 at
slow_cold and 7 at fast_hot, while gain, settling, stability and start-up held and the
frame on the schematic read all 16. The transistor-level sequencer gave the same 8 pixels
(make frame-cells), so the co-simulation is not the cause. The residue of each pixel
against the fitted line is set by its column, not its charge: +1.5, +0.2, -0.3 and
-1.4 % FS for columns 0 to 3 at tt. A fit with a carry term and a column-0 offset reads a
carry of 0.76 % of the previous column's output and a column-0 offset of 12.5 mV. Scratch
copies of the tt run with groups of the extraction's coupling capacitors deleted gave the
figures below.

| Couplings deleted                        | Fitted INL, % FS | Carry, % | Column-0 offset, mV |
|------------------------------------------|------------------|----------|---------------------|
| none (layout with the top-plate shields) | 1.58             | 0.76     | 12.5                |
| every coupling inside sc_amp             | 0.48             | 0.20     | 4.0                 |
| those of the CS and CSB lines            | 0.88             | 0.38     | 6.1                 |
| those of top plates, PHIR, CMFB, OTA, columns or biases, one group at a time | 1.52 to 1.81 | | |

The CS and CSB tracks ran only as far as their own switches, so CS0 was short and CS3
long, and each pair had its own load and neighbours. Every CS pair now runs the whole
width, which gives each pair 10.2 to 10.5 fF to its neighbours. The frame then read 12 of
16 pixels at tt (fitted INL 1.30 % FS, carry 0.37 %, column-0 offset 9.7 mV). The
grounded shields between the top-plate pairs (item 5.1) did not change the frame.
The remaining carry was then taken for an incomplete Cf reset in the 3-tick PHIR slot,
and the column-0 offset for an effect of the first transfer of a row. Item 6.7 shows that
neither was the cause: a fit with a gain and an offset for each column leaves under
0.3 mV, so the error was column-0 gain and column offsets, not a carry. Until that mend the
channel's rows simulated the schematic sc_amp with wire loads taken from the extraction
(45 fF on SP and SN, 25 fF on each top plate, 40 fF on each output and 60 fF on CMI).

**6.7 Cause and mend of the frame miss on the extracted amplifier.** The cause was found
with a scratch deck, not kept, of one row sequence on sc_amp alone (ideal columns through
2 kohm, the real clock drivers, five rows: all zero, all full scale, and alternating),
which took under 1.5 CPU-min a run against 5 to 10 for the frame, and with copies of the
extraction whose capacitors were edited. A copy of the attempt-2 frame run at tt that
saved the node voltages first showed that the column voltages sampled on the extraction equal the
schematic's within 0.07 mV, so the error is the amplifier's, and that the summing nodes'
common mode rises during a transfer by 38 mV at zero charge and by 106 mV at full scale,
because only the active column's bottom plates move. Any capacitance from one top plate to
a fixed node that its twin lacks turns that move into a differential charge. On the
schematic, TP0 alone at 10 fF instead of 25 fF moved column 0 by +9.3 mV and +3.6 % in
gain, so each femtofarad of imbalance is worth about 0.24 % of gain. The scratch runs of
the second layout at tt gave these outputs (mV) for columns 0 to 3:

| Extraction used                                   | zero charge                   | full scale                    |
|---------------------------------------------------|-------------------------------|-------------------------------|
| as extracted                                      | -14.6 / -19.1 / -18.7 / -19.6 | 502.9 / 492.0 / 492.8 / 491.5 |
| couplings between clock lines and to the supplies removed | -14.2 / -14.9 / -14.3 / -14.6 | 503.3 / 496.2 / 497.3 / 496.5 |
| only the capacitors that touch a clock line kept  | -21.4 / -26.8 / -27.0 / -28.4 | 517.7 / 512.4 / 512.1 / 510.8 |
| column 0's plates, column and CS lines swapped with column 3's | -19.6 / -19.2 / -18.7 / -14.5 | 492.0 / 493.1 / 492.2 / 501.9 |

So the miss had two parts, both tied to column 0. Its offset came from the clock lines:
CS0 ran beside VDDA (9.1 fF) and CSB3 beside PHIR, so at the end of PHI1, when every CS
line falls and every CSB line rises together, those two lines had one moving neighbour
fewer than the inner ones, and column 0's switches saw faster edges and injected another
charge. Its gain came from the gaps beside the axis: Cf_p's bottom-plate riser leaves row 0
on the left and Cf_n's row 1 on the right, so the two are not mirror images, and column 0's
lanes ran beside them. TP0 had 9.4 fF to VSS against TN0's 11.1 fF and 0.63 fF to OUTP
against TN0's 0.75 fF to OUTN. The table below gives the three layouts tried.

| Attempt | Layout                                                          | Frame at tt                  | Other corners |
|---------|-----------------------------------------------------------------|------------------------------|---------------|
| 1       | first drawing, with the top-plate shields                       | 8 pixels, fitted INL 1.58 % FS | 12 (slow_cold), 7 (fast_hot) |
| 2       | every CS pair across the whole width (item 6.5)                 | 12 pixels, 1.30 % FS         | not run |
| 3       | one dummy unit column on each side of Cf, so no top-plate lane runs beside a Cf riser; a grounded shield above TP0 to match the one below TN0; a grounded shield between any two CS or CSB tracks (0.55 um pitch) | 16 pixels, 0.31 % FS | 16 and 0.24 % FS (slow_cold), 16 and 0.37 % FS (fast_hot) |

Attempt 3 passed DRC and LVS at the first run. Its extraction gives TP0 13.77 fF and TN0
13.80 fF to VSS, and every twin pair matches within 0.06 fF to VSS. On the scratch row deck
it gave -14.6 / -15.8 / -15.4 / -15.3 mV at zero charge and 496.3 / 494.8 / 495.6 /
495.5 mV at full scale. The frame runs of attempt 3 were `signoff sim` with sc_amp as its
extraction (tt alone, then slow_cold and fast_hot); the column-0 offset left is +2 mV at tt
and the largest column-to-column gain spread 0.43 %. What is left of the crosstalk, about
0.2 % of the next column's signal, comes from the TopMetal1 plates of neighbouring units
(0.70 fF from TP_c to TP_c+1 against 0.23 to 0.26 fF to TN_c+1). The cell grew from
21,591 to 25,586 um^2. The channel's rows now simulate the extracted sc_amp.

**6.6 Schematic against extracted.** The table below sets the channel's figures on the
schematic (run ci3, wire loads from the extraction) beside those on the first drawn layout
(`signoff sim` runs with the bias of item 6.4, before the shields and the full-width CS
tracks) and on the final layout of item 6.7 (run ci7, every row on the extraction). Supply
on the first layout is the worse of two mismatch samples at tt, and power was not run on
it. The extraction holds 861 fF of wiring on the first layout, 965 fF on the second
(item 6.5) and 1,355 fF on the final one.

| Figure                         | Schematic, run ci3                   | First layout, extracted              | Final layout, extracted, run ci7     |
|--------------------------------|--------------------------------------|--------------------------------------|--------------------------------------|
| conversion gain, uV/e-         | 8.99 / 8.27 / 9.77                   | 8.55 / 7.90 / 9.24                   | 8.50 / 7.86 / 9.19                   |
| PHI1 settling at 0 / 70 C, %   | 0.023 / 0.025, 0.011 / 0.013, 0.022 / 0.029 | 0.017 / 0.015, 0.007 / 0.019, 0.021 / 0.024 | 0.017 / 0.014, 0.005 / 0.024, 0.021 / 0.025 |
| PHI2 settling, worst, %        | 0.0016 / 0.0080 / 0.0012             | 0.0014 / 0.0035 / 0.0013             | 0.0014 / 0.0042 / 0.0013             |
| DM phase margin, deg           | 83.6 / 84.1 / 82.9                   | 82.1 / 82.8 / 81.3                   | 82.2 / 82.9 / 81.4                   |
| CM phase margin, deg           | 83.4 / 83.3 / 83.6                   | 82.6 / 82.5 / 82.8                   | 82.6 / 82.4 / 82.7                   |
| start-up, us                   | 0.48 / 0.62 / 0.37                   | 0.47 / 0.62 / 0.36                   | 0.47 / 0.62 / 0.36                   |
| supply step, mV                | 0.097 / 0.092 / 0.109 (12 samples)   | 0.219 at tt (2 samples)              | 0.177 / 0.154 / 0.258 (12 samples)   |
| read noise at 70 C, e- rms     | 188 / 196 / 181                      | 189 at tt                            | 189 / 196 / 182                      |
| frame, pixels read             | 16 / 16 / 16                         | 8 / 12 / 7 (12 at tt on the second layout) | 16 / 16 / 16                   |
| power at tt, mW                | 1.90                                 | not run                              | 1.91                                 |

Figures are tt / slow_cold / fast_hot. On the final layout the conversion gain is 5 to 6 %
lower than on the schematic at every corner (its cause was not separated), and the worst
supply figure is 2.4 times the schematic's at fast_hot, mostly through the edge during the
row reset (README, section 2.3); it stays within the 0.3 mV stretch.

**6.8 Two supply samples stopped with 'timestep too small' on the extraction.** In run
ci5, the first CI run with the channel's rows on the extracted sc_amp, fast_hot mismatch
samples 4 and 8 of the supply bench stopped at 15.725 ns, the end of the first PHI1 edge,
with 'timestep too small ... trouble with node vdda', in both the reference and the step
run, so the row had no value. A copy of sample 4 cut to 200 ns stopped at the same instant
with reltol 1e-4 or 2e-5, itl4 100, gmin 1e-11, trap integration, rshunt, chgtol, abstol,
vntol or maxord 2, and ran with the schematic sc_amp in place of the extraction, with the
coupling capacitors alone removed, or with the capacitors to VSS and VDDA alone removed,
but stopped again with every capacitor of the extraction removed.
It ran with a largest step of 1 ns or a first step of 0.1 ns instead of 1 ns, so the step
control reached the edge in a sequence that it could not leave. The supply deck now starts
with a 0.1 ns step. The whole sample 4 then ran (worst step 0.165 mV), and sample 1 gave
the same ten outputs to 0.1 uV and the same CPU time (109 s) with either first step.

**6.9 One supply sample found no operating point on the extraction.** In runs ci5
and ci6, fast_hot mismatch sample 8 of the supply bench stopped in its operating point
(dynamic and true gmin stepping and source stepping failed, with singular-matrix warnings
on internal nodes of the bias cell's rppd ladder, and every node ended at NaN), so
supply_step had no value there and the channel's verdict was SIGNOFF FAIL. The other 35
samples ran, worst 0.258 mV. A copy of the sample cut to 200 ns failed the same way with a
first step of 0.1, 0.2, 0.5 or 1 ns, a largest step of 1 ns, rshunt 1e10 or 1e12, itl1
1000, gmin 1e-11, 200 gmin and source steps, or KLU. ngspice's pseudo-transient operating
point (optran, 10 ns with the supplies ramped over 5 ns) let the whole sample run, but the
bench's measurement fails on a transient operating point (design review B-1), and rightly
here: it left VCM at 0.13 V instead of 1.30 V, because 10 ns is far shorter than the
ladder's time constant with its decoupling capacitors, and read 1 came out 65 mV below
reads 2 to 4. That attempt was not kept.
Cause: the circuit has an operating point, but Newton's path from all-zero nodes does not
reach it for this draw. A plain `op` of the neighbouring sample 7 converged at once (VCM
1.296 V, VRST 2.520 V, VAB 2.447 V, VBN 0.903 V). Sample 8 converged in 3 s when either the
three ladder taps or the bias core (PG, VBN, RS) were given those values, rounded, as a
nodeset, and
reached the same VCM to 1 uV either way. Fix: the supply bench sets a nodeset on the
ladder's taps at their divider ratios of VDDA (18, 34 and 35 units of 50). The ladder is
linear and has a single solution, so this guess cannot place the bias core in another
state, which a nodeset on the core could. With it, `signoff sim` of the supply bench at
fast_hot (run sup_fh, 12 samples, extracted sc_amp, 23 CPU-min) gave all 12 values, sample
8 0.199 mV through a normal operating point (gmin stepping completed), worst 0.258 mV at
sample 3; samples 1, 3 and 12 gave the same ten outputs as in ci6 to 0.1 uV.

## 7. Run times and CI

Run ci3 is `bash .ci/run` in a clean clone of main with an empty HOME, on the 8-core machine
of this project, started at 06:41 on 2026-12-23. For its first minutes three over-range runs
shared the machine. It took 1,829 s of wall time and 154 CPU-min (user plus sys, from the
shell's `times`), within the 180 CPU-min that lets a 2-core machine finish inside CI's 120
minutes. It failed only at its last step: the bench-time report stopped on the sequencer's
command bench, whose folder holds no run.sp, and it now reads command runs too. Both
configurations gave their verdicts first (kreadcolumn OPEN with only the pending rows
failing, sc_amp PASS). The table below gives each bench's time in it, from its run folders.
A deck runs on one thread, so its time is its CPU time where the machine was not
oversubscribed.

| Bench   | Runs | Time, min | Mean a run, min |
|---------|------|-----------|-----------------|
| supply  | 36   | 108.4     | 3.0             |
| power   | 1    | 14.9      | 14.9            |
| frame   | 3    | 14.2      | 4.7             |
| inl     | 3    | 5.5       | 1.8             |
| gain    | 3    | 2.7       | 0.9             |
| settle  | 6    | 2.6       | 0.4             |
| amp     | 6    | 1.7       | 0.3             |
| noise   | 3    | 0.8       | 0.3             |
| startup | 3    | 0.8       | 0.3             |
| stab    | 3    | 0.1       | 0.03            |
| seq     | 1    | 0.01      | 0.01            |

The planted faults took 71 s (kreadcolumn) and 3 s (sc_amp), and DRC, LVS and extraction of
sc_amp 9 s. Run ci4 repeated ci3 on the commit that mended the report, started at 07:17 on
2026-12-23 while two scratch frame runs shared the machine for part of it. It exited 0 in
1,872 s of wall time and 162 CPU-min, gave the same figures for every row, and printed every
bench's time. A supply sample measured 1.6 CPU-min at tt alone on the machine (two samples in
196 CPU-s), so its 3.0 min mean in ci3 is mostly the load of 36 runs on 8 cores. Run ci2,
with the transistor-level sequencer in the frame, took 100.5 min of wall time.

Run ci5 (commit b8be382, the first with every row on the extraction, 09:50 on 2026-12-23,
with make frame-cells on the machine beside it) took 2,277 s of wall time and 184 CPU-min:
frame 28.7 min in 3 runs, supply 133.0 min in 36, power 18.1. It failed on two supply
samples (items 6.8 and 6.9). Run ci6 (commit fade258, 12:07, nothing else on the machine)
ran the sign-off with at most four decks at once and took 2,597 s of wall time and
144 CPU-min: supply 102.5 min in 36 runs (2.8 a run), frame 13.1 min in 3 (4.4 a corner),
power 12.2, inl 5.5, settle 2.4, gain 2.4, startup 1.0, noise 0.9, stab 0.2, the planted
faults 131 s. It failed only on supply sample 8 at fast_hot (item 6.9).

Run ci7 (commit 971583c, the supply deck with the ladder nodeset of item 6.9, started at
15:19 on 2026-12-23, nothing else on the machine) exited 0 in 2,911 s of wall time and
158 CPU-min: the channel's verdict SIGNOFF OPEN with only the model and flow rows open,
sc_amp's SIGNOFF PASS, all three planted faults of the channel and the layout fault caught.
Its bench times, as the report prints them (wall time of each run folder), were supply
103.4 min in 36 runs, frame 19.7 in 3, power 16.5, inl 6.1, gain 2.9, settle 2.9, amp 1.4,
noise 1.2, startup 1.1, stab 0.2, and the planted faults 140 s. The frame's three runs took
6.3 (tt), 7.4 (slow_cold) and 6.1 min (fast_hot) of wall time beside three other decks, more
than the 4.4 min a corner of ci6 on the same decks; the cause of that spread was not
found. Their CPU time was then measured after ci7, with nothing else running: `signoff sim` of the frame bench at each corner, the
three corners at once, each under /usr/bin/time (runs frt_tt, frt_slow_cold and
frt_fast_hot, extracted sc_amp), gave 4.4 (tt), 5.8 (slow_cold) and 4.2 CPU-min (fast_hot),
user plus sys, with 16 pixels read at each. The frame is within its 6 CPU-min a corner,
with 0.2 min to spare at slow_cold.

Run ci8 (commit 22f8c2f, the model, flow and datasheet stage, started at 19:54 on
2026-12-23 while `make crossings` shared the machine for its first minutes) exited 0 in
2,508 s of wall time and 150 CPU-min, with SIGNOFF PASS on both configurations and every
planted fault caught (four of the channel, among them pixel_mim_half, and the layout
fault). Its bench times were supply 89.0 min in 36 runs, power 13.6, frame 13.3, model
12.1 in 3, inl 6.3, gain 3.0, settle 2.8, amp 1.4, flow 1.1, startup 1.0, noise 0.9 and
stab 0.2, and the planted faults 133 s. The model bench is the second largest item after
the supply bench, because its own supply run (nominal devices) takes 1.9 to 3.5 min a
corner.

Run ci9 repeated the whole `bash .ci/run` on commit 9abe2d7 (the datasheet, results and the
model's use of the bench readers of scripts/measure.py), started at 21:15 on 2026-12-23
with nothing else on the machine. It exited 0 in 2,657 s of wall time and 158 CPU-min with
SIGNOFF PASS on both configurations and every planted fault caught, and gave the same
figure for every row as run ci8. Its bench times were supply 96.5 min in 36 runs, power
14.0, frame 13.9, model 11.2, inl 5.3, gain 2.6, settle 2.4, flow 1.4, startup 1.1,
noise 1.0 and stab 0.2, and the planted faults 160 s.

**7.1 The frame bench overran its time with the transistor-level sequencer.** In run ci2
the frame took 55 to 74 min a corner and CI 100.5 min on 8 cores, because the sequencer's
1,406 transistors cost about 570 CPU s per simulated microsecond against about 40 s for the
analog channel. A larger time step, a looser reltol and a shorter stimulus (release at 2
ticks, EXPOSE of about 8 ticks) were tried and rejected, the last because it stopped with
'timestep too small'. The frame bench now co-simulates the synthesised gate netlist in
Icarus through d_cosim, and the power row has its own one-row bench with the
transistor-level sequencer at tt.

**7.2 d_cosim holds every output at 0 through the operating point.** With the controls all
low, every Cs top plate floated in the operating point. The wrapper around the gate netlist
(spice/sequencer_cosim.v) sends each control as its difference from the reset state, and
the bridges of the bits that reset high invert it back, so the operating point is the
sequencer's reset state. The operating point then converged by gmin stepping.

**7.3 An output that is unknown from the start is never sent.** Such a control would hold
its reset level in ngspice and pass for a valid one. The wrapper sends a flag that is high
only while all 15 controls are 0 or 1. Its idle value in ngspice is 0, and the frame bench
fails when the flag is low for any part of a tick after the first clock edge. With rst_n
never asserted, a scratch run read 63.5 ticks.

**7.4 XSPICE devices cut trtol to 1.** ngspice sets trtol to 1 when the netlist holds an
XSPICE device. The frame deck sets xtrtol to 7, the value of the other benches. On the same
cells trtol 1 took 11.1 CPU-min and trtol 7 took 6.1, and no sample moved by more than
0.14 mV. KLU was slower (10.3 CPU-min). A deck with `op` ahead of `tran` and d_cosim hung
ngspice at 0 % CPU, so the frame deck runs `tran` alone.

**7.5 Both sequencer views read the same frame.** `make frame-cells` ran the frame at tt
with the transistor-level sequencer in 50.3 min (one run, while CI run ci5 shared the
machine), on the extracted sc_amp as finally drawn (item 6.7). Against the co-simulated
frame on the same cells the largest difference of the 16 outputs was 0.226 mV (pixel 13),
and both read all 16 pixels, at 8.518 and 8.515 uV/e- with 0.300 and 0.308 % FS fitted
INL. The transistor-level run also gave 1.910 mW over READ. On the first drawn layout the
same comparison gave 0.32 mV, with 8 pixels read by both.

**7.6 The frame took more than 6 CPU-min at slow_cold on the extracted amplifier.** In run
ci5 the frame bench took 28.7 min for its three corners under the load of CI and
frame-cells, and a `signoff sim` of the three corners with four decks on the machine gave
5.0 (tt), 7.2 (slow_cold) and 5.0 min (fast_hot). Copies of the slow_cold run with one
setting changed gave the CPU times and the largest output change below, against the
unchanged deck run beside them.

| Setting                  | CPU s, slow_cold | Largest change, mV |
|--------------------------|------------------|--------------------|
| unchanged (gear, reltol 1e-4, xtrtol 7) | 392 | |
| reltol 3e-4              | 273              | 0.66               |
| reltol 1e-3              | 198              | 1.02               |
| xtrtol 10                | 361              | 0.08               |
| trapezoidal integration  | 288              | 0.26               |
| trapezoidal, xtrtol 10   | 265              | 0.23               |

Trapezoidal integration was kept: at tt and fast_hot it took 224 and 220 CPU-s and moved no
output by more than 0.16 and 0.06 mV, and every corner still read 16 pixels with the fitted
INL within 0.021 % FS of the gear runs (0.287, 0.252 and 0.369 % FS against 0.308,
0.241 and 0.373 % FS). The looser reltol values were rejected because they
move the outputs by more than a tenth of the frame's 1 % FS.


## 8. Model and sequencer flow

The model (model/channel_model.py) computes the conversion gain with the OTA's finite-gain
term, the noise sum, the error of any VDDA waveform by placement and the dynamic range
(60,000 e- over the noise). The model bench (model/model_bench.py) takes its parameters
from block decks that it runs at the corner under test on the netlist that sign-off hands
it, with the extracted sc_amp and the leaf schematics.

| Parameter                 | Block run                                                   |
|---------------------------|-------------------------------------------------------------|
| C_pix, A_sf               | model/decks/pixel.sp: pixel array, sinks and row driver, 10,000 e- on a selected pixel |
| A0, capacitor unit        | model/decks/ota.sp: ota alone at 1 Hz, one cap_cmim unit at 1 MHz |
| Cs/Cf                     | the extracted sc_amp's MIM units and wiring capacitors between each summing-node island (SP with TP0, SN with TN0) and its column and output |
| C_sum, chain noise        | the noise bench: summing-node capacitance as PHIR opens, less Cf, and the PHI1 and PHI2 integrals |
| supply coupling           | the supply bench without mismatch: differential and OUTP change of each placement |
| transistor gain           | the gain bench                                                |

**8.1 The model reads 1.0 to 1.25 % high on the extracted amplifier.** `make model` (every
corner, extracted sc_amp, 2026-12-23) and run ci8 gave cg_error_pct of 1.11 (tt), 1.00
(slow_cold) and 1.25 % (fast_hot), against the 2 % of the specification. The same bench on the
schematic (`signoff sim --schematic`, tt) gave 0.17 %. A scratch copy of the gain run
printed every node at both samples: the pixel node fell by 54.40 mV (the pixel run's
C_pix gives 54.34 mV) and the column by A_sf times that, so the pixel side agrees within
0.1 %, and the amplifier turned the differential column step into 1.887 times that at the
output. The capacitors counted from the extraction give Cs/Cf = 1.912 on the signal side,
and with the finite-gain term 1.910. Scratch copies of the amp bench, with only COL0 and
COLD stepped, gave 1.888 for a single-ended step and 1.890 for a purely differential one,
so the shortfall lies in the extracted amplifier and does not come from the input's common
mode. A charge balance of both islands with every extracted wiring capacitor to COL0, COLD,
OUTP and OUTN still predicts 1.911, and the folding node moved only 0.4 % of the output, so
the cause was not isolated. It stays within the row at every corner.

**8.2 The first model run read the supply placements one read late.** The supply deck
echoes placements 0 to 3 and then the null read as placement 4, and the first model bench
took placement 0 as the null read. The row-reset coupling was then lost and the null read
showed as the PHIR placement (0.00005 mV). The coupling now maps placements 0 to 3 in
order and fails when the null read reaches the supply bench's own 0.03 mV, and a test reads
the recorded supply log's placements. The conversion gain was not affected.

**8.3 The OTA alone had no operating point.** sc_cmfb holds CMC by charge, so the A0 deck
holds the output common mode with a controlled source. With a gain of 100 in that loop, or
without a nodeset at VCM on the four signal nodes, the operating point failed, and 1 Tohm
output-to-input resistors made a divider with the 1e-12 S gmin of each node, so the inputs
sat at half the outputs. The deck now uses a loop gain of 10 (the output common mode
stays within 12 mV of VCM at tt), the nodeset and 1 Gohm, which loads an output by less
than 1 % of its own resistance.

**8.4 Model-moving fault.** `make model-fault` runs the model bench at tt in a copy with
tests/faults/pixel_mim_half.patch applied (pixel MIM at 2.77 um square instead of
3.92 um; then a patch of the schematic, since item 11.4 one of the drawing). On 2026-12-23 it gave C_pix 17.77 fF (29.49 fF without the patch), a model gain
of 14.27 uV/e- (8.60) and a transistor gain of 14.11 uV/e- (8.50), so conv_gain fails
above its 12 uV/e- while the model follows within 1.11 %. The same patch is the planted
fault pixel_mim_half of the channel's sign-off, which must fail conv_gain.

**8.5 Sequencer flow.** flow/run_flow.sh runs the kit's stock OpenROAD flow on the
sequencer with flow/config.mk, one thread, then times the routed design in one OpenROAD
session per corner (slow 1.08 V 125 C and fast 1.32 V -40 C Liberty of the kit, the
flow's SPEF, 5 % derate early and late) and counts the detailed router's violations and
check_antennas on the final design. Each control output carries the 60 fF of its wire,
as in the top level, with 5 ns for the level shifter and driver behind it. The last run
(2026-12-23) gave a setup slack of 6.20 ns (slow corner, recovery from rst_n), a hold
slack of 0.0996 ns (fast corner, removal on head), no violation, and 0 failures and 0
unknowns in 9,163 cycles of the sequencer bench on 6_final.v, the same count as on the
RTL, in 80 CPU-s. 135 cells take 2,355 um2 in a 76 x 72 um core. The settings that
mattered are listed below.

| Setting                         | Reason |
|---------------------------------|--------|
| kit Liberty for typ, slow, fast | the platform's copies are an older revision with other pin capacitances |
| CORNERS = slow fast             | the stock flow repairs one corner otherwise |
| SKIP_CTS_REPAIR_TIMING, post_cts.tcl | the port budgets follow the tree, so the SDC is read again after CTS and repair runs there |
| HOLD and SETUP_SLACK_MARGIN 0.1 | margin for the flow's estimate against the extracted layout |
| CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 | Liberty's fanout limit of 8; five buffers in two levels, 60 ps skew at slow |
| MAKE_TRACKS 0.48 / 0.42, layer adjustment 0.3 | the platform's tracks miss the cell grid |
| fillers before detailed routing, no decaps | the router finishes clean in four passes |

Two traps were met. A string redirect inside a file redirect stops OpenROAD with
UTL-0102, so each report is captured to a string first. The clock tree's dummy load
clkload0 drives nothing and is reported as unannotated, so the report reader accepts an
unannotated driver only when it has no load.

**8.6 The crossings left no figure for the datasheet.** runs/recorded.toml held no row for
the gain, settle, stab, startup and supply benches, so `make crossings` printed their
figures but wrote only a header to its values.csv, which the datasheet reads. The file now
has one row for each of those figures at the nine crossings, with the specification's
limits, and the rerun of 2026-12-23 gave the figures of item 5.3.

**8.7 The first results of run ci8 named the wrong commit and time.** scripts/collect_results.py
took the commit of the checkout that it ran in and the time of the copy. It now takes the
commit of the checkout that holds the sign-off folder (22f8c2f for run ci8) and the time of
the channel's report, which the sign-off writes last.

## 9. Worst cases closed

The benches of the settling, stability, amplifier and supply rows were first made to drive
the worst case that the product meets, and then run on the circuit as signed off in run ci9
before anything was mended. The items below give what they found and the repairs.

**9.1 PHI1 missed 0.1 % with every column stepping.** The settle bench stepped column 0
alone. It now runs two transients, one stepping column 0 and one stepping all four columns,
each with two reads: row 0 at full scale after row 1, a zero row, and row 2, a zero row,
after row 3, which holds full scale unreset as the last row of EXPOSE does. PHI1 is judged on
every twin pair, PHI2 on the output, each error as a share of the phase's largest step.
Run on the signed-off channel (commit c9a1fa8 with the new bench, extracted sc_amp of run
ci9, `signoff sim` run settle_new_old), PHI1 missed at every corner, as the table below
gives in percent. PHI2 stayed within 0.0044 %.

| Corner    | 0 C   | 70 C  |
|-----------|-------|-------|
| tt        | 0.357 | 0.398 |
| slow_cold | 0.454 | 0.451 |
| fast_hot  | 0.152 | 0.213 |

The dark line COLD carried the four Cs_n twins, so it recovered about four times slower
than an active line. The dark pixel of each row is now four pixel units under one
electrode, each unit on its own dark line COLD[c] with its own sink into Cs_n[c], so that
every Cs_n[c] sees one follower, one sink and one line in every phase. The units join
through the electrode, whose a-Se capacitance and dark current the bench scales by four,
and no wire load is added to the dark node. On the schematic amplifier (run settle_all) the
worst PHI1 error fell to 0.0045 % and PHI2 stayed at 0.0014 %, and on the redrawn, extracted
amplifier (run ext2) to 0.0060 % and 0.0040 %, both at slow_cold and 70 C. In read B the held voltage
hardly moves, because the top plates float and follow the rising columns until CS closes,
so that read is judged against the full-scale span.

**9.2 Phase margin of 43 to 51 deg between transfers.** The stability bench held the
transfer state only. It now breaks both loops at the loop-break ports in each of three
states (transfer, PHIR with every CS closed, PHIR with every CS open), with the pixel array
and the eight sinks on the columns, and prints the worst. On the schematic, the margins of
the old OTA and of the repaired one are given below in degrees, DM then CM, with the
crossovers in MHz (runs stab_before and stab_after of the OTA work, commit 9b3761a for the
old OTA).

| Corner    | State    | Before, deg | Before, MHz   | After, deg  | After, MHz    |
|-----------|----------|-------------|---------------|-------------|---------------|
| tt        | transfer | 86.8 / 82.9 | 31.1 / 31.0   | 94.0 / 87.0 | 34.5 / 33.7   |
| tt        | sample   | 63.0 / 69.7 | 93.4 / 18.4   | 81.6 / 72.7 | 106.0 / 20.7  |
| tt        | reset    | 47.2 / 72.5 | 127.6 / 29.6  | 72.1 / 76.6 | 146.5 / 31.8  |
| slow_cold | transfer | 87.9 / 82.7 | 26.5 / 28.3   | 94.7 / 86.6 | 29.3 / 30.8   |
| slow_cold | sample   | 66.3 / 71.8 | 77.0 / 16.9   | 83.2 / 74.7 | 86.9 / 18.9   |
| slow_cold | reset    | 50.9 / 73.2 | 105.9 / 27.2  | 73.8 / 77.2 | 120.6 / 29.3  |
| fast_hot  | transfer | 85.7 / 83.0 | 36.0 / 33.8   | 93.3 / 87.7 | 39.7 / 36.4   |
| fast_hot  | sample   | 59.1 / 67.4 | 111.6 / 19.8  | 79.5 / 70.2 | 126.9 / 21.9  |
| fast_hot  | reset    | 42.8 / 71.7 | 153.1 / 31.7  | 69.9 / 75.9 | 177.0 / 33.8  |

The 112/2 um cascode put 458 fF on the fold node at 0.55 mS (slow_cold), so the fold pole
sat near 165 MHz, below the reset state's crossover. A shorter cascode alone cut A0 to
64.1 dB, and twice the output-branch current cut it to 61.8 dB, because VBNC held the fold
node at 0.17 to 0.22 V, where the CMC sinks reach the edge of triode. The cascode is now
84/0.75 um, and its gate comes from a 1/2 um diode fed by one VBP unit, which puts the fold
node at 0.38 to 0.55 V and the fold pole near 700 MHz (estimate from the operating point).
A0 is 69.1 to 69.7 dB, and the PHI2 time constant at slow_cold is 5.4 ns. VBNC no longer
drives the OTA, so items 2.2 and 2.7 describe the earlier OTA. The OTA draws 409, 326 and
532 uA at tt, slow_cold and fast_hot, one unit current more than before for the gate diode.
On the extracted amplifier (run ext1) the worst margins are 69.3 deg DM (fast_hot, reset)
and 66.4 deg CM (fast_hot, sample).

**9.3 The stability bench spent its time in operating points.** Each AC analysis repeats
the operating point, and with the pixel array on the columns each took 2 to 6 s of gmin
stepping. A nodeset on CMC cut the PHIR states to 0.2 s but sent the transfer state into
ngspice's transient operating point with the outputs at 2.7 V, so no nodeset is used and a
corner takes about 30 s.

**9.4 Each sampling capacitor missed 0.1 % in PHI1.** The amp bench drove its columns
through 2 kohm and judged the column-0 twin difference. It now drives every line through the
follower's output impedance (item 9.6) and judges each of the eight capacitors' held voltage.
On the schematic amplifier with the repaired OTA it gave 0.32 to 0.43 % at slow_cold and 0.13
to 0.14 % at fast_hot, while every twin difference settled. The common mode of SP and SN
dipped 33 mV when the four active columns stepped, overshot by 7.7 mV about 35 ns later and
then decayed with about 17 ns. In PHIR the CMFB acts as a proportional path (CCP and CCN from
the outputs to CMC) and an integral path (the error amplifier driving CMC through MR). The
sense capacitors (200 fF) faced about four times their capacitance in the gates of the
136/1 um CMC sinks, so the proportional path was weak and the integrator's tail set the
settling. The error amplifier also held DX 0.18 to 0.28 V above CMC, so its two pairs ran at
unequal drain voltages. Scratch runs that changed only the error amplifier's current moved
the tail from one sign to the other, and 2 pF on VBP, VBPC or the cascode gate changed
nothing. The CMC sinks are now 68/0.5 um (the same W/L, a quarter of the gate load), the
error amplifier's tail one VBCM unit, its inputs 2/4 um and its mirror load 2/0.5 um, which
keeps DX within 25 mV of CMC. On the schematic the worst held error is 0.0067 % (slow_cold,
70 C), the output common mode sits within 2.2 mV of VCM, and the worst CM margin is 74 deg.
A CMC sink of 102/0.75 um, which kept more DC gain, reached only 0.072 % and was dropped.

**9.5 Noise terms.** The estimate counted the sampling kT/C of Cs twice (the switch noise that
makes it is inside the PHI1 integral) and left out the dark-current shot noise. The pixel
term is now 2kT (C_a + C_a^2/C_d), with the dark node's own capacitance C_d from a second AC
probe (118 fF at tt against 29.6 fF for an active node), and the shot noise of both pixels
over the frame bench's longest integration of 3.6 us adds 5.3 e-. At tt and 70 C on the
schematic the estimate went from 181.9 e- (run noise_base, new dark path, old counting) to
150.1 e- (run noise_new). A split of both .noise integrals by device (run noise_base) gave
the bias cell 0.00 % of the PHI1 integral and 0.01 % of the PHI2 integral, because every
twin now sees the same sink and bias noise arrives as common mode. The 39 % bias share of
the review came from the single dark line, so no bias node was decoupled. The largest
shares of the PHI1 integral are the column-sink mirrors (33 %), the followers and select
devices (39 %) and the CS switches (14 %).

**9.6 Column-sink mirror out of saturation.** The mirror device sat 37 to 42 mV below
V_DSAT at every corner. A wider cascode (20/0.5 um in four fingers, from 3/0.5 um) has a
lower V_GS, which lifts the mirror drain, and the mirror now sits 54, 37 and 72 mV past
V_DSAT at tt, slow_cold and fast_hot (plain ngspice runs of a pixel with its sink and the
bias cell, build/scratch/zout). The same runs gave the follower's output impedance with its
sink as 8.2, 8.9 and 7.8 kohm, which the amp bench now uses (9 kohm) in place of 2 kohm.

**9.7 Supply bench in one transient, and a reset that undid its tolerance.** The bench now
reads row 0 eight times in one transient, each read transferring columns 0, 1 and 3. After a
warm-up read, read 0 is the null case and read 1 the reference of every placement, and reads
2 to 6 carry one edge each. The fifth placement is an edge in the middle of column 1's
transfer, judged on column 3, whose top plates float from PHI1 until its own transfer. The
reference is the second edge-free read, because a read after a 0 e- read differs by 18 uV.
Before switching, both methods ran at the three corners on the schematic (runs chk5_sc,
chk5_fh, chk_r5_3n_tt and chk5_fh_s2 of the supply work), and they agreed within 1.1 uV on
every placement, and within 2.3 uV on column 3 of fast_hot mismatch sample 2. The new
placement is the largest with mismatch, 0.150 mV at fast_hot sample 1. The old deck set
reltol 1e-5 in its control section, but each `reset` restored the header's 1e-4, so every
earlier run used 1e-4. The one-transient deck has no reset and keeps reltol 1e-4, which at tt
moved no figure by more than 0.6 uV against 1e-5 for half the CPU time. The first cut used
56-tick reads, which cost as much as the two transients of the old deck. The reads now take
50 ticks, with the charge landing during column 1's transfer and VDDA settling 23 ticks
before the next PHI1. At 48 ticks PHIR's last rise fell on the period's end and ngspice
warned of a PWL that went back in time; that run (sup48_tt, schematic, tt) gave a null of
0.0014 mV and placements within 1.2 uV of the two-run figures of the same corner.

**9.8 The drawn amplifier kicked its outputs unequally.** The first drawing's extraction
coupled OUTN and OUTP to PHIR and PHIRB with 3.5 fF of difference, left the SP gate track
facing PHIRB, kept Cf away from the Cs centroid and fed the OTA from one side. The cell is
redrawn: Cs is four 5.71 um half units and Cf two, so that Cf_p and Cf_n sit common-centroid
about the Cs centroid in a 2 by 20 array with a dummy ring (88 units, Cs/Cf exactly 2), every
twin track crosses at the axis, PHIR and PHIRB leave the bundle as a pair on metal 5 at
1.6 um either side of the axis, a grounded shield lies between the clock bundle and the gate
tracks, the supplies enter the OTA and CMFB from both ends on 2 um tracks (0.13 mA/um at
530 uA), and the input pair is interleaved in two-finger blocks. With the CMFB of item 9.4
the area is 34,055 um2 and the wiring 1,742 fF (sc_amp sign-off run of commit 8b23fae). The faults met while drawing are listed below.

| Fault                                        | Cause and fix |
|----------------------------------------------|---------------|
| TAIL shorted to both fold nodes              | a fold riser's via pad touched an end dummy's TAIL riser; the fold risers run outside the input row |
| M3 and M4 spacing errors                     | PHIR's stack pad beside PHIRB (0.3 um pad on M3), VDDA straps beside a CS1 riser (straps and the column-1 switch moved) |
| 0.155 fF VSS difference on every crossing    | the net that jogs on M3 kept its shield neighbours up to the axis; shields stop 1.2 um short of it |
| 0.05 fF SP/SN difference to PHIR and PHIRB   | the pair lay over the SP gate crossing on M4; it runs on M5 |
| input pair 0.55 um off centroid, 0.49 fF SP/SN to VSS | A and B swapped on one side, and unequal gate-track lengths; both tracks run to the outermost block |
| half unit 1.8 % under half                   | sized with the generator's edge term instead of the model's 40 aF/um |

scripts/coupling.py reads the extraction and gives every twin pair's coupling to every
aggressor, with a column line set against its dark twin. On the final drawing (extraction
of the sc_amp sign-off run of this stage) the largest difference is 0.044 fF (SP and SN to
VSS, the outermost input block being SP's), then 0.025 fF (TP[c] and TN[c] to VSS, at the
crossing where one net runs on M3 and the other on M4) and 0.021 fF (AON and AOP to PHIR and
PHIRB). After the CMFB of item 9.4 was drawn, OUTN and OUTP differ by 0.037 fF to VBCM, and
the other figures stay as given. The old drawing had 5.97 fF (OUTN and OUTP to VSS) and
3.5 fF to PHIR and PHIRB.
FN and FP, which are not a twin pair of the table, differ by 0.92 fF to TAIL, because FN's
outermost block faces an end dummy; tying the dummies to the fold nodes would add about
30 fF to each fold node, so it was left.

**9.9 The CMFB's half-size dummy is not drawn.** The smaller CMC load lets MR's channel charge
move CMC more when PHIR opens, and the output common mode then steps 8.3 to 13.7 mV (6.9 to
11.2 mV before). A 0.3/0.45 um dummy on CMC, gated by PHIRB, cut the step to 3.0 to 4.1 mV on
the schematic. Drawn with the script's device helper, the 0.3 um device broke the M1 area
and the M1, M2 and M3 spacing rules, so the dummy was left out of both the schematic and the
drawing. The step is common mode and no row moved. It is listed in signoff/pending.

**9.10 Output at 0 e- with mismatch.** The gain bench's dark read over 30 mismatch samples at
tt (`make mismatch`, runs/mismatch.toml, extracted sc_amp of commit 8b23fae) gave -0.30 mV
mean and 3.49 mV sigma, from -6.16 to +6.23 mV, and a conversion gain of 8.635 +- 0.029
uV/e-. On the first drawing the same run gave -14.0 +- 2.5 mV. The systematic part is now
inside the spread. The spread grew by 1 mV, which was not traced to a device; the shorter
CMC sinks (0.5 um) and the half-unit capacitors are the changes that bear on it.

**9.11 Run time of the stage, and an operating point that the supply bench cannot find.**
A whole `bash .ci/run` of commit f9e655e in a clean clone with an empty HOME (run ci11) was
stopped after 40 minutes, when it had finished the gain and INL benches and 13 of the 36
supply samples (tt's twelve and slow_cold sample 1), with 16 more started. A supply sample took 330 to 400 s at tt and 710 s at slow_cold with four
decks on the 8-core machine, so the supply bench alone comes to about 300 CPU-min and the
whole run to well over the 180 CPU-min that a 2-core machine needs to finish inside CI's
120 minutes. The deck's cost was measured against its parts at tt (runs zold and znew):
the two-transient deck of the last stage takes about 250 s on the new circuit and the
one-transient deck of item 9.7 about 390 s, with 15,787 time points against 5,503 a
transient, because every read transfers three columns. The new circuit itself costs about
11 % more than the signed-off one (gain bench on the schematic, 88 s against 79 s under
the same load). Scratch runs of tt sample 1 traded tolerance for time: reltol 3e-4 moved no
placement by more than 1.2 uV, reltol 1e-3 by up to 12 uV, and trapezoidal integration at
3e-4 cut the time by about a third but moved fast_hot placements by up to 17 uV and put
slow_cold sample 1's null read at 0.046 mV, over its 0.03 mV bound, so none was kept.
In the same run, slow_cold mismatch sample 2 found no operating point (dynamic and true gmin
stepping and source stepping failed, with singular-matrix warnings on the reference
ladder's upper taps) and fell back to ngspice's transient one, which the bench rejects. A
nodeset on all 46 ladder taps at their divider ratios, nodesets on the bias core and CMC,
more gmin and source steps, a 1e12 ohm shunt, a larger gmin, KLU and looser pivoting were
each tried on that sample's deck, and each still fell back. A nodeset of all 502 node
voltages at the transient operating point's values converged at once, and nodesets of one
group alone (bias, amplifier, pixel array, drivers or the channel's top nodes) did not, so
the DC solution exists and Newton's path to it is the problem. Each rppd unit has an
internal thermal node (dt); a nodeset of its 53 thermal nodes at 0 did not help either.
Both items are open: the
supply bench needs reads that transfer only the columns a placement needs, and the
operating point of that sample needs its cause found.

## 10. Landing the stage

**10.1 The supply bench now powers up from zero.** Slow_cold mismatch sample 2 found no
operating point at full supply from any start that ngspice tries (item 9.11). Two more
trials on that sample's deck failed the same way: five more option sets (noopiter,
gminfactor 2 and 3, gmin stepping skipped, 100 source steps) and nodesets on the fifteen
level shifters' nodes alone. Leaving one group out of the full nodeset showed which groups
Newton needs. Without the drivers' group (level shifters and control buffers) it fell back
again. Without any one other group (bias, amplifier, pixel array, channel top nodes) it
converged. So the drivers' latches are needed, but they are not enough. The cause is
Newton's path, not the circuit, and it is still not known.
Fix: the deck's supplies rise from zero in a lead-in of 144 ticks (VDDD over 0.2 us, VDDA
over 0.5 us), so the operating point is the unpowered one. Gmin stepping finds it. The
channel then starts as it does on a chip: the bias starts within 0.45 us of its ramp
(start-up bench), and the row's reset ends 14 ticks before read 0. No uic is used and no
transient operating point. Scratch runs of the new deck on the extracted amplifier (runs
sup_tt and sup_sc, mismatch samples 1 and 2): slow_cold sample 2 ran, worst placement
0.037 mV. Tt sample 1 moved by at most 1.9 uV on each placement of item 9.7's deck, and
placement 5 by 3.8 uV (its edge is now in column 0's transfer, item 10.3).

**10.2 The planted start-up fault gave no value.** In the signed-off run of the previous
commit, `startup_removed` did not fail its row. The bench's operating point at the final
VDDA found no solution at slow_cold once the start-up device was gone: gmin and source
stepping failed, and ngspice fell back to a transient one. That run had no value, and the
fault check counts only a pass turning into a fail. KLU, rshunt 1e9, gmin 1e-10, more
steps, and nodesets on the bias core alone each still fell back. A nodeset on the channel's
top nodes converged.
Fix: the start-up bench gives Newton starting guesses at the reset state's levels. Pixel
nodes start at VRST (0.7 VDDA), columns one follower V_GS below, and outputs and CMC near
VCM. A nodeset only starts the iteration, and no element is added. Scratch runs st (fault
patched) and st_prod (product), extracted amplifier: with the fault, 14 us at all three
corners (the window, so the row fails); the product gives 0.22 to 0.44 us.

**10.3 Run time.** The CI run of commit 6037fb8 took 6812 s and 443 CPU-min. Single
benches at tt on this 8-core machine, with about ten runs at once (runs bt_*), took these
times in seconds:

| bench | s | bench | s |
|---|---|---|---|
| supply, one sample | 265 (alone) | gain | 164 |
| inl | 316 | settle, both temperatures | 469 |
| noise | 82 | stab | 92 |
| startup | 102 | frame | 619 |
| model | 564 | power | 1486 |

The ngspice profile of a supply sample showed that 83 % of the time goes to the device
load, over 50,440 Newton iterations at 12,637 accepted time points. About 88 time points
go to each tick that has a control edge, and 5 to a quiet tick, so the cost follows the
edges. Three changes were kept:
- The supply deck's reads transfer column 0 and then column 3, not columns 0, 1 and 3.
  Placement 5 is now the mid-PHI2 edge of read 5 (column 0's transfer), judged on
  column 3, whose top plates float through that whole transfer. The edge stays high until
  column 3 has been sampled. That is one read less and two edge ticks fewer per read:
  9,557 time points against 12,637 at tt sample 1.
- Gain, INL and settle take a largest step of 3 ns, as supply, frame and power do, instead
  of 1 ns. Runs t3_* at tt: gain 8.6387 uV/e- (was 8.6389), 27 % fewer points; INL
  0.0306 % FS (was 0.0297), 26 % fewer; settle PHI1 unchanged to 0.00001 % and PHI2 at
  0.00003 to 0.00019 % (was 0.00038 to 0.00078, a few uV either way), 41 % fewer.
- The transient benches (supply, gain, INL, settle, frame, power) solve the matrix with KLU. At
  slow_cold, Sparse 1.3's factorisation took 213 s of a 399 s supply sample against 21 s
  at tt, for the same 27,000 iterations; with KLU, slow_cold sample 2 took 290 s against
  570 s with Sparse in run sup_sc (both among about ten runs at once), and no placement
  moved by more than 0.5 uV; at tt sample 1 none moved by more than 0.6 uV. At
  slow_cold, with and without KLU under the same load (runs kl_* and sp_*), gain took 171
  against 242 s, INL 304 against 407, settle 258 against 342 and frame 612 against 822,
  with the same figures to the printed digit (gain 7.97567 uV/e-, INL 0.01256 % FS, settle
  0.00043 and 0.00298 %, frame 16 pixels with cg_fit 7.98795 uV/e-). Power, run at tt
  only, took 1257 s with KLU (run kl_power) and 1486 s without (run bt_power, under a
  heavier load), both 2.12585 mW. The noise and
  stability benches keep Sparse: with KLU, ngspice refused the noise analysis and the
  stability bench gave no value. The start-up bench also keeps Sparse, because its start
  time moved by 6 ns with KLU.

Rejected: trtol 20 cut the supply deck's points by another 21 %. It moved tt sample 1 by
at most 1.2 uV, but slow_cold sample 2 by up to 15 uV (placement 5), so it was not kept.
Bench edges of 300 ps instead of 100 ps gave more time points, not fewer. The remaining
cost is the edges themselves and the number of runs (36 supply samples, six settle runs),
and with run ci12 (below) the target of 150 CPU-min stayed open; item 10.4 gives a later
run of the same decks that met it.
Run ci12, a clean-clone `bash .ci/run` of commit 9c93dda with an empty HOME on this 8-core
machine (sign-off with four jobs), gave SIGNOFF PASS on both configurations, every planted
fault caught, in 3880 s and 242 CPU-min. Bench times in minutes, summed over their runs:
supply 116.9 (36 runs), frame 29.1, power 23.2, model 19.2, settle 14.5, inl 9.1, gain 3.9,
startup 3.2, stab 3.1, flow 2.7, noise 1.9, and the faults 4.5 minutes of wall time. The
run before (commit 6037fb8) took 443 CPU-min. The supply bench is still half of the whole,
about 3.2 CPU-min a sample at every corner now that slow_cold no longer costs twice tt.

**10.4 The same decks took 142 CPU-min on a later day.** Run ci13 is a clean-clone
`bash .ci/run` of commit 0eb8a0d with an empty HOME on the same 8-core machine, on
2026-12-24. It gave SIGNOFF PASS on both configurations, all four planted faults caught, in
2368 s and 142 CPU-min. That commit differs from ci12's only in comments and in one merged
control source, and every figure of README section 2 came out as ci12 printed it. Bench times in
minutes, summed over their runs: supply 66.7 (36 runs), frame 18.9, power 16.0, model 11.0,
settle 7.5, inl 4.7, stab 2.1, startup 2.1, gain 2.1, flow 1.8, noise 1.1, amp 2.2, and the
faults 2.4 minutes of wall time. A supply sample took about 1.85 min against 3.25 in ci12.
Scratch runs the same day agree: tt sample 1 of the supply deck took 100 s beside three
other decks (11,649 time points, 35,523 iterations, 84 % of it in the device load), and two
or four samples at once took 97 to 109 s each. The cut is the machine's, not the decks': the same work ran
about 1.7 times faster than on the day of ci12, so 142 CPU-min is this run's figure and a
slower machine gives more. Shared evenly over two cores it would be about 71 min (not run
on two cores). In the same scratch runs, abstol 1e-10 saved no time and moved no placement
by more than 0.1 uV, and abstol 1e-10 with vntol 1e-5 saved 6 % but moved placements by up
to 8 uV, so neither was kept.

**10.5 Crossings and over-range on the closed circuit.** Item 5.3's table was made on the
circuit before section 9 (one dark line, transfer-state margins only). After run ci13,
`make crossings` (JOBS=6) and `make overrange-corners` were run in its clone, on commit
0eb8a0d with the extracted sc_amp, and `make results RUN=ci13` copied them with ci13's
figures into runs/results, from which `make datasheet` and `make sweep-ripple` rewrote their
documents. The first crossings run stopped on the supply row: every crossing gave under
0.02 mV, so far below the 1 mV limit that signoff asked whether the figure is printed in mV.
It is (scripts/measure.py prints step_mv in mV), so runs/recorded.toml now says so with
`as_printed`, and the rerun passed every row. The supply runs use nominal devices, so the
step is the twins' residue without mismatch; the null column is the same run's two
edge-free reads against each other, within the bench's 0.03 mV bound. At ss_hot the null
(0.022 mV) is larger than the step (0.017 mV), so there the step is below what this deck
resolves. The nine crossings took 55.9 min summed over their 45 runs, six at once (supply 20.7,
settle 14.2, gain 9.9, startup 5.9, stab 5.0); over-range took 10.6 min in 3 runs and gave
0.012, 0.021 and 0.013 % FS at tt, slow_cold and fast_hot.

| Crossing     | Process, res/cap | VDDA, VDDD, temp  | Gain uV/e- | PHI1 %  | PHI2 %  | PM DM/CM deg | Start us | Step mV | Null mV |
|--------------|------------------|-------------------|------------|---------|---------|--------------|----------|---------|---------|
| ss_hot       | ss, wcs          | 3.0, 1.08, 70 C   | 7.80       | 0.00043 | 0.00298 | 74.0 / 74.3  | 0.39     | 0.0169  | 0.0223  |
| ff_hot_low   | ff, bcs          | 3.0, 1.08, 70 C   | 9.11       | 0.00036 | 0.00018 | 70.9 / 72.0  | 0.23     | 0.0112  | 0.0007  |
| ff_cold_high | ff, bcs          | 3.6, 1.32, 0 C    | 9.52       | 0.00034 | 0.00017 | 72.2 / 70.4  | 0.25     | 0.0112  | 0.0012  |
| sf_cold      | sf, typ          | 3.0, 1.08, 0 C    | 8.58       | 0.00038 | 0.00019 | 73.2 / 71.9  | 0.35     | 0.0075  | 0.0012  |
| sf_hot       | sf, typ          | 3.0, 1.08, 70 C   | 8.38       | 0.00040 | 0.00020 | 72.2 / 73.0  | 0.30     | 0.0141  | 0.0056  |
| fs_cold      | fs, typ          | 3.0, 1.08, 0 C    | 8.63       | 0.00003 | 0.00019 | 73.8 / 72.5  | 0.33     | 0.0132  | 0.0022  |
| fs_hot       | fs, typ          | 3.0, 1.08, 70 C   | 8.44       | 0.00039 | 0.00020 | 72.9 / 73.6  | 0.29     | 0.0130  | 0.0049  |
| ss_bcs       | ss, bcs          | 3.3, 1.2, 27 C    | 9.22       | 0.00015 | 0.00025 | 71.6 / 72.2  | 0.28     | 0.0073  | 0.0009  |
| ff_wcs       | ff, wcs          | 3.3, 1.2, 27 C    | 8.12       | 0.00041 | 0.00082 | 74.8 / 73.1  | 0.36     | 0.0117  | 0.0089  |

Each crossing runs at its own temperature. PHI1 and PHI2 are the settle bench's worst over
its stepping cases; ss_hot is slow_cold's process, supplies and models at 70 C, which is
where the settle row of ci13 found its worst, so the two give the same figures. The phase
margins are the worst of the three feedback states.

## 11. Drawn leaves

This stage draws the four analog leaves that were still schematics, each with its own Magic
script in the manner of layout/sc_amp.tcl and its own configuration, and the channel's
configuration lists them with their layouts, so that every row simulates their C-only
extractions. The drawing helpers of sc_amp.tcl (rect, hwire, vwire, via, stack, riser,
port_label, place) moved unchanged into layout/draw.tcl, which every script sources; the
sc_amp GDS that it writes is the same as before (KLayout's LayoutDiff, run here once).

| Leaf          | Drawn size (um) | Area in the channel's count | Wiring (fF) | Own row, worst of three corners |
|---------------|-----------------|------------------------------|-------------|----------------------------------|
| pixel         | 8.53 x 6.2 (pitch 7.35 x 6.2) | 32 units: 1,691 um2 | 14.85 | pixel_inl 0.087 % FS (fast_hot), limit 1 |
| col_sink      | 8.92 x 9.85     | 8: 703 um2                   | 10.52       | column_settle 0.031 % (slow_cold, 70 C), limit 0.1 |
| bias          | 115.6 x 103.1   | 1: 11,918 um2                | 404.4       | bias_start 0.27 us (slow_cold), limit 2 |
| level_shifter | 15.6 x 14.76    | 15: 3,454 um2                | 17.13       | shift_delay 1.25 ns (slow_cold at VDDA 3.6 V), limit 5 |
| sc_amp        | (section 9)     | 1: 34,055 um2                | 1,741.6     | amp_settle 0.0096 % (slow_cold, 70 C), limit 0.1 |

Sizes, areas and wiring are signoff's figures of run ci14 (CELL.area_um2 is the bounding
box; CELL.wiring_fF the C-only extraction's wiring). The pixel's pitch, 7.35 x 6.2 um, is
smaller than its bounding box because its NWell and thick-oxide edges overlap the next
cell's; nine copies abutted at that pitch pass the kit's DRC deck (`make pixel-tile`, run
here on commit 8472e60). The channel's area, counted as the drawn leaves and the logic, is
57,294 um2 (0.057 mm2): 32 pixel units, 8 sinks, one bias, 15 level shifters, sc_amp, and the sequencer's
routed core of 76 x 72 um (item 8.5). The row and clock drivers' line inverters are kit
devices in hand-written SPICE and are not drawn, so they are not in that sum.

**11.1 A listed neighbour without a layout leaves a row met on the schematic.** The first
pixel configuration listed the column sink, bias, tgate and level shifter as schematics, as
the plan's text for the leaf benches suggests, and `signoff run` answered "bias, col_sink,
tgate, level_shifter has no layout yet; met on the schematic", which fails the row. Each
leaf configuration now lists every drawn cell that its bench uses, with its layout, so the
leaf rows are judged on extractions throughout, which is stricter than the plan. The pixel
bench's closed input switch, which is a tgate inside the drawn sc_amp, stands as its two
kit devices with the tgate's sizes. The bias bench had included the sink's schematic with
a `.include` of its own, which signoff does not see; it now lists the drawn sink instead.

**11.2 Pixel pitch and junctions.** The pitch is set by the thick-oxide rules: in x the
clamp's ThickGateOx must overlap the next cell's select device or leave a gap of at least
0.86 um, and in y the reset device's ThickGateOx must stay 0.86 um from the tap strip. The
clamp is drawn as two 2 um fingers with E on their shared middle stripe, which takes E's
junction from 1.36 to 0.76 um2 against one 4 um finger (as the drawing script's comment computes it), and
the follower is split the same way so that the row is 2 um tall. The extracted pixel node
is 31.25 fF at tt in the model bench of run ci14, against 29.49 fF on the schematic
(run ci13); the pixel wiring adds about 4.3 fF on E (a scratch extraction: 1.85 fF to VSS,
0.88 to VDDA, 0.38 to VAB, 0.31 to the follower's source).

**11.3 The pixel bench read 0 e- high in its first frame.** The pixel resets pull VRST
about 2 mV below its operating point within the first frame, so the first sample, at 0 e-,
read 1.5 mV high, which alone made 0.49 % FS at tt. Fix: frame 0 only warms the bias up,
and frame k + 1 injects k times 10,000 e-. At fast_hot, Sparse 1.3 stopped with 'timestep
too small' on the bias core's PG as the four reset lines rose together at the end of
FLUSH; the bench solves with KLU.

**11.4 The half-size MIM left its bottom plate floating.** With tests/faults/
pixel_mim_half.patch applied (the MIM drawn 2.77 um square), the M5 bottom plate no longer
reached the two VSS stacks at the top of the cell, so the extraction had a plate joined to
nothing, and the model bench's pixel deck found no operating point (singular matrix at
that plate). The fault is meant to halve the capacitor, not to cut it off. Fix: two M5
straps run from the plate's centre line up to the stacks. At the product's size they lie
inside the plate, and the merged layers of the product's GDS are the same as before (Metal1,
Metal2, Via4, Metal5, MIM and TopMetal1 compared with KLayout). `make model-fault` then
on commit 8472e60 (on 2026-12-24, with the noise deck of item 11.6) gave C_pix 19.31 fF
against 31.25 fF without the patch, a model gain of 13.32 uV/e- and a transistor gain of
13.18 uV/e-, so conv_gain fails above its 12 uV/e- while the model follows within 1.07 %.
In run ci14 the planted fault pixel_mim_half failed conv_gain at all three corners (12.38
to 13.98 uV/e-).

**11.5 Bias drawing.** Magic writes the kit's rppd without its EXTBlock layer, which the
DRC deck needs over every body and head; layout/bias_gds.py adds it over each rppd cell's
pSD after Magic has written the GDS (a trap that signoff's help names). MS2 (0.3 x 40 um)
uses the generator's plain gate bar, because the joined one runs over the narrow stripes
and comes within 0.16 um of them (M1.b). MN1 and MN2 were first split into 1 um fingers for
an A B B A row; with the model's narrower fingers the mirror's output conductance changed,
IU fell 10 % and the column sink's current 17 % at tt, so they keep the schematic's single
2 um finger, side by side between two dummies.

**11.6 The noise bench's PHI2 state found no operating point with the extracted bias.**
The model bench runs the noise deck at each corner's own temperature. At 27 C (tt) the PHI2
state's operating point, after the PHI1 one, failed gmin and source stepping with a
singular matrix reported at rppd ladder nodes of the extracted bias, and ngspice fell back
to a transient operating point, which the model bench refuses (scratch run x_model). The
noise row itself, at 70 C, converged. Fix: `.option rshunt=1e12` in benches/noise.sp, a
1 Tohm shunt at every node, 1000 times weaker than the deck's DC holders. At tt and 70 C
the noise row gave 155.78 e- with it and 155.82 e- without (scratch runs x_noise2 and
x_noise, extracted leaves), and the model bench at tt then gave a model error of 1.06 %.

**11.7 Start-up bench on an extraction.** The start-up benches hold the bias core through
`xbias.pg`. An extraction without a PG label would have made that a new, unconnected node,
so the benches would have held nothing and still passed. The bias layout labels PG, and
`scripts/measure.py startup` reads the run's cells.spice and fails unless PG is a port or
net of the bias subcircuit (cases tests/cases/startup_held and startup_unlabelled). The
start-up fault now leaves MS1 out of layout/bias.tcl.

**11.8 Cost of the extracted leaves.** The extractions add nodes (the bias alone about 400
fF of wiring in 780 netlist lines) but no devices, and the decks take about as many time
points as before (a supply sample at tt: 9,470 rows). Scratch runs at tt, beside three to
five other decks on the 8-core machine: a supply sample took 180 CPU-s against 143 CPU-s for
the schematic leaves in a run beside it (runs x_supply and x_supply_old), the frame 451
CPU-s, start-up 78 CPU-s, the model bench 440 CPU-s. 

Run ci14, the clean-clone `.ci/run` of commit 8472e60 with an empty HOME on this machine
(sign-off with four jobs), gave SIGNOFF PASS on all six configurations and every planted
fault caught (pixel_mim_half at 12.38 to 13.98 uV/e-, startup_removed at 14 us in the
channel and in the bias configuration), in 4087 s of wall time and 258 CPU-min, over the
180 CPU-min budget. Bench times in minutes, summed over their runs: supply 114.7 (36 runs),
frame 30.4, power 21.7, model 20.4, settle 13.5, inl 9.5, stab 5.0, gain 4.7, startup 4.7,
amp 2.9, noise 2.8, flow 2.0, the leaf benches 4.6 (pixel 141 s, column 53 s, bias 20 s,
shifter 13 s of wall time), and the channel's faults 278 s of wall time. Against run ci13
(142 CPU-min) each channel bench took 1.4 (power) to 2.5 (noise) times as long. Two causes were measured:
- The extracted leaves hold 127 more MOS instances than the schematics (each finger of the
  pixel's follower and clamp, the sink's cascode and the shifter's pull-downs is its own
  device in the extraction: pixel 7 against 5, col_sink 5 against 2, level_shifter 12
  against 10, bias 81 against 72), and the device load is most of a deck's time. Side by
  side at tt (runs x_supply and x_supply_old), a supply sample took 1.26 times as long for
  the same number of time points.
- The machine ran slower than on the day of ci13: a supply sample of the ci13 decks took
  143 CPU-s here against about 100 s then, and a supply sample of the new decks took 219
  CPU-s alone on the machine at 19:45 UTC against 180 CPU-s beside four other decks two
  hours earlier, so a run's CPU time moves by a fifth or more with the machine's state.
Run ci14b, the same of commit 5df3e73 (ci14's commit with these notes, the README and
signoff/pending changed) started at 20:20 UTC, gave the same verdicts and every figure of
every configuration to the printed digit, in 4233 s and 271 CPU-min (supply 138.9 min in 36
runs, frame 27.0, model 21.0, power 19.8, settle 14.8, inl 9.9). The budget is therefore
missed and carried in signoff/pending (ci_cpu_budget). The plan
names the supply bench as the first cut (architecture, section 12); no deck was changed in
this stage, because a change must first be shown to give the same figures at each corner,
and no such change was made or measured here.
Run ci15, the clean-clone `.ci/run` of commit 8ca70f3 (ci14's decks; only documents
changed) with an empty HOME on 2026-12-25 (sign-off with four jobs), gave SIGNOFF PASS on
all six configurations in 3143 s and 198 CPU-min (supply 101.3 min in 36 runs, frame 21.6, power 15.0, model 13.0,
settle 10.5, inl 6.7), still over the budget.

**11.9 Schematic leaves against extracted leaves.** The table gives each row's worst at
each corner in run ci13 (sc_amp extracted, the four leaves as schematics) and in run ci14
(every drawn cell extracted), as ci13 / ci14. Both runs are clean-clone `.ci/run`s on
this machine.

| Row | Unit | tt | slow_cold | fast_hot |
|-----|------|----|-----------|----------|
| conv_gain | uV/e- | 8.639 / 8.144 | 7.976 / 7.558 | 9.351 / 8.762 |
| inl | % FS | 0.03055 / 0.04537 | 0.01256 / 0.0271 | 0.07018 / 0.0923 |
| settle_phi1 | % | 0.0003887 / 0.001205 | 0.0004261 / 0.0009041 | 0.0003534 / 0.001141 |
| settle_phi2 | % | 0.0001946 / 0.0004129 | 0.002978 / 0.002917 | 0.0001775 / 0.0001473 |
| supply_step | mV | 0.1522 / 0.08665 | 0.1428 / 0.09322 | 0.1647 / 0.0918 |
| read_noise | e- rms | 149.8 / 155.8 | 155.2 / 160.8 | 144.6 / 151 |
| pm_dm | deg | 73.38 / 73.38 | 74.89 / 74.89 | 71.43 / 71.43 |
| pm_cm | deg | 72.67 / 72.67 | 73.31 / 73.31 | 71.93 / 71.92 |
| bias_startup | us | 0.3172 / 0.3062 | 0.4383 / 0.4335 | 0.2242 / 0.2126 |
| power | mW | 2.126 / 2.132 | - | - |
| model_cg | % | 1.013 / 1.064 | 0.942 / 0.9977 | 1.109 / 1.142 |
| read_frame | pixels | 16 / 16 | 16 / 16 | 16 / 16 |

Settling is the worst of its stepping cases, supply_step the worst of the 12 mismatch
samples, noise at 70 C, power at tt only, model_cg the model's error against the transistor
gain. The conversion gain fell by 5.7 % at tt because the extracted pixel node is 31.25 fF
against 29.48 fF on the schematic (model bench, tt): the drawn junctions and 4.3 fF of wiring
on E. The read noise rose by about 6 e- with the larger C_pix, which raises the pixel's kT/C
in electrons. INL rose from 0.031 to 0.045 % FS at tt and PHI1 settling from 0.0004 to
0.0012 %, both far within their limits. The worst supply step fell from 0.15 to 0.09 mV; the
extracted netlists hold other devices (split fingers) in another order, so the same seeds
need not draw the same mismatch samples, and the two figures are not a like-for-like
comparison of one sample set (not checked further here).
Phase margins and the sequencer's figures did not move. Every row passed in both runs.
