"""Layout generator for Magic"""

import re
from dataclasses import dataclass, field
from pathlib import Path

# Routing grid in um
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.70
TRUNK_PITCH = 0.70
DEVICE_GAP = 1.20
ROW_GAP = 2.50
CHANNEL_CLEARANCE = 1.00
GRID = 0.005

# cap_cmim: Metal5 around the MIM (MIM.c), the tap beyond it on each side, Via4 kept off the MIM
# (MIM.i, 0.81 um), Metal5 spacing to a plate wider than 10 um (M5.f), and TopMetal1 width (TM1.a)
CMIM_PLATE = 0.60
CMIM_TAP = 2.40
CMIM_VIA4_CLEAR = 1.30
CMIM_WIDE_SPACE = 0.60
TOPMETAL_WIDTH = 1.64

PORTS = {"cumbias_ref": ["VDD", "VSS", "IOUT_AMP", "IOUT_DIST"]}


class LayoutError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    kind: str


@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    fingers: int = 1
    nets: dict = field(default_factory=dict)
    segments: list = field(default_factory=list)
    x: float = 0.0
    y: float = 0.0

    @property
    def half_width(self):
        """Half width of the guard ring's centre line, or of a capacitor with its plate taps."""
        if self.kind == "cap_cmim":
            return self.w / 2 + CMIM_PLATE + CMIM_TAP
        if self.kind == "rppd":
            return self.w / 2 + 0.56 + (self.fingers - 1) * (self.w + 0.48) / 2
        return self.l / 2 + 0.70 + (self.fingers - 1) * (self.l + 0.38) / 2

    @property
    def half_height(self):
        if self.kind == "cap_cmim":
            return self.l / 2 + CMIM_PLATE
        if self.kind == "rppd":
            return self.l / 2 + 0.99
        return self.w / 2 + 0.59

    def generator(self):
        if self.kind == "cap_cmim":
            return f"sg13g2::cap_cmim w {self.w:g} l {self.l:g} doports 0"
        if self.kind == "rppd":
            return f"sg13g2::rppd w {self.w:g} l {self.l:g} nx {self.fingers} bar 0 guard 1 doports 0"
        return (f"sg13g2::sg13_hv_{self.kind} w {self.w:g} l {self.l:g} nf {self.fingers} "
                f"guard 1 viagate 0 doports 0")


def read_netlist(path, cell):
    """Devices of one subcircuit, with series rppd segments joined into chains."""
    text = Path(path).read_text()
    body = re.search(rf"(?ims)^\.subckt {cell}\b.*?$(.*?)^\.ends", text)
    if not body:
        raise LayoutError(f"{path} has no subcircuit {cell}")
    devices, chains = [], {}
    for line in body[1].splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        values = dict(field.split("=") for field in fields if "=" in field)
        words = [field for field in fields if "=" not in field]
        number = lambda key: float(values[key].rstrip("u"))
        if words[-1] in ("sg13_hv_nmos", "sg13_hv_pmos") and len(words) == 6:
            name, drain, gate, source, bulk, model = words
            fingers = int(values["ng"])
            devices.append(Device(name, model[-4:], number("w") / fingers, number("l"), fingers,
                                  {"d": drain, "g": gate, "s": source, "b": bulk}))
        elif words[-1] == "cap_cmim" and len(words) == 4:
            name, top, bottom, _ = words
            devices.append(Device(name, "cap_cmim", number("w"), number("l"), 1, {"top": top, "bottom": bottom}))
        elif words[-1] == "rppd" and len(words) == 5:
            name, top, bottom, body_net, _ = words
            chain = name.rsplit("_", 1)[0]
            chains.setdefault(chain, []).append((top, bottom, body_net, number("w"), number("l")))
        else:
            raise LayoutError(f"{path}: cannot draw '{line.strip()}'")
    for name, segments in chains.items():
        for upper, lower in zip(segments, segments[1:]):
            if upper[1] != lower[0] or upper[2:] != lower[2:]:
                raise LayoutError(f"{path}: {name} is not a series chain of equal segments")
        devices.append(Device(name, "rppd", segments[0][3], segments[0][4], len(segments),
                              {"top": segments[0][0], "bottom": segments[-1][1], "b": segments[0][2]},
                              [segment[0] for segment in segments[1:]]))
    return devices


