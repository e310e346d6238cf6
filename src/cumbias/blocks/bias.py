"""Reference block"""

import itertools
import math
from pathlib import Path

from .. import accuracy, design, files, kit, layout, lut, netlist, ngspice

# Layout: ports in order, and the nets whose tracks must not run side by side, since their coupling
# set the supply rejection of the first build
PORTS = ["VDD", "VSS", "IOUT_AMP", "IOUT_DIST"]
APART = [("pg2", "ng2")]

# Gates of the mirrors drawn on one centroid: the sum at N1 and the output mirror
MATCHED = ("n1", "po")


# Choices of the bottom row's MOS items drawn in full to find the least area, narrowest first
DRAWN_CHOICES = 40


def floorplan(devices):
    """The reference's rows, bottom first: capacitor, resistors and the one-row MOS items that balance the rows
    rising into the lower channel, the NMOS row leaving down into it, and the PMOS row leaving up into the upper
    channel. The upper rows of two-row NMOS items leave up into a channel between the NMOS and PMOS rows, and
    the lower rows of two-row PMOS items rise over their upper rows."""
    pmos = [device for device in devices if device.kind == "pmos"]
    nmos = [device for device in devices if device.kind == "nmos"]
    resistors = [device for device in devices if device.kind in ("rppd", "cap_cmim")]
    if not pmos or not nmos:
        raise layout.LayoutError("cumbias_ref needs both a PMOS and an NMOS row")
    for device in resistors:
        if device.kind == "rppd" and device.fingers % 2:
            raise layout.LayoutError(f"{device.name}: an odd number of stripes leaves one end at the bottom")

    # Split matched devices into unit rows, stack the rows of unit groups in pairs, and interleave the rppd
    # chains of one length
    pmos_items = stacked(layout.units_of(pmos, "VDD", MATCHED))
    nmos_items = stacked(layout.units_of(nmos, "VSS", MATCHED))
    chains = [device for device in resistors if device.kind == "rppd"]
    lengths = {device.l for device in chains}
    block = layout.interleave(chains) if len(chains) == 2 and len(lengths) == 1 else []
    bottom_items = [[[device]] for device in resistors if not block or device.kind != "rppd"]
    if block:
        bottom_items.append([block])
    blocks = [(block, chains)] if block else []

    # Rank every choice of one-row MOS items moved down to the resistors' row, PMOS before NMOS, by the width
    # of the widest row; a dozen such items give a few thousand choices
    movable = [item for items in (pmos_items, nmos_items) for item in items if len(item) == 1]
    choices = []
    for mask in itertools.product((False, True), repeat=len(movable)):
        moved = [item for item, down in zip(movable, mask) if down]
        rows = [[item for item in items if not any(item is other for other in moved)]
                for items in (pmos_items, nmos_items)]
        if all(rows):
            width = max(layout.items_width(items) for items in (*rows, bottom_items + moved))
            choices.append((round(width, 6), len(moved), mask, rows, bottom_items + moved))
    choices.sort(key=lambda choice: choice[:3])

    # Draw the narrowest choices and keep the least area, since each choice also sets the channels' tracks
    plans = [rows_of(bottom, nmos_row, pmos_row, blocks)
             for _, _, _, (pmos_row, nmos_row), bottom in choices[:DRAWN_CHOICES]]
    return min(plans, key=lambda plan: layout.area_of(layout.draw("cumbias_ref", plan, PORTS, APART)[2]))


def stacked(items):
    """Items with the one-row unit groups of one height stacked in pairs, widest first, the wider row of a pair
    at the bottom. Each pair takes the place of its wider row; the NMOS and PMOS regions already hold the two
    rows of a matched mirror, so a pair adds no height. Rows of unequal height stay apart, since the ring of
    the lower one would stand too far from its units for their ThickGateOx to merge with the ring's."""
    groups = sorted((item for item in items if len(item) == 1 and layout.shares_ring(item[0])),
                    key=lambda item: (layout.item_height(item), -layout.row_width(item[0])))
    pairs, upper = {}, set()
    for _, same in itertools.groupby(groups, key=layout.item_height):
        same = list(same)
        for wider, narrower in zip(same[::2], same[1::2]):
            pairs[id(wider)] = [wider[0], narrower[0]]
            upper.add(id(narrower))
    return [pairs.get(id(item), item) for item in items if id(item) not in upper]


def rows_of(bottom_items, nmos_items, pmos_items, blocks):
    """The plan of one choice of rows. A channel opens above the NMOS row for the upper rows of its two-row
    items."""
    if any(len(item) > 1 for item in nmos_items):
        rows = [layout.CHANNEL, layout.Region(nmos_items, (-1, +1)), layout.CHANNEL,
                layout.Region(pmos_items, (+1,)), layout.CHANNEL]
    else:
        rows = [layout.CHANNEL, layout.Region(nmos_items, (-1,)), layout.Region(pmos_items, (+1,)), layout.CHANNEL]
    if not bottom_items:
        return rows
    return [layout.Region(bottom_items, (+1,), rises=True, blocks=blocks), *rows]


# Branch runs

STEP_C = design.STEP_C
WINDOW = (0.0, 120.0)
LIMITS = "signoff/cumbias.limits.toml"
TEMPLATES = ("branch_sweep.sp.j2", "chain_sweep.sp.j2")
WEIGHTS = [0.80 + 0.01 * k for k in range(46)]


