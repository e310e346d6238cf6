# cumbias

cumbias is a Python tool that sizes 3.3 V amplifiers and their bias on IHP SG13G2, and then proves its numbers on real blocks. Each block is drawn with the kit's Magic device generators, and the sign-off command runs the kit's DRC and LVS on it and measures it after extraction of wire resistance and capacitance over the corners of `signoff/cumbias.limits.toml`.

## The design

The project builds three blocks on the 3.3 V devices sg13_hv_nmos and sg13_hv_pmos, and the central block that joins two of them. Each is laid out and measured after extraction. What is not met stands in `signoff/pending`.

| Cell | Function | Guide |
|---|---|---|
| `cumbias_ref` | temperature-compensated current reference with two 10 uA PMOS outputs | `doc/reference.md` |
| `cumbias_opamp` | two-stage Miller op-amp, biased by a current into an NMOS diode | `doc/amplifier.md` |
| `cumbias_amp` | the central block, the reference and the amplifier with IOUT_AMP wired to IBIAS | `doc/amplifier.md` |
| `cumbias_dist` | cascoded four-output distribution cell | `doc/distribution.md` |

The reference sums two currents at node N1. The NTC branch is a threshold-referenced self-bias, in which MN11 holds its gate-source voltage across R0, with a cap_cmim on its loop's gate node g2 for phase margin. The PTC branch is a beta multiplier with resistor RP. Each loop has its own switched start-up, an injector whose gate a copy of the loop's current pulls off once the loop runs, and both resistors are rppd chains, interleaved in one block. The sum at N1 is mirrored into a PMOS diode, and both outputs are PMOS sources from it. Every device whose drain would follow the supply has a low-voltage cascode, and every ratio that sets the output repeats one unit device.

| Port of cumbias_ref | Kind | Function |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | supply | ground and substrate |
| IOUT_AMP | current output | sourced (PMOS) into the amplifier's bias diode |
| IOUT_DIST | current output | sourced (PMOS) into the distribution cell's input |

The amplifier is an NMOS pair with a PMOS mirror load, followed by a PMOS common-source stage on an NMOS sink, compensated by Cc in series with Rz. Its tail and sink repeat the bias diode's unit, so its currents follow the reference. The input pair is a common-centroid array with dummies, and every device group sits in its own guard ring.

| Port of cumbias_amp | Kind | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V and ground |
| INP, INN | analog input | common-mode range 0.7 to 2.8 V at tt and 27 C, as the amplifier guide gives under Input range and load |
| OUT | analog output | drives 5 pF parallel to 50 kohm to VSS, and up to 11 pF with 55 deg of phase margin at every corner and temperature, as the amplifier guide gives under Input range and load |
| IREF | current output | the reference's IOUT_DIST, for the distribution cell |

The distribution cell sinks the reference's IOUT_DIST into a cascoded NMOS diode and gives four 1:1 cascoded copies. The input current through a resistor sets the cascodes' gate above the mains', so the cell needs no other bias.

| Port of cumbias_dist | Kind | Function |
|---|---|---|
| VDD | supply | 3.3 V, not used inside the cell |
| VSS | supply | ground and substrate |
| IIN | current input | the reference's IOUT_DIST |
| OUT1 to OUT4 | current outputs | cascoded sinks, 1:1 copies of IIN, from 1.0 V up to VDD |

`cumbias size bias` writes the reference's sizes into `design/bias.toml`. `cumbias size opamp` writes the amplifier's into `design/opamp.toml` from the sizing specification `spec/opamp_hv33.toml`, and `cumbias size dist` writes the distribution cell's into `design/dist.toml` from `spec/dist_hv33.toml`.

## Setting up

The machine must already provide these, and `.ci/run` checks each before it builds.

- ngspice, Magic, Netgen, KLayout, xschem and OpenVAF on the PATH
- the IHP SG13G2 kit under `PDK_ROOT` (the default is `/opt/pdk`)
- the sign-off command `signoff`, which the project needs and does not ship
- Python 3.11 or later, with venv

On a fresh machine, two commands set everything up.

```
make
make check
```