def place_row(devices, x_start, y):
    x = x_start
    for device in devices:
        device.x = snap(x + device.half_width)
        device.y = snap(y)
        x = device.x + device.half_width + DEVICE_GAP
    return x - DEVICE_GAP


def terminals(device, side):
    """Where each net leaves the device, as metal2 points; side +1 leaves upward, -1 downward."""
    found = []
    pitch = device.l + 0.38
    if device.kind in ("nmos", "pmos"):
        first = -device.fingers * pitch / 2
        for k in range(device.fingers + 1):
            net = device.nets["d"] if k % 2 == 0 else device.nets["s"]
            found.append(Terminal(net, device.x + first + k * pitch, device.y + side * (device.w / 2 - 0.03), "stub"))
        for k in range(device.fingers):
            found.append(Terminal(device.nets["g"], device.x + first + (k + 0.5) * pitch,
                                  device.y + side * (device.w / 2 + 0.22), "gate"))
    elif device.kind == "cap_cmim":
        tap = cap_tap_y(device, side)
        found.append(Terminal(device.nets["bottom"], device.x - device.w / 2 - CMIM_VIA4_CLEAR, tap, "pad"))
        found.append(Terminal(device.nets["top"], cap_island_x(device), tap, "pad"))
        return found
    else:
        stripe = device.w + 0.48
        first = -(device.fingers - 1) * stripe / 2
        pad = device.y + side * (device.l / 2 + 0.24)
        found.append(Terminal(device.nets["top"], device.x + first, pad, "pad"))
        found.append(Terminal(device.nets["bottom"], device.x - first, pad, "pad"))
    found.append(Terminal(device.nets["b"], device.x + device.half_width + 0.30,
                          device.y + side * (device.half_height - 0.30), "ring"))
    return found


def cap_tap_y(device, side):
    return device.y + side * (device.l / 2 - 0.5)


def cap_island_x(device):
    return device.x + device.w / 2 + CMIM_PLATE + CMIM_WIDE_SPACE + 0.6


def draw_cap_taps(device, side, drawing):
    """Bring both plates of a cap_cmim down to Metal2: the Metal5 bottom plate through a tab, and the
    TopMetal1 top plate through a strip to a Metal5 island beside the plate."""
    y = cap_tap_y(device, side)
    half = device.w / 2

    # Extend the bottom plate to a Via4 clear of the MIM
    bottom = device.x - half - CMIM_VIA4_CLEAR
    drawing.rect("metal5", device.x - half - CMIM_PLATE + 0.1, y - 0.5, bottom - 0.5, y + 0.5)
    drawing.stack(bottom, y)

    # Take the top plate over to its island through TopVia1
    island = cap_island_x(device)
    via_y = y + side * 0.85
    drawing.rect("metal5", island - 0.6, min(y, via_y) - 0.5, island + 0.6, max(y, via_y) + 0.5)
    drawing.rect("via5", island - 0.31, via_y - 0.31, island + 0.31, via_y + 0.31)
    drawing.rect("metal6", device.x + half - 2.0, via_y - TOPMETAL_WIDTH / 2, island + 0.82,
                 via_y + TOPMETAL_WIDTH / 2)
    drawing.stack(island, y)


