# Reference cell cumbias_ref

cumbias_ref is the temperature-compensated current reference of the central block. It sums a current that falls with temperature (NTC) and one that rises (PTC) at one node, and hands the sum out through two cascoded PMOS sources of about 10 uA. Every transistor is a 3.3 V sg13_hv_nmos or sg13_hv_pmos, both resistors are rppd, and the compensation capacitor is a cap_cmim.

## Ports

| Port | Kind | Function |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | supply | ground and substrate |
| IOUT_AMP | current output | about 10 uA sourced into the amplifier's bias diode |
| IOUT_DIST | current output | about 10 uA sourced into the distribution cell's input |

## Circuit

The NTC branch is a threshold-referenced self-bias. The wide MN11 holds its gate-source voltage across R0, and MN12 closes the loop, so I1 is close to VGS(MN11)/R0. The threshold falls with temperature faster than rppd rises, so I1 falls. The loop has two high-impedance nodes and 42.2 to 43.6 dB of gain at 1 Hz over the corners and temperatures, from the refloop bench after extraction in the sign-off run at commit 0fff8d0. A capacitor on g2, the gate of MN12, therefore sets its dominant pole. Nothing is added on r0, because r0 lies on the loop's negative path alone.

The PTC branch is a beta multiplier. MN21 is the diode, MN22 repeats it four times, and RP sets the current. At these currents both devices sit in moderate inversion and I2 rises with temperature.

MP3 copies I1 and MP23 copies I2 into the NMOS diode MN3 at node n1. MN4 mirrors the sum into the PMOS diode MP4, and MP5 and MP10 source it out of IOUT_AMP and IOUT_DIST. The outputs are sources because the loads they feed are NMOS diodes that sink.

Every device whose drain would follow VDD has a low-voltage cascode: MP2C, MP3C, MP21C, MP23C, MP5C and MP10C on the PMOS side at gate pc, and MN4C and MN22C on the NMOS side at gate nc. MN4C and MN22C are 4 um long, because at 1 um their drains set most of the line sensitivity that the other cascodes left. A copy of I1 through MPBN into the diode MNBN makes nc, and MNBP mirrors it into the PMOS diode MPBP, which makes pc. Both bias voltages come from the NTC loop alone, so neither depends on n1 or on the PTC loop, and no new zero-current state appears.

Each ratio that sets the output repeats one unit device. The PMOS unit is 4/2 and the NMOS unit is 4/4, and the sizer chooses the NTC copy's weight as a ratio of unit counts.

| Devices | Built from | Role |
|---|---|---|
| MP1, MP2, MP2C, MPBN | 3 PMOS units each | NTC loop mirror, MP2's cascode and the cascode bias's copy |
| MP3, MP3C | 2 PMOS units each | copy of I1 into n1, weighted 2/3, and its cascode |
| MN11 | 20/2, 5 fingers | threshold device across R0 |
| MN12 | 4/2 | NTC loop feedback |
| R0 | 20 rppd segments of 1/13.35 in series | sets I1 |
| CC | cap_cmim 15 x 15 um, 340 fF at the kit's typical density | compensation of the NTC loop, g2 to VSS |
| MP21, MP22, MP23, MP21C, MP23C | 1 PMOS unit each | PTC loop mirror, its copy into n1, and their cascodes |
| MN21, MN22 | 1 and 4 NMOS units | beta multiplier diode and wide device |
| MN22C | 32/4, 8 fingers | cascode of MN22 |
| RP | 10 rppd segments of 0.99/13.35 in series | sets I2 |
| MN3, MN4 | 4 NMOS units each | sum diode at n1 and its mirror |
| MN4C | 16/4, 4 fingers | cascode of MN4 |
| MP4, MP5, MP10, MP5C, MP10C | 4 PMOS units each | PMOS diode, the two outputs and their cascodes |
| MNBN, MNBP, MPBP | 1/4, 1/4 and 1/2 | cascode bias |
| MN10, MN13 | 0.3/4 | start-up injectors of the NTC and PTC loops |
| MP6, MP8 | 0.3/10 | holders of the injectors' gates sg1 and sg2 |
| MN7 | 2/4, 2 fingers | copy of the NTC loop's current on nc, which turns MN10 off |
| MN9 | 8/4, 2 fingers | copy of the PTC loop's current on ng2, which turns MN13 off |

