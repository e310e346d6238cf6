# Amplifier cumbias_opamp and central block cumbias_amp

cumbias_opamp is a two-stage Miller op-amp on the 3.3 V sg13_hv devices. Its bias input takes a current into an NMOS diode, and every current in the amplifier is a mirror of that diode, so the amplifier's currents follow the reference over temperature. The central block cumbias_amp holds the reference cumbias_ref and the amplifier, with the reference's IOUT_AMP wired to the amplifier's IBIAS inside it. The specification's amplifier rows judge cumbias_amp.

`cumbias size opamp` chooses every size of the amplifier. It searches each device role's length and gm/ID, the unit counts of the tail and the sink, Cc and Rz, and you steer it through the sizing specification, not through the sizes.

## Ports

| Cell | Port | Kind | Function |
|---|---|---|---|
| cumbias_opamp | VDD, VSS | supply | 3.3 V and ground |
| cumbias_opamp | INP, INN | analog input | common-mode range 0.7 to 2.8 V at tt and 27 C, see Input range and load |
| cumbias_opamp | OUT | analog output | drives 5 pF parallel to 50 kohm to VSS, and up to 11 pF with 55 deg of phase margin at every corner and temperature, see Input range and load |
| cumbias_opamp | IBIAS | current input | about 10 uA sunk into the bias diode MN8 |
| cumbias_amp | VDD, VSS | supply | 3.3 V and ground |
| cumbias_amp | INP, INN, OUT | analog | as on cumbias_opamp |
| cumbias_amp | IREF | current output | the reference's IOUT_DIST, for the distribution cell |

## Circuit

The first stage is the NMOS pair MN1 and MN2 on the tail MN5, loaded by the PMOS mirror MP3 and MP4. INP drives MN2, whose drain is the first stage's output `first`. The second stage is the PMOS common-source MP6 on the NMOS sink MN7. Cc (a cap_cmim) and Rz (an rppd) in series run from `first` to OUT, with Cc's bottom plate on OUT.

The sizes are those that `cumbias size opamp` wrote into design/opamp.toml at commit f24c097. The gm/ID of each role is its value at tt and 27 C.

| Device | W/L (um) | Role | Chosen by the search |
|---|---|---|---|
| MN8 | 32.50/4, 5 fingers | bias diode, the current unit | L 4 um at gm/ID 10 /V with the reference current |
| MN5 | 65.00/4, 2 units | tail, 2 x IBIAS | unit count |
| MN7 | 195.00/4, 6 units | second-stage sink, 6 x IBIAS | unit count |
| MN1, MN2 | 24.48/1, 4 fingers | input pair | L 1 um at gm/ID 16 /V with half the tail current |
| MP3, MP4 | 22.86/1, 3 fingers | mirror load | L 1 um at gm/ID 10 /V with half the tail current |
| MP6 | 48.51/0.4, 7 fingers | second stage | L 0.4 um at the load's VGS, which gives 8.33 /V |
| Cc | 26 x 26 um cap_cmim | Miller capacitor | largest side that holds the unity-gain and slew targets |
| Rz | 1/38.5 um rppd | nulling resistor | the zero at or below the second pole at every corner and temperature |

The tail and the sink are whole numbers of the bias diode's unit, so their currents are integer ratios of IBIAS. MP6 carries the sink's current and the load's 33 uA, and it runs at the same VGS as MP4, so the pair sees no systematic offset. The output's 33 uA into the 50 kohm load flows from VDD and counts in the supply current.

## Sizing

`cumbias size opamp --spec spec/opamp_hv33.toml` reads the sizing specification, the reference's predicted currents from design/bias.toml, and the gm/ID tables in tests/cases/lut. It writes design/opamp.toml with its predictions at every corner and temperature, and renders cells/cumbias_opamp.spice and cells/cumbias_amp.spice from the templates. The sizer is deterministic, and `make` sizes again into build/rebuilt for the rebuilt check.

The search shapes four roles. The current unit is the IBIAS diode MN8, which the tail and the sink repeat. The input pair and the mirror load are the other two roles with a gm/ID of their own. The second stage takes a length only, since it runs at the load's VGS. The specification gives each role a list of allowed lengths and, except for the second stage, a gm/ID range and step.

The sizer works in these steps.

1. It takes the total count of current units in the tail and the sink in rising order, from the least that the search ranges allow. The supply current is the reference's plus the tail's and the second stage's, so it rises with the count.
2. For each split of a count between tail and sink, it makes passes over the roles on the coarse gm/ID grid, every `coarse`-th step of each range with both ends kept, at each allowed length. A pass tries every value of one role with the others held, keeps the better design, and goes on to the next role. The stage ends after `passes` passes, or sooner after a pass that changed nothing.
3. It then makes the same passes on the fine grid, every step within one coarse step of the best design's gm/ID.
4. It checks each design first for the figures that Cc and Rz do not move, the DC gain, the gain drift, the supply current and the headroom of the tail and the pair, at every corner and temperature. A design that holds them all is compensated, and its unity-gain frequency, phase margin and slew rate are checked at every corner and temperature.
5. At each count it ranks the best designs of its splits that meet every target, and runs the loop bench on the schematic of the first, as described below. When the schematic misses, it tries the next, up to `schematic_checks` designs, and then goes on to the next count.
6. It predicts every figure of the chosen design, prints them, and writes the design file and both netlists together.