`make` creates the Python environment `.venv` with jinja2, klayout, matplotlib, numpy and pytest from PyPI, and installs cumbias into it from `src/` with its `cumbias` command. It then renders the netlists into `build/rebuilt`, runs both sizers again into `build/rebuilt/design`, draws every layout with Magic into `build/gds`, writes its LEF into `build/lef`, and runs the project's own layout checks on each layout. `make check` builds, runs the tests with pytest, compares the sizers' predictions with the schematic, and then runs `signoff run signoff/cumbias.toml`, printing the time of each stage. CI runs the same through `.ci/run`, and then prints each bench's time with `cumbias times`.

The tests print one line each as they run and every failure in full. The figures that each test compares go to `build/test/figures.txt`.

Read the last line of the sign-off output. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, so the design is not finished. SIGNOFF FAIL and SIGNOFF ERROR stop `make check`.

## Make targets

| Target | What it does |
|---|---|
| `all` | the default, runs `venv`, `netlists`, `designs` and `layouts`, and compiles the behavioural model into `build/model/cumbias_amp.osdi` with OpenVAF |
| `cells` | renders the committed netlists in `cells/` and `benches/cumbias_ref_state.spice` from the design files |
| `netlists` | renders the same files, and the behavioural model's wrapper, into `build/rebuilt` for the rebuilt check |
| `designs` | sizes the three blocks into `build/rebuilt/design` for the rebuilt check |
| `design` | sizes the three blocks into the committed `design/bias.toml`, `design/opamp.toml` and `design/dist.toml`, and renders the amplifier's and the distribution cell's netlists |
| `accuracy` | runs `cumbias accuracy bias`, `opamp`, `dist` and `model` |
| `bench` | runs `cumbias bench opamp --short` |
| `layouts` | draws `cumbias_ref`, `cumbias_opamp`, `cumbias_amp` and `cumbias_dist` into `build/gds` with Magic, adds the resistor layers, writes their LEF into `build/lef`, and runs the layout checks |
| `check-layout` | runs `cumbias rings` on every layout and `cumbias centroid` on the three that hold the input pair or a matched mirror, rebuilding the layouts first where a source changed |
| `symbols` | writes the committed xschem symbols in `symbols/` from the netlists |
| `views` | builds the layouts and the behavioural model, and then runs `cumbias views`, which writes an xschem symbol, LEF, a Verilog-A model compiled by OpenVAF, and a datasheet |
| `crossings` | runs the crossing study outside CI into `build/crossings`, as `doc/crossings.md` describes |
| `datasheet` | writes `doc/datasheet.md` and its plots from the last full sign-off run in `build/signoff/cumbias`, on a work tree without uncommitted changes |
| `lut` | regenerates the committed gm/ID tables in `tests/cases/lut/` with `cumbias lut --commit` |
| `test` | runs pytest, after drawing the reference's layout that two tests read |
| `signoff` | runs `signoff run signoff/cumbias.toml` |
| `check` | runs `all`, `test`, `accuracy` and `signoff` in turn and times each |
| `clean` | removes `build/` |

## Commands

Run the commands from the repository's root as `.venv/bin/cumbias COMMAND`, or as `cumbias COMMAND` with the environment active (`source .venv/bin/activate`).