class Drawing:
    """Tcl text for Magic."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = []

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.lines.append(f"rect {layer} {x1} {y1} {x2} {y2}")

    def via(self, cut, x, y, lower_x, lower_y, upper_x, upper_y):
        """A 0.2 um cut with the given half sizes of the metal below and above it."""
        below, above = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
                        "via4": ("metal4", "metal5")}[cut]
        self.rect(cut, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(below, x - lower_x, y - lower_y, x + lower_x, y + lower_y)
        self.rect(above, x - upper_x, y - upper_y, x + upper_x, y + upper_y)

    def stack(self, x, y):
        """Via4, Via3 and Via2 on one spot, from Metal5 down to a Metal2 landing."""
        self.via("via4", x, y, 0.2, 0.2, 0.2, 0.2)
        self.via("via3", x, y, 0.2, 0.2, 0.2, 0.2)
        self.via("via2", x, y, 0.1, 0.145, 0.2, 0.2)


def route(device, terminal, track_y, side, drawing):
    """Take one terminal out of its ring to its track."""
    x, y = terminal.x, terminal.y
    if terminal.kind == "gate":
        drawing.via("via1", x, y, 0.15, 0.105, 0.1, 0.145)
        start = y - side * 0.145
    elif terminal.kind == "ring":
        ring_x = device.x + device.half_width
        drawing.via("via1", x, y, 0.1, 0.105, 0.1, 0.145)
        drawing.rect("metal1", ring_x - 0.08, y - 0.105, x + 0.15, y + 0.105)
        start = y - side * 0.145
    elif terminal.kind == "pad":
        start = y
    else:
        start = y - side * 0.2
    drawing.rect("metal2", x - 0.1, start, x + 0.1, track_y + side * 0.145)
    drawing.via("via2", x, track_y, 0.1, 0.145, 0.15, 0.15)


def join_stripes(device, drawing):
    """Join an rppd chain's stripes at alternate ends, so both ends of the chain face the top."""
    stripe = device.w + 0.48
    first = -(device.fingers - 1) * stripe / 2
    half = device.w / 2 - 0.07
    inner, outer = device.l / 2 + 0.055, device.l / 2 + 0.425
    for k in range(device.fingers - 1):
        left = device.x + first + k * stripe - half
        right = device.x + first + (k + 1) * stripe + half
        sign = -1 if k % 2 == 0 else 1
        drawing.rect("metal2", left, device.y + sign * inner, right, device.y + sign * outer)