The first split of each count starts from the middle of each role's coarse grid, and each later split starts from the best design of the split before. The search evaluates each design once and counts it. It stops at the specification's `evaluations` limit and names the target farthest out of reach, with the best value that any design reached for it.

### Shapes

The sizer shapes a design at tt and 27 C with the reference's predicted current there. It sizes the unit at its gm/ID with that current, and the pair and the load at theirs with half the tail current. It gives MP6 the load's VGS at its own length and current, and drops the design when that puts MP6's gm/ID outside its range. Every device is split into fingers no wider than `finger_max_um`, and the pair into a multiple of four fingers for its common-centroid array.

### Ranking

Designs are ranked by three keys in turn.

1. A design that meets every target ranks above one that misses.
2. The larger least margin wins. A target's margin is the distance of its worst value on its good side over the target, and margins are compared to 0.1 %. The tail's and the pair's headroom count as targets here.
3. The smaller area wins, the gate area of every device plus Cc's area.

Area therefore only breaks a tie, and never trades against margin.

### Compensation

Cc is the largest whole-um side of a square cap_cmim for which gm1/(2 pi Cc) holds the unity-gain target, and both edges' slew hold the slew target, at every corner and temperature. The rising edge is the tail's current into Cc. On the falling edge the first stage's output rests near VDD, so the sink's and the load's currents discharge the output node and Cc together, at (I_sink + I_load)/(C_out + Cc). The sizer's model before f24c097 left Cc out of the falling edge. A step-bench run on the schematic of the design sized just before f24c097 measured its falling edge at 11.87 V/us against 20.2 V/us rising, where that model had predicted 16.8 V/us, so the falling edge set the measured slew rate before the model held it.

Rz follows its rule, Rz = (1 + C2/Cc)/gm6, at the corner and temperature where that asks the longest resistor, snapped up to the length step. The zero then lies at or below the second pole everywhere. With Cc and Rz in place, the sizer checks the loop's crossing, its phase margin and the slew rate at every corner and temperature, and holds both the crossing and gm1/(2 pi Cc) to the unity-gain target, so that the zero's lift does not carry it.

When an end of the Cc or Rz range binds, the sizer takes that end and prints it as a note. A binding end is never a reason to drop a design.

### Loop on the schematic

Before the file is written, the loop bench runs on the chosen design's schematic at its two points of least predicted margin, each of its own corner. The loop model read the margin high on earlier designs, by 6.8 to 8.8 degrees after extraction in the sign-off run at commit 0fff8d0, so a margin is not taken from the model alone. A margin under the target there moves the search on to the next design. For the design of commit f24c097 the schematic gave 1.4 degrees less than the model at both points, as the run in What the sizer prints shows.

### The model behind the predictions

Each corner and temperature takes the reference's predicted current there. The table prediction in design/bias.toml holds it at 0, 27 and 120 C, and the reference's own supply current follows it. A temperature of the specification that the prediction lacks is a table error.

The loop model is a two-node nodal analysis of the Miller amplifier with the mirror's pole and zero. gm, gds and the gate capacitance come from the tables, and the drain junctions, the gate-drain overlaps, the Cc corner and the rppd corner come from the kit. The sizer also predicts the phase margin with Cc halved at every corner and temperature, and records it in design/opamp.toml.

At each corner and temperature the sizer reads every device at its own operating point. The pair is read with its source at the tail's drain, so at its own VSB, and the tail at that drain voltage as its VDS. The bias diode MN8 and the mirror load are read with their VDS at their own VGS. MP6 and the sink are read at the tables' VDS of 1.65 V, near half the supply, where the output rests.

### What the sizer prints

The sizer prints one line for each count of current units, with the number of splits that meet every target and the designs evaluated so far. With `-v` it adds the best design of each split. It prints each schematic loop run beside its prediction, and the predictions at every corner and temperature. It then prints each role's length and gm/ID, the unit counts, Cc and Rz, any binding range end, each target's worst point and margin, the least margin with Cc halved, and the figure of merit UGF x CL / I at its least point, with the reference's and the load's current counted.

`cumbias size opamp --spec spec/opamp_hv33.toml --out /tmp/...` at commit f24c097 under `taskset -c 5`, on one core, chose the design of the Circuit section. It evaluated 430 designs, 59 at 6 units, 209 by 7 and 430 by 8, and chose tail 2 and sink 6. The search ends within a few seconds on one core. That run took 5.02 s of wall time and 4.77 s of user time.

Its loop on the schematic gave 75.0 deg at ff_rlow and 120 C, against 76.4 deg predicted, and 75.4 deg at ss_rlow and 120 C, against 76.8 deg. It printed these worst predictions.

