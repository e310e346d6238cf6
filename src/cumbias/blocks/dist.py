"""Distribution block"""

import math
import tomllib
from pathlib import Path

from .. import accuracy, design, files, kit, layout, lut, netlist, ngspice, sizing

CELL = "cumbias_dist"
LIMITS = "signoff/cumbias.limits.toml"
TEMPLATES = ("cumbias_dist.spice.j2",)
OUTPUTS = 4

# Table VDS at which the units are sized. The predictions read the mains at their own VDS and the cascodes with
# their source on it, and the output cascodes at the table's highest VDS, 1.65 V, nearest the outputs' 1.5 to 3.0 V.
MAIN_VDS = 0.3
CASCODE_VDS = 1.65

# Fixed-point passes for the mains' drain voltage, which moves about 0.3 V per volt through the cascodes' body
DRAIN_PASSES = 20

# Layout: ports in order
PORTS = ["VDD", "VSS", "IIN", "OUT1", "OUT2", "OUT3", "OUT4"]
APART = []

# Spec file keys, and the figure each target row is held to
DEVICE_KEYS = ("main", "cascode", "units", "finger_max_um", "main_headroom_v", "cascode_headroom_v")
TARGETS = {"dist_copy": "copy_pct", "dist_rout": "rout_mohm"}
GM_ID = (3.0, 25.0)


SizingError = sizing.SizingError


SpecError = sizing.SpecError


# Specification

def _pair_of_voltages(where, value):
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"{where} must be [LOW, HIGH] in V")
    low, high = (design.check_number(where, end, 0.0, 3.6, SpecError) for end in value)
    if not low < high:
        raise SpecError(f"{where} = {value} must rise")
    return [low, high]


def predicted_figure(where, name, row):
    """The figure that the sizer predicts for a limits row, or a refusal."""
    if name not in TARGETS:
        raise SpecError(f"{where}: the sizer predicts no {row['figure'].split('.')[-1]}")
    return TARGETS[name]


def load_spec(path, limits=LIMITS):
    """Read and check a distribution cell sizing specification against the limits file."""
    path = Path(path)
    data = design.read_toml(path, SpecError, "spec file")
    spec = design.spec_header(path, data, {"conditions", "targets", "devices", "resistor"}, SpecError)

    # Conditions
    conditions = design.check_table(f"{path}: [conditions]", data.get("conditions"),
                                    ["copy_v", "rout_v", "input_max_v", "temps_c"], SpecError)
    spec["conditions"] = {key: _pair_of_voltages(f"{path}: conditions.{key}", conditions[key])
                          for key in ("copy_v", "rout_v")}
    spec["conditions"]["input_max_v"] = design.check_number(f"{path}: conditions.input_max_v",
                                                            conditions["input_max_v"], 0.5, 3.6, SpecError)
    spec["conditions"]["temps_c"] = design.spec_temperatures(path, conditions["temps_c"], SpecError)

    # Targets against the limits file's rows
    spec["targets"], spec["corners"] = design.spec_targets(path, data, limits, CELL, "distribution",
                                                           predicted_figure, SpecError)

    # Device choices
    devices = design.check_table(f"{path}: [devices]", data.get("devices"), list(DEVICE_KEYS), SpecError)
    spec["devices"] = {}
    for name in ("main", "cascode"):
        choice = design.check_table(f"{path}: devices.{name}", devices[name], ["l", "gm_id"], SpecError)
        spec["devices"][name] = {
            "l": design.check_number(f"{path}: devices.{name}.l", choice["l"], design.LEAST_L["nmos"], 8.0, SpecError),
            "gm_id": design.check_number(f"{path}: devices.{name}.gm_id", choice["gm_id"], *GM_ID, SpecError)}
    units = devices["units"]
    if type(units) is not int or units < 2 or units % 2:
        raise SpecError(f"{path}: devices.units must be an even whole number of at least 2, so that each branch "
                        f"has a unit in both rows of the array, not {units!r}")
    spec["devices"]["units"] = units
    spec["devices"]["finger_max_um"] = design.check_number(f"{path}: devices.finger_max_um", devices["finger_max_um"],
                                                           *design.FINGER_W, SpecError)
    for key in ("main_headroom_v", "cascode_headroom_v"):
        spec["devices"][key] = design.check_number(f"{path}: devices.{key}", devices[key], 0.0, 1.0, SpecError)

    # Resistor
    resistor = design.check_table(f"{path}: [resistor]", data.get("resistor"), ["w", "segment_max_um", "segments"],
                                  SpecError)
    spec["resistor"] = {
        "w": design.check_number(f"{path}: resistor.w", resistor["w"], design.RPPD_LEAST, 10.0, SpecError),
        "segment_max_um": design.check_number(f"{path}: resistor.segment_max_um", resistor["segment_max_um"],
                                              design.RPPD_LEAST, 200.0, SpecError),
        "segments": design.check_span(f"{path}: resistor.segments", resistor["segments"], int, SpecError)}
    if spec["resistor"]["segments"][1] < 2:
        raise SpecError(f"{path}: resistor.segments must reach an even count of at least 2")
    return spec


