# Distribution cell cumbias_dist

cumbias_dist hands the reference's current to other blocks. Its input IIN sinks the reference's IOUT_DIST into a cascoded NMOS diode, and its four outputs OUT1 to OUT4 each sink a 1:1 cascoded copy. The cell makes its own cascode bias from the input current, so it needs no other bias, and its outputs hold their copy from 1.0 V up to VDD.

## Ports

| Port | Kind | Function |
|---|---|---|
| VDD | supply | 3.3 V; the cell holds no PMOS and does not use it, and the port is there so that every block takes the same supplies |
| VSS | supply | ground and substrate |
| IIN | current input | the reference's IOUT_DIST, about 10 uA |
| OUT1 to OUT4 | current outputs | cascoded sinks, each a 1:1 copy of IIN, from 1.0 V up to VDD |

## Circuit

The input current flows through the resistor RB from IIN to the node `gate`, then through the input cascode MC0 and the input main M0 to VSS. The mains M0 to M4 share the gate `gate`, which M0's current sets, so M0 is a diode through its cascode. The cascodes MC0 to MC4 share the gate IIN, which sits I x RB above `gate`. Each main's drain `mK` therefore sits near I x RB, which keeps the mains in saturation, and every main sees the same drain voltage, so the copies match whatever the output voltages are.

| Device | W/L (um) | Role |
|---|---|---|
| M0 to M4 | 18.62/8, two units of 9.31/8 | mains, the mirror |
| MC0 to MC4 | 15.06/2, two units of 7.53/2 | cascodes |
| RB | 8 rppd segments of 1/21.45 | cascode bias, 45.1 kohm at the kit's typical sheet resistance |

These are the sizes that `cumbias size dist` wrote into design/dist.toml at commit f24c097. The input sits at VGS of M0 plus I x RB, which the same run predicts at 1.18 V (ff_rhigh, 120 C) to 1.49 V (ss_rlow, 0 C), well below the 2.3 V at which the iref bench holds the reference's output to its limits. The mains are 8 um long, because a 1:1 copy's mismatch falls with the gate length at a given gm/ID. At gm/ID of 6 /V, two units of 9.31/8 um give each main 149 um2 of gate.

## Sizing

`cumbias size dist --spec spec/dist_hv33.toml` reads the sizing specification, the reference's predicted output current at each corner from design/bias.toml, and the gm/ID tables in tests/cases/lut. It writes design/dist.toml and renders cells/cumbias_dist.spice. The sizer is deterministic, and `make` sizes again into build/rebuilt for the rebuilt check.

1. It sizes one unit of each device at its gm/ID at tt and 27 C, carrying the reference's current over the units in each branch, the main at the tables' VDS of 0.3 V and the cascode at 1.65 V.
2. At each corner and temperature it reads both devices' VGS and VDSAT at the reference's current there. It reads the mains at their own VDS, the voltage of their drains, and the cascodes at VDS 1.65 V with their source on the mains' drain, and it solves for that drain voltage in a few passes.
3. From these it finds the range of RB that keeps the mains at least 0.1 V above VDSAT, keeps the input cascode and an output cascode at 1.0 V at least 0.05 V above VDSAT, and keeps the input under 2.0 V. It scales RB by the rppd's corner and temperature.
4. It takes the geometric middle of the range that every point allows, and draws it as the fewest even count of equal segments no longer than 25 um.
5. It predicts the input voltage, the mains' drain voltage, both headrooms, the copy errors at 1.0 V and 3.0 V and the output resistance at every corner and temperature, records them in design/dist.toml, and refuses a design that misses a target or a headroom.

The tables hold VDS of 0.3, 0.6 and 1.65 V and VSB from 0 to 1.6 V, and the sizer reads between their points. It therefore reads the mains at their drain voltage of about 0.47 V and the cascodes with their source there. Before commit 6d8da08 the sizer raised the cascodes' VGS by a fixed body-effect factor, taken from an ngspice deck that was never committed. It no longer uses that factor.

| Section of spec/dist_hv33.toml | Key | Meaning |
|---|---|---|
| top | kit, bias | the kit, and the reference's design file |
| conditions | copy_v, rout_v, input_max_v, temps_c | output voltages of the copy and resistance rows, the highest input voltage, and the temperatures |
| targets | dist_copy, dist_rout | the sizing target in the row's own unit, held at every corner and temperature |
| devices | main, cascode | length in um and gm/ID in 1/V at tt and 27 C |
| devices | units, finger_max_um | units in each branch, an even count, and the widest unit |
| devices | main_headroom_v, cascode_headroom_v | least VDS above VDSAT of the mains, and of an output cascode at the lowest output voltage |
| resistor | w, segment_max_um, segments | rppd width, longest segment, and the range of the segment count |

## Layout

`cumbias layout dist` writes `build/layout/cumbias_dist.tcl`, and `make layouts` draws it with Magic, adds the resistor layers and checks its guard rings. The cell has two rows and two channels.

| Row | Devices | Terminals leave |
|---|---|---|
| bottom | RB, then the cascodes' array | up in Metal4 into the lower channel |
| mains, two rows | the mains' array | the lower row down into the lower channel, the upper row up into the top channel |

| Array | Order | Unit |
|---|---|---|
| mains | lower row D 0 1 2 3 4 D, upper row D 4 3 2 1 0 D | 9.31/8 |
| cascodes | D 0 1 2 3 4 4 3 2 1 0 D | 7.53/2 |