def checked_sweep(currents, nominal):
    """Refuse a sweep that cannot give a coefficient: fewer than two points, a NaN or a zero at 27 C."""
    if len(currents) < 2:
        raise ValueError(f"a temperature sweep needs two points or more, this one has {len(currents)}")
    if not all(math.isfinite(value) for value in currents):
        raise ValueError("the temperature sweep holds a current that is not a number")
    if not math.isfinite(nominal):
        raise ValueError("the current at 27 C is not a number")
    if not nominal:
        raise ValueError("the current at 27 C is zero")


def box_ppm(currents, nominal, span=120.0):
    """Box coefficient in ppm/C over a window of span C."""
    checked_sweep(currents, nominal)
    return (max(currents) - min(currents)) / (abs(nominal) * span) * 1e6


def slope_ppm(currents, nominal, span=120.0):
    """End-point slope in ppm/C over a window of span C."""
    checked_sweep(currents, nominal)
    return (currents[-1] - currents[0]) / (abs(nominal) * span) * 1e6


def best_weight(curves, weights=WEIGHTS):
    """The NTC weight w that makes the worst box coefficient of the output least over the corners."""
    scores = []
    for weight in weights:
        worst = max(box_ppm(*output_curve(*parts, weight)) for parts in curves.values())
        scores.append((worst, weight))
    worst, weight = min(scores)
    return weight, worst


def read_sweeps(output, count, points):
    """The currents of each length's temperature sweep and its value at 27 C."""
    found = []
    for k in range(count):
        sweep = [row[-1] for row in ngspice.table(output, f"sweep{k}")]
        if len(sweep) != points:
            raise ngspice.SimulationError(f"sweep {k} has {len(sweep)} points, not {points}")
        found.append((sweep, ngspice.table(output, f"nominal{k}")[0][-1]))
    return found


CHAIN_UA = 10.0
PARTS = ("ntc", "ptc", "chain")


def jobs_of(values, window, folder, lengths=None):
    """Each branch alone into a source at the n1 voltage, and the output stage fed 10 uA, at every corner."""
    jobs = []
    for corner in ngspice.corners():
        for part in PARTS:
            if part == "chain":
                body = netlist.render("chain_sweep.sp.j2", dict(values, current_ua=CHAIN_UA, window=window, step=STEP_C))
            else:
                body = netlist.render("branch_sweep.sp.j2", dict(values, branch=part, lengths=lengths,
                                                                 window=window, step=STEP_C))
            jobs.append(((corner["name"], part), Path(folder) / f"{corner['name']}_{part}",
                         f"{part} at {corner['name']}", body, corner))
    return jobs


def output_curve(ntc, ptc, chain, weight=1.0):
    """Output current over temperature: the weighted sum of the branches through the output stage's gain."""
    (ntc, ntc27), (ptc, ptc27), (gain, gain27) = ntc, ptc, chain
    return [(weight * a + b) * g for a, b, g in zip(ntc, ptc, gain)], (weight * ntc27 + ptc27) * gain27


def run_branches(values, window=WINDOW, folder=None):
    folder = folder or ngspice.own_folder("branches")
    outputs = ngspice.run_all(jobs_of(values, window, folder), "branches:")
    points = round((window[1] - window[0]) / STEP_C) + 1
    return {corner["name"]: [read_sweeps(outputs[(corner["name"], part)], 1, points)[0] for part in PARTS]
            for corner in ngspice.corners()}


def summary(curves, span=120.0):
    """Per corner: branch currents at 27 C in uA, slopes of the branches and the output stage, box of the output."""
    rows = {}
    for name, parts in curves.items():
        (ntc, ntc27), (ptc, ptc27), (gain, gain27) = parts
        out, out27 = output_curve(*parts)
        rows[name] = {"ntc_ua": ntc27 * 1e6, "ntc_ppm": slope_ppm(ntc, ntc27, span),
                      "ptc_ua": ptc27 * 1e6, "ptc_ppm": slope_ppm(ptc, ptc27, span),
                      "gain_ppm": slope_ppm(gain, gain27, span),
                      "out_ua": out27 * 1e6, "box_ppm": box_ppm(out, out27, span)}
    return rows


def print_summary(rows):
    print(f"{'corner':10s} {'I1 uA':>7s} {'slope1':>7s} {'I2 uA':>7s} {'slope2':>7s} {'gain':>6s} {'out uA':>7s} {'box':>6s}  (ppm/C)")
    for name, row in rows.items():
        print(f"{name:10s} {row['ntc_ua']:7.3f} {row['ntc_ppm']:7.0f} {row['ptc_ua']:7.3f} {row['ptc_ppm']:7.0f} "
              f"{row['gain_ppm']:6.0f} {row['out_ua']:7.3f} {row['box_ppm']:6.1f}")


def branches(design_path="design/bias.toml", folder=None):
    values = design.load_bias(design_path)
    netlist.require(*TEMPLATES)
    ngspice.require()
    curves = run_branches(values, WINDOW, folder)
    print_summary(summary(curves))
    weight, worst = best_weight(curves)
    print(f"best NTC weight {weight:.2f}: worst box coefficient {worst:.1f} ppm/C")
    return curves


# Start-up: each loop's injector and the node on its gate, the limits that hold it off while the loop runs, and the
# supplies and temperatures where they are checked
INJECTORS = {"ntc": ("MN10", "sg1"), "ptc": ("MN13", "sg2")}
INJECTOR_MARGIN_V = 0.3
INJECTOR_CURRENT_A = 10e-12
STARTUP_SUPPLIES = (2.97, 3.63)
STARTUP_TEMPS = (0.0, 27.0, 120.0)


