# Amplifier cumbias_opamp and central block cumbias_amp

cumbias_opamp is a two-stage Miller op-amp on the 3.3 V sg13_hv devices. Its bias input takes a current into an NMOS diode, and every current in the amplifier is a mirror of that diode, so the amplifier's currents follow the reference over temperature. The central block cumbias_amp holds the reference cumbias_ref and the amplifier, with the reference's IOUT_AMP wired to the amplifier's IBIAS inside it. The specification's amplifier rows judge cumbias_amp.

## Ports

| Cell | Port | Kind | Function |
|---|---|---|---|
| cumbias_opamp | VDD, VSS | supply | 3.3 V and ground |
| cumbias_opamp | INP, INN | analog input | common-mode range includes 1.65 V |
| cumbias_opamp | OUT | analog output | drives 5 pF parallel to 50 kohm to VSS |
| cumbias_opamp | IBIAS | current input | about 10 uA sunk into the bias diode MN8 |
| cumbias_amp | VDD, VSS | supply | 3.3 V and ground |
| cumbias_amp | INP, INN, OUT | analog | as on cumbias_opamp |
| cumbias_amp | IREF | current output | the reference's IOUT_DIST, for the distribution cell |

## Circuit

The first stage is the NMOS pair MN1 and MN2 on the tail MN5, loaded by the PMOS mirror MP3 and MP4. INP drives MN2, whose drain is the first stage's output `first`. The second stage is the PMOS common-source MP6 on the NMOS sink MN7. Cc (a cap_cmim) and Rz (an rppd) in series run from `first` to OUT, with Cc's bottom plate on OUT.

| Device | W/L (um) | Role | Sized by |
|---|---|---|---|
| MN8 | 6.37/1, 1 finger | bias diode, the NMOS unit | gm/ID of 10 /V at the reference current |
| MN5 | 2 units | tail, 2 x IBIAS | the search |
| MN7 | 15 units | second-stage sink, 15 x IBIAS | the search |
| MN1, MN2 | 57.60/2, 8 fingers | input pair | gm/ID of 16 /V at half the tail current |
| MP3, MP4 | 22.41/1, 3 fingers | mirror load | gm/ID of 10 /V at half the tail current |
| MP6 | 94.32/0.4, 12 fingers | second stage | the load's VGS at its own current |
| Cc | 25 x 25 um cap_cmim | Miller capacitor | the search |
| Rz | 1/16 um rppd | nulling resistor | the zero on the second pole |

The tail and the sink are whole numbers of the bias diode's unit, so their currents are integer ratios of IBIAS. MP6 carries the sink's current and the load's 33 uA, and it is sized to run at the same VGS as MP4, so the pair sees no systematic offset. The output's 33 uA into the 50 kohm load flows from VDD and counts in the supply current.

## Sizing

`cumbias size opamp --spec spec/opamp_hv33.toml` reads the sizing specification, the reference's predicted output current at each corner from design/bias.toml, and the gm/ID tables in tests/cases/lut. It writes design/opamp.toml and renders cells/cumbias_opamp.spice and cells/cumbias_amp.spice from the templates. The sizer is deterministic, and `make` sizes again into build/rebuilt for the rebuilt check.

The sizer works in these steps.

1. It sizes the NMOS unit, the pair and the mirror load at their gm/ID at tt and 27 C, and MP6 at the load's VGS.
2. It tries tail and sink unit counts in order of rising supply current.
3. For each pair of counts, it checks the DC gain, the gain drift, the supply current and the saturation headroom of the tail and the pair at every corner and temperature. These do not depend on Cc or Rz.
4. It takes the largest square Cc for which both gm1/(2 pi Cc) and the loop's unity crossing meet the unity-gain target, and the slew rate its target, at every corner and temperature. Rz puts the zero on the second pole at tt and 27 C, Rz = (1 + C2/Cc)/gm6.
5. It checks the phase margin at every corner and temperature with that Cc and Rz.
6. Of the designs at the least current, it keeps the one with the largest Cc, then the fewest tail units.