def generate(netlist_path, cell="cumbias_ref"):
    if cell not in PORTS:
        raise LayoutError(f"no port order is known for {cell}")
    devices = read_netlist(netlist_path, cell)
    pmos = [device for device in devices if device.kind == "pmos"]
    nmos = [device for device in devices if device.kind == "nmos"]
    resistors = [device for device in devices if device.kind in ("rppd", "cap_cmim")]
    if not pmos or not nmos:
        raise LayoutError(f"{cell} needs both a PMOS and an NMOS row")
    for device in resistors:
        if device.kind == "rppd" and device.fingers % 2:
            raise LayoutError(f"{device.name}: an odd number of stripes leaves one end at the bottom")

    # Place the rows from the resistors up
    resistor_height = max((device.half_height for device in resistors), default=0.0)
    nmos_height = max(device.half_height for device in nmos)
    pmos_height = max(device.half_height for device in pmos)
    nmos_end = place_row(nmos, 0.0, 0.0)
    place_row(pmos, 0.0, nmos_height + ROW_GAP + pmos_height)
    top_of_pmos = nmos_height + ROW_GAP + 2 * pmos_height

    # Give each channel one track per net
    lower_terminals = [(device, t, -1) for device in nmos for t in terminals(device, -1)]
    upper_terminals = [(device, t, +1) for device in pmos for t in terminals(device, +1)]
    lower_nets = list(dict.fromkeys(t.net for _, t, _ in lower_terminals))
    resistor_terminal_nets = [device.nets[key] for device in resistors for key in ("top", "bottom", "b") if key in device.nets]
    lower_nets += [net for net in dict.fromkeys(resistor_terminal_nets) if net not in lower_nets]
    upper_nets = list(dict.fromkeys(t.net for _, t, _ in upper_terminals))
    lower_track = {net: -nmos_height - CHANNEL_CLEARANCE - k * TRACK_PITCH for k, net in enumerate(lower_nets)}
    upper_track = {net: top_of_pmos + CHANNEL_CLEARANCE + k * TRACK_PITCH for k, net in enumerate(upper_nets)}
    channel_bottom = min(lower_track.values())
    place_row(resistors, nmos_end + 3.0, channel_bottom - CHANNEL_CLEARANCE - resistor_height)
    lower_terminals += [(device, t, +1) for device in resistors for t in terminals(device, +1)]

    drawing = Drawing(cell)
    spans = {}

    # Take every terminal to its track
    for terminals_of_channel, tracks in ((upper_terminals, upper_track), (lower_terminals, lower_track)):
        for device, terminal, side in terminals_of_channel:
            route(device, terminal, tracks[terminal.net], side, drawing)
            spans.setdefault((id(tracks), terminal.net), []).append(terminal.x)
    for device in resistors:
        if device.kind == "rppd":
            join_stripes(device, drawing)
        else:
            draw_cap_taps(device, +1, drawing)

    # Join nets that reach both channels with trunks at the left
    shared = [net for net in upper_nets if net in lower_track]
    left = min(device.x - device.half_width for device in pmos + nmos) - 1.5
    for k, net in enumerate(shared):
        x = left - k * TRUNK_PITCH
        drawing.rect("metal2", x - 0.1, lower_track[net] - 0.145, x + 0.1, upper_track[net] + 0.145)
        for tracks in (upper_track, lower_track):
            drawing.via("via2", x, tracks[net], 0.1, 0.145, 0.15, 0.15)
            spans[(id(tracks), net)].append(x)

    # Draw the tracks and label every net on its track
    labels = []
    for tracks in (upper_track, lower_track):
        for net, y in tracks.items():
            xs = spans[(id(tracks), net)]
            drawing.rect("metal3", min(xs) - 0.25, y - TRACK_WIDTH / 2, max(xs) + 0.25, y + TRACK_WIDTH / 2)
            labels.append((net, min(xs) - 0.25, y))
    ports = PORTS[cell]
    lines = [f"# {cell} layout, generated by `cumbias layout` from cells/{cell}.spice", "", PRELUDE.strip(), ""]
    lines += ["# Device subcells"]
    for device in devices:
        lines.append(f"set cell({device.name}) [magic::gencell_makecell {device.generator()}]")
    lines += ["", f"cellname create {cell}", f"load {cell}", "drc off", "", "# Place devices"]
    for device in devices:
        lines.append(f"place $cell({device.name}) {device.name.lower()} {device.x} {device.y}")
    lines += ["", "# Wires"] + drawing.lines
    lines += ["", "# Ports, then inner nets"]
    done = set()
    for port in ports:
        net, x, y = next(label for label in labels if label[0] == port)
        lines.append(f"pin {port} {snap(x)} {snap(y)}")
        done.add(port)
    for net, x, y in labels:
        if net not in done and not re.fullmatch(r"r[0p]_\d+", net):
            lines.append(f"name {net} {snap(x)} {snap(y)}")
            done.add(net)
    lines += ["", "# Write GDS and the LEF abstract", "select top cell", f"gds write {cell}.gds", f"lef write {cell}.lef -hide",
              f'puts "layout: wrote {cell}.gds"', "quit -noprompt", ""]
    return "\n".join(lines)


PRELUDE = """
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell instance x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
}

# Label a port on its metal3 track, next to the track's left end
proc pin {name x y} {
    box values [expr {$x + 0.05}]um [expr {$y - 0.1}]um [expr {$x + 0.25}]um [expr {$y + 0.1}]um
    label $name c metal3
    select area label
    port make
    select clear
}

proc name {net x y} {
    box values [expr {$x + 0.05}]um [expr {$y - 0.1}]um [expr {$x + 0.25}]um [expr {$y + 0.1}]um
    label $net c metal3
}
"""


def write(cell, netlist_path=None, folder="build/layout"):
    cell = {"ref": "cumbias_ref"}.get(cell, cell)
    netlist_path = netlist_path or f"cells/{cell}.spice"
    text = generate(netlist_path, cell)
    path = Path(folder) / f"{cell}.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"layout: wrote {path}")
    return path
