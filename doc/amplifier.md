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

The first stage is the NMOS pair MN1 and MN2 on the tail MN5, loaded by the PMOS mirror MP3 and MP4. INP drives MN2, whose drain is the first stage's output `first`. The second stage is the PMOS common-source MP6 on the NMOS sink MN7. Cc (a cap_cmim) and Rz (an rppd) in series run from `first` to OUT, with Cc's bottom plate on OUT. The sizes are those that `cumbias size opamp` wrote into design/opamp.toml at commit 6d8da08.

| Device | W/L (um) | Role | Sized by |
|---|---|---|---|
| MN8 | 6.49/1, 1 finger | bias diode, the NMOS unit | gm/ID of 10 /V at the reference current |
| MN5 | 2 units | tail, 2 x IBIAS | the search |
| MN7 | 15 units | second-stage sink, 15 x IBIAS | the search |
| MN1, MN2 | 58.72/2, 8 fingers | input pair | gm/ID of 16 /V at half the tail current |
| MP3, MP4 | 22.86/1, 3 fingers | mirror load | gm/ID of 10 /V at half the tail current |
| MP6 | 95.76/0.4, 12 fingers | second stage | the load's VGS at its own current |
| Cc | 26 x 26 um cap_cmim | Miller capacitor | the search |
| Rz | 1/14.5 um rppd | nulling resistor | the zero on the second pole |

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

The loop model is a two-node nodal analysis of the Miller amplifier with the mirror's pole and zero. gm, gds and the gate capacitance come from the tables, and the drain junctions, the gate-drain overlaps, the Cc corner and the rppd corner come from the kit. The reference's current is its table prediction at 27 C from design/bias.toml, taken at every temperature. The sizer also predicts the phase margin with Cc halved at every corner and temperature, and records it in design/opamp.toml.

At each corner and temperature the sizer reads every device at its own operating point. The pair is read with its source at the tail's drain, so at its own VSB, and the tail at that drain voltage as its VDS. The bias diode MN8 and the mirror load are read with their VDS at their own VGS. MP6 and the sink are read at the tables' VDS of 1.65 V, near half the supply, where the output rests.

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
| MN1 (A, gate INN) and MN2 (B, gate INP) | lower row D A B B A A B B A D, upper row D B A A B B A A B D | 7.34/2, one finger |
| MN8, MN5 and MN7 | 18 units spread evenly over two rows of nine, a dummy at each row end | 6.49/1, the bias diode |
| MP3 and MP4 | six units alternating between two dummies | 7.62/1 |
| MP6 | one device of 12 fingers | 7.98/0.4 per finger |

The pair's upper row swaps A and B, so both centroids fall on the array's centre, and every unit has one orientation. The dummies tie drain, gate and source to the rail, so LVS drops them. MP6's fingers stand too close for a gate stub between its source and drain stubs, so its gate leaves from the middle finger on the far side through Metal4, and Metal1 bars join its gate contacts on both sides. Rz is one rppd stripe, so its far end is taken aside over the stripe before it rises.

`cumbias layout amp` writes the central block. It places cumbias_opamp at the bottom and cumbias_ref 2 um above it, both with their left edge at x = 0. VDD, VSS and the bias net, which joins the reference's IOUT_AMP to the amplifier's IBIAS, run up Metal4 lines left of the parts. Every port stub ends at x = -4.6 um, where the central block's ports are labelled. The sign-off run in `.ci/run` at commit 0fff8d0 measured cumbias_opamp at 4348 um2 and cumbias_amp at 16711 um2, and the LEF that Magic wrote in the same run gives 62.9 by 69.1 um and 142.3 by 117.4 um. The reference is 138.5 um wide and the amplifier 62.9 um, so most of the block's area beside the amplifier holds no shape.

## Layout checks

The sign-off command does not check guard rings or placement, so the project checks both with KLayout. `make layouts` runs them on every layout, and `make check-layout` runs them alone.

| Check | Command | Rule | Fails with |
|---|---|---|---|
| guard rings | `cumbias rings GDS` | every MOS gate lies in a hole of a closed tap of its kind, p+ around NMOS and n+ in NWell around PMOS, with Cont under Metal1 on it and a closed Metal1 loop over it | "guard ring missing", with the gate's place and the reason |
| placement | `cumbias centroid GDS` | the gate-area centroids of INP and INN lie within 0.05 um, both sides have equal counts and areas, and every row of the pair ends in a dummy at each end | "centroid broken", with the figures |

