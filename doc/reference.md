# Reference cell cumbias_ref

cumbias_ref is the temperature-compensated current reference of the central block. It sums a current that falls with temperature (NTC) and one that rises (PTC) at one node, and hands the sum out through two PMOS sources of about 10 uA. Every device is a 3.3 V sg13_hv_nmos or sg13_hv_pmos, and both resistors are rppd.

## Ports

| Port | Kind | Function |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | supply | ground and substrate |
| IOUT_AMP | current output | about 10 uA sourced into the amplifier's bias diode |
| IOUT_DIST | current output | about 10 uA sourced into the distribution cell's input |

## Circuit

The NTC branch is a threshold-referenced self-bias. The wide MN11 holds its gate-source voltage across R0, and MN12 closes the loop, so I1 is close to VGS(MN11)/R0. The threshold falls with temperature faster than rppd rises, so I1 falls.

The PTC branch is a beta multiplier. MN21 is the diode, MN22 is four times wider, and RP sets the current. At these currents both devices sit in moderate inversion and I2 rises with temperature.

MP3 and MP23 copy I1 and I2 into the NMOS diode MN3 at node n1. MN4 mirrors the sum into the PMOS diode MP4, and MP5 and MP10 source it out of IOUT_AMP and IOUT_DIST. The outputs are sources because the loads they feed are NMOS diodes that sink.

| Devices | W/L (um) | Role |
|---|---|---|
| MP1, MP2, MP3 | 4/4 | NTC loop mirror and its copy into n1 |
| MN11 | 20/2, 2 fingers | threshold device across R0 |
| MN12 | 4/2 | NTC loop feedback |
| R0 | 20 rppd segments of 1/21.5 in series | sets I1 |
| MP21, MP22, MP23 | 4/4 | PTC loop mirror and its copy into n1 |
| MN21 | 4/4 | beta multiplier diode |
| MN22 | 16/4, 2 fingers | beta multiplier wide device |
| RP | 6 rppd segments of 1/21.5 in series | sets I2 |
| MN3, MN4 | 4/4 | sum diode at n1 and its mirror |
| MP4, MP5, MP10 | 8/4, 2 fingers | PMOS diode and the two outputs |
| MP6, MP7, MN10 | 0.5/10 | start-up stack of the NTC loop |
| MP8, MP9, MN13 | 0.5/10 | start-up stack of the PTC loop |

The sizes live in design/bias.toml, and `cumbias netlist` renders cells/cumbias_ref.spice from it.

## Branch ratio

The square-law slope of a beta multiplier overstates the PTC branch at a few microamps, so the ratio of the two branches was set from ngspice runs of each branch alone. `cumbias branches` runs the NTC loop and the PTC loop, each with its start-up stack and its copy into a source at the n1 voltage, from 0 to 120 C in 5 C steps at each of the five corners. It prints each branch's current at 27 C, its end-point slope, and the box coefficient of the plain sum. It then scales the NTC branch by a weight w from 0.80 to 1.25 and reports the w whose worst box coefficient over the five corners is least.

This run, `PYTHONPATH=src .venv/bin/python -m cumbias branches` on the committed design, printed the following.

| Corner | I1 (uA) | NTC slope (ppm/C) | I2 (uA) | PTC slope (ppm/C) | Box of I1 + I2 (ppm/C) |
|---|---|---|---|---|---|
| tt | 6.057 | -1590 | 3.885 | +2495 | 10.7 |
| ss_rhigh | 5.867 | -1513 | 3.423 | +2464 | 47.6 |
| ff_rlow | 6.268 | -1684 | 4.470 | +2531 | 70.4 |
| ss_rlow | 7.322 | -1435 | 4.708 | +2574 | 134.2 |
| ff_rhigh | 5.014 | -1777 | 3.263 | +2430 | 118.5 |

The least worst case is at w = 1.01, with 128.5 ppm/C. The committed design uses w = 1, with 134.2 ppm/C, because a weight of 1.01 would need R0 a fraction of a segment shorter. The balance follows from the slopes. A sum with zero end-point slope needs an NTC share of about 2495 / (1590 + 2495) = 0.61 at tt, and the design has 6.057 / 9.942 = 0.61. R0 is 430 um long for about 6 uA, and RP is 129 um long for about 4 uA, both in 21.5 um segments so that the two resistors match.

## Start-up

