"""Process kit"""

import functools
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
MODEL_LIBS = {"process": ("cornerMOShv.lib", "mos_{}"), "res": ("cornerRES.lib", "res_{}"), "cap": ("cornerCAP.lib", "cap_{}")}
TYPICAL = {"process": "tt", "res": "typ", "cap": "typ"}


class KitError(ValueError):
    pass


def check(name):
    if name != KIT:
        raise KitError(f"kit '{name}' is not installed here; cumbias runs on {KIT} only")
    return name


def root():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not (path / "libs.tech").is_dir():
        raise KitError(f"{KIT} not found under {path.parent}; set PDK_ROOT")
    return path


def spiceinit():
    return root() / "libs.tech" / "ngspice" / ".spiceinit"


def magicrc():
    return root() / "libs.tech" / "magic" / f"{KIT}.magicrc"


def model_lines(corner):
    """The .lib lines of one corner of the limits file."""
    lines = []
    for key, (library, section) in MODEL_LIBS.items():
        lines.append(f".lib {library} {section.format(corner.get(key, TYPICAL[key]))}")
    return lines


def model_library(library):
    """The text of one of the kit's ngspice model libraries."""
    path = root() / "libs.tech" / "ngspice" / "models" / library
    try:
        return path.read_text()
    except FileNotFoundError:
        raise KitError(f"{path}: no such model library") from None


def corner_parameter(library, section, name):
    """A .param of one section of a kit corner library, such as rsh_rppd in res_wcs, as a number."""
    text = model_library(library)
    block = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text)
    if not block:
        raise KitError(f"{library} has no section {section}")
    found = re.search(rf"(?im)^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)", block[1])
    if not found:
        raise KitError(f"{library} section {section} sets no {name}")

    # Read a plain number or a product of numbers such as 0.9*1.5E-15
    value = 1.0
    for factor in found[1].split("*"):
        try:
            value *= float(factor)
        except ValueError:
            raise KitError(f"{library} section {section}: {name} = {found[1]} is not a number") from None
    return value


# Parasitic estimates for small-signal predictions, in fF per um of width. They are the PSP
# model's drain junction (cjd) and gate-drain overlap (cgdol) at VDS 1.65 V and 27 C, between
# one finger and four; the junction per um halves as fingers share their drains.
DRAIN_JUNCTION_FF_PER_UM = {"nmos": 0.2, "pmos": 0.2}
GATE_DRAIN_OVERLAP_FF_PER_UM = {"nmos": 0.3, "pmos": 0.17}

# Plate edge of cap_cmim in fF per um of perimeter (CJSW of cmim_core), and the head
# resistance of an rppd in ohm um, both ends together
CMIM_EDGE_FF_PER_UM = 0.04
RPPD_HEADS_OHM_UM = 55.0

# Growth of an rppd body's drawn width in um, weff = w + 0.006 um in the kit's rppd model
RPPD_WIDTH_GROWTH_UM = 0.006


def model_parameters(library, model, names):
    """Named parameters of one .model card of a kit model library, as numbers."""
    text = model_library(library)
    card = re.search(rf"(?ims)^\.model\s+{re.escape(model)}\s+\S+\s*\n((?:\+.*\n?)*)", text)
    if not card:
        raise KitError(f"{library} has no model {model}")
    found = {}
    for name in names:
        value = re.search(rf"(?im)^\+\s*{re.escape(name)}\s*=\s*(\S+)", card[1])
        if not value:
            raise KitError(f"{library}: model {model} sets no {name}")
        try:
            found[name] = float(value[1])
        except ValueError:
            raise KitError(f"{library}: model {model}: {name} = {value[1]} is not a number") from None
    return found


@functools.lru_cache(maxsize=None)
def rppd_coefficients():
    """The rppd body's temperature coefficients tc1 in 1/K and tc2 in 1/K2, and its heads' tc1rc."""
    return model_parameters("resistors_mod.lib", "res_rppd", ("tc1", "tc2", "tc1rc"))


# GDS layers of SG13G2 as Magic writes them, and the text layers of the metals
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "SalBlock": (28, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "EXTBlock": (111, 0),
          "PolyRes": (128, 0)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