The loop model is a two-node nodal analysis of the Miller amplifier with the mirror's pole and zero. gm, gds and the gate capacitance come from the tables, and the drain junctions, the gate-drain overlaps, the Cc corner and the rppd corner come from the kit. The reference's current is taken at its 27 C value at every temperature. The sizer also predicts the phase margin with Cc halved at every corner and temperature, and records it in design/opamp.toml.

A spec or a design file that is garbled, incomplete or outside its ranges is refused with the key that is wrong, and a specification that no design in the search ranges meets ends with the last reasons and writes no file.

### The sizing specification

| Section | Key | Meaning |
|---|---|---|
| top | kit, bias | the kit, and the reference's design file |
| conditions | vdd_v, input_v, load_pf, load_kohm, temps_c | supply, input common mode, load and temperatures of the rows |
| targets | one entry per row | the sizing target in the row's own unit, with margin, held at every corner and temperature |
| devices | unit_nmos, pair, load | length in um and gm/ID in 1/V at tt and 27 C |
| devices | second | length in um of MP6 |
| devices | finger_max_um, headroom_v | widest finger, and the least VDS above VDSAT of the tail and the pair |
| search | tail_units, sink_units, cc_side_um | ranges of the unit counts and of Cc's side |
| search | rz | rppd width, length range and length step of Rz |

Each binding amplifier row of the limits file needs a target, and a target's unit must be the row's unit. A target may not lie beyond its row's limit. The targets in spec/opamp_hv33.toml leave a margin on each row's limit, and add the slew-rate row, which is a stretch row.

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

`cumbias bench opamp --short` runs the six benches on the schematic through `signoff sim` at the five corners and three temperatures, with 30 mismatch samples for the offset. Without `--short`, it adds 300 samples and temperatures from 0 to 120 C in 10 C steps.

## Results on the schematic

`cumbias bench opamp --short` at commit 2c377ca gave these figures on the schematic, with the sizer's prediction from design/opamp.toml in brackets.

| Corner | Temp (C) | DC gain (dB) | UGF (MHz) | Phase margin (deg) | Supply (uA) | Slew (V/us) | PSRR 1 kHz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 78.01 (79.08) | 27.11 (26.82) | 71.26 (77.43) | 304.05 (290.70) | 18.61 (21.26) | 86.1 |
| tt | 27 | 77.90 (79.06) | 25.52 (25.09) | 70.82 (76.82) | 302.85 (290.70) | 18.64 (21.26) | 85.6 |
| tt | 120 | 77.18 (78.73) | 20.77 (19.94) | 69.22 (74.89) | 298.00 (290.70) | 18.63 (21.26) | 84.0 |
| ss_rhigh | 0 | 77.90 (78.89) | 24.06 (23.91) | 76.39 (82.14) | 287.29 (275.29) | 15.92 (18.12) | 84.1 |
| ss_rhigh | 27 | 77.80 (78.87) | 22.58 (22.30) | 75.87 (81.46) | 285.99 (275.29) | 15.94 (18.12) | 83.8 |
| ss_rhigh | 120 | 77.13 (78.52) | 18.20 (17.59) | 73.98 (79.21) | 280.74 (275.29) | 15.92 (18.12) | 82.5 |
| ff_rlow | 0 | 78.09 (79.26) | 30.83 (30.36) | 65.46 (72.11) | 324.23 (309.19) | 22.07 (25.41) | 88.4 |
| ff_rlow | 27 | 77.97 (79.24) | 29.12 (28.47) | 65.10 (71.58) | 323.17 (309.19) | 22.09 (25.41) | 87.8 |
| ff_rlow | 120 | 77.17 (78.94) | 23.93 (22.83) | 63.80 (69.98) | 318.91 (309.19) | 22.08 (25.41) | 85.8 |
| ss_rlow | 0 | 77.97 (78.97) | 31.57 (31.79) | 66.06 (72.67) | 357.92 (345.83) | 24.33 (28.69) | 84.7 |
| ss_rlow | 27 | 77.88 (78.95) | 29.90 (29.86) | 65.68 (72.14) | 357.43 (345.83) | 24.40 (28.69) | 84.5 |
| ss_rlow | 120 | 77.26 (78.64) | 24.82 (24.05) | 64.37 (70.46) | 355.79 (345.83) | 24.59 (28.69) | 83.3 |
| ff_rhigh | 0 | 78.01 (79.18) | 23.39 (22.63) | 75.87 (81.55) | 260.74 (246.50) | 14.41 (16.02) | 86.3 |
| ff_rhigh | 27 | 77.88 (79.15) | 21.87 (21.07) | 75.35 (80.87) | 259.05 (246.50) | 14.40 (16.02) | 85.8 |
| ff_rhigh | 120 | 77.01 (78.80) | 17.44 (16.54) | 73.44 (78.68) | 252.05 (246.50) | 14.24 (16.02) | 83.8 |