The placement check finds each gate's net by connecting the gate poly through the contacts and vias to the labelled tracks, so it reads what is drawn, not what the generator meant. In `.ci/run` at commit 0fff8d0 the guard-ring rule passed 62 gates in cumbias_opamp and 147 in cumbias_amp, and the placement check found 8 gates on each side in 2 rows with end dummies and the centroids 0.000 um apart in both cells.

## Results after extraction

`signoff run signoff/cumbias.toml` in `.ci/run` at commit 0fff8d0 measured the extracted cumbias_amp at the five corners and three temperatures, and ended SIGNOFF PASS. The sizer's prediction from design/opamp.toml at the same commit stands in brackets.

| Corner | Temp (C) | DC gain (dB) | UGF (MHz) | Phase margin (deg) | Supply (uA) | Slew (V/us) | PSRR 1 kHz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 78.06 (77.55) | 24.72 (26.09) | 69.61 (77.70) | 304.14 (294.76) | 16.38 (20.04) | 85.7 |
| tt | 27 | 77.96 (77.43) | 23.31 (24.50) | 69.11 (77.03) | 302.94 (294.76) | 16.41 (20.04) | 85.3 |
| tt | 120 | 77.24 (76.65) | 19.06 (19.82) | 67.44 (74.87) | 298.08 (294.76) | 16.44 (20.04) | 83.7 |
| ss_rhigh | 0 | 77.96 (77.45) | 21.83 (23.20) | 74.47 (82.32) | 287.37 (279.55) | 14.04 (17.11) | 83.8 |
| ss_rhigh | 27 | 77.86 (77.33) | 20.53 (21.73) | 73.89 (81.59) | 286.07 (279.55) | 14.06 (17.11) | 83.5 |
| ss_rhigh | 120 | 77.19 (76.55) | 16.66 (17.46) | 71.96 (79.14) | 280.82 (279.55) | 14.07 (17.11) | 82.2 |
| ff_rlow | 0 | 78.14 (77.65) | 28.26 (29.63) | 64.10 (72.48) | 324.34 (313.28) | 19.40 (23.91) | 88.0 |
| ff_rlow | 27 | 78.03 (77.52) | 26.72 (27.91) | 63.68 (71.89) | 323.28 (313.28) | 19.44 (23.91) | 87.4 |
| ff_rlow | 120 | 77.23 (76.75) | 22.03 (22.75) | 62.29 (70.01) | 319.01 (313.28) | 19.49 (23.91) | 85.4 |
| ss_rlow | 0 | 78.03 (77.51) | 28.84 (30.82) | 64.33 (73.10) | 358.03 (350.16) | 21.36 (26.96) | 84.6 |
| ss_rlow | 27 | 77.94 (77.39) | 27.35 (29.07) | 63.91 (72.51) | 357.53 (350.16) | 21.44 (26.96) | 84.3 |
| ss_rlow | 120 | 77.32 (76.62) | 22.79 (23.76) | 62.52 (70.60) | 355.88 (350.16) | 21.69 (26.96) | 83.1 |
| ff_rhigh | 0 | 78.06 (77.59) | 21.28 (22.12) | 74.27 (81.67) | 260.83 (250.29) | 12.73 (15.13) | 85.8 |
| ff_rhigh | 27 | 77.93 (77.46) | 19.95 (20.70) | 73.69 (80.92) | 259.14 (250.29) | 12.72 (15.13) | 85.3 |
| ff_rhigh | 120 | 77.07 (76.66) | 16.00 (16.57) | 71.71 (78.52) | 252.12 (250.29) | 12.60 (15.13) | 83.4 |

The gain drift was 0.83 dB at tt, 0.77 at ss_rhigh, 0.92 at ff_rlow, 0.71 at ss_rlow and 1.00 at ff_rhigh, against 0.89 to 0.93 dB predicted. The offset over 30 mismatch samples at tt had 3-sigma bounds of -2.85 and +2.44 mV. At tt and 27 C, extraction leaves the DC gain and the supply current as the schematic gives them in the Accuracy section, and costs 2.5 degrees of phase margin, 0.42 MHz of unity-gain frequency and 0.95 V/us of slew rate.