def cell_bench(cell, values, supply=3.3):
    """The whole cell with both outputs into 1.0 V, started from the design's running voltages."""
    guess = " ".join(f"v(xref.{node})={volts}" for node, volts in values["operating_point"].items())
    return [f".include {Path(cell).resolve()}", f"VDD vdd 0 {supply:g}", "VAMP amp 0 1.0", "VDIST dist 0 1.0",
            "XREF vdd 0 amp dist cumbias_ref", f".nodeset {guess}"]


def injector_prints():
    """ngspice lines that print each injector's gate voltage, threshold and drain current."""
    lines = ["echo begin injectors"]
    for name, gate in INJECTORS.values():
        device = f"@n.xref.x{name.lower()}.nsg13_hv_nmos"
        lines += [f"print v(xref.{gate})", f"print {device}[vth]", f"print {device}[ids]"]
    return lines + ["echo end injectors"]


def injector_rows(output, where):
    """{loop: (gate V, threshold V, drain current A)} from the printed table of one run."""
    values = [row[-1] for row in ngspice.table(output, "injectors")]
    if len(values) != 3 * len(INJECTORS):
        raise ngspice.SimulationError(f"{where}: the operating point printed {len(values)} injector values, "
                                      f"not {3 * len(INJECTORS)}")
    return {loop: tuple(values[3 * k:3 * k + 3]) for k, loop in enumerate(INJECTORS)}


def operating_point(cell="cells/cumbias_ref.spice", design_path="design/bias.toml", folder=None,
                    corner_name="tt", temperature=27.0, values=None, quiet=False):
    """Print the reference's running node voltages as the design file's table, and each injector's state."""
    # Check the inputs before the run
    values = values or design.load_bias(design_path)
    if not (math.isfinite(temperature) and design.TEMPERATURE_RANGE[0] <= temperature <= design.TEMPERATURE_RANGE[1]):
        raise ngspice.SimulationError(f"--temp {temperature:g}: the temperature must lie within "
                                      f"{design.TEMPERATURE_RANGE[0]:g} to {design.TEMPERATURE_RANGE[1]:g} C")
    corners = {corner["name"]: corner for corner in ngspice.corners()}
    if corner_name not in corners:
        raise ngspice.SimulationError(f"--corner {corner_name}: the limits file has no such corner; "
                                      f"use {', '.join(corners)}")
    files.existing(cell, "netlist")
    ngspice.require()

    # Print the node voltages and the injectors at the operating point
    nodes = design.NODES
    body = "\n".join([
        *cell_bench(cell, values),
        ".control", "set num_threads=1", f"option temp={temperature:g}", "op", "echo begin nodes",
        *(f"print v(xref.{node})" for node in nodes), "echo end nodes", *injector_prints(), ".endc"])
    output = ngspice.run(Path(folder or ngspice.own_folder("op")), f"cumbias_ref operating point at {corner_name}", body,
                         corners[corner_name])
    volts = [row[-1] for row in ngspice.table(output, "nodes")]
    if len(volts) != len(nodes):
        raise ngspice.SimulationError("the operating point printed too few values")
    injectors = injector_rows(output, f"{corner_name} at {temperature:g} C")
    if quiet:
        return dict(zip(nodes, volts))
    print(f"# {corner_name} at {temperature:g} C")
    print("[operating_point]")
    for node, value in zip(nodes, volts):
        print(f"{node} = {value:.4f}")
    for loop, (gate, threshold, current) in injectors.items():
        name, node = INJECTORS[loop]
        print(f"# {loop.upper()} injector {name}: {node} {gate:.3f} V, threshold {threshold:.3f} V, "
              f"{threshold - gate:.3f} V below it, drain current {abs(current):.2e} A")
    return dict(zip(nodes, volts))


def injector_jobs(cell, values, folder, corners):
    """One operating point of the whole cell per corner, temperature and start-up supply."""
    jobs = []
    for corner in corners:
        for temperature in STARTUP_TEMPS:
            for supply in STARTUP_SUPPLIES:
                name = (corner["name"], temperature, supply)
                body = "\n".join([*cell_bench(cell, values, supply), ".control", "set num_threads=1",
                                  f"option temp={temperature:g}", "op", *injector_prints(), ".endc"])
                jobs.append((name, Path(folder) / f"{corner['name']}_{temperature:g}_{supply:g}",
                             f"injectors at {corner['name']}, {temperature:g} C and {supply:g} V", body, corner))
    return jobs


def injector_table(cell, values, folder, corners=None):
    """Rows (corner, temperature, supply, loop, gate V, threshold V, drain current A) of every injector."""
    corners = corners or ngspice.corners()
    outputs = ngspice.run_all(injector_jobs(cell, values, folder, corners), "injectors:")
    rows = []
    for (corner, temperature, supply), output in outputs.items():
        for loop, state in injector_rows(output, f"{corner} at {temperature:g} C and {supply:g} V").items():
            rows.append((corner, temperature, supply, loop, *state))
    return rows


def injector_verdict(rows):
    """The row of least margin below threshold and the row of greatest drain current for each loop, and a finding
    for every row that misses a limit; a value that is not a number is a finding."""
    if not rows:
        raise ngspice.SimulationError("no injector operating point to judge")
    worst, findings = {}, []
    for row in rows:
        if len(row) != 7:
            raise ngspice.SimulationError(f"cannot judge the injector row {row!r}")
        corner, temperature, supply, loop, gate, threshold, current = row
        margin, where = threshold - gate, f"{loop.upper()} injector at {corner}, {temperature:g} C and {supply:g} V"
        if not math.isfinite(margin) or margin < INJECTOR_MARGIN_V:
            findings.append(f"{where}: gate {gate:.3f} V is {margin:.3f} V below its threshold, "
                            f"less than {INJECTOR_MARGIN_V:g} V")
        if not math.isfinite(current) or abs(current) >= INJECTOR_CURRENT_A:
            findings.append(f"{where}: drain current {abs(current):.2e} A, not below {INJECTOR_CURRENT_A:.0e} A")
        least, greatest = worst.get(loop, (None, None))
        if least is None or (math.isfinite(least[5] - least[4]) and not margin >= least[5] - least[4]):
            least = row
        if greatest is None or (math.isfinite(greatest[6]) and not abs(current) <= abs(greatest[6])):
            greatest = row
        worst[loop] = (least, greatest)
    return worst, findings


