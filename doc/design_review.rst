Design review findings
======================

This table lists findings R1 to R8 of the document Design review of the first plan, a later finding S1 against the same plan, the findings B1 to B5 and R9 to R12 of the review of the built reference and its revised plan, and findings C1 to C4, C7, C8, C10 and R13 to R17 of the review of the first release and of the plan for the sizer and the variant, each with its fix and what checks it in the repository now.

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
     - The iref bench at the five corners, which prints the sourced current as positive at 1.0 V and at 2.3 V, and the dist bench, which feeds the extracted distribution cell from the extracted reference.
   * - R2
     - The square-law slope of the PTC branch was 20 to 70 percent above the kit's at a few microamps, so a branch ratio taken from the rule put the coefficient over its limit at some corners.
     - high
     - Each branch is solved from its own simulated current at every corner, and the ratio is the one that makes the worst box coefficient over the five corners least.
     - ``cumbias size bias``, which solves each branch by ngspice at the five corners, ``cumbias accuracy bias``, which compares the predicted slopes with the whole cell, and the iref_tc row.
   * - R3
     - The budgets for unity-gain frequency and phase margin named the wrong corners. The reference current and Cc move together, so the frequency is lowest at ff_rhigh and 120 C, and the margin is lowest at ss_rlow and 0 C, where the supply current is also highest.
     - high
     - The sizing budgets the unity-gain frequency at ff_rhigh and 120 C and the phase margin at ss_rlow and 0 C, with the reference's corner current and Cc at its corner.
     - ``cumbias size opamp``, which holds the unity-gain and phase-margin targets at every corner and temperature and prints where each binds, and the ugf and phase_margin rows on the extracted cumbias_amp.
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
     - ``cumbias size opamp``, which records the margin with Cc halved at every corner and temperature in design/opamp.toml, ``cumbias accuracy opamp``, which runs the loop bench on a copy of the cell with Cc halved, and the cc_halved fault, which must fail ``spec:phase_margin``. The predicted halved margin is 45.0 to 55.7 degrees, so the fault is planted and not a listed miss.
   * - R7
     - A patch from ABBA to AABB with the rows still mirrored keeps a common centroid, so the placement check would catch nothing.
     - low
     - The planted patch places AABB in every row without mirroring, and the check's tests hold both placements.
     - ``cumbias centroid``, run by make on every layout that holds the pair, its tests in ``tests/test_centroid.py`` with both placements, and the centroid fault, which must make ``make check-layout`` print "centroid broken".
   * - R8
     - The CI time budget assumed 8 cores, and on 2 cores the parallel part runs four times longer.
     - low
     - The budget is set for 2 cores, CI prints each stage's time, and each fault rebuilds only the targets that its patch touches.
     - ``make check`` prints each stage's time and ``.ci/run`` the whole run's. At commit 4940389 ``.ci/run`` took 12 min 44 s under ``taskset -c 0,1``, on two of this machine's cores.
   * - S1
     - The supply ramps of the start-up bench can start a loop through the ramp's coupling alone, so a start-up circuit too weak to pull a loop out of the zero state could pass.
     - medium
     - Three more runs at a steady 3.3 V hold the PTC loop, the NTC loop and then both in the zero-current state by initial conditions that are released after the operating point. Their ratios join the worst.
     - ``benches/startup.sp``, and the startup_cut fault.
   * - B1
     - The NTC loop rang. A two-injection probe at MN12's gate gave 34 to 40 degrees on the schematic and 42 to 48 degrees after extraction, with 43 to 45 dB of loop gain, and a supply step rang at about 150 MHz.
     - high
     - A cap_cmim of about 340 fF from g2 to VSS sets the loop's dominant pole. Nothing is added on r0.
     - The ref_loop_pm row through the refloop bench, which splits MN12's gate off g2 in the extracted netlist, at the five corners and 0, 27 and 120 C.
   * - B2
     - The output current followed the supply by 1.9 to 2.5 %/V, because the drains of MN4, MN22, MP10, MP3, MP21 and MP23 followed VDD.
     - medium
     - Low-voltage cascodes on all six and on MP5, biased at nc and pc from a copy of the NTC current. The pg2 and ng2 tracks never run side by side.
     - The iref_line stretch row through the iref bench's line_pct_v. It reads 0.12 to 0.16 %/V, so the row is missed and printed as such.
   * - B3
     - The ratios that set the output were widths, not repeated units, nothing was interdigitated, and each device had its own ring.
     - medium
     - Every ratio that sets the output repeats a PMOS or an NMOS unit, the NTC weight is a ratio of unit counts, matched units are spread along one row between end dummies in one ring, and R0 and RP are interleaved in one block.
     - ``tests/test_layout.py``, which checks the interleaving, the dummies and the shared ring sides, ``tests/test_netlist.py``, which checks the unit counts, and the iref_tc_mismatch stretch row over 30 samples.
   * - B4
     - The start-up was slow and very sensitive to the supply, 124 us at ss and 0 C at 3.3 V.
     - low
     - Short, wide start-up stacks, sized after the compensation with the extracted capacitance in view.
     - The startup_time stretch row through the startup bench's settle_us at 0 and 120 C.
   * - B5
     - The layout covered 7914 um2, 42 % of it empty.
     - low
     - Shared rings, packed channels, Metal4 trunks and a bottom row that shares the lower channel.
     - The ref_area stretch row. The layout covers 6303 um2, so the row is missed and printed as such.
   * - R9
     - A capacitor on r0 undoes the compensation, because r0 lies on the loop's negative path alone.
     - high
     - No capacitance is added on r0.
     - The refloop bench after extraction, at every corner and temperature.
   * - R10
     - The compensation capacitor slows the start past the bench's window.
     - medium
     - The NTC stack is 12/0.65 and the PTC stack 6/1, and the settle time is measured after extraction.
     - The startup bench's held-off runs and settle_us, which prints nothing when a run never settles.
   * - R11
     - The loop probe cannot be placed in a plain deck after extraction, so the binding row could not run.
     - high
     - refloop is a command-form bench that splits the feedback device's gate off g2 and fails unless it finds that device.
     - ``tests/test_refloop_bench.py``, which runs the probe on ideal loops with the poles in both orders, refuses a netlist without the device or with garbled nets, and agrees within 8 degrees with the equivalent margin from the overshoot of a current step into g2 in a transient of the schematic at tt and 27 C.
   * - R12
     - Cascodes on the named mirrors alone leave the line at 0.10 to 0.14 %/V.
     - low
     - MP21 is cascoded with the others.
     - The iref bench's line figure at every corner.
   * - C8
     - Two commands wrote committed files that they were not asked to. ``cumbias size opamp --out`` rewrote the netlists in ``cells/``, ``cumbias lut --dev sg13_hv_nmos --l 0.45,1,2`` dropped the committed L = 4 and 8 um curves, and two ``cumbias size bias`` runs started at once shared one run folder and failed.
     - high
     - A sizer given ``--out`` writes its netlists beside the design file or where ``--cells`` says. ``cumbias lut`` writes ``build/lut/`` unless given ``--commit``, and then refuses to drop a length that a committed design or specification uses. Every command runs ngspice in a folder of its own process. The accuracy commands refuse a netlist that differs from the one that their design files render.
     - ``tests/test_work_tree.py``, which sizes both blocks with ``--out`` and finds the committed files unchanged, starts two ``cumbias size bias`` at once and finds both designs equal to the committed one, and holds each accuracy command to a netlist of another design; ``tests/test_lut_commit.py``, which refuses each dropped length in use in either order and writes ``build/lut/`` without ``--commit``.
   * - C1
     - The branch-slope prediction was the simulation it was compared with. ``cumbias accuracy bias`` gave -1361.9 against -1361.8 ppm/C, because the design file recorded the branch runs' own figures.
     - high
     - ``cumbias size bias`` keeps its branch runs to choose the sizes, and predicts each branch from the gm/ID tables and the kit's rppd: the NTC loop solved for VGS(MN11) = I1 R0, the PTC loop for VGS(MN21) = VGS(MN22) + I2 RP with MN22's source on RP, at 0, 27 and 120 C. The design file keeps the two apart as ``[prediction]`` and ``[branch_runs]``.
     - ``cumbias accuracy bias``, which compares the table prediction with the whole cell, and ``tests/test_checks_bias.py``, which holds the loop equations at the solution and the chain resistance to an ngspice segment within 0.5 %.
   * - C2
     - A gain compared in dB hid a factor of six: 77.90 + 15.5 dB read as a 19.9 % error and was held.
     - high
     - Every gain is compared as its ratio in V/V, with its dB shown beside it. A gain change over temperature stays a difference in dB.
     - ``tests/test_checks_accuracy.py``, in which 6.02 dB and 15.5 dB off are misses and 1.58 dB up and 1.93 dB down are held.
   * - C3
     - The behavioural model was checked only where it was fitted. At ss_rhigh and 120 C it gave 25.02 MHz against 17.89 MHz for the transistors.
     - medium
     - The model stays fitted at tt and 27 C and follows corner and temperature by the ratios that the sizer predicts, one ``.lib`` section per corner of its wrapper. ``cumbias accuracy model`` compares it with the extracted transistors at tt and 27 C and at ss_rhigh and 120 C.
     - ``cumbias accuracy model`` at both points, and ``tests/test_model.py``, which holds the model's figures at ss_rhigh and 120 C to the tt parameters times the ratios.
   * - R15
     - The tables' VSB axis ended below the input pair's own point, whose source sits at 0.73 to 0.91 V at 1.65 V common mode.
     - high
     - The sg13_hv tables run VSB from 0 to 1.6 V and VDS at 0.3, 0.6 and 1.65 V. A point beyond a table's ends is a table error, never an extrapolation. The amplifier's pair is read at its own VSB and the tail at its VDS, the distribution cell's mains at their VDS and its cascodes at their VSB.
     - ``tests/test_lut.py``, which holds the tables at a VSB of 1.2 V to an ngspice operating point within 0.1 %, refuses points past each end of VDS and VSB, and keeps each committed table under 2 MB.
   * - R17
     - Comparing gains in V/V hides the drift miss, since 0.35 against 0.83 dB differ by 5 % as ratios.
     - medium
     - The gain change is compared as a difference in dB. The model stays fitted at tt and scales by the sizer's ratios.
     - ``tests/test_checks_accuracy.py``, in which 0.35 against 0.83 dB is a miss in either order, and ``cumbias accuracy opamp``'s drift row.
   * - C7
     - The tool picked no length or gm/ID, and a search range decided the design. The specification fixed every device's L and gm/ID, and every second stage under 15 units failed on "Rz leaves its search range", so no cheaper design was tried.
     - high
     - The specification gives each role (current unit, pair, mirror load, second stage) its allowed lengths and a gm/ID range and step, and no device size. ``cumbias size opamp`` searches them with the unit counts, and a range end that binds Cc or Rz is printed rather than failing the design.
     - ``tests/test_opamp.py``, which refuses a spec past each limit of a role, holds the search to its counted evaluations, checks that the chosen design takes the least current of every design that met the targets and the largest least margin among them, and that a range end of Rz is reported as binding.
   * - C10
     - Rz did not follow 1/gm6. At ff_rlow and 120 C it was 3835 ohm against the 4730 ohm that its rule asked for, and that set the worst phase margin.
     - low
     - Rz is sized at the point where its rule, Rz = (1 + C2/Cc)/gm6, asks the longest resistor, so that the zero lies at or below the second pole at every corner and temperature.
     - ``tests/test_opamp.py``, which finds the point of the committed design where the rule asks most and holds the drawn Rz there within one length step above it.
   * - R13
     - A search for the least Cc breaks the phase-margin row, since the loop model reads the margin 6 to 9 degrees high.
     - high
     - The search takes the least current first, then the largest least margin, and area only breaks a tie; Cc is the largest that holds the unity-gain and slew targets. The chosen design's loop bench runs on the schematic at its two points of least predicted margin before the file is written, and a miss there moves the search on.
     - ``tests/test_opamp.py``, in which a design refused by that check gives way to another of the same or more current, and the ``size opamp`` lines that print the schematic's margin beside the prediction.
   * - R16
     - A full search of four roles does not end in 60 s.
     - medium
     - The search goes by count of current units, and for each split of tail and sink it makes passes over the roles on a coarse gm/ID grid, then on the fine grid around the best, with a counted limit on evaluations.
     - ``tests/test_opamp.py``, which holds the search to its limit, refuses a search past it with the farthest target named, and finds it deterministic.
   * - C4
     - Sign-off extracted capacitance alone, and two benches could not run on a netlist with wire resistance. There a net is split into pieces named NET__N, so refloop found no MN12, and the startup bench stopped on a timestep too small as a loop started.
     - high
     - ``parasitics = "rc"`` for every cell. refloop finds MN12 through the pieces of g2, pg1 and r0, and drives the probe from the piece that the gate sat on. The startup bench is a command that runs each of its six circuits alone, with Gear at a truncation tolerance of 1.
     - The sign-off run in ``.ci/run`` at commit efee46e, which extracted wire resistance and capacitance and ended SIGNOFF PASS, and ``tests/test_refloop_bench.py`` and ``tests/test_startup_bench.py``, which run both commands on stand-ins, one of them with its nets in pieces and one with its gate on a piece of another net.
   * - R14
     - Extraction with wire resistance and a second configuration did not fit the CI time. The step, startup and drift benches each took four to seven times as long as with capacitance alone.
     - high
     - The step bench runs 2.1 us at a time step of at most 5 ns, the startup bench runs each circuit alone, and the startup, step and drift benches solve with KLU. The loop bench sweeps 40 points a decade. Each change was compared with the old bench at one corner, and ``cumbias times`` prints each bench's time after every CI run.
     - ``.ci/run`` at commit efee46e took 14 min 5 s under ``taskset -c 0,1``, on two of this machine's cores, with the spec group at 339 s and the faults at 162 s.
   * - C5
     - The start-up never turned off and was slow at low supply. At 2.97 V, ss_rhigh and 0 C the held-off loops took 144 us, and a stack strong enough for 2.97 V leaked 73 nA at ff_rhigh, 120 C and 3.63 V.
     - medium
     - Each loop has a switched injector: MN10 or MN13 draws current from pg1 or pg2, a 0.3/10 um PMOS holds its gate on, and a copy of the loop's current (MN7 on nc, MN9 on ng2) pulls it off once the loop runs. ``cumbias size bias`` sizes the copies and the injector from operating points at every corner, at 0, 27 and 120 C and at 2.97 and 3.63 V.
     - The startup_time and startup_time_low stretch rows through the startup bench's settle_us, ``cumbias op --injectors``, which holds each injector's gate at least 0.3 V below its threshold and its drain current below 10 pA, and the startup_cut fault, which removes MN13 and must fail ``spec:startup``. In the sign-off run at commit 4f3fc40 the slowest held-off run settled in 0.83 us at 2.97 V.
   * - C6
     - Four drains still followed VDD. With ideal cascodes forced one at a time at ff_rhigh and 27 C, MN4C gave 0.065, MP2 0.037, MN22C 0.032 and the cascode bias 0.025 %/V of the cell's 0.170.
     - low
     - MP2 has a cascode, MP2C, at pc, and MN4C and MN22C are 4 um long. The cascode bias is unchanged.
     - The iref_line and iref_line_ends stretch rows, which the sign-off run at commit 4f3fc40 met with 0.086 %/V at 27 C and 0.096 %/V at 0 and 120 C, both at ff_rhigh, and the ref_loop_pm row. On the more compact layout of commit 58a7fa9 they read 0.094 and 0.102 %/V, so iref_line_ends is missed at ff_rhigh and 120 C.
   * - C9
     - Matched groups other than the pair were not matched. The mirror load MP3/MP4 was interleaved in one row with centroids 2.4 um apart, the R0 and RP block had active end stripes, INP ran beside ``first`` and INN beside ``mirror``, and 36 % of cumbias_amp held no shape.
     - medium
     - The mirror load and the reference's N1 and output mirrors have four units a device in two rows on one centroid. Each row of units has one drawn guard ring, and the reference's floorplan balances its rows. The resistor block ends in a dummy stripe on each side, tied to VSS. INP and INN run side by side over one span between two VSS tracks. cumbias_amp draws its parts side by side and stacked, and keeps the smaller.
     - ``cumbias centroid`` on every layout that holds the pair or a matched mirror, with ``tests/test_centroid.py``, and the amp_area and ref_area stretch rows. In the sign-off run at commit 58a7fa9 the central block stood side by side at 36651 um2 and the reference covered 8860 um2, so the ref_area row is still missed. Routing in Metal3 over the rows was not built.
   * - R18
     - ABA over BAB is not common-centroid. With three units a side, A's centroid lies a third of a pitch from B's.
     - low
     - Every device of a matched mirror has an even unit count, placed ABBA over BAAB for two devices and ABCCBA over CBAABC for three, and ``cumbias layout`` refuses an odd count.
     - ``tests/test_centroid.py``, which passes 0.050 um and fails 0.051 um between centroids and finds the worst pair in both orders, and ``tests/test_layout.py``, which refuses an odd count.