| Command | What it does |
|---|---|
| `cumbias netlist [--root DIR]` | renders `cells/cumbias_ref.spice`, `benches/cumbias_ref_state.spice`, `cells/cumbias_opamp.spice`, `cells/cumbias_amp.spice` and `cells/cumbias_dist.spice` under DIR, by default the root |
| `cumbias branches` | runs the NTC and the PTC branch alone at the five corners over 0 to 120 C, and prints each branch's current at 27 C and its slope, the box coefficient of their sum, and the NTC weight that gives the least worst coefficient |
| `cumbias op [--corner NAME] [--temp T]` | prints the running node voltages of `cells/cumbias_ref.spice` as the design file's `[operating_point]` table, and each start-up injector's gate voltage, threshold and drain current |
| `cumbias op --injectors` | checks both start-up injectors at every corner, at 0, 27 and 120 C and at 2.97 and 3.63 V, and exits with status 1 where a gate sits less than 0.3 V below its threshold or a drain current is 10 pA or more |
| `cumbias size bias --tc-window 0:120 [--max-ppm P] [--out FILE]` | sizes the reference from branch runs at the five corners, predicts each branch's current and slope from the tables, and writes both into the design file; by default it must meet the iref_tc limit |
| `cumbias size opamp --spec FILE [--out FILE] [--cells DIR] [-v]` | searches the length and gm/ID of each device role, the unit counts, Cc and Rz from the tables at every corner and temperature, runs the chosen design's loop on the schematic where its predicted margin is least, writes `design/opamp.toml` with its predictions, and renders the amplifier's netlists into `cells/`; it prints one line for each count of current units, and with `-v` one more line for the best design of each split of that count |
| `cumbias size dist --spec FILE [--out FILE] [--cells DIR]` | sizes the distribution cell from the tables at every corner and temperature, writes `design/dist.toml` with its predictions, and renders `cells/cumbias_dist.spice` |
| `cumbias accuracy bias` | sweeps the whole cell at tt and prints each branch slope predicted from the tables beside ngspice's, and a miss where they differ by more than 20 % |
| `cumbias accuracy opamp` | runs the central block's schematic at tt and 27 C and prints each predicted figure beside ngspice's, and a miss where they differ by more than 20 % |
| `cumbias accuracy dist` | runs the distribution cell's schematic at tt and each temperature of its spec, fed by the predicted current, and prints each predicted figure beside ngspice's, and a miss where they differ by more than 20 % |
| `cumbias accuracy model` | runs the loop and step benches on the Verilog-A model of cumbias_amp and, through `signoff sim`, on the extracted transistor netlist, at tt and 27 C and at ss_rhigh and 120 C, and prints both side by side, with a miss where they differ by more than 20 % |
| `cumbias model [--root DIR]` | renders the behavioural model's wrapper `benches/model/cumbias_amp.spice` under DIR from `design/opamp.toml` |
| `cumbias bench opamp [--short]` | runs the amplifier's six benches on the schematic through `signoff sim` and prints what it prints; when a run fails, its last line names the first run that ngspice failed on |
| `cumbias layout bias`, `opamp`, `amp` or `dist` | writes `build/layout/CELL.tcl` for Magic from `cells/CELL.spice`, for cumbias_ref, cumbias_opamp, cumbias_amp or cumbias_dist |
| `cumbias rings GDS ...` | checks that every MOS gate lies in a closed guard ring of its tap kind (p+ around NMOS, n+ in NWell around PMOS), contacted and strapped in Metal1, and prints "guard ring missing" with the gate's place where one does not |
| `cumbias centroid GDS [--pair FIRST SECOND] [--gate NET ...]` | finds the input pair's gates and those of each matched mirror in the layout, and prints the distance between the gate-area centroids of INP and INN, and the greatest distance between those of a mirror's devices, which it tells apart by the nets beside their gates. It prints "centroid broken" where a distance exceeds 0.05 um, the counts or areas differ, a group has no gates, or a row lacks a dummy at an end. It checks the pair and the mirrors that the cell's blocks draw, or those that `--pair` and `--gate` name, and the pair INP INN in a cell of no block |
| `cumbias lut --dev DEVICE --l L1,L2,... [--commit]` | sweeps sg13_hv_nmos or sg13_hv_pmos at tt, ss and ff, at 0, 27 and 120 C, at VDS of 0.3, 0.6 and 1.65 V and at VSB of 0, 0.2, 0.4, 0.8, 1.2 and 1.6 V, and writes `build/lut/DEVICE_CORNER.csv` with ID/W, gm/ID, gm/gds, ft, VTH and VDSAT over VGS from 0 to 2 V, or with `--commit` the committed `tests/cases/lut/DEVICE_CORNER.csv` |
| `cumbias lut --plot` | draws the gm/ID design charts into `build/lut/` |
| `cumbias symbols [--root DIR]` | writes `symbols/CELL.sym` for the four cells from `cells/CELL.spice`, with the pins in the subcircuit's port order |
| `cumbias datasheet [--run DIR] [--out FILE]` | writes the datasheet and its plots from a finished sign-off run, and refuses a run that lacks a figure or a work tree with uncommitted changes |
| `cumbias views [--run DIR]` | writes an xschem symbol and LEF for each cell, a Verilog-A model compiled by OpenVAF, and a datasheet from the sign-off run in DIR, by default `build/signoff/cumbias`, as the Views section describes |
| `cumbias times [--run DIR]` | prints each bench's number of runs and their time in the sign-off run in DIR, by default `build/signoff/cumbias`, the longest first, each run from its deck or command line being written to the last write of its log |
| `cumbias gdsfix IN OUT` | adds EXTBlock to every rppd and rhigh and nSD to rhigh alone, because Magic writes neither, and writes nothing when a resistor's kind is unclear |