def print_injectors(rows):
    """Print every injector row and the worst of each loop; True when every row meets the limits."""
    print(f"{'corner':10s} {'temp':>5s} {'VDD':>5s} {'loop':4s} {'gate V':>7s} {'VTH V':>6s} {'margin':>7s} "
          f"{'drain A':>9s}")
    for corner, temperature, supply, loop, gate, threshold, current in rows:
        print(f"{corner:10s} {temperature:5g} {supply:5.2f} {loop:4s} {gate:7.3f} {threshold:6.3f} "
              f"{threshold - gate:7.3f} {abs(current):9.2e}")
    worst, findings = injector_verdict(rows)
    for loop, (least, greatest) in worst.items():
        print(f"injectors: {loop.upper()} least margin {least[5] - least[4]:.3f} V at {least[0]}, {least[1]:g} C and "
              f"{least[2]:g} V; greatest drain current {abs(greatest[6]):.2e} A at {greatest[0]}, {greatest[1]:g} C "
              f"and {greatest[2]:g} V")
    for finding in findings:
        print(f"injectors: {finding}")
    print(f"injectors: {'every' if not findings else 'not every'} injector at least {INJECTOR_MARGIN_V:g} V below its "
          f"threshold with a drain current below {INJECTOR_CURRENT_A:.0e} A")
    return not findings


def injectors(cell="cells/cumbias_ref.spice", design_path="design/bias.toml", folder=None):
    """Check both injectors at every corner, temperature and start-up supply: 0 when they hold, 1 otherwise."""
    values = design.load_bias(design_path)
    files.existing(cell, "netlist")
    ngspice.require()
    rows = injector_table(cell, values, Path(folder or ngspice.own_folder("injectors")))
    return 0 if print_injectors(rows) else 1


# Table prediction

# Table VDS of the loops' devices, the grid point nearest each one's running drain voltage: MN11's drain sits on g2
# near 1.7 V, and MN22's between its source on RP and its cascode near 0.6 V. The diode MN21 is read at its own VGS.
WIDE_NTC_VDS = 1.65
WIDE_PTC_VDS = 0.6
DIODE_PASSES = 2

# Bracket of each loop's current in A, and the bisections that halve it on a log scale
LOOP_AMPS = (0.1e-6, 100e-6)
BISECTIONS = 30
TABLE_TEMPS = tuple(float(temp) for temp in lut.TEMPERATURES)
PREDICTED = ("ntc_ua", "ntc_ppm", "ptc_ua", "ptc_ppm", "out_ua")


def chain_ohms(resistor, sheet, temp):
    """An rppd chain's resistance at a sheet resistance in ohm/sq and a temperature, from the kit's temperature
    coefficients of the body and of the heads, and the body's width growth."""
    coefficients, rise = kit.rppd_coefficients(), temp - 27
    body = sheet * resistor["l"] / (resistor["w"] + kit.RPPD_WIDTH_GROWTH_UM) \
        * (1 + coefficients["tc1"] * rise + coefficients["tc2"] * rise ** 2)
    heads = kit.RPPD_HEADS_OHM_UM / resistor["w"] * (1 + coefficients["tc1rc"] * rise)
    return resistor["segments"] * (body + heads)


