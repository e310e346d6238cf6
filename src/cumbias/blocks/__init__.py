"""Blocks"""

from . import bias, opamp

# The block that draws each laid-out cell
CELLS = {"cumbias_ref": bias}