def spec_lengths(spec):
    """The lengths in um that a specification gives its devices, by MOS kind; every device is an NMOS."""
    return {"nmos": {spec["devices"][name]["l"] for name in ("main", "cascode")}, "pmos": set()}


# Sizing

def unit_of(tables, choice, current_ua, vds, finger_max):
    """A unit of one finger at its gm/ID at tt and 27 C, carrying current_ua."""
    row = tables.table("nmos", "tt").at(choice["l"], choice["gm_id"], 27, vds)
    width = round(current_ua / row["id_w_ua_um"], 2)
    if not design.FINGER_W[0] <= width <= finger_max:
        raise SizingError(f"a unit of gm/ID {choice['gm_id']:g} /V at L {choice['l']:g} um would be {width:g} um wide, "
                          f"outside {design.FINGER_W[0]:g} to {finger_max:g} um")
    return {"w": width, "l": choice["l"], "ng": 1}


def resistance_scale(point, temp):
    """The rppd's resistance at a corner and temperature over its value at tt and 27 C."""
    _, sheet = sizing.passives(point)
    _, typical = sizing.passives({})
    return sheet / typical * (1 + kit.rppd_coefficients()["tc1"] * (temp - 27))


def segment_resistance(resistor, sheet, temp):
    return sizing.resistance(resistor, sheet, temp)


def operate(point, spec, drain):
    """The mains' and cascodes' operating points at one corner and temperature, with the mains' drain at drain in
    V: the mains at that VDS, and the cascodes with their source there."""
    tables, units, whole = point["tables"], point["units"], spec["devices"]["units"]
    found = {}
    for name, vds, vsb in (("main", drain, 0.0), ("cascode", CASCODE_VDS, drain)):
        size = {"w": units[name]["w"] * whole, "l": units[name]["l"]}
        found[name] = tables.operate("nmos", size, point["iin_ua"], point["process"], point["temp"], vds, vsb)
    return found


def drop_for(point, spec, drain):
    """The drop across the resistor, in V, that puts the mains' drain at drain: VGS cascode + drain - VGS main."""
    devices = operate(point, spec, drain)
    return devices["cascode"]["vgs"] + drain - devices["main"]["vgs"], devices


def bias_window(spec, point):
    """The resistance that sets the cascodes' gate above the mains' at one point, as a (low, high) range in ohm,
    from the mains' headroom, the input cascode's and an output cascode's at the lowest output voltage, and the
    highest input voltage."""
    choice, conditions = spec["devices"], spec["conditions"]
    current = point["iin_ua"] * 1e-6

    # Hold the mains' drain at least their headroom above VDSAT
    drain = operate(point, spec, lut.DRAIN_VOLTS[0])["main"]["vdsat"] + choice["main_headroom_v"]
    for _ in range(DRAIN_PASSES):
        drain = operate(point, spec, drain)["main"]["vdsat"] + choice["main_headroom_v"]
    low, _ = drop_for(point, spec, drain)

    # Hold the input cascode, whose drain is the mains' gate, and an output cascode at the lowest output voltage
    drain = lut.DRAIN_VOLTS[0]
    for _ in range(DRAIN_PASSES):
        devices = operate(point, spec, drain)
        drain = min(devices["main"]["vgs"], conditions["copy_v"][0]) - devices["cascode"]["vdsat"] \
            - choice["cascode_headroom_v"]
    high, devices = drop_for(point, spec, drain)
    return low / current, min(high, conditions["input_max_v"] - devices["main"]["vgs"]) / current


