"""Design files"""

import math
import tomllib
from pathlib import Path

from . import files, kit

MOS = {"w": float, "l": float, "ng": int}
RES = {"w": float, "l": float, "segments": int}
CMIM = {"w": float, "l": float}
NODES = ("pg1", "g2", "r0", "pg2", "ng2", "rp", "n1", "po", "nc", "pc", "sg1", "sg2")

# Reference devices that repeat a unit, as counts, and the unit of each
UNIT_COUNTS = {"ntc_mirror": "pmos", "ntc_copy": "pmos", "ptc_mirror": "pmos", "ptc_diode": "nmos", "ptc_wide": "nmos",
               "sum": "nmos", "source": "pmos"}

# Reference devices drawn whole
BIAS = {
    "ntc": {"wide": ("nmos", MOS), "feedback": ("nmos", MOS), "r0": ("rppd", RES), "compensation": ("cap_cmim", CMIM)},
    "ptc": {"cascode": ("nmos", MOS), "rp": ("rppd", RES)},
    "output": {"cascode": ("nmos", MOS)},
    "cascode_bias": {"nmos": ("nmos", MOS), "pmos": ("pmos", MOS)},
    "startup": {"injector": ("nmos", MOS), "holder": ("pmos", MOS), "ntc_sense": ("nmos", MOS),
                "ptc_sense": ("nmos", MOS)},
}

# Least drawn length of the 3.3 V devices, and the finger width the models cover
LEAST_L = {"nmos": 0.45, "pmos": 0.40}
# Longest drawn length, the kit's PCell limits nmosHV_maxL and pmosHV_maxL
LONGEST_L = {"nmos": 10.0, "pmos": 10.0}
FINGER_W = (0.30, 10.0)

# Least drawn width and length of an rppd, and the side range of a cap_cmim, in um
RPPD_LEAST = 0.5
CMIM_SIDE = (7.0, 75.0)

# Temperature windows: whole steps of STEP_C within the range, in C
STEP_C = 5.0
TEMPERATURE_RANGE = (-55.0, 150.0)

# Reference's figures per corner, currents at 27 C in uA and slopes and box coefficient in ppm/C: the prediction
# from the tables, and the branch runs that chose the sizes
BIAS_FIGURES = ("ntc_ua", "ntc_ppm", "ptc_ua", "ptc_ppm", "out_ua", "out_0c_ua", "out_120c_ua")

# The predicted output current at each temperature of the tables, in C
BIAS_OUTPUTS = {0.0: "out_0c_ua", 27.0: "out_ua", 120.0: "out_120c_ua"}
BRANCH_FIGURES = ("ntc_ua", "ntc_ppm", "ptc_ua", "ptc_ppm", "gain_ppm", "out_ua", "box_ppm")


class DesignError(ValueError):
    pass


def window_problem(low, high):
    """What is wrong with a temperature window from low to high in C, or None."""
    if not (math.isfinite(low) and math.isfinite(high)):
        return "the ends must be finite temperatures"
    if not low < high:
        return "the low end must lie below the high end"
    steps = (high - low) / STEP_C
    if abs(steps - round(steps)) > 1e-9 or not (TEMPERATURE_RANGE[0] <= low and high <= TEMPERATURE_RANGE[1]):
        return (f"the window must be a whole number of {STEP_C:g} C steps long, within "
                f"{TEMPERATURE_RANGE[0]:g} to {TEMPERATURE_RANGE[1]:g} C")
    return None


def _finite(value):
    return type(value) in (int, float) and math.isfinite(value)


def _number(where, value, kind):
    if kind is int:
        if type(value) is not int or value < 1:
            raise DesignError(f"{where} must be a whole number of at least 1, not {value!r}")
        return value
    if not _finite(value) or not value > 0:
        raise DesignError(f"{where} must be a positive number, not {value!r}")
    return float(value)


def _rppd(where, device):
    """Refuse an rppd narrower or shorter than the kit draws."""
    for key, side in (("w", "width"), ("l", "length")):
        if device[key] < RPPD_LEAST:
            raise DesignError(f"{where}.{key} = {device[key]:g} um is below the least rppd {side} of {RPPD_LEAST} um")
    return device


