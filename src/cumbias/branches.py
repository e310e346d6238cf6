"""Branch runs of the reference"""

from pathlib import Path

from . import design, netlist, ngspice

STEP_C = 5.0
WINDOW = (0.0, 120.0)
WEIGHTS = [0.80 + 0.01 * k for k in range(46)]


def box_ppm(currents, nominal, span=120.0):
    """Box coefficient in ppm/C over a window of span C."""
    if not nominal:
        raise ValueError("the current at 27 C is zero")
    return (max(currents) - min(currents)) / (abs(nominal) * span) * 1e6


def slope_ppm(currents, nominal, span=120.0):
    """End-point slope in ppm/C over a window of span C."""
    if not nominal:
        raise ValueError("the current at 27 C is zero")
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


def run_branches(values, window=WINDOW, folder="build/branches"):
    outputs = ngspice.run_all(jobs_of(values, window, folder))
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


def run(design_path="design/bias.toml", folder="build/branches"):
    curves = run_branches(design.load_bias(design_path), WINDOW, folder)
    print_summary(summary(curves))
    weight, worst = best_weight(curves)
    print(f"best NTC weight {weight:.2f}: worst box coefficient {worst:.1f} ppm/C")
    return curves


STARTUP = {"MP6": "pmos", "MP7": "pmos", "MN10": "nmos", "MP8": "pmos", "MP9": "pmos", "MN13": "nmos"}


def cell_bench(cell, values):
    """The whole cell with both outputs into 1.0 V, started from the design's running voltages."""
    guess = " ".join(f"v(xref.{node})={volts}" for node, volts in values["operating_point"].items())
    return [f".include {Path(cell).resolve()}", "VDD vdd 0 3.3", "VAMP amp 0 1.0", "VDIST dist 0 1.0",
            "XREF vdd 0 amp dist cumbias_ref", f".nodeset {guess}"]


def operating_point(cell="cells/cumbias_ref.spice", design_path="design/bias.toml", folder="build/op",
                    corner_name="tt", temperature=27.0, values=None, quiet=False):
    """Print the reference's running node voltages as the design file's table, and the start-up currents."""
    values = values or design.load_bias(design_path)
    nodes = design.NODES
    body = "\n".join([
        *cell_bench(cell, values),
        ".control", "set num_threads=1", f"option temp={temperature:g}", "op", "echo begin nodes",
        *(f"print v(xref.{node})" for node in nodes), "echo end nodes", "echo begin startup",
        *(f"print @n.xref.x{name.lower()}.nsg13_hv_{kind}[ids]" for name, kind in STARTUP.items()),
        "echo end startup", ".endc"])
    corners = {corner["name"]: corner for corner in ngspice.corners()}
    if corner_name not in corners:
        raise ngspice.SimulationError(f"no corner {corner_name} in the limits file")
    output = ngspice.run(Path(folder), f"cumbias_ref operating point at {corner_name}", body, corners[corner_name])
    volts = [row[-1] for row in ngspice.table(output, "nodes")]
    currents = [row[-1] for row in ngspice.table(output, "startup")]
    if len(volts) != len(nodes) or len(currents) != len(STARTUP):
        raise ngspice.SimulationError("the operating point printed too few values")
    if quiet:
        return dict(zip(nodes, volts))
    print(f"# {corner_name} at {temperature:g} C")
    print("[operating_point]")
    for node, value in zip(nodes, volts):
        print(f"{node} = {value:.4f}")
    print("# start-up drain currents in A: " + ", ".join(f"{name} {abs(value):.1e}" for name, value in zip(STARTUP, currents)))
    return dict(zip(nodes, volts))