| Target | Worst prediction | Where | Margin |
|---|---|---|---|
| dc_gain at least 66 dB | 68.46 dB | ss_rhigh, 120 C | +3.7 % |
| ugf at least 16.5 MHz | 19.78 MHz | ff_rhigh, 120 C | +19.9 % |
| phase_margin at least 60 deg | 76.38 deg | ff_rlow, 120 C | +27.3 % |
| gain_drift at most 1.5 dB | 1.44 dB | ff_rhigh | +4.3 % |
| supply_current at most 430 uA | 239.92 uA | ss_rlow, 120 C | +44.2 % |
| slew_rate at least 12 V/us | 13.32 V/us | ff_rhigh, 120 C | +11.0 % |

The least margin with Cc halved was 51.5 deg, and UGF x CL / I was 530 MHz pF/mA at ss_rlow and 120 C. The design before this search, at commit 165929e, whose sizes the specification gave by hand, had a figure of merit of about 240 MHz pF/mA, and drew 358 uA at ss_rlow and 0 C after extraction in the sign-off run at commit 0fff8d0.

A spec or a design file that is garbled, incomplete or outside its ranges is refused with the key that is wrong. A specification that no design in the search ranges meets ends with the target farthest out of reach and writes no file.

### The sizing specification

| Section | Key | Meaning |
|---|---|---|
| top | kit, bias | the kit, and the reference's design file |
| conditions | vdd_v, input_v, load_pf, load_kohm, temps_c | supply, input common mode, load and temperatures of the rows |
| targets | one entry per row | the sizing target in the row's own unit, with margin, held at every corner and temperature |
| roles | unit, pair, load | allowed lengths in um, and the gm/ID range [LOW, HIGH] and step in 1/V at tt and 27 C |
| roles | second | allowed lengths in um, and the gm/ID range in which the load's VGS must put MP6 |
| devices | finger_max_um, headroom_v | widest finger, and the least VDS above VDSAT of the tail and the pair |
| search | tail_units, sink_units, cc_side_um | ranges of the unit counts and of Cc's side |
| search | rz | rppd width, length range and length step of Rz |
| search | coarse | the coarse grid takes every coarse-th gm/ID step |
| search | passes | the most passes over the roles in each stage |
| search | evaluations | the most designs that the search evaluates before it stops |
| search | schematic_checks | the most designs of one count whose loop runs on the schematic, or 0 for none |

Each binding amplifier row of the limits file needs a target, and a target's unit must be the row's unit. A target may not lie beyond its row's limit. The targets in spec/opamp_hv33.toml leave a margin on each row's limit, and add the slew-rate row, which is a stretch row.

A role's lengths must rise without repeats and lie within its tables, and every gm/ID range must lie within 3 to 25 /V and span a whole number of steps. The committed tables hold NMOS lengths of 0.45, 1, 2, 4 and 8 um and PMOS lengths of 0.4, 1 and 2 um, and the sizer reads between them.

### Changing the search

You change the amplifier by changing the specification, then run `make design` as the README's section Changing the design describes.

- To trade margin for current, move a target. The search takes the least count of current units that meets every target.
- To open a role to other shapes, add lengths or widen its gm/ID range. A length outside the tables ends with a table error before the search, and `cumbias lut --commit` adds it to the tables.
- To bound the area, remove long lengths from the unit or the pair. The search ranks margin above area, so it keeps a large device whenever it gains margin.
- When the search stops at its `evaluations` limit, raise the limit or narrow the ranges. The message names the target farthest out of reach.

The search holds no offset target, because the sizer predicts no offset. Read the offset row after sign-off whenever the pair's shape changes.

## Benches

Each bench is an ngspice deck in benches/ that includes the cell through `../cells/cumbias_amp.spice` at its top. The amplifier is a unity-gain follower with INP at vdd/2, its load is 5 pF parallel to 50 kohm from OUT to VSS, and IREF is held at 1.0 V. The benches set the reference's node voltages by `.nodeset` from benches/cumbias_ref_state.spice.

| Bench | Circuit | Figure |
|---|---|---|
| loop | follower broken at OUT by a Tian double-injection probe | `dc_gain_db` at 10 Hz, `ugf_mhz` at the unity crossing, `phase_margin_deg` |
| drift | as loop at 10 Hz, temperature stepped from 0 to 120 C in 10 C steps | `gain_change_db`, the greatest minus the least gain |
| supply | follower at its operating point | `idd_ua`, the current out of VDD |
| step | input steps between 1.15 V and 2.15 V with 1 ns edges | `slew_vus`, the slower of the rising and falling 20 to 80 % slopes |
| psrr | follower, AC source on VDD | `psrr_1k_db`, -20 log10 of OUT over VDD at 1 kHz |
| offset | follower at vdd/2, run under mismatch | `vos_mv`, OUT minus the input |

The loop probe combines a voltage and a current injection, T = (Tv Ti - 1)/(Tv + Ti + 2), so the loading at the break does not bias the result. A measure that finds nothing, such as a loop gain that never crosses 0 dB, ends the bench with an ngspice error and prints no figure.

The loop deck takes its input's common mode and its load capacitance as the parameters vin and cload, by default vdd/2 and 5p, which a characterisation run may set with `signoff sim ... --at`.