The gain drift over 0 to 120 C was 0.83 dB at tt, 0.77 at ss_rhigh, 0.92 at ff_rlow, 0.71 at ss_rlow and 1.00 at ff_rhigh, against 0.32 to 0.38 dB predicted. The offset over 30 mismatch samples at tt had 3-sigma bounds of -3.23 and +3.26 mV. Every amplifier row, the stretch rows included, is met on the schematic.

## Layout

`cumbias layout opamp` writes `build/layout/cumbias_opamp.tcl` from `cells/cumbias_opamp.spice`, and `make layouts` runs it in Magic, adds the resistor layers with `cumbias gdsfix`, and writes the GDS and the LEF. Every device is a kit generator with its own guard ring, and the rings of neighbouring devices in one group overlap, so that a group forms one ring with a hole around each device. The cell has three rows and three routing channels, bottom first.

| Row | Devices | Terminals leave |
|---|---|---|
| passive | Cc, then Rz | up in Metal4 into the lower channel |
| NMOS, two rows | the input pair's array, then the current sources' array | the lower row down into the lower channel, the upper row up into the middle channel |
| PMOS | the mirror load's array, then MP6 | up into the top channel |

No two rows face each other across a channel, because their Metal2 stubs would then stand side by side. A net that reaches more than one channel runs over the rows on a Metal4 trunk. Every port's Metal3 track runs to the cell's left edge, where the port is labelled.

| Group | Array | Unit |
|---|---|---|
| MN1 (A, gate INN) and MN2 (B, gate INP) | lower row D A B B A A B B A D, upper row D B A A B B A A B D | 7.20/2, one finger |
| MN8, MN5 and MN7 | 18 units spread evenly over two rows of nine, a dummy at each row end | 6.37/1, the bias diode |
| MP3 and MP4 | six units alternating between two dummies | 7.47/1 |
| MP6 | one device of 12 fingers | 7.86/0.4 per finger |

The pair's upper row swaps A and B, so both centroids fall on the array's centre, and every unit has one orientation. The dummies tie drain, gate and source to the rail, so LVS drops them. MP6's fingers stand too close for a gate stub between its source and drain stubs, so its gate leaves from the middle finger on the far side through Metal4, and Metal1 bars join its gate contacts on both sides. Rz is one rppd stripe, so its far end is taken aside over the stripe before it rises.

`cumbias layout amp` writes the central block. It places cumbias_opamp at the bottom and cumbias_ref 2 um above it, both with their left edge at x = 0. VDD, VSS and the bias net, which joins the reference's IOUT_AMP to the amplifier's IBIAS, run up Metal4 lines left of the parts. Every port stub ends at x = -4.6 um, where the central block's ports are labelled. `signoff run` at commit 8ac8c26 measured cumbias_opamp at 62.9 by 67.7 um (4260 um2) and cumbias_amp at 142.3 by 116.0 um (16512 um2). The reference is 138.5 um wide and the amplifier 62.9 um, so most of the block's area beside the amplifier holds no shape.