def predict(resistor, point, spec):
    """Input and node voltages, headrooms, copy errors and output resistance at one point. The output resistance is
    the channel's, from the tables; the drain-bulk current of the output cascode, which no table holds, is left out."""
    current = point["iin_ua"] * 1e-6
    drop = current * segment_resistance(resistor, point["sheet"], point["temp"]) * resistor["segments"]

    # Find the mains' drain, where the cascodes' VGS with their source there closes the loop
    drain = lut.DRAIN_VOLTS[0]
    for _ in range(DRAIN_PASSES):
        devices = operate(point, spec, drain)
        drain = devices["main"]["vgs"] + drop - devices["cascode"]["vgs"]
        if not lut.DRAIN_VOLTS[0] <= drain <= lut.DRAIN_VOLTS[-1]:
            raise SizingError(f"the mains' drain would sit at {drain:.3f} V at {point['corner']} {point['temp']:g} C, "
                              f"outside the tables' VDS")
    devices = operate(point, spec, drain)
    main, cascode = devices["main"], devices["cascode"]
    vin = main["vgs"] + drop

    # Take the output resistance of a cascode over a main
    rout = (1 + cascode["gm"] / cascode["gds"]) / main["gds"] + 1 / cascode["gds"]
    copy = [(voltage - main["vgs"]) / (rout * current) * 100 for voltage in point["copy_v"]]
    return {"iin_ua": point["iin_ua"], "vin_v": vin, "vc_v": drain, "main_headroom_v": drain - main["vdsat"],
            "cascode_headroom_v": point["copy_v"][0] - drain - cascode["vdsat"], "copy_1v_pct": copy[0],
            "copy_3v_pct": copy[1], "rout_mohm": rout / 1e6}


def snap_resistor(spec, ohms, sheet):
    """The fewest even count of equal segments, none longer than the spec allows, that gives about ohms."""
    choice = spec["resistor"]
    low, high = choice["segments"]
    for count in range(max(2, low + low % 2), high + 1, 2):
        length = (ohms / count - kit.RPPD_HEADS_OHM_UM / choice["w"]) * choice["w"] / sheet
        if design.RPPD_LEAST <= length <= choice["segment_max_um"]:
            return {"w": choice["w"], "l": round(length, 2), "segments": count}
    raise SizingError(f"no even count of {low} to {high} segments gives {ohms / 1e3:.1f} kohm with segments of "
                      f"{design.RPPD_LEAST:g} to {choice['segment_max_um']:g} um")


def points_of(spec, references, tables, units):
    """Every corner and temperature with the reference's current, the tables and the units."""
    points = []
    for corner in spec["corners"]:
        for temp in spec["conditions"]["temps_c"]:
            _, sheet = sizing.passives(corner)
            points.append({"corner": corner["name"], "temp": temp, "process": corner.get("process", "tt"),
                           "iin_ua": sizing.reference_at(references, corner["name"], temp)["out_ua"], "sheet": sheet,
                           "scale": resistance_scale(corner, temp), "copy_v": spec["conditions"]["copy_v"],
                           "tables": tables, "units": units})
    return points


def choose_resistance(spec, points):
    """The geometric middle of the resistance window that every point allows, at tt and 27 C."""
    lows, highs = [], []
    for point in points:
        low, high = bias_window(spec, point)
        lows.append((low / point["scale"], f"{point['corner']} {point['temp']:g} C"))
        highs.append((high / point["scale"], f"{point['corner']} {point['temp']:g} C"))
    (low, low_at), (high, high_at) = max(lows), min(highs)
    if not 0 < low <= high:
        raise SizingError(f"no resistance holds every point: at least {low / 1e3:.1f} kohm for the mains' headroom at "
                          f"{low_at}, at most {high / 1e3:.1f} kohm at {high_at}")
    return math.sqrt(low * high), (low, low_at), (high, high_at)


def meets(value, target):
    return value >= target["value"] if target["bound"] == "min" else value <= target["value"]


