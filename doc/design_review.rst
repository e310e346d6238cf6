Design review findings
======================

This table lists findings R1 to R8 of the document Design review of the first plan, and a later finding S1 against the same plan, each with its fix and what checks it in the repository now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The outputs came from the NMOS diode at N1 and sank current, while the amplifier's bias input and the distribution cell's input sink too. Two sinks on one node settle at zero current, and the bench's 1.0 V source hid this.
     - high
     - Both outputs are PMOS sources mirrored from a PMOS diode off N1. They must hold their current up to 2.3 V, where the distribution cell's input sits at ss and 0 C.
     - The iref bench at the five corners, which prints the sourced current as positive at 1.0 V and at 2.3 V. The dist bench is not built yet.
   * - R2
     - The square-law slope of the PTC branch was 20 to 70 percent above the kit's at a few microamps, so a branch ratio taken from the rule put the coefficient over its limit at some corners.
     - high
     - Each branch is solved from its own simulated current at every corner, and the ratio is the one that makes the worst box coefficient over the five corners least.
     - ``cumbias size bias``, which solves each branch by ngspice at the five corners, ``cumbias accuracy bias``, which compares the predicted slopes with the whole cell, and the iref_tc row.
   * - R3
     - The budgets for unity-gain frequency and phase margin named the wrong corners. The reference current and Cc move together, so the frequency is lowest at ff_rhigh and 120 C, and the margin is lowest at ss_rlow and 0 C, where the supply current is also highest.
     - high
     - The sizing budgets the unity-gain frequency at ff_rhigh and 120 C and the phase margin at ss_rlow and 0 C, with the reference's corner current and Cc at its corner.
     - Not built yet. The amplifier sizing and its ugf and phase_margin rows stand in ``signoff/pending``.
   * - R4
     - The start-up row compared the deck with its own operating point. The zero state is a valid DC solution, so the operating point could stick with a loop off, give a ratio of one, and let a part far below its current pass.
     - high
     - The reference point is an operating point with ``.nodeset`` at the running voltages. The row takes the worst ratio of the output current and of the voltages across R0 and RP over both ramps.
     - ``benches/startup.sp``, and the fault ``tests/faults/startup_cut.patch``, which must fail ``spec:startup``.
   * - R5
     - A GDS step that gave every resistor the same layers would change its kind. Magic writes rppd and rhigh alike, without EXTBlock or nSD, and the kit tells them apart by nSD alone.
     - high
     - ``cumbias gdsfix`` adds EXTBlock to both kinds and nSD to rhigh alone, and writes nothing when a resistor's kind is unclear.
     - ``tests/test_resistor_layers.py``, which draws one rppd and one rhigh with Magic and extracts each under its own name.
   * - R6
     - Halving Cc might leave the phase margin above its limit, depending on the rule chosen for Rz, so the planted fault could pass.
     - medium
     - The sizing predicts and records the margin with Cc halved at every corner, and chooses Rz for the design's own margin. If the halved case still passes, the fault is a listed miss.
     - Not built yet. The amplifier and the cc_halved fault stand in ``signoff/pending``.
   * - R7
     - A patch from ABBA to AABB with the rows still mirrored keeps a common centroid, so the placement check would catch nothing.
     - low
     - The planted patch places AABB in every row without mirroring, and the check's tests hold both placements.
     - Not built yet. The placement check and the centroid fault stand in ``signoff/pending``.
   * - R8
     - The CI time budget assumed 8 cores, and on 2 cores the parallel part runs four times longer.
     - low
     - The budget is set for 2 cores, CI prints each stage's time, and each fault rebuilds only the targets that its patch touches.
     - Partly. ``make check`` prints each stage's time and ``.ci/run`` the whole run's. The amplifier and the distribution cell, which the budget includes, are not built yet.
   * - S1
     - The supply ramps of the start-up bench can start a loop through the ramp's coupling alone, so a start-up circuit too weak to pull a loop out of the zero state could pass.
     - medium
     - Three more runs at a steady 3.3 V hold the PTC loop, the NTC loop and then both in the zero-current state by initial conditions that are released after the operating point. Their ratios join the worst.
     - ``benches/startup.sp``, and the startup_cut fault.