## Layout checks

The sign-off command does not check guard rings or placement, so the project checks both with KLayout. `make layouts` runs them on every layout, and `make check-layout` runs them alone.

| Check | Command | Rule | Fails with |
|---|---|---|---|
| guard rings | `cumbias rings GDS` | every MOS gate lies in a hole of a closed tap of its kind, p+ around NMOS and n+ in NWell around PMOS, with Cont under Metal1 on it and a closed Metal1 loop over it | "guard ring missing", with the gate's place and the reason |
| placement | `cumbias centroid GDS` | the gate-area centroids of INP and INN lie within 0.05 um, both sides have equal counts and areas, and every row of the pair ends in a dummy at each end | "centroid broken", with the figures |

The placement check finds each gate's net by connecting the gate poly through the contacts and vias to the labelled tracks, so it reads what is drawn, not what the generator meant. At commit 8ac8c26 the guard-ring rule passed 62 gates in cumbias_opamp and 147 in cumbias_amp, and the placement check found 8 gates on each side in 2 rows with end dummies and the centroids 0.000 um apart in both cells.

## Results after extraction

`signoff run signoff/cumbias.toml` in `.ci/run` at commit 8ac8c26 measured the extracted cumbias_amp at the five corners and three temperatures.

| Corner | Temp (C) | DC gain (dB) | UGF (MHz) | Phase margin (deg) | Supply (uA) | Slew (V/us) | PSRR 1 kHz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 78.01 | 26.57 | 68.67 | 304.05 | 17.53 | 86.0 |
| tt | 27 | 77.90 | 25.02 | 68.20 | 302.85 | 17.56 | 85.6 |
| tt | 120 | 77.18 | 20.38 | 66.56 | 298.00 | 17.57 | 84.0 |
| ss_rhigh | 0 | 77.90 | 23.61 | 73.71 | 287.29 | 15.04 | 84.1 |
| ss_rhigh | 27 | 77.80 | 22.16 | 73.18 | 285.99 | 15.06 | 83.8 |
| ss_rhigh | 120 | 77.13 | 17.89 | 71.28 | 280.74 | 15.06 | 82.5 |
| ff_rlow | 0 | 78.09 | 30.20 | 62.97 | 324.23 | 20.72 | 88.4 |
| ff_rlow | 27 | 77.97 | 28.52 | 62.58 | 323.17 | 20.75 | 87.8 |
| ff_rlow | 120 | 77.17 | 23.45 | 61.21 | 318.91 | 20.77 | 85.8 |
| ss_rlow | 0 | 77.97 | 30.83 | 63.22 | 357.92 | 22.80 | 84.7 |
| ss_rlow | 27 | 77.88 | 29.20 | 62.81 | 357.43 | 22.88 | 84.4 |
| ss_rlow | 120 | 77.26 | 24.26 | 61.46 | 355.79 | 23.11 | 83.3 |
| ff_rhigh | 0 | 78.01 | 23.01 | 73.52 | 260.74 | 13.64 | 86.3 |
| ff_rhigh | 27 | 77.88 | 21.52 | 72.98 | 259.05 | 13.63 | 85.7 |
| ff_rhigh | 120 | 77.01 | 17.17 | 71.03 | 252.05 | 13.49 | 83.8 |

The gain drift was 0.83 dB at tt, 0.77 at ss_rhigh, 0.92 at ff_rlow, 0.71 at ss_rlow and 1.00 at ff_rhigh. The offset over 30 mismatch samples at tt had 3-sigma bounds of -3.58 and +3.94 mV. Extraction leaves the DC figures as they were on the schematic and costs up to 2.6 degrees of phase margin, 0.6 MHz of unity-gain frequency and 1.5 V/us of slew rate.