def loop_current(error, high=LOOP_AMPS[1], what="loop"):
    """The current in A at which a falling error(I) crosses zero, by bisection on a log scale."""
    low = LOOP_AMPS[0]
    if not error(low) > 0 > error(high):
        raise SizingError(f"the {what} equation has no root between {low * 1e6:g} and {high * 1e6:g} uA in the tables")
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if error(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def gate_voltage(table, device, current, temp, vds, vsb=0.0):
    return table.density(device["l"], current * 1e6 / device["w"], temp, vds, vsb)["vgs_v"]


def ntc_current(values, table, sheet, temp):
    """I1 of the threshold-referenced loop, where MN11 holds VGS(I1) across R0."""
    wide, ohms = values["ntc"]["wide"], chain_ohms(values["ntc"]["r0"], sheet, temp)
    return loop_current(lambda current: gate_voltage(table, wide, current, temp, WIDE_NTC_VDS) - current * ohms,
                        what="NTC loop")


def ptc_current(values, table, sheet, temp):
    """I2 of the beta multiplier, where VGS(MN21) = VGS(MN22 with its source on RP) + I2 RP."""
    diode, wide = values["devices"]["ptc_diode"], values["devices"]["ptc_wide"]
    ohms = chain_ohms(values["ptc"]["rp"], sheet, temp)

    def error(current):
        drop = current * ohms
        vds = WIDE_PTC_VDS
        for _ in range(DIODE_PASSES):
            vds = min(max(gate_voltage(table, diode, current, temp, vds), lut.DRAIN_VOLTS[0]), lut.DRAIN_VOLTS[-1])
        return gate_voltage(table, diode, current, temp, vds) - gate_voltage(table, wide, current, temp,
                                                                              WIDE_PTC_VDS, drop) - drop

    # Keep the source's rise on RP within the tables' VSB
    return loop_current(error, min(LOOP_AMPS[1], lut.SOURCE_VOLTS[-1] / ohms), what="PTC loop")


def table_prediction(values, corners, tables):
    """Each branch's current at 27 C in uA and its end-point slope over the tables' temperatures in ppm/C, and the
    output current at 27 C through mirrors of unit ratio, from the gm/ID tables and the kit's rppd, per corner."""
    weight = values["units"]["ntc_copy"] / values["units"]["ntc_mirror"]
    span = TABLE_TEMPS[-1] - TABLE_TEMPS[0]
    rows = {}
    for corner in corners:
        table = tables.table("nmos", corner.get("process", "tt"))
        sheet = kit.corner_parameter("cornerRES.lib", f"res_{corner.get('res', kit.TYPICAL['res'])}", "rsh_rppd")
        try:
            ntc = [weight * ntc_current(values, table, sheet, temp) for temp in TABLE_TEMPS]
            ptc = [ptc_current(values, table, sheet, temp) for temp in TABLE_TEMPS]
        except lut.LutError as error:
            raise SizingError(f"table error: {error}") from None
        rows[corner["name"]] = {"ntc_ua": ntc[1] * 1e6, "ntc_ppm": slope_ppm([ntc[0], ntc[-1]], ntc[1], span),
                                "ptc_ua": ptc[1] * 1e6, "ptc_ppm": slope_ppm([ptc[0], ptc[-1]], ptc[1], span),
                                **{design.BIAS_OUTPUTS[temp]: (ntc[k] + ptc[k]) * 1e6
                                   for k, temp in enumerate(TABLE_TEMPS)}}
    return rows


# Sizing

# Unit devices in um, and the unit counts that the search does not choose
UNITS = {"pmos": (4.0, 2.0, 1), "nmos": (4.0, 4.0, 1)}
COUNTS = {"ptc_mirror": 1, "ptc_diode": 1, "ptc_wide": 4, "sum": 4, "source": 4}

# Devices drawn whole, in um. The cascodes of MN22 and MN4 are as long as the NMOS unit, since at 1 um their
# drains set most of the line sensitivity that was left. The start-up holder is the weakest PMOS that the kit
# draws, because it carries its current whenever the reference runs. The injector and the copies of the loop
# currents start long and wide, so that the branch runs see both injectors off; the start-up search then sizes
# them from the least.
DEVICES = {
    "ntc": {"wide": (20.0, 2.0, 5), "feedback": (4.0, 2.0, 1)},
    "ptc": {"cascode": (32.0, 4.0, 8)},
    "output": {"cascode": (16.0, 4.0, 4)},
    "cascode_bias": {"nmos": (1.0, 4.0, 1), "pmos": (1.0, 2.0, 1)},
    "startup": {"injector": (0.3, 10.0, 1), "holder": (0.3, 10.0, 1), "ntc_sense": (4.0, 4.0, 4),
                "ptc_sense": (16.0, 4.0, 4)},
}

# Start-up search: each copy grows by its own unit, the cascode bias diode's for the NTC loop and the PTC diode's
# for the PTC loop, and the injector lengthens until it leaks less than its limit
SENSE_UNITS = range(1, 9)
INJECTOR_LENGTHS = (2.0, 4.0, 8.0, 10.0)
COMPENSATION = (15.0, 15.0)
RESISTORS = {"r0": (1.0, 20), "rp": (1.0, 10)}

# Running voltages that start the search's operating points
GUESS = {"pg1": 2.17, "g2": 1.72, "r0": 0.68, "pg2": 2.30, "ng2": 0.86, "rp": 0.12, "n1": 0.92, "po": 2.32,
         "nc": 1.43, "pc": 1.47, "sg1": 0.05, "sg2": 0.04}

# Search grid, and the NTC copy's unit counts over the mirror's
SEGMENTS = [10.0 + 0.5 * k for k in range(41)]
FINE = 0.05
MIRROR_UNITS = (2, 3, 4)
WEIGHT_RANGE = (0.60, 1.40)
TARGET_UA = 10.0
R0_GUESS = 14.0
BIAS_PASSES = 3


def ratios(mirrors=MIRROR_UNITS, window=WEIGHT_RANGE):
    """(copy, mirror) unit counts with their weight in the window, the fewest mirror units for each weight."""
    found = {}
    for mirror in mirrors:
        for copy in range(1, 2 * mirror + 1):
            weight = round(copy / mirror, 6)
            if window[0] <= weight <= window[1] and weight not in found:
                found[weight] = (copy, mirror)
    return [found[weight] for weight in sorted(found)]


class SizingError(ValueError):
    pass


def parse_window(text):
    """'0:120' as (0.0, 120.0), in whole steps of 5 C."""
    parts = text.split(":")
    try:
        low, high = (float(part) for part in parts)
    except ValueError:
        raise SizingError(f"--tc-window takes LOW:HIGH in C, not '{text}'") from None
    if problem := design.window_problem(low, high):
        raise SizingError(f"--tc-window {text}: {problem}")
    return low, high


def coefficient_limit(max_ppm=None, limits=LIMITS):
    """The box coefficient to meet in ppm/C: max_ppm, or the iref_tc row of the limits file."""
    if max_ppm is None:
        data = design.read_toml(limits, SizingError, "limits file")
        rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == "iref_tc"]
        if not rows or "max" not in rows[0]:
            raise SizingError(f"{limits} has no iref_tc row with a max; give --max-ppm")
        max_ppm, where = rows[0]["max"], f"{limits}: iref_tc max"
    else:
        where = "--max-ppm"
    if type(max_ppm) not in (int, float):
        raise SizingError(f"{where} {max_ppm!r}: the box coefficient to meet must be a number above 0 ppm/C")
    if not (math.isfinite(max_ppm) and max_ppm > 0):
        raise SizingError(f"{where} {max_ppm:g}: the box coefficient to meet must be a number above 0 ppm/C")
    return float(max_ppm)