`cumbias size bias --tc-window 0:120` writes these sizes, the running node voltages and its predictions into design/bias.toml, and `cumbias netlist` renders cells/cumbias_ref.spice from it.

## Sizing

`cumbias size bias --tc-window 0:120` chooses the sizes from ngspice runs of the branches, and then predicts each branch from the gm/ID tables. It writes the branch runs into design/bias.toml as `[branch_runs]` and the table prediction as `[prediction]`. The amplifier's and the distribution cell's sizers take their input current from `[prediction]`.

### Branch runs

The square-law slope of a beta multiplier overstates the PTC branch at a few microamps, so the search works from ngspice runs. Each loop is solved by one ngspice run per branch and corner. That run holds the branch's devices, its start-up and its cascoded copy into a source at the n1 voltage, and sweeps its resistor's segment length over 10 to 30 um in 0.5 um steps, each length from 0 to 120 C in 5 C steps. One more run per corner feeds the output stage with 10 uA and records its gain over temperature.

The cascodes make the branch currents depend a little on nc and pc, which move with corner and temperature. So every run holds the real cascode bias, fed by an NTC loop. In the PTC and output runs that loop has the R0 of the search before, and the sizer searches three times, each time from the last choice of R0. In the run at commit 6d8da08 below, the choice settled on the second pass.

The search interpolates the currents between grid lengths in 0.05 um steps. For each NTC weight that 2, 3 or 4 mirror units allow between 0.6 and 1.4, and each R0 length, it takes the RP length that puts the output at 10 uA at tt and 27 C, and scores the worst box coefficient of the output over the five corners. It keeps the least worst. RP is then drawn with stripes as long as R0's, at the width that keeps its resistance, so that the two chains interleave in one block. The sizer runs the operating point and the branches once more at the chosen sizes, and refuses a design over the iref_tc limit. A window or a limit that no grid point meets ends with a message and writes no file.

`cumbias size bias --tc-window 0:120` at commit 9ee7318 printed these branch runs of the chosen sizes, which design/bias.toml holds as `[branch_runs]`. The NTC column is the current through the copy, two thirds of I1.

| Corner | NTC copy (uA) | NTC slope (ppm/C) | I2 (uA) | PTC slope (ppm/C) | Output stage gain (ppm/C) | Output (uA) | Box of the output (ppm/C) |
|---|---|---|---|---|---|---|---|
| tt | 6.825 | -1361 | 3.353 | +2620 | +60 | 10.071 | 17.8 |
| ss_rhigh | 6.592 | -1302 | 2.962 | +2598 | +61 | 9.439 | 32.5 |
| ff_rlow | 7.087 | -1433 | 3.848 | +2642 | +58 | 10.840 | 59.0 |
| ss_rlow | 8.250 | -1215 | 4.085 | +2680 | +59 | 12.234 | 134.6 |
| ff_rhigh | 5.654 | -1534 | 2.802 | +2573 | +58 | 8.347 | 115.2 |

### Table prediction

The sizer then solves both loops from the gm/ID tables of `cumbias lut` and the kit's rppd, at the tables' temperatures of 0, 27 and 120 C. It solves the NTC loop for the current I1 at which VGS(MN11) = I1 R0, with MN11 read at VDS 1.65 V, the table point nearest its drain on g2. It solves the PTC loop for the current I2 at which VGS(MN21) = VGS(MN22) + I2 RP. MN22 is read at VDS 0.6 V with its source on RP, so its VSB is I2 RP, and the diode MN21 is read at its own VGS. Each resistor takes the corner's sheet resistance and the kit's temperature coefficients of the rppd body and heads. The prediction gives each branch's current at 27 C, its end-point slope over 0 to 120 C, and the output at 27 C through mirrors of unit ratio.

The same run wrote this prediction into design/bias.toml. The NTC column is again the current through the copy.

