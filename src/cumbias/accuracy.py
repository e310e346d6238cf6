"""Predictions against the schematic"""

from pathlib import Path

from . import branches, design, ngspice

TOLERANCE = 0.20
COPIES = {"ntc": "xmp3", "ptc": "xmp23"}


def compare(predicted, simulated, tolerance=TOLERANCE):
    """Relative error of a prediction and whether it lies within the tolerance."""
    if not simulated:
        raise ValueError("the simulated figure is zero")
    error = (predicted - simulated) / abs(simulated)
    return error, abs(error) <= tolerance


def bias(design_path="design/bias.toml", cell="cells/cumbias_ref.spice", folder="build/accuracy/bias"):
    """Predicted branch slopes of design/bias.toml against the whole cell at tt."""
    values = design.load_bias(design_path)
    prediction = values["prediction"]
    if "window" not in prediction or "tt" not in prediction:
        raise design.DesignError(f"{design_path} holds no prediction at tt; run cumbias size bias")
    low, high = prediction["window"]

    # Sweep the whole cell and read each branch's copy into n1 from the device's own current
    body = "\n".join([
        *branches.cell_bench(cell, values),
        ".save all " + " ".join(f"@n.xref.{device}.nsg13_hv_pmos[ids]" for device in COPIES.values()),
        ".control", "set num_threads=1", "set width=200", "set nobreak",
        f"dc temp {low:g} {high:g} {branches.STEP_C:g}",
        *(line for branch, device in COPIES.items() for line in
          (f"let {branch} = abs(@n.xref.{device}.nsg13_hv_pmos[ids])", f"echo begin {branch}", f"print {branch}",
           f"echo end {branch}")),
        ".endc"])
    corner = next(corner for corner in ngspice.corners() if corner["name"] == "tt")
    output = ngspice.run(Path(folder), "cumbias_ref branch currents at tt", body, corner)
    span = high - low
    points = round(span / branches.STEP_C) + 1
    rows, misses = [], 0
    for branch in COPIES:
        currents = [row[-1] for row in ngspice.table(output, branch)]
        if len(currents) != points:
            raise ngspice.SimulationError(f"{branch}: {len(currents)} points, not {points}")
        nominal = _at(currents, low, 27.0)
        simulated = branches.slope_ppm(currents, nominal, span)
        predicted = prediction["tt"][f"{branch}_ppm"]
        error, held = compare(predicted, simulated)
        misses += not held
        rows.append((branch, predicted, simulated, error, held))

    print(f"{'branch':7s} {'predicted':>10s} {'simulated':>10s} {'error':>7s}  (slopes in ppm/C at tt)")
    for branch, predicted, simulated, error, held in rows:
        print(f"{branch:7s} {predicted:10.1f} {simulated:10.1f} {error * 100:6.1f}%  {'within 20%' if held else 'MISS'}")
    print(f"accuracy bias: {len(rows) - misses} of {len(rows)} within {TOLERANCE * 100:.0f}%")
    return rows


def _at(currents, low, temperature):
    """Linear interpolation of a sweep in steps of STEP_C from low."""
    place = (temperature - low) / branches.STEP_C
    k = min(max(int(place), 0), len(currents) - 2)
    return currents[k] + (place - k) * (currents[k + 1] - currents[k])