def least_worst(options):
    """The option whose worst corner is least; options are (label, {corner: ppm})."""
    if not options:
        raise SizingError("no design option to choose from")
    best = None
    for label, boxes in options:
        if not boxes:
            raise SizingError(f"option {label} has no corner")
        if not all(math.isfinite(box) for box in boxes.values()):
            raise SizingError(f"option {label} has a corner whose coefficient is not a number")
        worst = max(boxes.values())
        if best is None or worst < best[1]:
            best = (label, worst)
    return best


def between(curves, grid, length):
    """Linear interpolation of (sweep, nominal) pairs between grid lengths."""
    if not grid[0] <= length <= grid[-1]:
        raise SizingError(f"length {length} um lies outside the grid {grid[0]} to {grid[-1]} um")
    k = min(int((length - grid[0]) / (grid[1] - grid[0])), len(grid) - 2)
    part = (length - grid[k]) / (grid[k + 1] - grid[k])
    (low, low27), (high, high27) = curves[k], curves[k + 1]
    return [a + part * (b - a) for a, b in zip(low, high)], low27 + part * (high27 - low27)


def same_length(length, target, width):
    """An rppd segment of target length with the resistance of one of length and width, heads included."""
    heads = kit.RPPD_HEADS_OHM_UM / kit.corner_parameter("cornerRES.lib", "res_typ", "rsh_rppd")
    return {"w": round(width * (target + heads) / (length + heads), 2), "l": target}


def starting_design():
    """The design before the search, with the NTC copy equal to its mirror."""
    values = {"kit": kit.KIT, "operating_point": dict(GUESS),
              "unit": {kind: {"w": w, "l": l, "ng": ng} for kind, (w, l, ng) in UNITS.items()},
              "units": dict(COUNTS, ntc_mirror=MIRROR_UNITS[0], ntc_copy=MIRROR_UNITS[0])}
    for group, devices in DEVICES.items():
        values[group] = {name: {"w": w, "l": l, "ng": ng} for name, (w, l, ng) in devices.items()}
    values["ntc"]["compensation"] = {"w": COMPENSATION[0], "l": COMPENSATION[1]}
    values["ntc"]["r0"] = {"w": RESISTORS["r0"][0], "l": R0_GUESS, "segments": RESISTORS["r0"][1]}
    values["ptc"]["rp"] = {"w": RESISTORS["rp"][0], "l": SEGMENTS[0], "segments": RESISTORS["rp"][1]}
    return expand(values)


def expand(values):
    """Give values the devices that its unit counts make, as the design file's reader does."""
    units = values["unit"]
    values["devices"] = {name: {"w": round(units[kind]["w"] * values["units"][name], 2), "l": units[kind]["l"],
                                "ng": units[kind]["ng"] * values["units"][name]}
                         for name, kind in design.UNIT_COUNTS.items()}
    values["devices"]["bias_source"] = dict(values["devices"]["ntc_mirror"])
    return values


def sweep_branches(values, window, folder):
    """One ngspice run per branch and corner over every grid length, and one of the output stage."""
    outputs = ngspice.run_all(jobs_of(values, window, folder, SEGMENTS), "size bias: grid")
    points = round((window[1] - window[0]) / STEP_C) + 1
    return {(name, part): read_sweeps(text, 1 if part == "chain" else len(SEGMENTS), points)
            for (name, part), text in outputs.items()}


def search(sweeps, corners, window, max_ppm):
    span = window[1] - window[0]
    fine = [round(SEGMENTS[0] + FINE * k, 2) for k in range(round((SEGMENTS[-1] - SEGMENTS[0]) / FINE) + 1)]
    ptc = {name: [between(sweeps[(name, "ptc")], SEGMENTS, length) for length in fine] for name in corners}
    options = []
    chain = {name: sweeps[(name, "chain")][0] for name in corners}
    for copy, mirror in ratios():
        weight = copy / mirror
        for r0 in fine:
            ntc = {name: between(sweeps[(name, "ntc")], SEGMENTS, r0) for name in corners}

            # Take the RP length that puts the output nearest the target at tt and 27 C
            wanted = TARGET_UA * 1e-6 / chain["tt"][1] - weight * ntc["tt"][1]
            k = min(range(len(fine)), key=lambda index: abs(ptc["tt"][index][1] - wanted))
            total = (weight * ntc["tt"][1] + ptc["tt"][k][1]) * chain["tt"][1]
            if abs(total * 1e6 - TARGET_UA) > 0.02 * TARGET_UA:
                continue
            boxes = {name: box_ppm(*output_curve(ntc[name], ptc[name][k], chain[name], weight), span)
                     for name in corners}
            options.append(((copy, mirror, r0, fine[k]), boxes))
    if not options:
        raise SizingError(f"no length on the grid gives {TARGET_UA:g} uA at tt and 27 C")
    (copy, mirror, r0, rp), worst = least_worst(options)
    if worst > max_ppm:
        raise SizingError(f"no design meets {max_ppm:g} ppm/C over {window[0]:g} to {window[1]:g} C; "
                          f"the best reaches {worst:.1f} ppm/C")
    return copy, mirror, r0, rp, worst


