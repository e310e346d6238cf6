"""Cells and their blocks"""

from . import layout
from .blocks import amp, bias, dist, opamp

# The block that draws each laid-out cell, and the short name of each on the command line
CELLS = {"cumbias_ref": bias, "cumbias_opamp": opamp, "cumbias_amp": amp, "cumbias_dist": dist}
SHORT = {"bias": "cumbias_ref", "opamp": "cumbias_opamp", "amp": "cumbias_amp", "dist": "cumbias_dist"}


def parts_of(block):
    """The cells that a block places as its parts, none for a block drawn from devices."""
    return getattr(block, "PLACED", ())


def generate(netlist_path, cell="cumbias_ref"):
    """The Magic script of a cell from its netlist."""
    return layout.generate(netlist_path, cell, CELLS)


def write(cell, netlist_path=None, folder="build/layout"):
    """Write build/layout/CELL.tcl for a cell, named whole or by its short name."""
    return layout.write(SHORT.get(cell, cell), CELLS, netlist_path, folder)