Sign-off runs these benches on the netlist extracted with wire resistance and capacitance, which simulates several times slower than one with capacitance alone. So the step bench steps up at 0.1 us and down at 1.1 us and stops at 2.1 us, with a time step of at most 5 ns. The step, drift and startup benches solve with KLU. The loop bench sweeps 40 points a decade and keeps the sparse solver, because with KLU ngspice 45 returned a zero probe current in the AC sweep of the Verilog-A model that `cumbias accuracy model` runs through the same deck. Each change was compared with the bench before it on the extracted netlist at tt and 27 C, or at tt for the drift bench.

| Bench | Before | After | Time before (s) | Time after (s) |
|---|---|---|---|---|
| step | 13.4406 V/us, 7 us at 1 ns steps | 13.4394 V/us | 74 | 3.0 |
| drift | 1.3678 dB | 1.3678 dB | 46 | 12 |
| loop | 29.0675 MHz and 77.1615 deg at 100 points a decade | 29.0745 MHz and 77.1550 deg | 17 | 8.6 |

These are ngspice runs outside CI of the decks that `signoff run` wrote at commit 49c3aa5 with `parasitics = "rc"`, with each change applied to the deck, each on one core of this machine with other runs beside it. At ff_rhigh the drift bench gave 1.4873 dB with the sparse solver and 1.4874 dB with KLU.

`cumbias bench opamp --short` runs the six benches on the schematic through `signoff sim` at the five corners and three temperatures, with 30 mismatch samples for the offset. Without `--short`, it adds 300 samples and temperatures from 0 to 120 C in 10 C steps.

## Layout

`cumbias layout opamp` writes `build/layout/cumbias_opamp.tcl` from `cells/cumbias_opamp.spice`, and `make layouts` runs it in Magic, adds the resistor layers with `cumbias gdsfix`, and writes the GDS and the LEF. A device that stands alone is a kit generator with its own guard ring. The units of a group are generator cells without a ring, and each row of units stands in one drawn ring, p+ around NMOS and n+ in NWell around PMOS, contacted and strapped in Metal1, as the reference guide describes. The cell has three rows and three routing channels, bottom first.

| Row | Devices | Terminals leave |
|---|---|---|
| passive | Cc, then Rz | up in Metal4 into the lower channel |
| NMOS, two rows | the input pair's array, then the current sources' array | the lower row down into the lower channel, the upper row up into the middle channel |
| PMOS | the mirror load's array in two rows, then MP6 | up into the top channel, the load's lower row rising over its upper row in Metal4 |

No two rows face each other across a channel, because their Metal2 stubs would then stand side by side. A net that reaches more than one channel runs over the rows on a Metal4 trunk. Every port's Metal3 track runs to the cell's left edge, where the port is labelled.

| Group | Array | Unit |
|---|---|---|
| MN1 (A, gate INN) and MN2 (B, gate INP) | lower row D A B B A D, upper row D B A A B D | 6.12/1, one finger |
| MN8, MN5 and MN7 | 45 fingers spread evenly along one row, a dummy at each end | 6.5/4, one of the bias diode's five fingers |
| MP3 (A) and MP4 (B) | lower row D A B B A D, upper row D B A A B D | 5.73/1, one finger |
| MP6 | one device of 7 fingers | 6.93/0.4 per finger |

The pair's upper row swaps A and B, so both centroids fall on the array's centre, and every unit has one orientation. The mirror load is drawn the same way: each row runs the devices forward and then backward in turn, and the upper row starts backward, so both centroids fall on one point. `cumbias layout` refuses a matched device of an odd unit count, naming it, because its units do not split into two equal rows. The dummies tie drain, gate and source to the rail, so LVS drops them. The current sources' 45 fingers do not split into two equal rows, so they stand in one row beside the pair's lower row. In the layout script that `make layouts` wrote at commit fd60bff, that row of 47 gates at a pitch of 4.89 um runs 230.34 um between its ring's centre lines and sets the cell's width. MP6's fingers stand too close for a gate stub between its source and drain stubs, so its gate leaves from the middle finger on the far side through Metal4, and Metal1 bars join its gate contacts on both sides. Rz is one rppd stripe, so its far end is taken aside over the stripe before it rises.

INP and INN run on neighbouring Metal3 tracks over one span in both channels that they reach, with the VSS track on the outer side of one and a second VSS track on the outer side of the other. A Metal2 jumper past the tracks' right end ties the second track to VSS. Each input therefore has the other input on one side and VSS on the other, over 20.9 um in the middle channel and 17.3 um in the lower one. The Magic extraction of `signoff extract` at commit c21fb08 gives 4.73 fF from INP to INN, 9.68 fF from INP to VSS and 10.15 fF from INN to VSS. Each input still couples most to its own device's drain, 2.97 fF from INP to first and 2.43 fF from INN to mirror, through the gate and drain stubs inside the pair's array.

`cumbias layout amp` writes the central block. It draws both parts once and arranges them in the way whose bounding box is the smaller, side by side when the two areas are equal.

- Side by side, cumbias_opamp stands at x = 0 and cumbias_ref to its right, both on one bottom edge. The reference's ports run left to Metal4 lines in the gap between the parts, and each line drops to a Metal3 bus below both parts. A bus joins the amplifier's line of its net, or for IREF runs on to the left edge.
- Stacked, cumbias_opamp stands at the bottom and cumbias_ref 2 um above it, both with their left edge at x = 0, and VDD, VSS and the bias net run up Metal4 lines left of the parts.