These options and rules hold for the commands above.

- `--corner` takes a corner of `signoff/cumbias.limits.toml`: tt, ss_rhigh, ff_rlow, ss_rlow or ff_rhigh.
- `--tc-window LOW:HIGH` takes the coefficient's window in C, low below high, a whole number of 5 C steps long, within -55 to 150 C.
- `--kit` names the process kit. Only ihp-sg13g2 is installed, and any other name is refused.
- `cumbias branches` runs the committed design's own branches, so the NTC weight that it prints is a factor on the design's weight, not a weight of its own.
- A sizer given `--out` writes nothing else in the work tree. Its netlists go into the folder that `--cells` names, or else beside the design file. Without `--out` the design file goes into `design/` and its netlists into `cells/`.
- `cumbias size opamp` checks that the tables hold every temperature of the specification and every length that it gives, and ends with a table error before the search when they do not. When no design meets the targets, it names the target farthest out of reach and the best value that any design reached for it.
- A table is read at one of its temperatures, and between its points of L, VDS and VSB. A point beyond the table's ends is a table error, never an extrapolation.
- `cumbias accuracy` compares a gain as its ratio in V/V, with its dB beside it, since 20 % of a figure in dB lets a factor of six pass. A gain change over temperature is a difference, so it is compared as that difference in dB.
- `cumbias accuracy bias`, `opamp` and `dist` refuse a netlist in `cells/` that differs from the one that the design files render, naming both, since its figures would belong to another design.
- Every command runs ngspice in a folder of its own process, `build/runs/PID-XXXXXXXX`, so two commands started at once never share a file. The command removes the folder when it ends well and keeps it when it fails, for you to read the decks and logs that its message names. `cumbias bench` always keeps it, and prints where.
- `cumbias lut` writes all three corners of a device or none. Without `--commit` it writes them into `build/lut/`, and the committed tables in `tests/cases/lut/` stay as they were. With `--commit` it replaces the committed tables, but first reads the tt table's lengths and refuses to drop one that a device of that kind uses in `design/bias.toml`, `design/opamp.toml`, `design/dist.toml` or the sizing specification that a design file names. It also refuses when one of those files is missing or unreadable.

A command ends with exit status 0 when it has done its work. `cumbias rings` and `cumbias centroid` end with exit status 1 when the layout breaks their rule. A command refuses a bad input or a failed simulation with one line that starts with `cumbias:` and names what is wrong, exit status 2, and no file changed. Ctrl-C ends it with `cumbias: interrupted` and exit status 130. A command writes its files together, all of them or none, so Ctrl-C before the first file is replaced leaves every file as it was. Ctrl-C after that is held until the last file is replaced.

## Changing the design

The design files are written by the sizers, so you change a sizer, its window or its specification, not the files.

1. Run `make design`, which sizes the reference, the amplifier and the distribution cell into `design/`, and renders the amplifier's and the distribution cell's netlists.
2. Run `make cells` to re-render every committed netlist and `benches/cumbias_ref_state.spice`.
3. Run `make views` to refresh the committed `lef/` and `symbols/`, and the datasheet where the last sign-off run matches the work tree.
4. Run `make check`, and commit the design files with the files they changed.

Never edit a design file, a netlist or the state file by hand. The rebuilt check holds each of them and the LEF to the ones just built, and fails on any difference. A build from a design file never sizes again, so a planted fault in a design file reaches the netlist and the layout.

## Benches