| Corner | NTC copy (uA) | NTC slope (ppm/C) | I2 (uA) | PTC slope (ppm/C) | Output (uA) |
|---|---|---|---|---|---|
| tt | 6.849 | -1390.0 | 3.390 | +2557.3 | 10.239 |
| ss_rhigh | 6.619 | -1331.1 | 2.999 | +2530.0 | 9.618 |
| ff_rlow | 7.108 | -1464.4 | 3.895 | +2618.1 | 11.003 |
| ss_rlow | 8.289 | -1242.6 | 4.127 | +2613.3 | 12.417 |
| ff_rhigh | 5.666 | -1561.6 | 2.838 | +2528.8 | 8.505 |

The table prediction puts the output at tt and 27 C 1.7 % above the branch runs' 10.071 uA.

### Accuracy

`cumbias accuracy bias` sweeps the whole schematic at tt from 0 to 120 C in 5 C steps, reads the copies through MP3 and MP23 from the devices' own currents, and compares their slopes with the table prediction. A slope more than 20 % off is printed as a miss. At commit 9ee7318 it gave the following.

| Branch | Predicted (ppm/C) | Simulated (ppm/C) | Error |
|---|---|---|---|
| NTC copy through MP3 | -1390.0 | -1360.9 | -2.1 % |
| PTC copy through MP23 | +2557.3 | +2619.4 | -2.4 % |

## Start-up

Each loop has a zero-current state, so each has a switched start-up of three devices. The injector, MN10 for the NTC loop and MN13 for the PTC loop, draws current from the loop's PMOS gate line (pg1 or pg2) to VSS. Its gate (sg1 or sg2) is held on by a 0.3/10 um PMOS, MP6 or MP8, whose gate is at VSS. A copy of the loop's own current pulls that gate off once the loop runs. MN7 copies the NTC loop's current from the cascode bias diode's gate nc, and MN9 copies the PTC loop's current from MN21's gate ng2. In the zero state the copy carries nothing, the holder lifts the injector's gate to VDD, and the injector turns the loop's PMOS mirror on. Running, the copy carries more than the holder, and the injector's gate sits near VSS.

The holder carries its current whenever the reference runs, and that current adds to the supply current, so the holder is the weakest PMOS that the kit draws. `cumbias size bias` starts each copy at one unit of the device that it copies and the injector at 2 um, and checks both injectors with an operating point at every corner, at 0, 27 and 120 C and at 2.97 and 3.63 V. It adds a unit to a copy whose injector's gate sits less than 0.3 V below the injector's threshold, and lengthens the injector through 4, 8 and 10 um while either injector carries 10 pA or more. At commit 9ee7318 it stopped at its fourth attempt, with copies of two units and injectors of 4 um.

At -40 C and 2.97 V, outside the specification, `python3 benches/startup.py` on the schematic at each corner settled within 0.42 us at commit 8bbef36.

`cumbias op --injectors` makes the same check on cells/cumbias_ref.spice, prints one row per point and exits with status 1 when a point misses either limit. At commit 9ee7318 it printed these worst points.

| Injector | Least margin below threshold | Where | Greatest drain current | Where |
|---|---|---|---|---|
| MN10 (NTC) | 0.375 V | ff_rhigh, 120 C, 3.63 V | 8.85 pA | ff_rhigh, 120 C, 3.63 V |
| MN13 (PTC) | 0.385 V | ff_rhigh, 120 C, 3.63 V | 7.05 pA | ff_rhigh, 120 C, 3.63 V |

The threshold is the model's own, as the operating point reports it. A test compares the NTC injector at ff_rhigh, 120 C and 3.63 V with one sg13_hv_nmos of its size at the same terminal voltages. The drain currents agreed to 0.02 %, and the model's threshold of 0.449 V lay 0.053 V above the gate voltage at which the lone device carries 0.1 uA times W/L.

## Benches

The benches run through `signoff run signoff/cumbias.toml` on the netlist that Magic extracts with wire resistance and capacitance. Each deck sets `reltol=1e-4`.