The bias net joins the reference's IOUT_AMP to the amplifier's IBIAS. Every port stub ends at x = -4.6 um, where the central block's ports are labelled.

| Cell | Area (um2) | Size (um) |
|---|---|---|
| cumbias_opamp | 21351 | 245.31 by 87.03 |
| cumbias_ref | 8860 | 143.55 by 61.72 |
| cumbias_amp, side by side | 36651 | 398.57 by 91.95 |
| cumbias_amp, stacked | 37951 | 249.39 by 152.18 |

The areas come from `signoff run signoff/cumbias.toml --only drc,lvs,pex` at commit fd60bff, and the sizes from each GDS's bounding box. The stacked block is not drawn, so its figures are the bounding box that `cumbias layout amp` computed for it at that commit. The reference is now 144 um wide beside the amplifier's 245 um, so the block stands side by side. At commit c21fb08, with a kit ring around every unit, the reference was 226 um wide and the stacked block won with 40635 um2.

The amplifier grew from the 4348 um2 that the sign-off run at commit 0fff8d0 measured to 21644 um2, mostly in the current sources. The search chose a unit of L 4 um at gm/ID 10 /V, five fingers of 6.5 um, so the nine units hold 1170 um2 of gate against 117 um2 for the eighteen units of 6.49/1 um at commit 0fff8d0. Area only breaks a tie between designs of equal margin, so the search does not hold it down.

## Layout checks

The sign-off command does not check guard rings or placement, so the project checks both with KLayout. `make layouts` runs them on every layout, and `make check-layout` runs them alone.

| Check | Command | Rule | Fails with |
|---|---|---|---|
| guard rings | `cumbias rings GDS` | every MOS gate lies in a hole of a closed tap of its kind, p+ around NMOS and n+ in NWell around PMOS, with Cont under Metal1 on it and a closed Metal1 loop over it | "guard ring missing", with the gate's place and the reason |
| placement | `cumbias centroid GDS` | the gate-area centroids of INP and INN lie within 0.05 um, and so do those of every two devices of a matched mirror. The devices of a group have equal gate counts and areas, and every row of the group ends in a dummy at each end | "centroid broken", with the figures |

The placement check finds each gate's net by connecting the gate poly through the contacts and vias to the labelled tracks, so it reads what is drawn, not what the generator meant. It tells the devices of a mirror apart by the nets of the diffusion beside their gates, and names each by the net that the others lack. It checks the matched mirrors that the cell's blocks name, MP3 and MP4 on gate mirror here and the reference's mirrors on gates n1 and po, and fails when a group has no gates. In `make layouts` at commit c21fb08 the guard-ring rule passed 78 MOS gates in cumbias_opamp and 183 in cumbias_amp. In both cells the placement check found 4 gates of INP and 4 of INN, and 4 gates each of mirror and first on gate mirror, in 2 rows, each row with end dummies, and the centroids 0.000 um apart.

## Results after extraction

`signoff run signoff/cumbias.toml` in `.ci/run` at commit efee46e measured cumbias_amp, extracted with wire resistance and capacitance, at the five corners and three temperatures, and ended SIGNOFF PASS. The sizer's prediction from design/opamp.toml at the same commit stands in brackets.

| Corner | Temp (C) | DC gain (dB) | UGF (MHz) | Phase margin (deg) | Supply (uA) | Slew (V/us) | PSRR 1 kHz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 70.60 (70.08) | 31.79 (33.85) | 76.54 (81.13) | 201.54 (203.29) | 13.49 (15.40) | 82.6 |
| tt | 27 | 70.34 (69.82) | 29.07 (30.79) | 77.16 (81.62) | 200.61 (202.96) | 13.44 (15.38) | 82.2 |
| tt | 120 | 69.23 (68.69) | 21.54 (22.44) | 77.69 (81.62) | 196.63 (201.79) | 13.23 (15.31) | 80.7 |
| ss_rhigh | 0 | 70.36 (69.86) | 30.82 (32.99) | 79.26 (84.04) | 191.95 (193.66) | 12.54 (14.55) | 80.9 |
| ss_rhigh | 27 | 70.11 (69.60) | 28.00 (29.85) | 80.32 (84.94) | 190.96 (193.33) | 12.46 (14.53) | 80.5 |
| ss_rhigh | 120 | 69.03 (68.46) | 20.23 (21.15) | 82.01 (86.08) | 186.79 (191.49) | 12.18 (14.42) | 79.3 |
| ff_rlow | 0 | 70.83 (70.31) | 33.18 (35.12) | 72.81 (77.20) | 213.04 (214.80) | 14.33 (16.40) | 84.7 |
| ff_rlow | 27 | 70.57 (70.05) | 30.56 (32.19) | 73.03 (77.30) | 212.19 (214.64) | 14.31 (16.39) | 84.1 |
| ff_rlow | 120 | 69.42 (68.93) | 23.24 (24.19) | 72.62 (76.38) | 208.47 (214.47) | 14.26 (16.38) | 82.2 |
| ss_rlow | 0 | 70.80 (70.28) | 34.16 (36.45) | 72.64 (77.46) | 236.04 (238.75) | 15.40 (17.78) | 81.5 |
| ss_rlow | 27 | 70.56 (70.03) | 31.57 (33.58) | 72.88 (77.55) | 235.47 (238.92) | 15.40 (17.79) | 81.2 |
| ss_rlow | 120 | 69.54 (68.93) | 24.31 (25.45) | 72.61 (76.78) | 233.16 (239.92) | 15.44 (17.85) | 80.1 |
| ff_rhigh | 0 | 70.40 (69.90) | 29.74 (31.47) | 79.83 (84.25) | 173.73 (174.72) | 11.42 (13.50) | 83.1 |
| ff_rhigh | 27 | 70.12 (69.63) | 26.88 (28.30) | 80.91 (85.17) | 172.56 (174.06) | 11.33 (13.46) | 82.6 |
| ff_rhigh | 120 | 68.91 (68.47) | 19.09 (19.78) | 82.40 (86.07) | 167.48 (171.56) | 11.00 (13.32) | 80.7 |

