"""xschem symbols of the cells"""

import math
import re
from pathlib import Path

from . import files

CELLS = ("cumbias_ref", "cumbias_opamp", "cumbias_amp", "cumbias_dist")

# The xschem on this machine, and the file version that it writes
XSCHEM_VERSION = "3.4.7"
FILE_VERSION = "1.2"

# Side of each port, by its name
SIDES = (("top", r"VDD"), ("bottom", r"VSS"), ("left", r"INP|INN|IBIAS|IIN"),
         ("right", r"OUT\d*|IOUT_\w+|IREF"))
DIRECTIONS = {"top": "inout", "bottom": "inout", "left": "in", "right": "out"}

# Drawing grid in xschem units, as in the kit's cell symbols
PITCH = 20
STUB = 20
SUPPLY_PITCH = 40
LEAST_HALF_WIDTH = 40

# Text size, and xschem's character width at that size; a text 4 units above a row is centred on it
TEXT = 0.2
CHARACTER = 6


class SymbolError(ValueError):
    pass


def ports_of(path, cell):
    """The ports of one subcircuit in a netlist, in order."""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"{path}: no such netlist")

    # Join continuation lines
    text = re.sub(r"\n\+", " ", path.read_text())

    # Find the one subcircuit named like the cell
    headers = re.findall(rf"(?im)^\.subckt\s+{re.escape(cell)}(?:[ \t]+(.*))?$", text)
    if not headers:
        raise SymbolError(f"{path} has no subcircuit {cell}")
    if len(headers) > 1:
        raise SymbolError(f"{path} defines subcircuit {cell} {len(headers)} times")

    # Check the ports
    ports = headers[0].split()
    if not ports:
        raise SymbolError(f"{path}: subcircuit {cell} has no ports")
    if any("=" in port or port.lower() == "params:" for port in ports):
        raise SymbolError(f"{path}: subcircuit {cell} takes parameters, which its symbol cannot pass")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise SymbolError(f"{path}: subcircuit {cell} repeats port {', '.join(repeated)}")
    return ports


def side_of(port, cell):
    for side, pattern in SIDES:
        if re.fullmatch(pattern, port):
            return side
    raise SymbolError(f"port {port} of {cell} has no side in cumbias.symbols.SIDES; add its name there")


def number(value):
    return f"{value:g}"


def pin(name, x, y, direction):
    return f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} {{name={name} dir={direction}}}"


def line(x1, y1, x2, y2):
    return f"L 4 {number(x1)} {number(y1)} {number(x2)} {number(y2)} {{}}"


def label(text, x, y, flip=0, centred=False):
    return f"T {{{text}}} {number(x)} {number(y)} 0 {flip} {TEXT} {TEXT} {{{'hcenter=true' if centred else ''}}}"


def round_up(value):
    return int(math.ceil(value / 10) * 10)


def symbol_text(cell, ports, source):
    """One symbol: inputs left, outputs right, supplies top and bottom, each side in port order."""
    sides = {"top": [], "bottom": [], "left": [], "right": []}
    for port in ports:
        sides[side_of(port, cell)].append(port)
    top, bottom, left, right = sides["top"], sides["bottom"], sides["left"], sides["right"]

    # Size the box to its texts
    rows = max(len(left), len(right), 1)
    longest = lambda names: max((len(name) for name in names), default=0)
    spread = lambda names: SUPPLY_PITCH * (len(names) - 1) / 2
    half_width = round_up(max(LEAST_HALF_WIDTH,
                              (CHARACTER * (longest(left) + longest(right)) + 30) / 2,
                              CHARACTER * len(cell) / 2 + 10,
                              spread(top) + CHARACTER * longest(top) / 2 + 10,
                              spread(bottom) + CHARACTER * longest(bottom) / 2 + 10))
    upper = -30 - (PITCH if top else 0)
    lower = PITCH * (rows - 1) + 10 + (PITCH if bottom else 0)

    # Outline
    outline = [line(-half_width, upper, half_width, upper), line(-half_width, lower, half_width, lower),
               line(-half_width, upper, -half_width, lower), line(half_width, upper, half_width, lower)]

    # Place each pin with its stub and its name, the shorter side centred on the longer
    stubs, pins, texts = [], {}, []
    for index, port in enumerate(top):
        x = SUPPLY_PITCH * index - spread(top)
        stubs.append(line(x, upper - STUB, x, upper))
        pins[port] = pin(port, x, upper - STUB, DIRECTIONS["top"])
        texts.append(label(port, x, upper + 6, centred=True))
    for index, port in enumerate(bottom):
        x = SUPPLY_PITCH * index - spread(bottom)
        stubs.append(line(x, lower, x, lower + STUB))
        pins[port] = pin(port, x, lower + STUB, DIRECTIONS["bottom"])
        texts.append(label(port, x, lower - 14, centred=True))
    for index, port in enumerate(left):
        y = PITCH * (index + (rows - len(left)) // 2)
        stubs.append(line(-half_width - STUB, y, -half_width, y))
        pins[port] = pin(port, -half_width - STUB, y, DIRECTIONS["left"])
        texts.append(label(port, -half_width + 5, y - 4))
    for index, port in enumerate(right):
        y = PITCH * (index + (rows - len(right)) // 2)
        stubs.append(line(half_width, y, half_width + STUB, y))
        pins[port] = pin(port, half_width + STUB, y, DIRECTIONS["right"])
        texts.append(label(port, half_width - 5, y - 4, flip=1))
    texts += [label("@symname", 0, -24, centred=True), label("@name", half_width + 5, upper - 12)]

    # List the pins by name, so that the port order holds whatever the order of the boxes
    format_pins = " ".join(f"@@{port}" for port in ports)

    # Give a spice_sym_def, since xschem otherwise descends into a missing CELL.sch and writes an empty
    # .subckt that would shadow the cell's own netlist.
    header = [f"v {{xschem version={XSCHEM_VERSION} file_version={FILE_VERSION}",
              f"* {cell}, generated by `cumbias symbols` from {source}; run it again, do not edit this one",
              "}",
              "G {}",
              "K {type=subcircuit",
              f'format="@name {format_pins} @symname"',
              'template="name=X1"',
              f'spice_sym_def="** {cell} is defined in {source}; include it in the testbench"',
              "}",
              "V {}",
              "S {}",
              "E {}"]
    return "\n".join(header + outline + stubs + [pins[port] for port in ports] + texts) + "\n"


def texts(root="."):
    """Every symbol's text under root, by path, from root's cells."""
    found = {}
    for cell in CELLS:
        source = f"cells/{cell}.spice"
        found[Path(root) / "symbols" / f"{cell}.sym"] = symbol_text(cell, ports_of(Path(root) / source, cell), source)
    return found


def write(root="."):
    """Write every symbol whole, all of them or none."""
    paths = files.write_all(texts(root))
    for path in paths:
        print(f"symbols: wrote {path}")
    return paths
