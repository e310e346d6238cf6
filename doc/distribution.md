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
| M0 to M4 | 18.26/8, two units of 9.13/8 | mains, the mirror |
| MC0 to MC4 | 14.78/2, two units of 7.39/2 | cascodes |
| RB | 8 rppd segments of 1/21.47 | cascode bias, about 45 kohm |

The input sits at VGS of M0 plus I x RB, which design/dist.toml predicts at 1.18 V (ff_rhigh, 120 C) to 1.48 V (ss_rlow, 0 C), well below the 2.3 V at which the iref bench holds the reference's output to its limits. The mains are 8 um long, because a 1:1 copy's mismatch falls with the gate length at a given gm/ID. At gm/ID of 6 /V, two units of 9.13/8 um give each main 146 um2 of gate.

## Sizing

`cumbias size dist --spec spec/dist_hv33.toml` reads the sizing specification, the reference's predicted output current at each corner from design/bias.toml, and the gm/ID tables in tests/cases/lut. It writes design/dist.toml and renders cells/cumbias_dist.spice. The sizer is deterministic, and `make` sizes again into build/rebuilt for the rebuilt check.

1. It sizes one unit of each device at its gm/ID at tt and 27 C, carrying the reference's current over the units in each branch.
2. At each corner and temperature it reads both devices' VGS and VDSAT at the reference's current there, the mains at the tables' VDS of 0.3 V and the cascodes at 1.65 V.
3. From these it finds the range of RB that keeps the mains at least 0.1 V above VDSAT, keeps the input cascode and an output cascode at 1.0 V at least 0.05 V above VDSAT, and keeps the input under 2.0 V. It scales RB by the rppd's corner and temperature.
4. It takes the geometric middle of the range that every point allows, and draws it as the fewest even count of equal segments no longer than 25 um.
5. It predicts the input voltage, the mains' drain voltage, both headrooms, the copy errors at 1.0 V and 3.0 V and the output resistance at every corner and temperature, records them in design/dist.toml, and refuses a design that misses a target or a headroom.

The tables hold VSB = 0, while the cascodes' sources sit near 0.45 V. The sizer therefore raises the cascodes' VGS by 0.28 V per volt of source voltage, the body effect of a 7.39/2 um sg13_hv_nmos at 5 uA between 0 and 0.4 V, which an ngspice run put at 0.27 to 0.32 V/V at tt, ss_rlow and ff_rhigh from 0 to 120 C.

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
| mains | lower row D 0 1 2 3 4 D, upper row D 4 3 2 1 0 D | 9.13/8 |
| cascodes | D 0 1 2 3 4 4 3 2 1 0 D | 7.39/2 |

Each device's two units are mirrored about the array's centre, so every main's centroid falls on the same point. The dummies tie drain, gate and source to VSS, and every unit sits in its own guard ring, shared with its neighbours. VDD reaches no device, so it is a Metal3 stub labelled at the cell's left edge, where every port is.

## Results after extraction

`signoff run signoff/cumbias.toml` in `.ci/run` at commit 26a55d3 measured the extracted cumbias_dist, fed by the extracted cumbias_ref, at the five corners and three temperatures.

| Corner | Temp (C) | Copy error (%) | Output resistance (Mohm) |
|---|---|---|---|
| tt | 0 | 0.129 | 123.8 |
| tt | 27 | 0.125 | 128.8 |
| tt | 120 | 0.111 | 149.9 |
| ss_rhigh | 0 | 0.124 | 136.3 |
| ss_rhigh | 27 | 0.120 | 141.9 |
| ss_rhigh | 120 | 0.107 | 164.7 |
| ff_rlow | 0 | 0.135 | 111.4 |
| ff_rlow | 27 | 0.130 | 116.1 |
| ff_rlow | 120 | 0.116 | 135.3 |
| ss_rlow | 0 | 0.100 | 131.7 |
| ss_rlow | 27 | 0.096 | 138.5 |
| ss_rlow | 120 | 0.081 | 167.2 |
| ff_rhigh | 0 | 0.163 | 118.4 |
| ff_rhigh | 27 | 0.158 | 122.5 |
| ff_rhigh | 120 | 0.147 | 138.2 |

| Row | Limit | After extraction | Prediction |
|---|---|---|---|
| dist_copy | at most 5 % | 0.163 at ff_rhigh, 0 C | 0.465 at ss_rlow, 120 C |
| dist_rout | at least 20 Mohm | 111.4 at ff_rlow, 0 C | 36.2 at ss_rlow, 120 C |
| dist_copy_mismatch (stretch) | at most 3 % over 30 samples | 1.32 at tt, sample 14 | not predicted |
| dist_area (stretch) | no limit | 66.8 by 59.6 um, 3963 um2 | |

## Accuracy

`cumbias accuracy dist` runs the schematic at tt and at each temperature of the spec, fed by an ideal source of the predicted input current, with the four outputs held together at 1.0 V, 3.0 V, 1.5 V and again 3.0 V. It compares each predicted figure with ngspice, and prints a figure more than 20 % off as a miss, which stands in signoff/pending under sizing:prediction. In `.ci/run` at commit 26a55d3 the input voltage and the mains' drain voltage came within 4.4 % at 0, 27 and 120 C. The copy errors and the output resistance missed at most points. The mains run near 0.45 V, between the tables' VDS of 0.3 V and 1.65 V, where their output conductance changes steeply, so the predicted resistance falls from 210 to 68 Mohm over 0 to 120 C while ngspice gives 124 to 150 Mohm. The copy errors follow from the resistance and are a few hundredths of a percent, so a small offset in either reads as a large relative error.