def worst(predictions, target):
    """The worst predicted value of a target's figure over every point, and where."""
    if target["figure"] == "copy_pct":
        values = [(max(abs(figures["copy_1v_pct"]), abs(figures["copy_3v_pct"])), f"{corner} {temp:g} C")
                  for corner, rows in predictions.items() for temp, figures in rows.items()]
    else:
        values = [(figures[target["figure"]], f"{corner} {temp:g} C")
                  for corner, rows in predictions.items() for temp, figures in rows.items()]
    return (min if target["bound"] == "min" else max)(values)


def render(spec, units, resistor, predictions):
    """The design file's text."""
    lines = [f"# Generated by `cumbias size dist --spec {spec['path']}`; change the sizer or the spec, not this file",
             f'kit = "{kit.KIT}"', "",
             "# Units in um: main, the mirror device, and cascode", "[unit]",
             *(f"{name} = {sizing.mos_text(units[name])}" for name in design.DIST_UNITS), "",
             "# Units in each branch, the input's and each output's", "[units]",
             f"branch = {spec['devices']['units']}", "",
             "# Cascode bias resistor, an rppd chain of equal segments in um", "[resistor]",
             f"r = {{w = {resistor['w']:.2f}, l = {resistor['l']:.2f}, segments = {resistor['segments']}}}", "",
             "# Predictions from the tables at each corner and temperature in C: input current in uA, input voltage",
             "# and main drain voltage in V, the mains' headroom and an output cascode's at the lowest output voltage",
             "# in V, copy errors at the two output voltages in %, and output resistance in Mohm. The tables hold the",
             "# channel alone, so the output cascode's drain-bulk current, which sets the cell's output resistance, is",
             "# left out of the copy errors and the output resistance",
             "[prediction]", f'spec = "{spec["path"]}"']
    for corner, rows in predictions.items():
        lines += ["", f"[prediction.{corner}]"]
        for temp, figures in rows.items():
            fields = ", ".join(f"{name} = {figures[name]:.{3 if name.startswith('copy') else 2}f}"
                               for name in design.DIST_FIGURES)
            lines.append(f"{sizing.point_key(temp)} = {{{fields}}}")
    return "\n".join(lines) + "\n"


def print_predictions(predictions):
    print(f"{'corner':9s} {'temp':>5s} {'iin':>6s} {'vin':>6s} {'vc':>6s} {'main':>6s} {'casc':>6s} {'copy1':>7s} "
          f"{'copy3':>7s} {'rout':>7s}")
    for corner, rows in predictions.items():
        for temp, figures in rows.items():
            print(f"{corner:9s} {temp:5g} {figures['iin_ua']:6.2f} {figures['vin_v']:6.3f} {figures['vc_v']:6.3f} "
                  f"{figures['main_headroom_v']:6.3f} {figures['cascode_headroom_v']:6.3f} "
                  f"{figures['copy_1v_pct']:7.3f} {figures['copy_3v_pct']:7.3f} {figures['rout_mohm']:7.1f}")
    print("(uA, V, V, V headroom, V headroom, %, %, Mohm)")


