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
| MP1, MP2 | 4/4 | NTC loop mirror |
| MP3 | 3.68/4 | copy of I1 into n1, weighted 0.92 |
| MN11 | 20/2, 2 fingers | threshold device across R0 |
| MN12 | 4/2 | NTC loop feedback |
| R0 | 20 rppd segments of 1/20.00 in series | sets I1 |
| MP21, MP22, MP23 | 4/4 | PTC loop mirror and its copy into n1 |
| MN21 | 4/4 | beta multiplier diode |
| MN22 | 16/4, 2 fingers | beta multiplier wide device |
| RP | 6 rppd segments of 1/21.70 in series | sets I2 |
| MN3, MN4 | 4/4 | sum diode at n1 and its mirror |
| MP4, MP5, MP10 | 8/4, 2 fingers | PMOS diode and the two outputs |
| MP6, MP7, MN10 | 0.5/10 | start-up stack of the NTC loop |
| MP8, MP9, MN13 | 0.5/10 | start-up stack of the PTC loop |

`cumbias size bias --tc-window 0:120` writes these sizes, the running node voltages and its predictions into design/bias.toml, and `cumbias netlist` renders cells/cumbias_ref.spice from it.

## Sizing

The square-law slope of a beta multiplier overstates the PTC branch at a few microamps, so the sizer works from ngspice runs. The tables of `cumbias lut` hold VSB = 0 only, while MN12 and MN22 stand on their resistors, so each loop is solved by one ngspice run per branch and corner. That run holds the branch's devices, its start-up stack and its copy into a source at the n1 voltage, and sweeps its resistor's segment length over 15 to 30 um in 0.5 um steps, each length from 0 to 120 C in 5 C steps. One more run per corner feeds the output stage (MN3, MN4, MP4, MP10) with 10 uA and records its gain over temperature, since that gain falls by about 0.2 % over the window and adds about -14 ppm/C.

The search interpolates the currents between grid lengths in 0.05 um steps. For each NTC weight from 0.90 to 1.10 and each R0 length, it takes the RP length that puts the output at 10 uA at tt and 27 C, and scores the worst box coefficient of the output over the five corners. It keeps the least worst, snaps both lengths to 0.01 um, sets MP3's width to the weight times MP1's, runs the operating point, and runs the branches once more at the chosen sizes for the record. A window or a limit that no grid point meets ends with a message and writes no file.

This run, `PYTHONPATH=src .venv/bin/python -m cumbias branches` on the committed design, printed the following, which are also the predictions in design/bias.toml.

| Corner | I1 (uA) | NTC slope (ppm/C) | I2 (uA) | PTC slope (ppm/C) | Output stage gain (ppm/C) | Output (uA) | Box of the output (ppm/C) |
|---|---|---|---|---|---|---|---|
| tt | 6.050 | -1565 | 3.828 | +2490 | -14 | 10.013 | 9.5 |
| ss_rhigh | 5.857 | -1491 | 3.374 | +2460 | -12 | 9.340 | 58.8 |
| ff_rlow | 6.264 | -1656 | 4.405 | +2526 | -16 | 10.836 | 54.2 |
| ss_rlow | 7.312 | -1411 | 4.639 | +2569 | -12 | 12.093 | 121.3 |
| ff_rhigh | 5.009 | -1750 | 3.217 | +2426 | -16 | 8.354 | 132.9 |

The NTC share follows from the slopes. A flat sum needs about 2490 / (1565 + 2490) = 0.61 of the current from the NTC branch at tt, and the design has 6.050 / 9.878 = 0.61. The grid search estimated 127.1 ppm/C, and the run at the snapped sizes gives 132.9 ppm/C, because the currents are not linear between grid lengths. `cumbias branches` reports that a further weight of 0.99 on the NTC copy would give 130.8 ppm/C, so about 2 ppm/C is left on the table by the grid.

`cumbias accuracy bias` sweeps the whole cell at tt and reads the copies through MP3 and MP23 from the devices' own currents. It found -1564.1 and +2489.9 ppm/C against the predicted -1564.7 and +2489.8 ppm/C, within 0.1 %.

## Start-up

Each loop has a zero-current state, so each has its own start-up stack of two diode-connected PMOS and one diode-connected NMOS in series. The NTC stack runs from the PMOS gate line pg1 to the gate g2 of MN12, and the PTC stack from pg2 to the gate ng2 of MN21. In the zero state a stack sees the whole supply, about 3.3 V, and pulls current from the PMOS gate line into the NMOS gate, which starts its loop. Running, it sees pg1 - g2 of about 0.3 V or pg2 - ng2 of about 1.2 V, below the three thresholds in series, and the injecting NMOS carries less than 0.04 pA.