Sign-off extracts every cell with Magic, wire resistance and capacitance both (`parasitics = "rc"` in `signoff/cumbias.toml`), and runs every bench on the extracted netlist at the five corners. In that netlist a net is split into pieces, the net's own name and pieces named NET__N joined by wire resistors. The limits are in `signoff/cumbias.limits.toml`. Each bench is a file in `benches/`: `iref.sp` and the commands `startup.py` and `refloop.py` for the reference, `loop.sp`, `drift.sp`, `supply.sp`, `step.sp`, `psrr.sp` and `offset.sp` for the amplifier, and `dist.sp` for the distribution cell. A deck includes its cell through one line at its top, `.include ../cells/CELL.spice`, so a test points it at another netlist by placing that netlist where the line looks. A command writes its own decks from the template of the same name beside it, `startup.sp` or `refloop.sp`, and includes the netlist that sign-off names in `SIGNOFF_NETLIST`, so a test sets that variable to a case.

The iref bench holds IOUT_AMP at 1.0 V and feeds IOUT_DIST into a source at 1.0 V and then at 2.3 V. The startup bench compares the reference after a supply ramp, or after a loop was held off, with a reference point. That point is an operating point started by `.nodeset` from the running voltages. Each of its six circuits runs in an ngspice run of its own, and the command prints each run's ratios on its progress lines.

| Bench | Figure | Meaning |
|---|---|---|
| iref | `iref_ua` | current sourced out of IOUT_DIST at the run's temperature, positive when sourced, printed at 1.0 V and then at 2.3 V |
| iref | `tc_ppm` | box coefficient at 1.0 V over 0 to 120 C in 5 C steps, the greatest minus the least current over the current at 27 C times 120, in ppm/C |
| iref | `line_pct_v` | change of the output current from VDD 3.0 V to 3.6 V over its value at 3.3 V, in %/V |
| startup | `ramp1_*`, `ramp2_*` | ratios 2 ms after a supply ramp from zero in 1 us and in 1 ms, printed on progress lines |
| startup | `offp_*`, `offn_*`, `offb_*` | ratios at a steady supply 500 us after the PTC loop, the NTC loop or both start in the zero-current state, printed on progress lines |
| startup | `iout_ratio` | the ratio farthest from 1 of all the above, each taken for the output current and the voltages across R0 and RP |
| startup | `settle_us` | the slowest held-off run's last time outside 1 % of the reference point's output current |
| refloop | `phase_margin_deg` | phase margin of the NTC loop, broken at MN12's gate by `benches/refloop.py` in the extracted netlist |

The six amplifier benches run cumbias_amp as a unity-gain follower with INP at vdd/2, a load of 5 pF parallel to 50 kohm, and IREF held at 1.0 V. `doc/amplifier.md` describes them.

| Bench | Figure | Meaning |
|---|---|---|
| loop | `dc_gain_db`, `ugf_mhz`, `phase_margin_deg` | loop gain at 10 Hz, its unity crossing and the phase margin there, from a double-injection probe at OUT |
| drift | `gain_change_db` | the greatest minus the least loop gain at 10 Hz over 0 to 120 C in 10 C steps |
| supply | `idd_ua` | current out of VDD, the load's included |
| step | `slew_vus` | the slower of the rising and falling 20 to 80 % slopes for 1 V input steps |
| psrr | `psrr_1k_db` | -20 log10 of OUT over VDD at 1 kHz |
| offset | `vos_mv` | OUT minus the input, under mismatch |

The dist bench feeds cumbias_dist from cumbias_ref, holds IOUT_AMP at 1.0 V, and holds the four outputs together at 1.0 V, 1.5 V and 3.0 V through one ammeter each.

| Bench | Figure | Meaning |
|---|---|---|
| dist | `copy_error_pct` | the worst of the four outputs' copy errors, the absolute value of Iout over Iin less one, at 1.0 V and at 3.0 V, in % |
| dist | `rout_mohm` | the least of the four output resistances from 1.5 V to 3.0 V, in Mohm |

The amplifier's decks set `.options rshunt=1e12`, because without it the follower's operating point on the Verilog-A model gave a loop gain of zero. The reference's and the distribution cell's decks run without it.

## Views

`cumbias views` writes an xschem symbol, LEF, a Verilog-A model compiled by OpenVAF, and a datasheet. Run `make views`, which builds the layouts and the model and then runs the command.

