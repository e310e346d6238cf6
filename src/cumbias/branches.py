"""Branch runs of the reference"""

from pathlib import Path

from . import design, netlist, ngspice

TEMPERATURES = [5.0 * k for k in range(25)]
WEIGHTS = [0.80 + 0.01 * k for k in range(46)]


def box_ppm(currents, nominal):
    """Box coefficient in ppm/C over the 0 to 120 C window."""
    if not nominal:
        raise ValueError("the current at 27 C is zero")
    return (max(currents) - min(currents)) / (abs(nominal) * 120.0) * 1e6


def slope_ppm(currents, nominal):
    """End-point slope in ppm/C from 0 to 120 C."""
    return (currents[-1] - currents[0]) / (abs(nominal) * 120.0) * 1e6


def best_weight(curves, weights=WEIGHTS):
    """The NTC weight w that makes the worst box coefficient of w I1 + I2 least over the corners."""
    scores = []
    for weight in weights:
        worst = max(box_ppm([weight * a + b for a, b in zip(ntc, ptc)], weight * ntc27 + ptc27)
                    for (ntc, ntc27), (ptc, ptc27) in curves.values())
        scores.append((worst, weight))
    worst, weight = min(scores)
    return weight, worst


def run(design_path="design/bias.toml", folder="build/branches"):
    values = design.load_bias(design_path)
    corners = ngspice.corners()
    jobs = []
    for corner in corners:
        for branch in ("ntc", "ptc"):
            body = netlist.render("branch.sp.j2", dict(values, branch=branch))
            jobs.append(((corner["name"], branch), Path(folder) / f"{corner['name']}_{branch}",
                         f"{branch} branch at {corner['name']}", body, corner))
    outputs = ngspice.run_all(jobs)

    # Read each branch's current sourced into N1
    curves = {}
    for corner in corners:
        pair = []
        for branch in ("ntc", "ptc"):
            text = outputs[(corner["name"], branch)]
            sweep = [row[-1] for row in ngspice.table(text, "sweep")]
            if len(sweep) != len(TEMPERATURES):
                raise ngspice.SimulationError(f"{corner['name']} {branch}: {len(sweep)} sweep points, not {len(TEMPERATURES)}")
            pair.append((sweep, ngspice.table(text, "nominal")[0][-1]))
        curves[corner["name"]] = pair

    print(f"{'corner':10s} {'I1 uA':>7s} {'slope1':>7s} {'I2 uA':>7s} {'slope2':>7s} {'box sum':>8s}  (ppm/C)")
    for name, ((ntc, ntc27), (ptc, ptc27)) in curves.items():
        total = box_ppm([a + b for a, b in zip(ntc, ptc)], ntc27 + ptc27)
        print(f"{name:10s} {ntc27 * 1e6:7.3f} {slope_ppm(ntc, ntc27):7.0f} {ptc27 * 1e6:7.3f} {slope_ppm(ptc, ptc27):7.0f} {total:8.1f}")
    weight, worst = best_weight(curves)
    print(f"best NTC weight {weight:.2f}: worst box coefficient {worst:.1f} ppm/C")
    return curves


STARTUP = {"MP6": "pmos", "MP7": "pmos", "MN10": "nmos", "MP8": "pmos", "MP9": "pmos", "MN13": "nmos"}


def operating_point(cell="cells/cumbias_ref.spice", design_path="design/bias.toml", folder="build/op",
                    corner_name="tt", temperature=27.0):
    """Print the reference's running node voltages as the design file's table, and the start-up currents."""
    values = design.load_bias(design_path)
    nodes = design.NODES
    guess = " ".join(f"v(xref.{node})={volts}" for node, volts in values["operating_point"].items())
    body = "\n".join([
        f".include {Path(cell).resolve()}",
        "VDD vdd 0 3.3", "VAMP amp 0 1.0", "VDIST dist 0 1.0", "XREF vdd 0 amp dist cumbias_ref",
        f".nodeset {guess}",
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
    print(f"# {corner_name} at {temperature:g} C")
    print("[operating_point]")
    for node, value in zip(nodes, volts):
        print(f"{node} = {value:.4f}")
    print("# start-up drain currents in A: " + ", ".join(f"{name} {abs(value):.1e}" for name, value in zip(STARTUP, currents)))
    return dict(zip(nodes, volts))