The gain drift was 1.37 dB at tt, 1.34 at ss_rhigh, 1.42 at ff_rlow, 1.27 at ss_rlow and 1.49 at ff_rhigh, against 1.35 to 1.44 dB predicted. The offset over 30 mismatch samples at tt had 3-sigma bounds of -7.25 and +6.58 mV in the sign-off run in `.ci/run` at commit e7d25b1, the run that the datasheet names. The datasheet prints only the lower bound, so the upper one comes from `signoff sim signoff/cumbias.toml offset --corner tt` at that commit, whose lower bound equals the datasheet's to every digit. At tt and 27 C, against the schematic in the Accuracy section, extraction raises the DC gain by 0.30 dB, lowers the supply current by 1.65 uA, and costs 3.08 degrees of phase margin, 0.67 MHz of unity-gain frequency and 0.49 V/us of slew rate.

| Row | Limit | After extraction | Prediction |
|---|---|---|---|
| dc_gain | at least 60 dB | 68.91 at ff_rhigh, 120 C | 68.46 at ss_rhigh, 120 C |
| ugf | at least 15 MHz | 19.09 at ff_rhigh, 120 C | 19.78 at ff_rhigh, 120 C |
| phase_margin | at least 55 deg | 72.61 at ss_rlow, 120 C | 76.38 at ff_rlow, 120 C |
| gain_drift | at most 2.5 dB | 1.49 at ff_rhigh | 1.44 at ff_rhigh |
| supply_current | at most 600 uA | 236.04 at ss_rlow, 0 C | 239.92 at ss_rlow, 120 C |
| slew_rate (stretch) | at least 10 V/us | 11.00 at ff_rhigh, 120 C | 13.32 at ff_rhigh, 120 C |
| psrr_1k (stretch) | at least 60 dB | 79.34 at ss_rhigh, 120 C | not predicted |
| offset_3sigma (stretch) | within 5 mV | -7.25 at tt, missed (run at e7d25b1) | not predicted |

Every binding amplifier row is met after extraction. Of those, the DC gain lies closest to its limit, 8.91 dB above it at ff_rhigh and 120 C. The sizer read the phase margin 3.7 to 4.8 degrees high, the unity-gain frequency 3.6 to 7.0 % high and the slew rate 14 to 21 % high over the fifteen points. The extracted slew rate at ff_rhigh and 120 C therefore lies under the sizer's 12 V/us target, though above the row's limit.

The offset stretch row is missed because the search holds no offset target. It chose a pair of 24.48/1 um a side, about a fifth of the gate area of the previous pair, 58.72/2 um a side. The sign-off run at commit 0fff8d0 gave that pair 3-sigma bounds of -2.85 and +2.44 mV. The psrr_1k and slew_rate stretch rows are met.

### Input range and load

These runs characterise cumbias_amp outside CI with `signoff sim signoff/cumbias.toml loop` at commit f24c097, when sign-off extracted capacitance alone, setting loop.sp's vin and cload with `--at`. Their results stand in the port tables.

`--corner ff_rlow,ss_rlow,tt --at temp=120 --at cload=10p,11p,12p,13p,14p` swept the load capacitance at 120 C, where the rlow corners hold the least margin with 5 pF. The load resistor stayed at 50 kohm.

| Load (pF) | ff_rlow, 120 C (deg) | ss_rlow, 120 C (deg) | tt, 120 C (deg) |
|---|---|---|---|
| 10 | 58.24 | 58.49 | 63.28 |
| 11 | 56.30 | 56.56 | 61.26 |
| 12 | 54.54 | 54.81 | 59.42 |
| 13 | 52.94 | 53.22 | 57.74 |
| 14 | 51.49 | 51.76 | 56.21 |

`--corner ff_rlow,ss_rlow --at temp=0,27 --at cload=11p` gave 58.84 to 59.71 deg at ff_rlow and ss_rlow at 0 and 27 C. The runs did not take ss_rhigh, ff_rhigh, or tt at 0 and 27 C, to a larger load, and with 5 pF those points hold 76.7 deg or more, against 72.50 deg at ff_rlow and 120 C. The margin therefore holds 55 degrees up to 11 pF at every corner and temperature, and crosses it between 11 and 12 pF at ff_rlow and 120 C.

