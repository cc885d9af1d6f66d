============================================
kreadcolumn design review table
============================================

1. Findings on the plan
=======================

The plan was reviewed before design work, and each finding below was folded into it. The
table gives the failing case, its severity, the fix, and the bench, run or later stage that
covers it. Rows marked *later* are carried in signoff/pending until that stage is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Cf drawn from SP to OUTP gives V(OUTP) - V(OUTN) of about -9 uV/e-, outside the
       signed 6 to 12 uV/e- row.
     - serious
     - Cf_p runs from SP to OUTN and Cf_n from SN to OUTP (spice/sc_amp.spice).
     - gain bench, signed (cg_uv), at every corner; frame bench (cg_fit_uv).
   * - DR-2
     - An OTA sized for 75 MHz into exactly 1 pF misses 0.1 % in 80 ns at slow_cold, where the
       real load is about 1.3 pF and gm falls 9 %.
     - serious
     - The OTA is specified by its PHI2 closed-loop time constant at slow_cold with the real
       load (at most 7.5 ns, input pair gm at least 0.7 mS).
     - settle bench (phi2_pct) at every corner, at 0 and 70 C.
   * - DR-3
     - A one-tick Cf reset leaves about 120 e- (tt) to 340 e- (slow_cold) of the previous
       column in the next pixel.
     - serious
     - Each column slot is 6 ticks of PHI2, one non-overlap tick and 3 ticks of PHIR.
     - frame bench pattern (full scale followed by a small charge in the next column);
       over-range run.
   * - DR-4
     - With no row selected the sinks pull the columns to ground, and PHI1 starts from a 1 V
       step.
     - serious
     - One row is always selected: the next SEL rises a tick before the previous one falls,
       and SEL[3] stays on through FLUSH and EXPOSE.
     - settle bench (PHI1 starts from the previous row's reset level); sequencer bench;
       frame bench.
   * - DR-5
     - VRST and VCM made from the constant-gm current drift 35 % over corners, and VRST cannot
       be made from 3.0 V.
     - serious
     - VRST, VCM and VAB come from one rppd ladder across VDDA, each decoupled by cap_cmim.
     - supply bench; every bench at the three corners; crossing runs (*later*, corners stage).
   * - DR-6
     - 1.09 Me- drives the pixel node to about -3.6 V and collapses the column.
     - serious
     - An over-range clamp on the pixel node, biased from VAB, inactive over 0 to 60 ke-.
     - over-range run (make overrange), recorded in doc/design_notes.md.
   * - DR-7
     - CMC touches only capacitors and gates, so the operating point is singular, and the
       CMFB needs about ten PHI2 to converge.
     - serious
     - CMC has a DC-defined value in the operating point and in reset; the sequencer cycles
       PHIR and PHI2 through FLUSH and EXPOSE; no bench uses uic.
     - frame bench; startup bench; every bench starts from a computed operating point.
   * - DR-8
     - Level shifters at VDDD 1.08 V against VDDA 3.6 V with sf devices at 0 C are slow
       enough to let CS overlap PHIR.
     - serious
     - The shifter is sized at that crossing for at most 5 ns.
     - make shifter-crossing (benches/shifter_crossing.sp), recorded.
   * - DR-9
     - The frame run and a supply run with four transients per sample overrun CI's time.
     - serious
     - FLUSH of 8 ticks, EXPOSE while expose is high, two transients per supply sample,
       12 mismatch samples a corner; bench times recorded.
     - CI time and the recorded bench times in doc/design_notes.md.
   * - DR-10
     - Two transients at reltol 1e-3 differ by about 1.5 mV, and a failed .meas keeps its
       old value.
     - minor
     - One source with 0 V in the reference, reltol 1e-5, results kept under distinct names
       and vectors destroyed between runs, and a null read that must stay below 0.03 mV.
     - supply bench (null_mv); scripts/measure.py fails a null read at or above 0.03 mV.
   * - DR-11
     - A gain bench over two columns puts column offsets into the figure that the model is
       held to.
     - minor
     - The gain bench reads one pixel twice, at 0 e- and at 10,000 e-.
     - gain bench.
   * - DR-12
     - Capacitor units written with m= share one mismatch draw.
     - minor
     - Every 100 fF unit of Cs and Cf is its own instance.
     - spice/sc_amp.spice; supply bench with mismatch.
   * - DR-13
     - The PMOS half of each transmission gate barely conducts at 1.0 to 1.5 V.
     - minor
     - The NMOS of each switch is sized for 0.4 V of overdrive at slow_cold.
     - settle bench at slow_cold.
   * - DR-14
     - Noise and settling targets were optimistic (Cs, Cf and PHIR kT/C alone are 60 to
       70 e-).
     - minor
     - Targets revised to 180 e- and to 0.1 % in 70 ns at slow_cold.
     - noise bench (estimate); settle bench.

2. Findings of the second review
================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A supply pattern with several edges per read superposes their errors, so a 1.6 mV
       error can read as 0.7 mV and pass.
     - serious
     - Each judged read gets exactly one 20 mV edge between its PHI1 and the end of its
       transfer, VDDA returns and settles before the next PHI1, and the worst magnitude is
       reported.

3. Findings on the first whole channel and the later stages
===========================================================

The landed channel and the plan of the corner, layout, model and flow stages were reviewed
in the same way. Each finding below is folded into the plan and covered as the last column
says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - CI took 100.5 min on 8 cores because the frame bench simulated the sequencer's 1,406
       transistors (55 to 74 min a corner); a 2-core machine passes CI's 120 minutes.
     - serious
     - The frame bench co-simulates the synthesised gate netlist in Icarus through d_cosim,
       driving the kit's transistor-level buffers; power moves to a one-row power bench at
       tt with the transistor-level sequencer; the whole .ci/run is held to 180 CPU-min.
     - CI's CPU time and each bench's time, printed by .ci/run and recorded in the design
       notes (section 7); make frame-cells compares the two sequencer views at tt.
   * - DR-16
     - With the start-up device removed the start-up bench still read 0.29 us, because the
       VDDA ramp starts the core; the bench also fed the bias with an ideal follower model.
     - serious
     - Two bench-driven kit devices hold the core at zero current until VDDA passes 90 %;
       the bias carries the pixel array, the five sinks and sc_amp.
     - startup bench (start_us) at every corner; planted fault startup_removed, which must
       fail bias_startup (14 us, the whole window, at all three corners in scratch runs).
   * - DR-17
     - The stability bench wrote its own capacitors and switches around the OTA, so it would
       keep judging a schematic copy once sc_amp is drawn.
     - serious
     - The stab bench instantiates sc_amp and breaks both loops at its loop-break ports.
     - stab bench (pm_dm_deg, pm_cm_deg) on the extracted sc_amp at every corner.
   * - DR-18
     - The PHIR kT/C was taken on Cf alone, about 2.9 times too small.
     - minor
     - The term is kT (Cf + C_sum) / Cf^2 a side, with C_sum from the bench's own AC run
       (186 fF at tt with the first wire-load estimates).
     - noise bench (noise_e), estimate.
   * - DR-19
     - The supply figure is set by one placement (the edge 5 ns before PHI2 ends), which
       is a systematic unsettled transient and not mismatch.
     - minor
     - No change for the 1 mV limit. The README gives the figure for each placement, with
       its systematic part and its spread.
     - supply bench, worst of 12 samples at each corner; the placement table in the README.
   * - DR-20
     - The plan's supply bench text still placed several edges in one read.
     - minor
     - The plan describes one edge a read with the null read first, as the bench does (R2-1).
     - supply bench.
   * - DR-21
     - The CPU budget left out the supply cost, the model, the fault reruns and the flow.
     - minor
     - Every item is counted against 180 CPU-min; a supply sample measured 1.6 CPU-min at tt.
     - the recorded bench times (design notes, section 7).
   * - DR-22
     - A circuit fault in sc_amp's schematic changes nothing simulated once sc_amp is drawn.
     - minor
     - The model-moving fault goes into a block that stays schematic (pixel MIM at half
       area); the output-polarity fault moved from sc_amp's port line to the instance line
       in channel.spice.
     - planted fault output_polarity (conv_gain) and planted fault pixel_mim_half
       (conv_gain), whose effect on the model's C_pix and gain is recorded by make
       model-fault (design notes, item 8.4).
   * - DR-23
     - Dropping ota and tgate from the cell list breaks the side runs that use them alone.
     - minor
     - They stay listed as schematics, and every row's deck instantiates sc_amp.
     - signoff/kreadcolumn.toml; the noise bench's switch check; the model bench's OTA run
       (A0), which instantiates ota alone.
   * - DR-24
     - A loop cannot be broken inside a flat extracted cell.
     - minor
     - sc_amp has AOP and AON apart from OUTP and OUTN, and CMI apart from CMC, joined in
       channel.spice.
     - stab bench; LVS of sc_amp, whose schematic has the separate ports.


     - supply bench (step_mv), four placements in four reads and a null read.

4. Findings on the signed-off channel
=====================================

The signed-off channel was read again as netlists, extraction and benches, and the plan was
revised with the fixes below. DR-32 belongs to the stage that draws the remaining leaves and
is carried in signoff/pending until then. Figures of the runs named here are in
doc/design_notes.md, section 9.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-25
     - With all four columns stepping full scale after a zero row, the held PHI1 error at 80
       ns was 0.15 to 0.45 % on the extracted amplifier, because one dark line carried the
       four Cs_n twins.
     - serious
     - The dark pixel of each row is four pixel units under one electrode, each unit on its
       own dark line COLD[c] and sink into Cs_n[c].
     - settle bench (one and four columns, after a zero row and the reverse, every twin
       pair), amp bench (every capacitor), both at every corner at 0 and 70 C.
   * - DR-26
     - The DM margin was 43 to 51 deg in the reset state (PHIR with every CS open), which
       the stab bench did not apply.
     - serious
     - Short NMOS cascode on its own gate diode, so the fold pole moves out.
     - stab bench: both loops in the transfer, sampling and reset states, worst printed.
   * - DR-27
     - The first drawing coupled the clock lines to the two outputs unequally, left the SP
       gate track unshielded and kept Cf away from the Cs centroid.
     - serious
     - Symmetric redraw of layout/sc_amp.tcl (PHIR and PHIRB mirrored on the axis, shields,
       Cf split common-centroid, supplies from both sides, finer input interleave).
     - coupling table from scripts/coupling.py; 30-sample run of the output at 0 e-
       (runs/mismatch.toml); supply bench on the extraction.
   * - DR-28
     - The model's gain excess comes from the summing node's coupling to its own top plate.
     - minor
     - Later stage (model): effective Cs read from the extraction.
     - model bench (cg_error_pct); carried with the model stage.
   * - DR-29
     - The supply kernel of the model is blind outside the read window.
     - minor
     - Later stage (model): kernel measured over the whole frame.
     - carried with the model stage.
   * - DR-30
     - The sampling kT/C was counted twice, the dark-current shot noise was missing, and
       the bias core gave 39 % of the PHI1 integral.
     - minor
     - Each term counted once, shot noise of both pixels over the integration time with the
       dark node's own capacitance. With the new dark path the split by device gives the
       bias cell under 0.1 % of either integral, so no decoupling was added.
     - noise bench (noise_e, shot_e, dark_node_ff).
   * - DR-31
     - A first use failed on a fresh machine (missing matplotlib, PYTHON_EXE, a bare xschem
       error, no help, silent long targets).
     - minor
     - Set-up in the README and .ci/run, defaults and `make check`, `make help`, progress
       lines, documents written only after every step.
     - tests/test_make_check.py; .ci/run on a clean clone.
   * - DR-32
     - The pixel MIM and start-up faults go blind once their leaves are drawn.
     - serious
     - The MIM fault patches layout/pixel.tcl (MIM drawn 2.77 um square) and the start-up
       fault leaves MS1 out of layout/bias.tcl, both rebuilt by make layout-build. PG is
       labelled in the bias layout, and scripts/measure.py startup fails when PG is not a net
       of the extracted bias.
     - planted faults pixel_mim_half (conv_gain) and startup_removed (bias_startup) in the
       channel's sign-off of run ci14, startup_removed in the bias configuration's;
       tests/test_measure.py (startup_unlabelled); make model-fault (design notes, item 11.4).
   * - DR-33
     - The amp row stepping the dark lines too would leave no differential step to judge.
     - minor
     - Active lines step, dark lines stay; PHI1 judged on every capacitor, PHI2 on the
       differential output.
     - amp bench.
   * - DR-34
     - Four dark units against the specification's 4x5 array.
     - minor
     - The README says that each dark pixel is four units under one electrode.
     - README, section 1.
   * - DR-35
     - The additions would take CI past 200 CPU-min.
     - serious
     - One-transient supply bench whose reads transfer columns 0 and 3, KLU in the
       transient benches and a 3 ns largest step (design notes, item 10.3); time of each
       bench recorded. Run ci12 took 242 CPU-min, 117 of them in the supply bench; run
       ci13 of the same decks on a later day took 142 CPU-min (supply 67), within the
       150 that the next stage needs, because the machine ran about 1.7 times faster
       (design notes, item 10.4). With every leaf drawn, run ci14 took 258 CPU-min
       (supply 115): the budget is missed and carried in signoff/pending as ci_cpu_budget
       (design notes, item 11.8).
     - .ci/run time report; design notes, items 9.11, 10.3, 10.4 and 11.8. Open.
   * - DR-36
     - A plain wire joining the dark units dilutes their coupling ratios.
     - minor
     - The units join through their shared electrode (four units of a-Se capacitance and
       dark current); no wire load is added to the dark node.
     - spice/pixel_array.spice; benches/include/ase.spice; supply bench.
   * - DR-37
     - The ripple and over-range figures overstated their scope; no document named the
       output load or the longest integration.
     - minor
     - Stated in the kreadcolumn datasheet, sections 3, 7 and 8, and in Supply ripple over
       long frames.
     - make datasheet; make sweep-ripple.

5. Changes to the plan made while building
==========================================

The changes below alter the plan's timing or levels. Each was checked against the cases
above, and none eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - With every CS open in reset, the sixteen Cs top plates have no DC path, and ngspice
       reaches the channel's operating point only through its transient fallback, which
       leaves latches and floating nodes anywhere.
     - serious
     - The sequencer closes every CS while rst_n is low; the OTA holds the summing nodes in
       unity feedback with PHIR on, and the first FLUSH edge opens the switches.
     - sequencer bench (reset state in its reference model); every bench fails on a
       transient operating point (scripts/measure.py).
   * - B-2
     - An NMOS clamp from a fixed fraction of VDDA cannot hold the node at 1.4 V at
       slow_cold and also leak under 10 e- per frame at fast_hot.
     - minor
     - VAB is the ladder tap at 0.68 VDDA, one unit under VRST. With 2 Me- the node holds
       at 1.21 V at tt (make overrange) and about 1.1 V at slow_cold (a pixel run while
       designing), and the column stays above 0.1 V. A threshold-tracking VAB is an open
       item.
     - over-range run (make overrange), recorded in doc/design_notes.md.
   * - B-3
     - With the extracted sc_amp the frame read 12 of 16 pixels at tt (column offsets and
       column-0 gain), although every short row held on it. The summing nodes' common mode
       moves by 38 to 106 mV during a transfer, and column 0's twins differed: CS0 and CSB3
       had one moving neighbour fewer than the other switch lines, and column 0's lanes ran
       beside the Cf risers, which are not mirror images.
     - serious
     - A dummy unit column on each side of Cf, a shield above TP0, and a grounded shield
       between any two CS or CSB tracks. The frame then read 16 pixels at every corner on
       the extraction, and every row of the channel simulates the extracted sc_amp.
     - frame bench (read_frame, read_frame_tt) on the extracted sc_amp in
       signoff/kreadcolumn.toml; design notes, items 6.5 and 6.7.
