"""Blocks"""

from . import amp, bias, dist, opamp

# The block that draws each laid-out cell
CELLS = {"cumbias_ref": bias, "cumbias_opamp": opamp, "cumbias_amp": amp, "cumbias_dist": dist}