The startup bench is a command, `python3 benches/startup.py`, that runs each of its six circuits in an ngspice run of its own from the template `benches/startup.sp`. Each run holds one copy of the cell, so its time step follows that copy alone. The template integrates with Gear's method at a truncation tolerance of 1 and solves with the sparse solver of ngspice. When all six copies shared one transient, with wire resistance, a loop that started in one copy stopped the run on a timestep of 6e-18 s in 3 to 6 of the 20 runs of a sign-off. Run alone at the default tolerance of 7, 8 of 100 runs still stopped, and at a tolerance of 1 with KLU, 1 of 398 runs on five extractions of the earlier stack design did, where the sparse solver stopped in none. Such a stop stayed rare on the switched start-up, but it moved with any change of the options. The 144 startup transients of the sign-off run at commit 4f3fc40, its faults included, were run again by hand with a 1 Tohm shunt on every node, and 1 stopped. Without the shunt, 3 of the 10 runs of the startup_cut fault in that sign-off had stopped. Each stopped run passed with the other options. So the command runs a circuit again with the next of three option sets, the shunt at 1 Tohm, none and 0.1 Tohm, while ngspice stops on a time step too small, prints a line when it does, and fails when the last set stops too. Any other failure ends the bench at once. A held-off run starts from a first time step of 10 ns at most, because the injector pulls the released gate line down within nanoseconds, and a first step set by 1 us stopped on a time step too small in 5 of 10 held-off runs at 0 C on the schematic.

| Bench | Circuit | Figures |
|---|---|---|
| iref | IOUT_DIST into a source at 1.0 V, then 2.3 V, IOUT_AMP at 1.0 V | iref_ua at the run's temperature at both voltages; line_pct_v, the change of the output from VDD 3.0 V to 3.6 V over its value at 3.3 V; tc_ppm, the box coefficient at 1.0 V from a sweep of 0 to 120 C in 5 C steps over the current at 27 C |
| startup | the cell in six runs, one an operating point from .nodeset as the reference | iout_ratio, the ratio farthest from 1 of the output current and the voltages across R0 and RP over five runs; settle_us, the slowest held-off run's last time outside 1 % of the reference current |
| refloop | the cell with MN12's gate split off g2 and a Tian double-injection probe between them | phase_margin_deg at the loop gain's first unity crossing |

The five startup runs are the supply ramped from zero in 1 us and in 1 ms, each read after 2 ms, and the steady supply with the PTC loop, the NTC loop and both clamped in the zero state, each read after 500 us. A ramp starts from the operating point at 0 V, where every node is at zero. A held-off loop is clamped by .ic, which holds only during the operating point and is released at the start of the transient. With wire resistance the clamp holds the net's own node, and its other pieces follow through their wires. A held-off run still outside 1 % at the end of its transient prints no settle_us, and the row cannot pass. The startup_cut fault, which removes the PTC injector MN13, fails this row, because the PTC loop then stays off at 0 C.

The extracted netlist is flat, so g2 is one net and a plain deck cannot put a series source in it. refloop is therefore a command, `python3 benches/refloop.py`. It finds every sg13_hv_nmos with its gate on g2 and its drain and source on pg1 and r0, where a terminal may sit on any piece of its net, such as g2__label15xt9. It moves their gates to a new net, brings that net and the piece that the first gate sat on out as ports, and fails unless it finds at least one such device. A net whose name only begins like one of these, such as g2b, does not count.

## Results