| Row | Limit | After extraction | Prediction |
|---|---|---|---|
| dc_gain | at least 60 dB | 77.07 at ff_rhigh, 120 C | 76.55 at ss_rhigh, 120 C |
| ugf | at least 15 MHz | 16.00 at ff_rhigh, 120 C | 16.57 at ff_rhigh, 120 C |
| phase_margin | at least 55 deg | 62.29 at ff_rlow, 120 C | 70.01 at ff_rlow, 120 C |
| gain_drift | at most 2.5 dB | 1.00 at ff_rhigh | 0.93 at ff_rhigh |
| supply_current | at most 600 uA | 358.03 at ss_rlow, 0 C | 350.16 at ss_rlow |
| slew_rate (stretch) | at least 10 V/us | 12.60 at ff_rhigh, 120 C | 15.13 at ff_rhigh |
| psrr_1k (stretch) | at least 60 dB | 82.18 at ss_rhigh, 120 C | not predicted |
| offset_3sigma (stretch) | within 5 mV | -2.85 at tt | not predicted |

Every binding amplifier row and every amplifier stretch row is met after extraction. The unity-gain frequency at ff_rhigh and 120 C lies closest to its limit, 1.00 MHz above it.

## Accuracy

`cumbias accuracy opamp` runs the schematic at tt and 27 C and compares each kind of predicted figure with ngspice. It reads the reference current, every device's gm and the tail's headroom at the operating point, runs the loop, drift, supply and step benches, and runs the loop again on a copy of the cell with Cc halved. It compares the DC gain in V/V with its dB beside it, and the gain drift as a difference in dB. A figure more than 20 % off is printed as a miss, and the misses stand in signoff/pending under sizing:prediction. At commit 6d8da08 it gave the following.

| Figure | Predicted | Simulated | Error |
|---|---|---|---|
| Reference current (uA) | 10.20 | 10.01 | +1.9 % |
| gm of the pair MN2 (uS) | 169.53 | 167.40 | +1.3 % |
| gm of the load MP4 (uS) | 101.76 | 100.34 | +1.4 % |
| gm of the tail MN5 (uS) | 202.39 | 199.79 | +1.3 % |
| gm of the second stage MP6 (uS) | 1549.83 | 1582.89 | -2.1 % |
| gm of the sink MN7 (uS) | 1530.25 | 1579.91 | -3.1 % |
| gm of the bias diode MN8 (uS) | 101.17 | 99.76 | +1.4 % |
| DC gain | 7439 V/V (77.43 dB) | 7902 V/V (77.96 dB) | -5.9 % |
| Unity-gain frequency (MHz) | 24.50 | 23.73 | +3.3 % |
| Phase margin (deg) | 77.03 | 71.61 | +7.6 % |
| Phase margin with Cc halved (deg) | 51.35 | 44.05 | +16.6 % |
| Supply current (uA) | 294.76 | 302.94 | -2.7 % |
| Slew rate (V/us) | 20.04 | 17.36 | +15.4 % |
| Tail headroom (V) | 0.61 | 0.62 | -1.4 % |
| Gain drift (dB) | 0.90 | 0.83 | +8.8 % |

Every figure lies within 20 %, so the amplifier has no miss. With the pair read at its own VSB, and the tail and the diodes at their VDS, the tail headroom and the gain drift, which missed at commit 2c377ca, come within 1.4 % and 8.8 %. The phase margin with Cc halved and the slew rate stay furthest off, and the sizer overstates both. The reference current is the table prediction of design/bias.toml, 1.9 % above the cell's, and the sizer takes it at every corner and temperature.

With Cc halved, the schematic's phase margin at tt and 27 C falls to 44.1 degrees, under the 55 degree limit. design/opamp.toml predicts 45.4 to 56.5 degrees with Cc halved over the corners and temperatures.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| cc_halved | halves Cc's area in design/opamp.toml | `spec:phase_margin` |
| guard_ring | draws the input pair's units without their guard ring | `make check-layout`, "guard ring missing" |
| centroid | places the pair AABB in both rows without swapping A and B in the upper row | `make check-layout`, "centroid broken" |

The sign-off run in `.ci/run` at commit 0fff8d0 caught all three. With Cc halved to 18.38 x 18.38 um, the extracted phase margin fell to 35.1 to 46.1 deg over the fifteen points, least at ff_rlow and 120 C, against the 45.4 to 56.5 deg that the sizer predicts with Cc halved.

