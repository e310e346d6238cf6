"""Design files"""

import tomllib
from pathlib import Path

from . import kit

MOS = {"w": float, "l": float, "ng": int}
RES = {"w": float, "l": float, "segments": int}
NODES = ("pg1", "g2", "r0", "pg2", "ng2", "rp", "n1", "po", "su1a", "su1b", "su2a", "su2b")

BIAS = {
    "ntc": {"mirror": ("pmos", MOS), "copy": ("pmos", MOS), "wide": ("nmos", MOS), "feedback": ("nmos", MOS), "r0": ("rppd", RES)},
    "ptc": {"mirror": ("pmos", MOS), "copy": ("pmos", MOS), "diode": ("nmos", MOS), "wide": ("nmos", MOS), "rp": ("rppd", RES)},
    "startup": {"pmos": ("pmos", MOS), "nmos": ("nmos", MOS)},
    "output": {"sink": ("nmos", MOS), "source": ("pmos", MOS)},
}

# Least drawn length of the 3.3 V devices, and the finger width the models cover
LEAST_L = {"nmos": 0.45, "pmos": 0.40}
FINGER_W = (0.30, 10.0)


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
    """Read and check design/bias.toml."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    try:
        kit.check(data.get("kit", ""))
    except kit.KitError as error:
        raise DesignError(f"{path}: {error}") from None
    design = {"kit": data["kit"]}
    for group, devices in BIAS.items():
        table = data.get(group)
        if not isinstance(table, dict):
            raise DesignError(f"{path}: section [{group}] is missing")
        if extra := set(table) - set(devices):
            raise DesignError(f"{path}: [{group}] has unknown keys {', '.join(sorted(extra))}")
        design[group] = {name: _device(f"{path}: {group}.{name}", kind, keys, table.get(name))
                         for name, (kind, keys) in devices.items()}
    point = data.get("operating_point")
    if not isinstance(point, dict):
        raise DesignError(f"{path}: section [operating_point] is missing")
    if missing := [node for node in NODES if node not in point]:
        raise DesignError(f"{path}: [operating_point] lacks {', '.join(missing)}")
    for node in NODES:
        value = point[node]
        if type(value) not in (int, float) or not 0 <= value <= 3.6:
            raise DesignError(f"{path}: operating_point.{node} must be a voltage from 0 to 3.6 V, not {value!r}")
    design["operating_point"] = {node: float(point[node]) for node in NODES}
    if extra := set(data) - {"kit", "operating_point", "prediction", *BIAS}:
        raise DesignError(f"{path}: unknown sections {', '.join(sorted(extra))}")
    prediction = data.get("prediction", {})
    if not isinstance(prediction, dict):
        raise DesignError(f"{path}: [prediction] must be a table")
    design["prediction"] = prediction
    return design