Each device's two units are mirrored about the array's centre, so every main's centroid falls on the same point. The dummies tie drain, gate and source to VSS, and each row of units stands in one guard ring, drawn around the row as the reference guide describes. VDD reaches no device, so it is a Metal3 stub labelled at the cell's left edge, where every port is.

## Results after extraction

`signoff run signoff/cumbias.toml` in `.ci/run` at commit efee46e measured cumbias_dist, fed by cumbias_ref, both extracted with wire resistance and capacitance, at the five corners and three temperatures, and ended SIGNOFF PASS.

| Corner | Temp (C) | Copy error (%) | Output resistance (Mohm) |
|---|---|---|---|
| tt | 0 | 0.327 | 121.6 |
| tt | 27 | 0.315 | 126.6 |
| tt | 120 | 0.274 | 146.7 |
| ss_rhigh | 0 | 0.311 | 134.1 |
| ss_rhigh | 27 | 0.299 | 139.5 |
| ss_rhigh | 120 | 0.260 | 161.4 |
| ff_rlow | 0 | 0.346 | 109.5 |
| ff_rlow | 27 | 0.332 | 114.0 |
| ff_rlow | 120 | 0.290 | 132.4 |
| ss_rlow | 0 | 0.317 | 129.1 |
| ss_rlow | 27 | 0.304 | 135.4 |
| ss_rlow | 120 | 0.260 | 162.9 |
| ff_rhigh | 0 | 0.344 | 116.8 |
| ff_rhigh | 27 | 0.332 | 120.8 |
| ff_rhigh | 120 | 0.295 | 136.0 |

The prediction comes from `cumbias size dist` at the same commit, and leaves out the drain-bulk current that the Accuracy section describes.

| Row | Limit | After extraction | Prediction |
|---|---|---|---|
| dist_copy | at most 5 % | 0.346 at ff_rlow, 0 C | 0.062 at ff_rhigh, 120 C |
| dist_rout | at least 20 Mohm | 109.5 at ff_rlow, 0 C | 378.9 at ff_rlow, 120 C |
| dist_copy_mismatch (stretch) | at most 3 % over 30 samples | 1.91 at tt, sample 18 | not predicted |
| dist_area (stretch) | no limit | 3986 um2 | |

The wire resistance doubles the worst copy error. With capacitance alone, that is with `parasitics = "rc"` taken out of signoff/cumbias.toml, `signoff run signoff/cumbias.toml --only spec` at commit 4d22449 outside CI gave 0.164 % at ff_rhigh and 0 C, and 110.3 Mohm at ff_rlow and 0 C.

## Accuracy

`cumbias accuracy dist` runs the schematic at tt and at each temperature of the spec, fed by an ideal source of the predicted input current, with the four outputs held together at 1.0 V, 3.0 V, 1.5 V and again 3.0 V. It compares each predicted figure with ngspice, and prints a figure more than 20 % off as a miss, which stands in signoff/pending under sizing:prediction. In `.ci/run` at commit f24c097 it gave the following.

| Figure | Temp (C) | Predicted | Simulated | Error |
|---|---|---|---|---|
| Input voltage (V) | 0 | 1.360 | 1.353 | +0.5 % |
| Input voltage (V) | 27 | 1.350 | 1.342 | +0.6 % |
| Input voltage (V) | 120 | 1.310 | 1.304 | +0.5 % |
| Mains' drain voltage (V) | 0 | 0.470 | 0.457 | +2.8 % |
| Mains' drain voltage (V) | 27 | 0.470 | 0.460 | +2.2 % |
| Mains' drain voltage (V) | 120 | 0.490 | 0.473 | +3.7 % |
| Copy error at 1.0 V (%) | 0 | 0.002 | 0.001 | +34.6 %, a miss |
| Copy error at 1.0 V (%) | 27 | 0.002 | 0.002 | +14.9 % |
| Copy error at 1.0 V (%) | 120 | 0.003 | 0.003 | -14.1 % |
| Copy error at 3.0 V (%) | 0 | 0.036 | 0.125 | -71.2 %, a miss |
| Copy error at 3.0 V (%) | 27 | 0.039 | 0.121 | -67.8 %, a miss |
| Copy error at 3.0 V (%) | 120 | 0.047 | 0.109 | -57.0 %, a miss |
| Output resistance (Mohm) | 0 | 562.5 | 125.3 | +348.8 %, a miss |
| Output resistance (Mohm) | 27 | 525.9 | 130.3 | +303.8 %, a miss |
| Output resistance (Mohm) | 120 | 447.8 | 150.6 | +197.3 %, a miss |

The voltages come within 3.7 %, with the mains read at their own VDS and the cascodes with their source on the mains' drain. The output resistance and the copy error at 3.0 V miss, because the cell's output resistance is set by the output cascode's drain-bulk current, which no table holds. An operating point of the cell at commit 6d8da08 at tt and 27 C shows it. It comes from a short ngspice deck with IIN at 10.2 uA and all four outputs at the same voltage, and reads OUT1's current and the ids of MC1 and M1.

| OUT1 voltage (V) | OUT1 current (uA) | Channel current, ids of MC1 and M1 (uA) |
|---|---|---|
| 1.5 | 10.20085 | 10.20085 |
| 3.0 | 10.21253 | 10.20216 |

Of the 11.68 nA rise from 1.5 V to 3.0 V, the channel carries 1.31 nA, so 10.37 nA flows from drain to bulk. The whole rise gives 128 Mohm, as the accuracy run's 128.5 Mohm does. The channel's rise alone would give 1.1 Gohm, and the tables predict 517 Mohm. The copy errors at 1.0 V are a few thousandths of a percent, so a small offset reads as a large relative error.
