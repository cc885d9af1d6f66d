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
     - supply bench (step_mv), four placements in four reads and a null read.

3. Changes to the plan made while building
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