These figures come from `signoff run signoff/cumbias.toml` on the work tree of commit 58a7fa9, outside CI, on the layout extracted with wire resistance and capacitance. Its spec and faults groups passed. Its lef and rebuilt checks failed only because the committed LEF views predated the layout, and the views were then written from that layout.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| iref_tc | at most 500 ppm/C | 121.1 ppm/C | ff_rhigh | 12.1 to 121.1 ppm/C |
| iref_value | 5 to 20 uA | 8.18 uA | ff_rhigh, 120 C | 8.18 to 12.22 uA |
| startup | 0.95 to 1.05 | 0.99996 | tt, 0 C | 0.99996 to 1.0000 |
| ref_loop_pm | at least 60 deg | 73.2 deg | ff_rlow, 0 C | 73.2 to 79.5 deg |
| iref_tc_stretch | at most 150 ppm/C | 121.1 ppm/C | ff_rhigh | met |
| iref_tc_mismatch | at most 500 ppm/C, 30 samples | 60.1 ppm/C | tt, sample 9 | met |
| iref_line | at most 0.1 %/V | 0.094 %/V | ff_rhigh | met |
| iref_line_ends | at most 0.1 %/V at 0 and 120 C | 0.102 %/V | ff_rhigh, 120 C | missed at that point alone |
| startup_time | at most 50 us | 0.71 us | ss_rhigh, 120 C | met |
| startup_time_low | at most 50 us at 2.97 V | 0.88 us | ss_rhigh, 120 C | met |
| ref_area | at most 4000 um2 | 8860 um2 | | missed |

| Corner | Settle at 3.3 V, 0 and 120 C (us) | Settle at 2.97 V, 0 and 120 C (us) | Line at 0, 27 and 120 C (%/V) | Loop margin at 0, 27 and 120 C (deg) | Coefficient (ppm/C) |
|---|---|---|---|---|---|
| tt | 0.43, 0.58 | 0.47, 0.70 | 0.062, 0.060, 0.064 | 73.8, 74.8, 78.6 | 12.1 |
| ss_rhigh | 0.49, 0.71 | 0.56, 0.88 | 0.056, 0.055, 0.059 | 74.5, 75.4, 78.8 | 41.5 |
| ff_rlow | 0.34, 0.52 | 0.39, 0.60 | 0.071, 0.069, 0.075 | 73.2, 74.3, 78.4 | 44.6 |
| ss_rlow | 0.43, 0.61 | 0.53, 0.72 | 0.054, 0.057, 0.087 | 73.3, 74.2, 77.7 | 117.0 |
| ff_rhigh | 0.43, 0.46 | 0.47, 0.67 | 0.096, 0.094, 0.102 | 74.5, 75.6, 79.5 | 121.1 |

The line sensitivity at ff_rhigh and 120 C misses the iref_line_ends row by 2 %. The same design on the layout of commit 05f3314, which had one guard ring per unit and wider rows, gave 0.096 %/V there, so the more compact layout of commit 58a7fa9 costs about 0.006 %/V, for a cause not studied. These attempts are recorded for the row. The stack design gave 0.626 %/V at commit efee46e, the switched start-up with MP2C and longer cascodes gave 0.096 %/V at 05f3314 and 0.102 %/V at 58a7fa9, and MN4C and the cascode bias's NMOS at 8 um, after which `cumbias size bias` chose an NTC weight of 3/4, gave 0.110 %/V on the work tree of 58a7fa9 and were not kept.

The reference covers 8860 um2, against 6303 um2 with the stack design, because of the longer cascodes, MP2C, the start-up devices and the four-unit mirrors in two rows. Routing in Metal3 over the rows was not built, so the ref_area row is missed.

## Layout

`cumbias layout bias` writes build/layout/cumbias_ref.tcl from the rendered netlist, and Magic draws it with the kit's generators.

Devices of one kind, one finger size and one gate net are split into their unit fingers, one generator cell each, with a dummy unit at each row end whose terminals all sit on the supply. Every unit has one orientation. The generator draws each unit without a guard ring (`guard 0`), and `cumbias layout` draws one closed ring around each row of units instead: p+ around NMOS and n+ around PMOS, contacted along all four sides and strapped in Metal1, through the kit's own ring procedure. One NWell covers a PMOS item's rings and units. The outer source and drain stubs of neighbouring units stand 0.51 um apart, which puts their diffusions at the 0.21 um minimum. In an item with a row that rises in Metal4 they stand 0.62 um apart instead, so that the 0.40 um Metal4 pads of neighbouring stubs keep their spacing. A device that stands alone keeps the generator's own ring.