`--corner tt --at temp=27 --at vin=0.3,0.4,...,3.0,1.65` swept the input common mode in 0.1 V steps. These are the points that set the range's ends.

| Input common mode (V) | Figure | Value |
|---|---|---|
| 0.4 | loop gain at 10 Hz | 69.07 dB |
| 0.6 | unity-gain frequency | 6.80 MHz |
| 0.7 | unity-gain frequency | 16.60 MHz |
| 1.65 | loop gain at 10 Hz and unity-gain frequency | 70.04 dB and 29.06 MHz |
| 2.8 | loop gain at 10 Hz and unity-gain frequency | 65.97 dB and 32.58 MHz |
| 2.9 | loop gain at 10 Hz | 63.88 dB |
| 3.0 | unity-gain frequency | 31.41 MHz |

The loop gain stays within 6 dB of its 70.04 dB at 1.65 V, at least 64.04 dB, from 0.4 V to 2.8 V. The unity-gain frequency lies above 15 MHz from 0.7 V to 2.8 V. The follower therefore holds both from 0.7 V to 2.8 V at tt and 27 C. The sweep ran at tt and 27 C only, so the range at the other corners and temperatures is not measured.

## Accuracy

`cumbias accuracy opamp` runs the schematic at tt and 27 C and compares each kind of predicted figure with ngspice. It reads the reference current, every device's gm and the tail's headroom at the operating point, runs the loop, drift, supply and step benches, and runs the loop again on a copy of the cell with Cc halved. It compares the DC gain in V/V with its dB beside it, and the gain drift as a difference in dB. A figure more than 20 % off is printed as a miss, and the misses stand in signoff/pending under sizing:prediction. At commit f24c097, printed in `.ci/run`, it gave the following.

| Figure | Predicted | Simulated | Error |
|---|---|---|---|
| Reference current (uA) | 10.20 | 10.01 | +1.9 % |
| gm of the pair MN2 (uS) | 169.13 | 166.44 | +1.6 % |
| gm of the load MP4 (uS) | 101.76 | 100.34 | +1.4 % |
| gm of the tail MN5 (uS) | 203.33 | 201.59 | +0.9 % |
| gm of the second stage MP6 (uS) | 784.99 | 781.54 | +0.4 % |
| gm of the sink MN7 (uS) | 612.00 | 614.35 | -0.4 % |
| gm of the bias diode MN8 (uS) | 101.64 | 100.65 | +1.0 % |
| DC gain | 3097 V/V (69.82 dB) | 3177 V/V (70.04 dB) | -2.5 % |
| Unity-gain frequency (MHz) | 30.79 | 29.74 | +3.5 % |
| Phase margin (deg) | 81.62 | 80.24 | +1.7 % |
| Phase margin with Cc halved (deg) | 58.50 | 56.40 | +3.7 % |
| Supply current (uA) | 202.96 | 202.26 | +0.3 % |
| Slew rate (V/us) | 15.38 | 13.93 | +10.4 % |
| Tail headroom (V) | 0.60 | 0.61 | -1.3 % |
| Gain drift (dB) | 1.39 | 1.32 | +5.3 % |

All 15 figures lie within 20 %, so the amplifier has no miss. The slew rate stays furthest off, and the sizer overstates it. The reference current is the table prediction of design/bias.toml at 27 C, 1.9 % above the cell's.

With Cc halved, the schematic's phase margin at tt and 27 C is 56.4 degrees, just above the 55 degree limit. design/opamp.toml predicts 51.5 to 63.3 degrees with Cc halved over the corners and temperatures, least at ff_rlow and 120 C, where the planted fault is caught.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| cc_halved | halves Cc's area in design/opamp.toml | `spec:phase_margin` |
| guard_ring | draws the rows of the input pair's array without their shared guard ring | `make check-layout`, "guard ring missing" |
| centroid | places the pair AABB in both rows without swapping A and B in the upper row | `make check-layout`, "centroid broken" |

The sign-off run in `.ci/run` at commit efee46e, with wire resistance and capacitance, caught all three. With Cc halved to 18.38 x 18.38 um, the extracted phase margin fell to 47.02 to 57.77 deg over the fifteen points, 9 of them under 55 deg, least at ff_rlow and 120 C.

The layout faults were checked again on copies of commit fd60bff, each with its patch applied, by `make check-layout`, which stopped at cumbias_opamp. With the guard-ring fault, the ring check printed "guard ring missing" for the 12 gates of the pair's two rows: the eight gates of INP and INN and the four dummies. With the centroid fault, the placement check read the INP and INN centroids 3.780 um apart. That is two unit pitches of 1.89 um, since each row puts A's units at 0 and 1 pitches and B's at 2 and 3.

## Behavioural model

`veriloga/cumbias_amp.va` models cumbias_amp with its own ports, for system simulations where the transistors are too slow. It has a finite DC gain, two poles, a slew-rate limit, output swing limits, the supply current drawn from VDD, and IREF as a current source. Its parameters are the figures at tt and 27 C after extraction of capacitance alone that the sign-off run in `.ci/run` at commit f24c097 gave, and the model works out both poles from the gain, the unity-gain frequency and the phase margin.

