"""Process kit"""

import os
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