| Row | Limit | After extraction | Schematic, commit 2c377ca | Prediction |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 77.01 at ff_rhigh, 120 C | 77.01 at ff_rhigh, 120 C | 78.52 at ss_rhigh, 120 C |
| ugf | at least 15 MHz | 17.17 at ff_rhigh, 120 C | 17.44 at ff_rhigh, 120 C | 16.54 at ff_rhigh, 120 C |
| phase_margin | at least 55 deg | 61.21 at ff_rlow, 120 C | 63.80 at ff_rlow, 120 C | 69.98 at ff_rlow, 120 C |
| gain_drift | at most 2.5 dB | 1.00 at ff_rhigh | 1.00 at ff_rhigh | 0.38 at ff_rhigh |
| supply_current | at most 600 uA | 357.92 at ss_rlow, 0 C | 357.92 at ss_rlow, 0 C | 345.83 at ss_rlow |
| slew_rate (stretch) | at least 10 V/us | 13.49 at ff_rhigh, 120 C | 14.24 at ff_rhigh, 120 C | 16.02 at ff_rhigh |
| psrr_1k (stretch) | at least 60 dB | 82.47 at ss_rhigh, 120 C | 82.5 at ss_rhigh, 120 C | not predicted |
| offset_3sigma (stretch) | within 5 mV | +3.94 at tt | +3.26 at tt | not predicted |

Every binding amplifier row and every amplifier stretch row is met after extraction.

## Accuracy

`cumbias accuracy opamp` runs the schematic at tt and 27 C and compares each kind of predicted figure with ngspice. It reads every device's gm, the bias current and the tail's headroom at the operating point, runs the loop, drift, supply and step benches, and runs the loop again on a copy of the cell with Cc halved. A figure more than 20 % off is printed as a miss, and the misses stand in signoff/pending under sizing:prediction. At commit 2c377ca it gave the following.

| Figure | Predicted | Simulated | Error |
|---|---|---|---|
| gm of MN2, MP4, MN5, MP6, MN7, MN8 | | | -4.3 to +1.1 % |
| DC gain (dB) | 79.06 | 77.90 | +1.5 % |
| Unity-gain frequency (MHz) | 25.09 | 25.52 | -1.7 % |
| Phase margin (deg) | 76.82 | 70.82 | +8.5 % |
| Phase margin with Cc halved (deg) | 50.63 | 42.49 | +19.2 % |
| Supply current (uA) | 290.70 | 302.85 | -4.0 % |
| Slew rate (V/us) | 21.26 | 18.64 | +14.1 % |
| Tail headroom (V) | 0.83 | 0.62 | +34.6 %, a miss |
| Gain drift (dB) | 0.35 | 0.83 | -57.8 %, a miss |

Two misses come from the tables. They hold VSB = 0, while the pair's source sits near 0.8 V, so the body effect raises the pair's VGS by about 0.2 V and the tail has that much less headroom than predicted. They hold VDS of 0.3 V and 1.65 V only, while the mirror load runs at about 0.8 V, so the first stage's gain and its fall with temperature are not modelled closely. Treat the predicted drift as about half the simulated one.

With Cc halved, the schematic's phase margin at tt and 27 C falls to 42.5 degrees, under the 55 degree limit. The planted fault cc_halved halves Cc's area in design/opamp.toml and rebuilds the cells and layouts. In `.ci/run` at commit 8ac8c26 it failed the phase-margin row at all 15 points after extraction, from 33.5 degrees at ff_rlow and 120 C to 44.5 degrees, against 45.0 to 55.7 degrees predicted.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| cc_halved | halves Cc's area in design/opamp.toml | `spec:phase_margin` |
| guard_ring | draws the input pair's units without their guard ring | `make check-layout`, "guard ring missing" |
| centroid | places the pair AABB in both rows without swapping A and B in the upper row | `make check-layout`, "centroid broken" |

With the centroid fault, the placement check reads the INP and INN centroids 6.800 um apart. That is two unit pitches of 3.4 um, since each row puts A's units at 0, 1, 4 and 5 pitches and B's at 2, 3, 6 and 7.

## Behavioural model