| Parameter | Value | Taken from |
|---|---|---|
| dc_gain_db | 70.04 dB | the dc_gain row at tt, 27 C |
| ugf | 29.06 MHz | the ugf row at tt, 27 C |
| phase_margin_deg | 77.30 deg | the phase_margin row at tt, 27 C |
| slew_rate | 13.53 V/us | the slew_rate row at tt, 27 C |
| supply_current | 159.2 uA | the supply_current row, 202.3 uA, less the load's 33.0 uA and IREF's 10.0 uA |
| iref | 10.01 uA | the iref_value row at 1.0 V |
| swing_high | 15.3 mV below VDD | `benches/model/swing.sp`, run once on the extracted netlist for the model added at commit 4509bc9, and not run again since |
| swing_low | at VSS | the same deck |

### Corner and temperature

You pick the corner when you load the model, and the model takes the temperature from ngspice. The wrapper `benches/model/cumbias_amp.spice` is a library with one section for each corner of `signoff/cumbias.limits.toml`, which are tt, ss_rhigh, ff_rlow, ss_rlow and ff_rhigh. Each section holds the subcircuit cumbias_amp and a `.model` card with that corner's ratios.

```
.lib benches/model/cumbias_amp.spice ss_rhigh
.temp 120
XAMP vdd 0 inp inn out iref cumbias_amp
```

Load the compiled model first, with `pre_osdi build/model/cumbias_amp.osdi` in a `.spiceinit` or with `osdi build/model/cumbias_amp.osdi` in a `.control` block. An `.include` of the wrapper defines no subcircuit, since every line of it lies in a section.

The model stays fitted at tt and 27 C and follows the rest by the sizer's ratios. A ratio is the sizer's prediction in `design/opamp.toml` at a corner and temperature over its prediction at tt and 27 C, and the model multiplies its parameter by it. The ratios are taken rather than the predictions themselves, because the sizer's predictions at tt and 27 C in `design/opamp.toml` at commit f24c097 lie above the extracted figures of the sign-off run at that commit. Its slew rate of 15.38 V/us lies 14 % above the extracted 13.53 V/us, and its phase margin of 81.62 deg lies 4.3 degrees above the extracted 77.30 deg.

| Parameter | Ratio of the prediction |
|---|---|
| dc_gain_db | dc_gain_db, taken in V/V |
| ugf | ugf_mhz |
| phase_margin_deg | phase_margin_deg |
| slew_rate | slew_vus |
| supply_current | idd_ua, which includes the load |
| iref | iref_ua |

Each card gives the ratios at 0, 27 and 120 C, such as `ugf_ratio_0`, `ugf_ratio_27` and `ugf_ratio_120`. The model interpolates them linearly in temperature between those three points, and holds the ratio of the nearer end below 0 C and above 120 C. At tt and 27 C every ratio is 1. The swing limits do not follow the corner or the temperature.

The wrapper is generated, so you change the design rather than the file. `cumbias views` writes it with the other views, and `cumbias model` writes it alone, or under the folder that `--root` names. Both refuse a design file that lacks a corner, a temperature or a figure, a ratio outside 0.5 to 2, and a ratio that would set the model's phase margin to 90 degrees or more, where the two poles have no solution. The rebuilt check holds the wrapper against the copy that `make` renders into `build/rebuilt`.

The model holds only with the benches' load of 5 pF parallel to 50 kohm, because the characterised gain and poles already contain that load. Away from tt and 27 C it is as close as the sizer's ratios are. It has no output current limit, input common-mode limit, supply rejection, offset or noise.

### Accuracy of the model

`make` compiles the model with OpenVAF into `build/model/cumbias_amp.osdi`. `cumbias accuracy model` runs the loop and step benches on the model, and through `signoff sim` on the extracted transistor netlist, at two points. At tt and 27 C the model is fitted, and at ss_rhigh and 120 C it follows the ratios alone. The command compares a gain as a ratio in V/V, marks a miss as the Accuracy section describes, lists the misses with their points in its last line, and ends with exit status 0 all the same. The command refuses a wrapper that differs from the one that `design/opamp.toml` renders. With the model fitted to the sign-off run at commit f24c097, it gave the following on the work tree at that commit, 8 of 8 figures within 20 %.

| Figure | Model | Transistors | Error |
|---|---|---|---|
| DC gain at tt, 27 C | 3177 V/V (70.04 dB) | 3177 V/V (70.04 dB) | -0.0 % |
| Unity-gain frequency at tt, 27 C (MHz) | 29.06 | 29.06 | 0.0 % |
| Phase margin at tt, 27 C (deg) | 77.24 | 77.30 | -0.1 % |
| Slew rate at tt, 27 C (V/us) | 13.52 | 13.53 | -0.0 % |
| DC gain at ss_rhigh, 120 C | 2717 V/V (68.68 dB) | 2743 V/V (68.77 dB) | -1.0 % |
| Unity-gain frequency at ss_rhigh, 120 C (MHz) | 19.96 | 20.23 | -1.3 % |
| Phase margin at ss_rhigh, 120 C (deg) | 81.49 | 82.01 | -0.6 % |
| Slew rate at ss_rhigh, 120 C (V/us) | 12.67 | 12.27 | +3.2 % |