| View | Where | Made by |
|---|---|---|
| LEF abstracts | `lef/CELL.lef` | Magic's `lef write`, copied from `build/lef/` by `cumbias views`; the rebuilt check holds them |
| xschem symbols | `symbols/CELL.sym` | `cumbias views` or `cumbias symbols`; the rebuilt check holds them |
| Verilog-A model of cumbias_amp | `veriloga/cumbias_amp.va` | written from the figures at tt and 27 C after extraction, compiled by OpenVAF into `build/model/cumbias_amp.osdi` by `cumbias views` |
| Model wrapper, one section per corner | `benches/model/cumbias_amp.spice` | `cumbias views` or `cumbias model [--root DIR]`, from the sizer's predictions in `design/opamp.toml`; the rebuilt check holds it |
| Datasheet | `doc/datasheet.md` and `doc/datasheet/` | `cumbias views` or `make datasheet`, from a full sign-off run |

The command checks every cell before it writes anything. It refuses a layout in `build/gds/` older than its netlist in `cells/`, a LEF in `build/lef/` older than its layout, a missing OpenVAF or a missing `veriloga/cumbias_amp.va`, and names the make target to run. It then writes the symbols, the LEF, the model wrapper and the datasheet together, all of them or none.

The datasheet comes from the last sign-off run in `build/signoff/cumbias`, or in the folder that `--run` names, and the command prints the run's folder, verdict and commit. When there is no run, or the work tree no longer matches the commit that the run read, the command prints one line saying so, keeps the datasheet as it is, and writes the other views. A garbled report, or one that lacks a figure, is refused like any other bad input.

A symbol's instance line in xschem's SPICE netlist lists the nets in the subcircuit's port order. The symbols do not define the subcircuits, so include `cells/CELL.spice` in your testbench.

To use the model in ngspice, load the compiled file with `osdi build/model/cumbias_amp.osdi` in a `.control` block or with `pre_osdi` in a `.spiceinit`. Then pick a corner of `signoff/cumbias.limits.toml` with `.lib benches/model/cumbias_amp.spice ss_rhigh`, which defines the subcircuit cumbias_amp with the cell's ports for that corner. The model is fitted to the figures at tt and 27 C after extraction, and follows the corner and ngspice's temperature by the ratios of the sizer's predictions to those at tt and 27 C. It holds with the benches' load of 5 pF parallel to 50 kohm. `doc/amplifier.md` gives its parameters and ratios and how it compares with the transistors at tt and 27 C and at ss_rhigh and 120 C.

## Planted faults

Sign-off plants each fault in a copy of the project. A design or template fault is rebuilt with `make cells layouts` and must turn the named sign-off check from pass to fail. A layout fault must make `make check-layout` fail with the named message.

| Fault | Patch | Caught by |
|---|---|---|
| ptc_widened | `tests/faults/ptc_widened.patch` widens RP from 1.00 um to 1.50 um in `design/bias.toml` | `spec:iref_tc` |
| startup_cut | `tests/faults/startup_cut.patch` cuts MN13, the PTC loop's start-up injector, from the template | `spec:startup` |
| cc_halved | `tests/faults/cc_halved.patch` halves Cc's area in `design/opamp.toml` | `spec:phase_margin` |
| guard_ring | `tests/faults/guard_ring.patch` draws the rows of the input pair's array without their shared guard ring | `make check-layout`, "guard ring missing" |
| centroid | `tests/faults/centroid.patch` places the pair AABB in both rows, without swapping A and B in the upper row | `make check-layout`, "centroid broken" |

## Crossing study

`doc/crossings.md` gives the shortest benches of each block at the supply's ends, 2.97 V and 3.63 V, crossed with the slow and cold, fast and hot, and passive-against-transistor corners. `study/crossings.toml` adds those corners on top of `signoff/cumbias.toml` without changing a limit, and `make crossings` runs them.

## Open items

`signoff/pending` lists every item that is not met yet, one row each with its reason, and `.ci/run` prints it after `make check`. When an item is met, remove its row. The list may only shrink, except for a row starting with 'tool:' where the sign-off command itself is wrong.

A stretch row gates nothing, so the sign-off command prints a missed stretch row as a note, with its worst figure, and refuses a pending row for it. Read those notes in the spec group of the output.