def _device(where, kind, keys, table):
    if not isinstance(table, dict):
        raise DesignError(f"{where} must be a table with {', '.join(keys)}")
    if extra := set(table) - set(keys):
        raise DesignError(f"{where} has unknown keys {', '.join(sorted(extra))}")
    if missing := [key for key in keys if key not in table]:
        raise DesignError(f"{where} lacks {', '.join(missing)}")
    device = {key: _number(f"{where}.{key}", table[key], keys[key]) for key in keys}
    if kind in LEAST_L:
        if device["l"] < LEAST_L[kind]:
            raise DesignError(f"{where}.l = {device['l']} um is below the least {LEAST_L[kind]} um of sg13_hv_{kind}")
        if device["l"] > LONGEST_L[kind]:
            raise DesignError(f"{where}.l = {device['l']} um is above the longest {LONGEST_L[kind]} um of "
                              f"sg13_hv_{kind}")
        finger = device["w"] / device["ng"]
        if not FINGER_W[0] <= finger <= FINGER_W[1]:
            raise DesignError(f"{where}: a finger of {finger:g} um lies outside {FINGER_W[0]} to {FINGER_W[1]} um")
    return device


def load_bias(path):
    """Read and check design/bias.toml, and expand its units into devices."""
    path = Path(path)
    return bias_values(read_toml(path), path)


def bias_values(data, path):
    """Check the reference's design file as read from path, and expand its units into devices."""
    try:
        kit.check(data.get("kit", ""))
    except kit.KitError as error:
        raise DesignError(f"{path}: {error}") from None
    if extra := set(data) - {"kit", "unit", "units", "operating_point", "prediction", "branch_runs", *BIAS}:
        raise DesignError(f"{path}: unknown sections {', '.join(sorted(extra))}")

    # Units and their counts
    unit = _section(path, data, "unit")
    if extra := set(unit) - {"nmos", "pmos"}:
        raise DesignError(f"{path}: [unit] has unknown keys {', '.join(sorted(extra))}")
    units = {kind: _device(f"{path}: unit.{kind}", kind, MOS, unit.get(kind)) for kind in ("nmos", "pmos")}
    counts = _section(path, data, "units")
    if extra := set(counts) - set(UNIT_COUNTS):
        raise DesignError(f"{path}: [units] has unknown keys {', '.join(sorted(extra))}")
    if missing := [name for name in UNIT_COUNTS if name not in counts]:
        raise DesignError(f"{path}: [units] lacks {', '.join(missing)}")
    counts = {name: _number(f"{path}: units.{name}", counts[name], int) for name in UNIT_COUNTS}

    # Devices drawn whole
    design = {"kit": data["kit"], "unit": units, "units": counts}
    for group, devices in BIAS.items():
        table = _section(path, data, group)
        if extra := set(table) - set(devices):
            raise DesignError(f"{path}: [{group}] has unknown keys {', '.join(sorted(extra))}")
        design[group] = {name: _device(f"{path}: {group}.{name}", kind, keys, table.get(name))
                         for name, (kind, keys) in devices.items()}
    for name, device in design["ntc"].items():
        if name == "compensation" and not all(CMIM_SIDE[0] <= device[key] <= CMIM_SIDE[1] for key in CMIM):
            raise DesignError(f"{path}: ntc.compensation sides must lie within {CMIM_SIDE[0]:g} to {CMIM_SIDE[1]:g} um")
    for group, name in (("ntc", "r0"), ("ptc", "rp")):
        _rppd(f"{path}: {group}.{name}", design[group][name])

    # Expand the unit counts into the devices that the templates draw
    for name, kind in UNIT_COUNTS.items():
        design.setdefault("devices", {})[name] = _times(units[kind], counts[name])
    design["devices"]["bias_source"] = design["devices"]["ntc_mirror"]

    # Running voltages
    point = _section(path, data, "operating_point")
    if missing := [node for node in NODES if node not in point]:
        raise DesignError(f"{path}: [operating_point] lacks {', '.join(missing)}")
    if extra := set(point) - set(NODES):
        raise DesignError(f"{path}: [operating_point] has unknown keys {', '.join(sorted(extra))}")
    for node in NODES:
        value = point[node]
        if type(value) not in (int, float) or not 0 <= value <= 3.6:
            raise DesignError(f"{path}: operating_point.{node} must be a voltage from 0 to 3.6 V, not {value!r}")
    design["operating_point"] = {node: float(point[node]) for node in NODES}
    design["prediction"] = _bias_figures(path, data.get("prediction", {}), "prediction", BIAS_FIGURES)
    design["branch_runs"] = _bias_figures(path, data.get("branch_runs", {}), "branch_runs", BRANCH_FIGURES)
    return design