def size(spec_path, out="design/dist.toml", cells="cells", kit_name=kit.KIT):
    """Size the distribution cell from its spec, write the design file and render its netlist."""
    # Check every input and output before the search
    kit.check(kit_name)
    spec = load_spec(spec_path)
    cell_path = Path(cells) / "cumbias_dist.spice"
    for target in (out, cell_path):
        files.check_target(target)
    netlist.require(*TEMPLATES)
    try:
        bias = design.load_bias(spec["bias"])
    except design.DesignError as error:
        raise SpecError(f"{spec_path}: bias = {spec['bias']!r}: {error}") from None
    references = sizing.reference_currents(bias, spec["corners"])
    if "tt" not in references:
        raise SizingError("the limits file has no tt corner")

    # Size the units at tt and 27 C, each carrying its share of the reference's current
    tables = lut.Tables()
    share = sizing.reference_at(references, "tt", 27.0)["out_ua"] / spec["devices"]["units"]
    finger = spec["devices"]["finger_max_um"]
    units = {"main": unit_of(tables, spec["devices"]["main"], share, MAIN_VDS, finger),
             "cascode": unit_of(tables, spec["devices"]["cascode"], share, CASCODE_VDS, finger)}
    points = points_of(spec, references, tables, units)
    print(f"size dist: {len(points)} corners and temperatures, main unit {units['main']['w']:g}/{units['main']['l']:g} um, "
          f"cascode unit {units['cascode']['w']:g}/{units['cascode']['l']:g} um", flush=True)

    # Put the resistor in the middle of the window that every point allows
    try:
        ohms, (low, low_at), (high, high_at) = choose_resistance(spec, points)
    except lut.LutError as error:
        raise SizingError(f"table error: {error}") from None
    _, sheet = sizing.passives({})
    resistor = snap_resistor(spec, ohms, sheet)
    print(f"size dist: resistor window {low / 1e3:.1f} kohm ({low_at}) to {high / 1e3:.1f} kohm ({high_at}); "
          f"{resistor['segments']} segments of {resistor['w']:g}/{resistor['l']:g} um", flush=True)

    # Predict every point, and hold the targets and the headrooms
    predictions = {corner["name"]: {} for corner in spec["corners"]}
    for point in points:
        try:
            predictions[point["corner"]][point["temp"]] = predict(resistor, point, spec)
        except lut.LutError as error:
            raise SizingError(f"table error: {error}") from None
    print_predictions(predictions)
    misses = []
    for name, target in spec["targets"].items():
        value, where = worst(predictions, target)
        print(f"size dist: {name} worst {value:.3f} {target['unit']} at {where}, target "
              f"{'at least' if target['bound'] == 'min' else 'at most'} {target['value']:g}")
        if not meets(value, target):
            misses.append(f"{name} {value:.3f} {target['unit']} at {where}")
    for key in ("main_headroom_v", "cascode_headroom_v"):
        least = min(figures[key] for rows in predictions.values() for figures in rows.values())
        if least < spec["devices"][key] - 1e-9:
            misses.append(f"{key} {least:.3f} V")
    if misses:
        raise SizingError(f"the design misses {'; '.join(misses)}")

    # Check the text as a design file, then write it and its netlist together
    text = render(spec, units, resistor, predictions)
    values = design.dist_values(tomllib.loads(text), out)
    files.write_all({out: text, **netlist.distribution_texts(values, cells)})
    print(f"size dist: wrote {out}")
    print(f"netlist: wrote {cell_path}")
    return Path(out)


# Layout

def floorplan(devices):
    """The cell's rows, bottom first: the resistor chain and the cascodes rising into the lower channel in Metal4,
    and the mains in two rows leaving down into it and up into the top channel."""
    mains = [device for device in devices if device.kind == "nmos" and device.nets["g"] == "gate"]
    cascodes = [device for device in devices if device.kind == "nmos" and device.nets["g"] == "IIN"]
    resistors = [device for device in devices if device.kind == "rppd"]
    if len(mains) != OUTPUTS + 1 or len(cascodes) != OUTPUTS + 1 or len(resistors) != 1:
        raise layout.LayoutError("cumbias_dist needs five mains on gate, five cascodes on IIN and one resistor chain")
    return [layout.Region([[[resistors[0]]], mirrored(cascodes, "VSS", rows=1)], (+1,), rises=True), layout.CHANNEL,
            layout.Region([mirrored(mains, "VSS")], (-1, +1)), layout.CHANNEL]


def mirrored(devices, rail, rows=2):
    """Units of devices of one size as one item, each device's units mirrored about the item's centre, so that
    every device's centroid falls on it: in two rows, 0 1 2 3 4 over 4 3 2 1 0; in one row, 0 1 2 3 4 4 3 2 1 0.
    Each row ends in a dummy at both sides."""
    fingers = {device.fingers for device in devices}
    sizes = {(device.w, device.l) for device in devices}
    if len(fingers) != 1 or len(sizes) != 1 or fingers.pop() != 2:
        raise layout.LayoutError(f"{devices[0].name}: the mirror's devices need two units each, of one size")
    counts = {device.name: 0 for device in devices}

    def unit(device):
        counts[device.name] += 1
        return layout.Device(f"{device.name}_{counts[device.name]}", device.kind, device.w, device.l, 1, dict(device.nets))

    orders = [devices, devices[::-1]] if rows == 2 else [devices + devices[::-1]]
    return [[layout.dummy(devices[0], rail, "left", row), *[unit(device) for device in order],
             layout.dummy(devices[0], rail, "right", row)] for row, order in enumerate(orders)]