`veriloga/cumbias_amp.va` models cumbias_amp with its own ports, for system simulations where the transistors are too slow. It has a finite DC gain, two poles, a slew-rate limit, output swing limits, the supply current drawn from VDD, and IREF as a current source. Its parameters are the figures at tt and 27 C after extraction, and the model works out both poles from the gain, the unity-gain frequency and the phase margin.

| Parameter | Value | Taken from |
|---|---|---|
| dc_gain_db | 77.90 dB | the dc_gain row at tt, 27 C |
| ugf | 25.02 MHz | the ugf row at tt, 27 C |
| phase_margin_deg | 68.20 deg | the phase_margin row at tt, 27 C |
| slew_rate | 17.56 V/us | the slew_rate row at tt, 27 C |
| supply_current | 259.8 uA | the supply_current row, 302.8 uA, less the load's 33.0 uA and IREF's 10.0 uA |
| iref | 10.01 uA | the iref_value row at 1.0 V |
| swing_high | 15.3 mV below VDD | `benches/model/swing.sp` on the extracted netlist |
| swing_low | at VSS | the same deck |

### Corner and temperature

You pick the corner when you load the model, and the model takes the temperature from ngspice. The wrapper `benches/model/cumbias_amp.spice` is a library with one section for each corner of `signoff/cumbias.limits.toml`, which are tt, ss_rhigh, ff_rlow, ss_rlow and ff_rhigh. Each section holds the subcircuit cumbias_amp and a `.model` card with that corner's ratios.

```
.lib benches/model/cumbias_amp.spice ss_rhigh
.temp 120
XAMP vdd 0 inp inn out iref cumbias_amp
```

Load the compiled model first, with `pre_osdi build/model/cumbias_amp.osdi` in a `.spiceinit` or with `osdi build/model/cumbias_amp.osdi` in a `.control` block. An `.include` of the wrapper defines no subcircuit, since every line of it lies in a section.

The model stays fitted at tt and 27 C and follows the rest by the sizer's ratios. A ratio is the sizer's prediction in `design/opamp.toml` at a corner and temperature over its prediction at tt and 27 C, and the model multiplies its parameter by it. The ratios are taken rather than the predictions themselves, because the sizer's slew rate at tt and 27 C in `design/opamp.toml` at commit 7751e9d, 21.26 V/us, lies 21 % above the extracted 17.56 V/us.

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

`make` compiles the model with OpenVAF into `build/model/cumbias_amp.osdi`. `cumbias accuracy model` runs the loop and step benches on the model, and through `signoff sim` on the extracted transistor netlist, at two points. At tt and 27 C the model is fitted, and at ss_rhigh and 120 C it follows the ratios alone. The command compares a gain as a ratio in V/V, marks a miss as the Accuracy section describes, lists the misses with their points in its last line, and ends with exit status 0 all the same. The command refuses a wrapper that differs from the one that `design/opamp.toml` renders. On the work tree at 7751e9d plus uncommitted changes, with layouts in `build/gds` older than the cells that `design/opamp.toml` now renders, it gave the following.

| Figure | Model | Transistors | Error |
|---|---|---|---|
| DC gain at tt, 27 C | 7853 V/V (77.90 dB) | 7854 V/V (77.90 dB) | -0.0 % |
| Unity-gain frequency at tt, 27 C (MHz) | 25.02 | 25.02 | 0.0 % |
| Phase margin at tt, 27 C (deg) | 68.16 | 68.20 | -0.1 % |
| Slew rate at tt, 27 C (V/us) | 17.53 | 17.56 | -0.2 % |
| DC gain at ss_rhigh, 120 C | 7096 V/V (77.02 dB) | 7189 V/V (77.13 dB) | -1.3 % |
| Unity-gain frequency at ss_rhigh, 120 C (MHz) | 17.83 | 17.89 | -0.3 % |
| Phase margin at ss_rhigh, 120 C (deg) | 70.04 | 71.28 | -1.7 % |
| Slew rate at ss_rhigh, 120 C (V/us) | 14.95 | 15.06 | -0.8 % |