def _bias_figures(path, section, name, figures):
    """Check one of the reference's sections of figures: its window, its NTC weight and a whole row per corner."""
    if not isinstance(section, dict):
        raise DesignError(f"{path}: [{name}] must be a table")
    if not section:
        return section
    if missing := [key for key in ("window", "ntc_weight") if key not in section]:
        raise DesignError(f"{path}: [{name}] lacks {', '.join(missing)}")

    # Window and weight
    window = section["window"]
    if not isinstance(window, list) or len(window) != 2 or not all(_finite(end) for end in window):
        raise DesignError(f"{path}: {name}.window must be [LOW, HIGH] in C, not {window!r}")
    if problem := window_problem(*window):
        raise DesignError(f"{path}: {name}.window = {window}: {problem}")
    _number(f"{path}: {name}.ntc_weight", section["ntc_weight"], float)

    # One row of figures per corner
    corners = [corner for corner in section if corner not in ("window", "ntc_weight")]
    if not corners:
        raise DesignError(f"{path}: [{name}] holds no corner")
    for corner in corners:
        where, row = f"{path}: {name}.{corner}", section[corner]
        if not isinstance(row, dict):
            raise DesignError(f"{where} must be a table of {', '.join(figures)}")
        if missing := [figure for figure in figures if figure not in row]:
            raise DesignError(f"{where} lacks {', '.join(missing)}")
        if extra := set(row) - set(figures):
            raise DesignError(f"{where} has unknown keys {', '.join(sorted(extra))}")
        for figure in figures:
            if figure.endswith("_ua"):
                _number(f"{where}.{figure}", row[figure], float)
            elif not _finite(row[figure]):
                raise DesignError(f"{where}.{figure} must be a number, not {row[figure]!r}")
        if row.get("box_ppm", 0) < 0:
            raise DesignError(f"{where}.box_ppm must not be negative, not {row['box_ppm']!r}")
    return section


# Amplifier design file
OPAMP_UNITS = ("tail", "sink")
OPAMP_ROLES = ("unit", "pair", "load", "second")
OPAMP_DEVICES = {"pair": "nmos", "load": "pmos", "second": "pmos"}
OPAMP_FIGURES = ("iref_ua", "gm_pair_us", "gm_load_us", "gm_tail_us", "gm_second_us", "gm_sink_us", "gm_diode_us",
                 "dc_gain_db", "ugf_mhz", "phase_margin_deg", "half_cc_pm_deg", "idd_ua", "slew_vus", "tail_headroom_v")