def size_startup(values, cell, folder):
    """Grow each loop's copy until its injector's gate sits far enough below threshold at every corner, then
    lengthen the injector until its drain current is below the limit, and keep those sizes in values."""
    startup, units = values["startup"], {"ntc": values["cascode_bias"]["nmos"], "ptc": values["unit"]["nmos"]}
    counts, lengths = {loop: SENSE_UNITS[0] for loop in INJECTORS}, iter(INJECTOR_LENGTHS)
    startup["injector"]["l"] = next(lengths)
    for attempt in range(1, len(SENSE_UNITS) + len(INJECTOR_LENGTHS) + 1):
        for loop, count in counts.items():
            startup[f"{loop}_sense"] = {"w": round(units[loop]["w"] * count, 2), "l": units[loop]["l"], "ng": count}
        files.write_all({cell: netlist.render("cumbias_ref.spice.j2", values)})
        rows = injector_table(cell, values, Path(folder) / f"attempt{attempt}")
        worst, findings = injector_verdict(rows)
        margins = {loop: least[5] - least[4] for loop, (least, _) in worst.items()}
        currents = {loop: abs(greatest[6]) for loop, (_, greatest) in worst.items()}
        print(f"size bias: start-up attempt {attempt}: copies {counts['ntc']} and {counts['ptc']} units, injector L "
              f"{startup['injector']['l']:g} um: least margins {margins['ntc']:.3f} and {margins['ptc']:.3f} V, "
              f"greatest drain currents {currents['ntc']:.2e} and {currents['ptc']:.2e} A", flush=True)
        if not findings:
            return
        short = [loop for loop, margin in margins.items() if not margin >= INJECTOR_MARGIN_V]
        for loop in short:
            if counts[loop] == SENSE_UNITS[-1]:
                raise SizingError(f"the {loop.upper()} injector stays {margins[loop]:.3f} V below its threshold with "
                                  f"a copy of {counts[loop]} units, less than {INJECTOR_MARGIN_V:g} V")
            counts[loop] += 1
        if not short:
            startup["injector"]["l"] = next(lengths, None)
            if startup["injector"]["l"] is None:
                raise SizingError(f"the injectors leak {max(currents.values()):.2e} A at their longest, not below "
                                  f"{INJECTOR_CURRENT_A:.0e} A")
    raise SizingError("the start-up search ran out of attempts")


def device_line(name, device):
    if "segments" in device:
        return f"{name} = {{w = {device['w']:.2f}, l = {device['l']:.2f}, segments = {device['segments']}}}"
    if "ng" not in device:
        return f"{name} = {{w = {device['w']:.2f}, l = {device['l']:.2f}}}"
    return f"{name} = {{w = {device['w']:.2f}, l = {device['l']:.2f}, ng = {device['ng']}}}"


def render(values, window, rows, predicted):
    command = f"cumbias size bias --tc-window {window[0]:g}:{window[1]:g}"
    lines = [f"# Generated by `{command}`; change the sizer, not this file", f'kit = "{kit.KIT}"', "",
             "# Unit devices in um", "[unit]", *(device_line(kind, values["unit"][kind]) for kind in ("nmos", "pmos")), "",
             "# Unit counts: the NTC mirror and its copy set the NTC weight, and the outputs repeat the PMOS unit",
             "[units]", *(f"{name} = {values['units'][name]}" for name in design.UNIT_COUNTS), "",
             "# Devices drawn whole, in um; the compensation is a cap_cmim on g2"]
    for group, names in design.BIAS.items():
        lines.append(f"[{group}]")
        lines += [device_line(name, values[group][name]) for name in names]
        lines.append("")
    lines += ["# Running node voltages in V at tt and 27 C", "[operating_point]"]
    lines += [f"{node} = {values['operating_point'][node]:.4f}" for node in design.NODES]
    weight = values["units"]["ntc_copy"] / values["units"]["ntc_mirror"]
    lines += ["", f"# Prediction from the gm/ID tables and the kit's rppd over {TABLE_TEMPS[0]:g} to {TABLE_TEMPS[-1]:g} "
              "C: each branch's current into n1 at 27 C in uA and its end-point slope in ppm/C, and the output current "
              "through mirrors of unit ratio at 27 C, 0 C and 120 C in uA", "[prediction]",
              f"window = [{TABLE_TEMPS[0]:g}, {TABLE_TEMPS[-1]:g}]", f"ntc_weight = {weight:.4f}"]
    lines += figure_lines(predicted)
    lines += ["", f"# Branch runs of this design in ngspice over {window[0]:g} to {window[1]:g} C, which chose its sizes: "
              "currents at 27 C in uA, end-point slopes of the branches and of the output stage's gain, and the box "
              "coefficient of the output, in ppm/C", "[branch_runs]",
              f"window = [{window[0]:g}, {window[1]:g}]", f"ntc_weight = {weight:.4f}"]
    lines += figure_lines(rows)
    return "\n".join(lines) + "\n"


def figure_lines(rows):
    lines = []
    for name, row in rows.items():
        fields = ", ".join(f"{key} = {value:.2f}" if key.endswith("ua") else f"{key} = {value:.1f}"
                           for key, value in row.items())
        lines.append(f"{name} = {{{fields}}}")
    return lines


def print_prediction(rows):
    print(f"{'corner':10s} {'I1 uA':>7s} {'slope1':>7s} {'I2 uA':>7s} {'slope2':>7s} {'out uA':>7s}  "
          "(table prediction, ppm/C)")
    for name, row in rows.items():
        print(f"{name:10s} {row['ntc_ua']:7.3f} {row['ntc_ppm']:7.0f} {row['ptc_ua']:7.3f} {row['ptc_ppm']:7.0f} "
              f"{row['out_ua']:7.3f}")