Each loop has a zero-current state, so each has its own start-up stack of two diode-connected PMOS and one diode-connected NMOS in series. The NTC stack runs from the PMOS gate line pg1 to the gate g2 of MN12, and the PTC stack from pg2 to the gate ng2 of MN21. In the zero state a stack sees the whole supply, about 3.3 V, and pulls current from the PMOS gate line into the NMOS gate, which starts its loop. Running, it sees pg1 - g2 of about 0.3 V or pg2 - ng2 of about 1.2 V, below the three thresholds in series, and the injecting NMOS carries less than 0.03 pA.

`cumbias op` prints the start-up drain currents at the running point. The NMOS currents were 0.8 fA (MN10) and 0.2 fA (MN13) at tt and 27 C, and at most 28 fA (MN13, ff_rhigh at 120 C) over `cumbias op --corner ff_rlow`, `ff_rhigh` and `ss_rlow` at `--temp 120`. The PMOS of the stacks show up to 3 pA, which is the leakage into their floating inner nodes and the simulator's 1 Tohm shunt, a millionth of the branch current.

## Benches

The benches run on the extracted netlist through `signoff run signoff/cumbias.toml`. Each deck sets `reltol=1e-4` and `rshunt=1e12`. Without the shunt, Newton does not settle the start-up stacks' inner nodes, which carry femtoamps, and ngspice falls back to a transient operating point that can land in the zero state. The looser default reltol of 1e-3 left a 0.7 % step in one point of the temperature sweep.

| Bench | Circuit | Figures |
|---|---|---|
| iref | IOUT_DIST into a source at 1.0 V, then 2.3 V, IOUT_AMP at 1.0 V | iref_ua at the run's temperature at both voltages, tc_ppm, the box coefficient at 1.0 V from a sweep of 0 to 120 C in 5 C steps over the current at 27 C |
| startup | six copies of the cell, one at a .nodeset operating point as the reference | iout_ratio, the ratio farthest from 1 of the output current and the voltages across R0 and RP over five runs |

The five startup runs are the supply ramped from zero in 1 us and in 1 ms with every node at zero, and the supply held at 3.3 V with the PTC loop, the NTC loop and both clamped in the zero state by .ic during the operating point and released at the start of the transient. The held runs show that the stacks themselves start the loops, with no help from the supply edge.

## Results

These figures come from `signoff run signoff/cumbias.toml` on the extracted layout, with the design as committed with this document.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| iref_tc | at most 500 ppm/C | 133.8 ppm/C | ff_rhigh | 9.0 to 133.8 ppm/C |
| iref_value | 5 to 20 uA | 8.29 uA | ff_rhigh, 120 C, 2.3 V | 8.29 to 12.30 uA |
| startup | 0.95 to 1.05 | 0.99993 | ss_rhigh, 0 C | 0.99993 to 1.0001 |
| iref_tc_stretch | at most 150 ppm/C | 133.8 ppm/C | ff_rhigh | met |
| iref_tc_mismatch | at most 500 ppm/C, 30 samples | 61.5 ppm/C | tt, sample 22 | 5.9 to 61.5 ppm/C |

| Corner | tc_ppm | iref_ua at 27 C, 1.0 V | iref_ua at 27 C, 2.3 V |
|---|---|---|---|
| tt | 9.0 | 10.079 | 10.045 |
| ss_rhigh | 59.1 | 9.406 | 9.375 |
| ff_rlow | 53.3 | 10.899 | 10.862 |
| ss_rlow | 120.9 | 12.149 | 12.106 |
| ff_rhigh | 133.8 | 8.426 | 8.399 |

The extracted figures equal the schematic ones from `signoff sim signoff/cumbias.toml iref --schematic` to the fourth digit, since the extraction adds capacitance only and the benches are DC or slow transients.

## Layout

`cumbias layout ref` writes build/layout/cumbias_ref.tcl from the rendered netlist, and Magic draws it with the kit's generators. Every device sits in its own closed, contacted guard ring. The PMOS row takes its nets upward into a channel of Metal3 tracks, the NMOS row takes its nets downward into a second channel, and the two rppd chains sit below that channel, each in one ring with its segments joined at alternate ends in Metal2. Nets that reach both channels are joined by Metal2 trunks on the left. Each net is labelled on its track, so r0 and rp, the tops of R0 and RP, can be probed after extraction. The cell measures 129.2 um by 61.4 um, and `signoff` reports 7887.8 um2.

Magic writes both resistor kinds without EXTBlock, so `cumbias gdsfix` adds it to each rppd cell, and would add nSD to an rhigh cell, before signoff reads the GDS.