def check_number(where, value, low=None, high=None, error=DesignError):
    """A finite number within low to high, where they are given."""
    if type(value) not in (int, float) or not math.isfinite(value):
        raise error(f"{where} must be a number, not {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise error(f"{where} = {value:g} lies outside {low:g} to {high:g}")
    return float(value)


def check_table(where, value, keys, error=DesignError):
    """A table with exactly these keys."""
    if not isinstance(value, dict):
        raise error(f"{where} must be a table with {', '.join(keys)}")
    if extra := set(value) - set(keys):
        raise error(f"{where} has unknown keys {', '.join(sorted(extra))}")
    if missing := [key for key in keys if key not in value]:
        raise error(f"{where} lacks {', '.join(missing)}")
    return value


def check_span(where, value, kind=int, error=DesignError):
    """[LOW, HIGH] of two numbers of one kind, rising from a positive low end."""
    if not isinstance(value, list) or len(value) != 2 or any(type(end) is not kind for end in value):
        raise error(f"{where} must be [LOW, HIGH] of two {'whole numbers' if kind is int else 'numbers'}")
    if not 0 < value[0] <= value[1]:
        raise error(f"{where} = {value} must rise from a positive low end")
    return value


def read_limits(limits, error=DesignError):
    """The limits file's rows by name, and its corners."""
    data = read_toml(limits, error, "limits file")
    return {row["name"]: row for row in data.get("spec", [])}, data.get("corner", [])


def spec_header(path, data, sections, error):
    """Check a sizing specification's sections, kit and reference design file, and start its table."""
    if extra := set(data) - {"kit", "bias", *sections}:
        raise error(f"{path}: unknown keys {', '.join(sorted(extra))}")
    try:
        kit.check(data.get("kit", ""))
    except kit.KitError as problem:
        raise error(f"{path}: {problem}") from None
    if not isinstance(data.get("bias"), str):
        raise error(f"{path}: bias must name the reference's design file")
    return {"kit": data["kit"], "bias": data["bias"], "path": str(path)}


def spec_temperatures(path, temps, error):
    """A specification's temperatures in C, rising and without repeats."""
    if not isinstance(temps, list) or not temps:
        raise error(f"{path}: conditions.temps_c must be a list of temperatures in C")
    found = [check_number(f"{path}: conditions.temps_c", temp, *TEMPERATURE_RANGE, error) for temp in temps]
    if found != sorted(set(found)):
        raise error(f"{path}: conditions.temps_c must rise, without repeats")
    return found


def spec_targets(path, data, limits, cell, label, figure_of, error):
    """Each target of a specification held against its row of the limits file, and the limits file's corners.
    figure_of(where, name, row) names the figure that the sizer predicts for a row, or refuses it."""
    rows, corners = read_limits(limits, error)
    if not corners:
        raise error(f"{limits} names no corner")
    targets = data.get("targets")
    if not isinstance(targets, dict):
        raise error(f"{path}: section [targets] is missing")
    binding = [name for name, row in rows.items() if row.get("cell") == cell and not row.get("stretch")]
    if missing := [name for name in binding if name not in targets]:
        raise error(f"{path}: [targets] lacks the row {', '.join(missing)} of {limits}")
    found = {}
    for name, target in targets.items():
        where = f"{path}: targets.{name}"
        row = rows.get(name)
        if row is None or row.get("cell") != cell:
            raise error(f"{where} is no {label} row of {limits}")
        figure = figure_of(where, name, row)
        bound = "min" if "min" in row else "max"
        if "min" in row and "max" in row:
            raise error(f"{where}: the row {name} has two bounds, which the sizer cannot target")
        check_table(where, target, ["unit", bound], error)
        if target["unit"] != row.get("unit"):
            raise error(f"{where}.unit is {target['unit']!r}, but the row {name} is in {row.get('unit')!r}")
        if isinstance(target[bound], str):
            raise error(f"{where}.{bound} must be a number in {row['unit']}, not {target[bound]!r}")
        value = check_number(f"{where}.{bound}", target[bound], error=error)
        if (bound == "min" and value < row["min"]) or (bound == "max" and value > row["max"]):
            raise error(f"{where}.{bound} = {value:g} lies beyond the row's limit of {row[bound]:g} {row['unit']}")
        found[name] = {"figure": figure, "bound": bound, "value": value, "unit": row["unit"],
                       "stretch": bool(row.get("stretch"))}
    return found, corners


def read_toml(path, error=None, what="design file"):
    """A TOML file's table, or error (DesignError by default) naming the file."""
    error = error or DesignError
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except IsADirectoryError:
        raise error(f"{path}: is a folder, not a {what}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None


def write_checked(out, text, load):
    """Write text beside out, read it back with load, and only then put it in place of out."""
    return files.write_all({out: text}, check=load)[0]


def _section(path, data, name):
    table = data.get(name)
    if not isinstance(table, dict):
        raise DesignError(f"{path}: section [{name}] is missing")
    return table


def load_opamp(path):
    """Read and check design/opamp.toml, and expand its units into devices."""
    return opamp_values(read_toml(path), path)


def opamp_values(data, path):
    """Check the amplifier's design file as read from path, and expand its units into devices."""
    try:
        kit.check(data.get("kit", ""))
    except kit.KitError as error:
        raise DesignError(f"{path}: {error}") from None
    if extra := set(data) - {"kit", "choice", "unit", "units", "devices", "compensation", "prediction"}:
        raise DesignError(f"{path}: unknown sections {', '.join(sorted(extra))}")

    # Length and gm/ID of each role, which the search chose
    choice = data.get("choice", {})
    if not isinstance(choice, dict):
        raise DesignError(f"{path}: [choice] must be a table")
    if extra := set(choice) - set(OPAMP_ROLES):
        raise DesignError(f"{path}: [choice] has unknown keys {', '.join(sorted(extra))}")
    for role, table in choice.items():
        check_table(f"{path}: choice.{role}", table, ["l", "gm_id"])
        for key in ("l", "gm_id"):
            _number(f"{path}: choice.{role}.{key}", table[key], float)

    # NMOS unit, its counts, and the devices drawn whole
    unit = _section(path, data, "unit")
    if extra := set(unit) - {"nmos"}:
        raise DesignError(f"{path}: [unit] has unknown keys {', '.join(sorted(extra))}")
    nmos = _device(f"{path}: unit.nmos", "nmos", MOS, unit.get("nmos"))
    counts = _section(path, data, "units")
    if extra := set(counts) - set(OPAMP_UNITS):
        raise DesignError(f"{path}: [units] has unknown keys {', '.join(sorted(extra))}")
    if missing := [name for name in OPAMP_UNITS if name not in counts]:
        raise DesignError(f"{path}: [units] lacks {', '.join(missing)}")
    counts = {name: _number(f"{path}: units.{name}", counts[name], int) for name in OPAMP_UNITS}
    whole = _section(path, data, "devices")
    if extra := set(whole) - set(OPAMP_DEVICES):
        raise DesignError(f"{path}: [devices] has unknown keys {', '.join(sorted(extra))}")
    drawn = {name: _device(f"{path}: devices.{name}", kind, MOS, whole.get(name)) for name, kind in OPAMP_DEVICES.items()}

    # Compensation
    compensation = _section(path, data, "compensation")
    if extra := set(compensation) - {"cc", "rz"}:
        raise DesignError(f"{path}: [compensation] has unknown keys {', '.join(sorted(extra))}")
    cc = _device(f"{path}: compensation.cc", "cap_cmim", CMIM, compensation.get("cc"))
    if not all(CMIM_SIDE[0] <= cc[key] <= CMIM_SIDE[1] for key in CMIM):
        raise DesignError(f"{path}: compensation.cc sides must lie within {CMIM_SIDE[0]:g} to {CMIM_SIDE[1]:g} um")
    rz = _rppd(f"{path}: compensation.rz",
               _device(f"{path}: compensation.rz", "rppd", {"w": float, "l": float}, compensation.get("rz")))

    # Predictions, one table per corner
    prediction = data.get("prediction", {})
    if not isinstance(prediction, dict):
        raise DesignError(f"{path}: [prediction] must be a table")
    if "spec" in prediction and not isinstance(prediction["spec"], str):
        raise DesignError(f"{path}: prediction.spec must name the sizing specification, not {prediction['spec']!r}")
    for corner, table in prediction.items():
        if corner == "spec":
            continue
        where = f"{path}: prediction.{corner}"
        if not isinstance(table, dict) or "gain_change_db" not in table or len(table) < 2:
            raise DesignError(f"{where} must hold gain_change_db and one table per temperature")
        for key, point in table.items():
            if key == "gain_change_db":
                if not _finite(point):
                    raise DesignError(f"{where}.{key} must be a number, not {point!r}")
                continue
            if not _temperature(key):
                raise DesignError(f"{where}.{key} is no temperature in C")
            if not isinstance(point, dict) or (missing := [name for name in OPAMP_FIGURES if name not in point]):
                raise DesignError(f"{where}.{key} lacks figures")
            if extra := set(point) - set(OPAMP_FIGURES):
                raise DesignError(f"{where}.{key} has unknown keys {', '.join(sorted(extra))}")
            for name in OPAMP_FIGURES:
                if not _finite(point[name]):
                    raise DesignError(f"{where}.{key}.{name} must be a number, not {point[name]!r}")

    devices = {"diode": nmos, "tail": _times(nmos, counts["tail"]), "sink": _times(nmos, counts["sink"]), **drawn}
    return {"kit": data["kit"], "choice": choice, "unit": {"nmos": nmos}, "units": counts, "devices": devices, "cc": cc,
            "rz": rz, "prediction": prediction}


def _temperature(key):
    try:
        return TEMPERATURE_RANGE[0] <= float(key) <= TEMPERATURE_RANGE[1]
    except ValueError:
        return False


def _times(unit, count):
    return {"w": round(unit["w"] * count, 2), "l": unit["l"], "ng": unit["ng"] * count}


# Distribution design file
DIST_UNITS = ("main", "cascode")
DIST_FIGURES = ("iin_ua", "vin_v", "vc_v", "main_headroom_v", "cascode_headroom_v", "copy_1v_pct", "copy_3v_pct",
                "rout_mohm")


def load_dist(path):
    """Read and check design/dist.toml, and expand its units into devices."""
    return dist_values(read_toml(path), path)


def dist_values(data, path):
    """Check the distribution cell's design file as read from path, and expand its units into devices."""
    try:
        kit.check(data.get("kit", ""))
    except kit.KitError as error:
        raise DesignError(f"{path}: {error}") from None
    if extra := set(data) - {"kit", "unit", "units", "resistor", "prediction"}:
        raise DesignError(f"{path}: unknown sections {', '.join(sorted(extra))}")

    # Units and the count of each branch
    unit = _section(path, data, "unit")
    if extra := set(unit) - set(DIST_UNITS):
        raise DesignError(f"{path}: [unit] has unknown keys {', '.join(sorted(extra))}")
    units = {name: _device(f"{path}: unit.{name}", "nmos", MOS, unit.get(name)) for name in DIST_UNITS}
    counts = _section(path, data, "units")
    if set(counts) != {"branch"}:
        raise DesignError(f"{path}: [units] must hold branch alone")
    branch = _number(f"{path}: units.branch", counts["branch"], int)

    # Cascode bias resistor
    table = _section(path, data, "resistor")
    if extra := set(table) - {"r"}:
        raise DesignError(f"{path}: [resistor] has unknown keys {', '.join(sorted(extra))}")
    resistor = _rppd(f"{path}: resistor.r", _device(f"{path}: resistor.r", "rppd", RES, table.get("r")))

    # Predictions, one table per temperature of each corner
    prediction = data.get("prediction", {})
    if not isinstance(prediction, dict):
        raise DesignError(f"{path}: [prediction] must be a table")
    if "spec" in prediction and not isinstance(prediction["spec"], str):
        raise DesignError(f"{path}: prediction.spec must name the sizing specification, not {prediction['spec']!r}")
    for corner, rows in prediction.items():
        if corner == "spec":
            continue
        where = f"{path}: prediction.{corner}"
        if not isinstance(rows, dict) or not rows:
            raise DesignError(f"{where} must hold one table per temperature")
        for key, point in rows.items():
            if not _temperature(key):
                raise DesignError(f"{where}.{key} is no temperature in C")
            if not isinstance(point, dict) or (missing := [name for name in DIST_FIGURES if name not in point]):
                raise DesignError(f"{where}.{key} lacks figures")
            if extra := set(point) - set(DIST_FIGURES):
                raise DesignError(f"{where}.{key} has unknown keys {', '.join(sorted(extra))}")
            for name in DIST_FIGURES:
                if not _finite(point[name]):
                    raise DesignError(f"{where}.{key}.{name} must be a number, not {point[name]!r}")

    devices = {name: _times(units[name], branch) for name in DIST_UNITS}
    return {"kit": data["kit"], "unit": units, "units": {"branch": branch}, "devices": devices, "resistor": resistor,
            "prediction": prediction}