# Accuracy against the schematic

def accuracy_deck(cell, current_ua, temp, voltages):
    """A deck that sinks current_ua through the cell's input, holds the four outputs together, and reads the node
    voltages and the outputs' mean copy error at each output voltage."""
    return "\n".join([
        f".include {Path(cell).resolve()}", f".temp {temp}", "VDD vdd 0 3.3", f"IIN 0 in {current_ua}u",
        "VOUT out 0 1.0", "XDUT vdd 0 in out out out out cumbias_dist",
        ".control", "set num_threads=1", "op", "echo begin node", "print v(in)", "print v(xdut.m0)", "echo end node",
        *(f"alter VOUT {voltage}\nop\nlet copy = (-i(vout)/4/{current_ua}e-6 - 1)*100\necho begin copy{k}\nprint copy\n"
          f"echo end copy{k}" for k, voltage in enumerate(voltages)),
        ".endc"])


def accuracy_of(design_path="design/dist.toml", cell="cells/cumbias_dist.spice", folder=None):
    """Every predicted figure at tt over the spec's temperatures against ngspice on the schematic."""
    values = design.load_dist(design_path)
    rows = values["prediction"].get("tt", {})
    if not rows:
        raise design.DesignError(f"{design_path} holds no prediction at tt; run cumbias size dist")
    if "spec" not in values["prediction"]:
        raise design.DesignError(f"{design_path}: prediction.spec names no sizing specification; run cumbias size dist")
    spec = load_spec(values["prediction"]["spec"])
    corner = next((corner for corner in ngspice.corners() if corner["name"] == "tt"), None)
    if corner is None:
        raise ngspice.SimulationError("the limits file has no tt corner")
    files.existing(cell, "netlist")
    netlist.check_rendered(cell, netlist.distribution_texts(values, ".")[Path("cumbias_dist.spice")], (design_path,))
    kit.root()
    ngspice.require()

    # Run each temperature at the predicted input current, outputs at both copy voltages and the two resistance ones
    folder = folder or ngspice.own_folder("accuracy_dist")
    copy_v, rout_v = spec["conditions"]["copy_v"], spec["conditions"]["rout_v"]
    voltages = [*copy_v, *rout_v]
    jobs = [(temp, Path(folder) / f"tt_{temp}", f"cumbias_dist at tt and {temp} C",
             accuracy_deck(cell, figures["iin_ua"], temp, voltages), corner) for temp, figures in rows.items()]
    outputs = ngspice.run_all(jobs, "accuracy dist")

    table, misses = [], []
    for temp, figures in rows.items():
        output = outputs[temp]
        node = [row[-1] for row in ngspice.table(output, "node")]
        copies = [ngspice.table(output, f"copy{k}")[0][-1] for k in range(len(voltages))]
        current = figures["iin_ua"] * 1e-6
        low, high = (copies[2] / 100 + 1) * current, (copies[3] / 100 + 1) * current
        if not high > low:
            raise ngspice.SimulationError(f"OUT1's current does not rise from {rout_v[0]:g} V to {rout_v[1]:g} V "
                                          f"at tt and {temp} C")
        simulated = {"vin_v": node[0], "vc_v": node[1], "copy_1v_pct": copies[0], "copy_3v_pct": copies[1],
                     "rout_mohm": (rout_v[1] - rout_v[0]) / (high - low) / 1e6}
        for name, value in simulated.items():
            error, held = accuracy.compare(figures[name], value)
            table.append((f"{name} {temp}", figures[name], value, error, held))
            if not held:
                misses.append(f"{name} at {temp} C")
    print(f"{'figure':20s} {'predicted':>10s} {'simulated':>10s} {'error':>8s}  (tt, schematic)")
    for name, guess, value, error, held in table:
        print(f"{name:20s} {guess:10.3f} {value:10.3f} {error * 100:7.1f}%  {'within 20%' if held else 'MISS'}")
    print(f"accuracy dist: {len(table) - len(misses)} of {len(table)} within {accuracy.TOLERANCE * 100:.0f}%"
          + (f"; misses: {', '.join(misses)}" if misses else ""))
    return table