Items in one row stand 1.2 um apart between their ring centre lines. Beside a drawn ring, and between a PMOS and an NMOS item, they stand 1.8 um apart, so that their ThickGateOx stays 0.86 um apart. If you bring them closer, Magic bridges the gap and leaves a notch in the bridge where the two rings differ in height. At 1.8 um, the NWells of two PMOS items would stand closer than their 0.62 um spacing, so an NWell strip joins neighbouring PMOS items of one bulk, and PMOS items of different bulks stand 2.2 um apart.

The N1 mirror, MN3 and MN4 on gate n1, and the output mirror, MP4, MP5 and MP10 on gate po, stand in two rows on one centroid. Each row runs the devices forward and then backward in turn, and the upper row starts backward, so MN3 and MN4 stand A B B A over B A A B and the output mirror A B C C B A over C B A A B C. Each such device needs an even number of units, and `cumbias layout` refuses an odd count, naming the device. The other groups spread their units evenly along one row: the NTC mirror with its copy and bias source (gate pg1), the PTC mirror (pg2), the PMOS cascodes (pc), the beta multiplier (ng2) and the NMOS groups on nc. Two such groups of one unit height stack into one item of two rows, the wider row at the bottom and the rows' rings sharing a side, since the matched mirrors already give the NMOS and PMOS rows the height of two. The PMOS cascodes stand under the pg1 group and the NMOS cascodes on nc under the beta multiplier. Every other device sits alone in its own ring.

R0 and RP are one block of 30 single-stripe rppd cells, R0 and RP interleaved two to one, with a dummy stripe of the same size at each end, so that no working stripe sits at an end of the block. The stripes of each chain are joined at alternate ends, R0 on a Metal2 tier and RP on a Metal3 tier beyond the end pads, so each can pass the other's stripes. Each dummy's two ends are joined by Metal2 over its body and taken to the VSS track, so its ends and body all sit on VSS. The extraction then holds it as an rppd shorted to VSS, and the sign-off LVS drops it as a shorted dummy, as it drops the MOS dummies, so the schematic needs no dummy resistor.

The PMOS row takes its nets up into the top channel, the NMOS row down into the lower channel, and a bottom row of the capacitor, the resistor block and some one-row MOS items rises into the lower channel through Metal4. The upper rows of the NMOS items leave up into a middle channel between the NMOS and PMOS rows, and the lower rows of the PMOS items rise over their upper rows into the top channel through Metal4.

`cumbias layout` chooses the bottom row's MOS items by trying every choice of one-row items, PMOS before NMOS, and ranking the choices by the width of the widest of the three rows. It then draws the 40 narrowest choices in full and keeps the one of least area, since each choice also sets how many tracks the channels need. The reference has a dozen one-row items, so there are about 4000 choices, and the drawing takes about a second. In the layout at commit fd60bff the bottom row holds MPBP, MN10, MN13 and the NMOS group on nc of 1 um fingers beside the capacitor and the resistor block. Nets on each channel share Metal3 tracks where their spans leave room, and pg2 and ng2 never take neighbouring tracks where they run side by side. A net that reaches more than one channel crosses the rows on a Metal4 trunk near its middle. Each net is labelled on its track, so r0, rp and g2 can be probed after extraction.

The start-up devices of 0.3 um width leave their source and drain Metal1 under the area rule, so a Metal1 bar widens each on the side away from the gate. The gate contacts stand too close on the gate side, so `cumbias layout` refuses such a narrow device of more than one finger.

The capacitor's bottom plate, on Metal5, reaches VSS through a Metal5 tab and Via4, and its top plate, on TopMetal1, reaches g2 through a TopMetal1 strip, TopVia1 and a Metal5 island beside the plate. The sign-off run with `--only drc,lvs,pex` at commit fd60bff measured an area of 8860 um2, 143.55 by 61.72 um in the GDS, against the 4000 um2 that the ref_area stretch row aims at. At commit c21fb08, with a kit ring around every unit, it measured 13137 um2, 225.84 by 58.17 um.

Magic writes both resistor kinds without EXTBlock, so `cumbias gdsfix` adds it to each rppd cell, and would add nSD to an rhigh cell, before signoff reads the GDS.