def size(window_text, out="design/bias.toml", max_ppm=None, folder=None, kit_name=kit.KIT):
    # Check every input before the sweeps
    kit.check(kit_name)
    window = parse_window(window_text)
    max_ppm = coefficient_limit(max_ppm)
    corners = [corner["name"] for corner in ngspice.corners()]
    if "tt" not in corners:
        raise SizingError("the limits file has no tt corner")
    files.check_target(out)
    netlist.require(*TEMPLATES, "cumbias_ref.spice.j2")
    kit.root()
    ngspice.require()

    folder = folder or ngspice.own_folder("size_bias")

    # Sweep both branches over the resistor grid and choose, three times, since the cascode bias of the PTC
    # and output runs comes from an NTC loop at the R0 of the pass before
    values = starting_design()
    for sweep in range(1, BIAS_PASSES + 1):
        sweeps = sweep_branches(values, window, Path(folder) / f"sweep{sweep}")
        copy, mirror, r0, rp, worst = search(sweeps, corners, window, max_ppm)
        print(f"size bias: pass {sweep}: NTC copy {copy} units over a mirror of {mirror}, R0 segments {r0:.2f} um, "
              f"RP segments {rp:.2f} um, worst box {worst:.1f} ppm/C on the grid", flush=True)
        values["ntc"]["r0"]["l"] = r0

    # Set the chosen sizes, with RP's stripes as long as R0's so that the two interleave in one block
    values["ntc"]["r0"]["l"] = r0
    values["ptc"]["rp"].update(same_length(rp, r0, RESISTORS["rp"][0]))
    values["units"].update(ntc_copy=copy, ntc_mirror=mirror)
    expand(values)
    cell = Path(folder) / "cells" / "cumbias_ref.spice"
    size_startup(values, cell, Path(folder) / "startup")
    files.write_all({cell: netlist.render("cumbias_ref.spice.j2", values)})
    values["operating_point"] = operating_point(cell=cell, values=values, folder=Path(folder) / "op", quiet=True)

    # Record the chosen design's own branch runs, which must still meet the limit after snapping
    rows = summary(run_branches(values, window, Path(folder) / "predict"), window[1] - window[0])
    print_summary(rows)
    worst = max(row["box_ppm"] for row in rows.values())
    if worst > max_ppm:
        raise SizingError(f"the snapped design reaches {worst:.1f} ppm/C, over {max_ppm:g} ppm/C")

    # Predict each branch from the tables
    predicted = table_prediction(values, ngspice.corners(), lut.Tables())
    print_prediction(predicted)

    # Check the text as a design file before it replaces the old one
    text = render(values, window, rows, predicted)
    out = design.write_checked(out, text, design.load_bias)
    print(f"size bias: wrote {out}")
    return out


# Accuracy against the schematic

COPIES = {"ntc": "xmp3", "ptc": "xmp23"}


def accuracy_of(design_path="design/bias.toml", cell="cells/cumbias_ref.spice", folder=None):
    """Predicted branch slopes of design/bias.toml against the whole cell at tt."""
    values = design.load_bias(design_path)
    prediction = values["prediction"]
    if "window" not in prediction or "tt" not in prediction:
        raise design.DesignError(f"{design_path} holds no prediction at tt; run cumbias size bias")
    low, high = prediction["window"]
    files.existing(cell, "netlist")
    netlist.check_rendered(cell, netlist.render("cumbias_ref.spice.j2", values), (design_path,))
    ngspice.require()

    # Sweep the whole cell and read each branch's copy into n1 from the device's own current
    body = "\n".join([
        *cell_bench(cell, values),
        ".save all " + " ".join(f"@n.xref.{device}.nsg13_hv_pmos[ids]" for device in COPIES.values()),
        ".control", "set num_threads=1", "set width=200", "set nobreak",
        f"dc temp {low:g} {high:g} {STEP_C:g}",
        *(line for branch, device in COPIES.items() for line in
          (f"let {branch} = abs(@n.xref.{device}.nsg13_hv_pmos[ids])", f"echo begin {branch}", f"print {branch}",
           f"echo end {branch}")),
        ".endc"])
    corner = next(corner for corner in ngspice.corners() if corner["name"] == "tt")
    output = ngspice.run(Path(folder or ngspice.own_folder("accuracy_bias")), "cumbias_ref branch currents at tt", body,
                         corner)
    span = high - low
    points = round(span / STEP_C) + 1
    rows, misses = [], 0
    for branch in COPIES:
        currents = [row[-1] for row in ngspice.table(output, branch)]
        if len(currents) != points:
            raise ngspice.SimulationError(f"{branch}: {len(currents)} points, not {points}")
        nominal = _at(currents, low, 27.0)
        simulated = slope_ppm(currents, nominal, span)
        predicted = prediction["tt"][f"{branch}_ppm"]
        error, held = accuracy.compare(predicted, simulated)
        misses += not held
        rows.append((branch, predicted, simulated, error, held))

    print(f"{'branch':7s} {'predicted':>10s} {'simulated':>10s} {'error':>7s}  (slopes in ppm/C at tt)")
    for branch, predicted, simulated, error, held in rows:
        print(f"{branch:7s} {predicted:10.1f} {simulated:10.1f} {error * 100:6.1f}%  {'within 20%' if held else 'MISS'}")
    print(f"accuracy bias: {len(rows) - misses} of {len(rows)} within {accuracy.TOLERANCE * 100:.0f}%")
    return rows


def _at(currents, low, temperature):
    """Linear interpolation of a sweep in steps of STEP_C from low."""
    place = (temperature - low) / STEP_C
    k = min(max(int(place), 0), len(currents) - 2)
    return currents[k] + (place - k) * (currents[k + 1] - currents[k])
