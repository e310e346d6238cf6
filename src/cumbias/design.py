"""Design files"""

import math
import tomllib
from pathlib import Path

from . import kit

MOS = {"w": float, "l": float, "ng": int}
RES = {"w": float, "l": float, "segments": int}
CMIM = {"w": float, "l": float}
NODES = ("pg1", "g2", "r0", "pg2", "ng2", "rp", "n1", "po", "nc", "pc", "su1a", "su1b", "su2a", "su2b")

# Reference devices that repeat a unit, as counts, and the unit of each
UNIT_COUNTS = {"ntc_mirror": "pmos", "ntc_copy": "pmos", "ptc_mirror": "pmos", "ptc_diode": "nmos", "ptc_wide": "nmos",
               "sum": "nmos", "source": "pmos"}

# Reference devices drawn whole
BIAS = {
    "ntc": {"wide": ("nmos", MOS), "feedback": ("nmos", MOS), "r0": ("rppd", RES), "compensation": ("cap_cmim", CMIM)},
    "ptc": {"cascode": ("nmos", MOS), "rp": ("rppd", RES)},
    "output": {"cascode": ("nmos", MOS)},
    "cascode_bias": {"nmos": ("nmos", MOS), "pmos": ("pmos", MOS)},
    "startup": {"ntc_pmos": ("pmos", MOS), "ntc_nmos": ("nmos", MOS), "ptc_pmos": ("pmos", MOS),
                "ptc_nmos": ("nmos", MOS)},
}

# Least drawn length of the 3.3 V devices, and the finger width the models cover
LEAST_L = {"nmos": 0.45, "pmos": 0.40}
FINGER_W = (0.30, 10.0)

# Least drawn width and length of an rppd, and the side range of a cap_cmim, in um
RPPD_LEAST = 0.5
CMIM_SIDE = (7.0, 75.0)


class DesignError(ValueError):
    pass


def _number(where, value, kind):
    if kind is int:
        if type(value) is not int or value < 1:
            raise DesignError(f"{where} must be a whole number of at least 1, not {value!r}")
        return value
    if type(value) not in (int, float) or not value > 0:
        raise DesignError(f"{where} must be a positive number, not {value!r}")
    return float(value)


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
        finger = device["w"] / device["ng"]
        if not FINGER_W[0] <= finger <= FINGER_W[1]:
            raise DesignError(f"{where}: a finger of {finger:g} um lies outside {FINGER_W[0]} to {FINGER_W[1]} um")
    return device


def load_bias(path):
    """Read and check design/bias.toml, and expand its units into devices."""
    path = Path(path)
    data = read_toml(path)
    try:
        kit.check(data.get("kit", ""))
    except kit.KitError as error:
        raise DesignError(f"{path}: {error}") from None
    if extra := set(data) - {"kit", "unit", "units", "operating_point", "prediction", *BIAS}:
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
        if min(design[group][name]["w"], design[group][name]["l"]) < RPPD_LEAST:
            raise DesignError(f"{path}: {group}.{name} is below the least rppd width and length of {RPPD_LEAST} um")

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
    prediction = data.get("prediction", {})
    if not isinstance(prediction, dict):
        raise DesignError(f"{path}: [prediction] must be a table")
    design["prediction"] = prediction
    return design


# Amplifier design file
OPAMP_UNITS = ("tail", "sink")
OPAMP_DEVICES = {"pair": "nmos", "load": "pmos", "second": "pmos"}
OPAMP_FIGURES = ("iref_ua", "gm_pair_us", "gm_load_us", "gm_tail_us", "gm_second_us", "gm_sink_us", "gm_diode_us",
                 "dc_gain_db", "ugf_mhz", "phase_margin_deg", "half_cc_pm_deg", "idd_ua", "slew_vus", "tail_headroom_v")


def read_toml(path, error=None, what="design file"):
    """A TOML file's table, or error (DesignError by default) naming the file."""
    error = error or DesignError
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None


def write_checked(out, text, load):
    """Write text beside out, read it back with load, and only then put it in place of out."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    draft = out.with_name(out.name + ".new")
    draft.write_text(text)
    try:
        load(draft)
    except DesignError:
        draft.unlink()
        raise
    draft.replace(out)
    return out


def _section(path, data, name):
    table = data.get(name)
    if not isinstance(table, dict):
        raise DesignError(f"{path}: section [{name}] is missing")
    return table


def load_opamp(path):
    """Read and check design/opamp.toml, and expand its units into devices."""
    data = read_toml(path)
    try:
        kit.check(data.get("kit", ""))
    except kit.KitError as error:
        raise DesignError(f"{path}: {error}") from None
    if extra := set(data) - {"kit", "unit", "units", "devices", "compensation", "prediction"}:
        raise DesignError(f"{path}: unknown sections {', '.join(sorted(extra))}")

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
    rz = _device(f"{path}: compensation.rz", "rppd", {"w": float, "l": float}, compensation.get("rz"))
    if rz["w"] < RPPD_LEAST or rz["l"] < RPPD_LEAST:
        raise DesignError(f"{path}: compensation.rz is below the least rppd width and length of {RPPD_LEAST} um")

    # Predictions, one table per corner
    prediction = data.get("prediction", {})
    if not isinstance(prediction, dict):
        raise DesignError(f"{path}: [prediction] must be a table")
    for corner, table in prediction.items():
        if corner == "spec":
            continue
        where = f"{path}: prediction.{corner}"
        if not isinstance(table, dict) or "gain_change_db" not in table:
            raise DesignError(f"{where} must hold gain_change_db and one table per temperature")
        for key, point in table.items():
            if key == "gain_change_db":
                if type(point) not in (int, float) or not math.isfinite(point):
                    raise DesignError(f"{where}.{key} must be a number, not {point!r}")
                continue
            if not isinstance(point, dict) or (missing := [name for name in OPAMP_FIGURES if name not in point]):
                raise DesignError(f"{where}.{key} lacks figures")
            if extra := set(point) - set(OPAMP_FIGURES):
                raise DesignError(f"{where}.{key} has unknown keys {', '.join(sorted(extra))}")
            for name in OPAMP_FIGURES:
                if type(point[name]) not in (int, float) or not math.isfinite(point[name]):
                    raise DesignError(f"{where}.{key}.{name} must be a number, not {point[name]!r}")

    devices = {"diode": nmos, "tail": _times(nmos, counts["tail"]), "sink": _times(nmos, counts["sink"]), **drawn}
    return {"kit": data["kit"], "unit": {"nmos": nmos}, "units": counts, "devices": devices, "cc": cc, "rz": rz,
            "prediction": prediction}


def _times(unit, count):
    return {"w": round(unit["w"] * count, 2), "l": unit["l"], "ng": unit["ng"] * count}