`cumbias op` prints the start-up drain currents at the running point. The NMOS currents were 0.8 fA (MN10) and 0.2 fA (MN13) at tt and 27 C, and at most 34 fA (MN13, ff_rhigh at 120 C) over `cumbias op --corner ff_rlow`, `ff_rhigh` and `ss_rlow` at `--temp 120`. The PMOS of the stacks show up to 3 pA, which is the leakage into their floating inner nodes and the simulator's 1 Tohm shunt, a millionth of the branch current.

## Benches

The benches run on the extracted netlist through `signoff run signoff/cumbias.toml`. Each deck sets `reltol=1e-4` and `rshunt=1e12`. Without the shunt, Newton does not settle the start-up stacks' inner nodes, which carry femtoamps, and ngspice falls back to a transient operating point that can land in the zero state. The looser default reltol of 1e-3 left a 0.7 % step in one point of the temperature sweep. The startup deck also integrates with Gear's method, since the trapezoidal rule stalled on a 1e-17 s timestep in one extracted run of an earlier sizing.

| Bench | Circuit | Figures |
|---|---|---|
| iref | IOUT_DIST into a source at 1.0 V, then 2.3 V, IOUT_AMP at 1.0 V | iref_ua at the run's temperature at both voltages, tc_ppm, the box coefficient at 1.0 V from a sweep of 0 to 120 C in 5 C steps over the current at 27 C |
| startup | six copies of the cell, one at a .nodeset operating point as the reference | iout_ratio, the ratio farthest from 1 of the output current and the voltages across R0 and RP over five runs |

The five startup runs are the supply ramped from zero in 1 us and in 1 ms with every node at zero, and the supply held at 3.3 V with the PTC loop, the NTC loop and both clamped in the zero state by .ic during the operating point and released at the start of the transient. The held runs leave the loops no supply edge to start from. The startup_cut fault, which removes MN13 from the PTC stack, fails this row.

## Results

These figures come from `signoff run signoff/cumbias.toml` on the extracted layout, with the design as committed with this document.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| iref_tc | at most 500 ppm/C | 132.0 ppm/C | ff_rhigh | 9.1 to 132.0 ppm/C |
| iref_value | 5 to 20 uA | 8.24 uA | ff_rhigh, 120 C, 2.3 V | 8.24 to 12.22 uA |
| startup | 0.95 to 1.05 | 0.99999 | tt, 0 C | 0.99999 to 1.0000 |
| iref_tc_stretch | at most 150 ppm/C | 132.0 ppm/C | ff_rhigh | met |
| iref_tc_mismatch | at most 500 ppm/C, 30 samples | 76.6 ppm/C | tt, sample 24 | 7.8 to 76.6 ppm/C |

| Corner | tc_ppm | iref_ua at 27 C, 1.0 V | iref_ua at 27 C, 2.3 V |
|---|---|---|---|
| tt | 9.1 | 10.015 | 9.981 |
| ss_rhigh | 58.3 | 9.346 | 9.315 |
| ff_rlow | 53.6 | 10.829 | 10.793 |
| ss_rlow | 120.2 | 12.069 | 12.027 |
| ff_rhigh | 132.0 | 8.374 | 8.347 |

The design that the sizer replaced was chosen from `cumbias branches` runs before the sizer existed. It gave 133.8 ppm/C at ff_rhigh and 8.29 to 12.30 uA, with 10.08 uA at tt. The sized design gains 1.8 ppm/C on the coefficient and 0.08 uA below the upper current limit, and gives up 0.05 uA above the lower one, because it puts tt at 10.01 uA as its target asks. Against the predictions the cell reads within 1.1 ppm/C at every corner, and its output current within 0.4 %. The extracted figures equal the schematic ones of `signoff sim signoff/cumbias.toml iref --schematic` to the fourth digit, since the extraction adds capacitance only and the benches are DC or slow transients.

## Layout

`cumbias layout ref` writes build/layout/cumbias_ref.tcl from the rendered netlist, and Magic draws it with the kit's generators. Every device sits in its own closed, contacted guard ring. The PMOS row takes its nets upward into a channel of Metal3 tracks, the NMOS row takes its nets downward into a second channel, and the two rppd chains sit below that channel, each in one ring with its segments joined at alternate ends in Metal2. Nets that reach both channels are joined by Metal2 trunks on the left. Each net is labelled on its track, so r0 and rp, the tops of R0 and RP, can be probed after extraction. `signoff` reports an area of 7913.6 um2.

Magic writes both resistor kinds without EXTBlock, so `cumbias gdsfix` adds it to each rppd cell, and would add nSD to an rhigh cell, before signoff reads the GDS.