With the centroid fault, the placement check in that run read the INP and INN centroids 6.800 um apart. That is two unit pitches of 3.4 um, since each row puts A's units at 0, 1, 4 and 5 pitches and B's at 2, 3, 6 and 7.

## Behavioural model

`veriloga/cumbias_amp.va` models cumbias_amp with its own ports, for system simulations where the transistors are too slow. It has a finite DC gain, two poles, a slew-rate limit, output swing limits, the supply current drawn from VDD, and IREF as a current source. Its parameters are the figures at tt and 27 C after extraction that the sign-off run in `.ci/run` at commit 0fff8d0 gave, and the model works out both poles from the gain, the unity-gain frequency and the phase margin.

| Parameter | Value | Taken from |
|---|---|---|
| dc_gain_db | 77.96 dB | the dc_gain row at tt, 27 C |
| ugf | 23.31 MHz | the ugf row at tt, 27 C |
| phase_margin_deg | 69.11 deg | the phase_margin row at tt, 27 C |
| slew_rate | 16.41 V/us | the slew_rate row at tt, 27 C |
| supply_current | 259.9 uA | the supply_current row, 302.9 uA, less the load's 33.0 uA and IREF's 10.0 uA |
| iref | 10.01 uA | the iref_value row at 1.0 V |
| swing_high | 15.3 mV below VDD | `benches/model/swing.sp`, run once on the extracted netlist for the model added at commit 4509bc9 |
| swing_low | at VSS | the same deck |

### Corner and temperature

You pick the corner when you load the model, and the model takes the temperature from ngspice. The wrapper `benches/model/cumbias_amp.spice` is a library with one section for each corner of `signoff/cumbias.limits.toml`, which are tt, ss_rhigh, ff_rlow, ss_rlow and ff_rhigh. Each section holds the subcircuit cumbias_amp and a `.model` card with that corner's ratios.

```
.lib benches/model/cumbias_amp.spice ss_rhigh
.temp 120
XAMP vdd 0 inp inn out iref cumbias_amp
```

Load the compiled model first, with `pre_osdi build/model/cumbias_amp.osdi` in a `.spiceinit` or with `osdi build/model/cumbias_amp.osdi` in a `.control` block. An `.include` of the wrapper defines no subcircuit, since every line of it lies in a section.

The model stays fitted at tt and 27 C and follows the rest by the sizer's ratios. A ratio is the sizer's prediction in `design/opamp.toml` at a corner and temperature over its prediction at tt and 27 C, and the model multiplies its parameter by it. The ratios are taken rather than the predictions themselves, because the sizer's slew rate at tt and 27 C in `design/opamp.toml` at commit 6d8da08, 20.04 V/us, lies 22 % above the extracted 16.41 V/us of the sign-off run at commit 0fff8d0.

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

`make` compiles the model with OpenVAF into `build/model/cumbias_amp.osdi`. `cumbias accuracy model` runs the loop and step benches on the model, and through `signoff sim` on the extracted transistor netlist, at two points. At tt and 27 C the model is fitted, and at ss_rhigh and 120 C it follows the ratios alone. The command compares a gain as a ratio in V/V, marks a miss as the Accuracy section describes, lists the misses with their points in its last line, and ends with exit status 0 all the same. The command refuses a wrapper that differs from the one that `design/opamp.toml` renders. With the model fitted to the sign-off run at commit 0fff8d0, it gave the following on that commit's design and layout.

| Figure | Model | Transistors | Error |
|---|---|---|---|
| DC gain at tt, 27 C | 7902 V/V (77.95 dB) | 7903 V/V (77.96 dB) | -0.0 % |
| Unity-gain frequency at tt, 27 C (MHz) | 23.31 | 23.31 | 0.0 % |
| Phase margin at tt, 27 C (deg) | 69.07 | 69.11 | -0.1 % |
| Slew rate at tt, 27 C (V/us) | 16.38 | 16.41 | -0.2 % |
| DC gain at ss_rhigh, 120 C | 7141 V/V (77.07 dB) | 7235 V/V (77.19 dB) | -1.3 % |
| Unity-gain frequency at ss_rhigh, 120 C (MHz) | 16.61 | 16.66 | -0.3 % |
| Phase margin at ss_rhigh, 120 C (deg) | 70.98 | 71.96 | -1.4 % |
| Slew rate at ss_rhigh, 120 C (V/us) | 13.97 | 14.07 | -0.7 % |
