"""Layout generator for Magic"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import files

# Routing grid in um
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.70
TRACK_GAP = 0.80
TRUNK_PITCH = 0.80

# Offset of an interleaved resistor block's join tiers beyond the stripe ends, clear of the end pads
BLOCK_TIER = 0.85
TRUNK_WIDTH = 0.30
STUB4_WIDTH = 0.30
DEVICE_GAP = 1.20
ROW_GAP = 2.50
CHANNEL_CLEARANCE = 1.00
GRID = 0.005
FINGER_DIGITS = 4
EPSILON = 1e-9

# cap_cmim: Metal5 around the MIM (MIM.c), the tap beyond it on each side, Via4 kept off the MIM
# (MIM.i, 0.81 um), Metal5 spacing to a plate wider than 10 um (M5.f), and TopMetal1 width (TM1.a)
CMIM_PLATE = 0.60
CMIM_TAP = 2.40
CMIM_VIA4_CLEAR = 1.30
CMIM_WIDE_SPACE = 0.60
TOPMETAL_WIDTH = 1.64

# Far end of an odd rppd chain, taken aside over the stripe so that its riser clears the near end's
RESISTOR_JOG = 0.60

# Gates of a device whose source and drain stubs stand too close for a gate stub between them leave
# through the far side in Metal4 (M2.b, 0.21 um)
METAL2_SPACE = 0.21

# Metal2 pad that takes a far gate's via stack outward, clear of the source and drain Metal2
FAR_PAD = 0.75

# Space between a shared unit ring and its neighbour, wider than DEVICE_GAP so that their ThickGateOx stays
# 0.86 um apart (TGO.e). Magic would bridge a narrower gap, and leaves a notch in the bridge where the two
# rings differ in height.
RING_GAP = 1.80

# At RING_GAP, the NWells of two PMOS items would stand closer than 0.62 um (NW.b), so one NWell bridges
# items of one bulk, and items of different bulks stand this far apart instead
WELL_GAP = 2.20

# Outer source and drain stubs of neighbouring units that share one guard ring stand this far apart: in an
# item with a rising row, so that the Metal4 pads clear each other (0.40 um pads, M4.b 0.21 um), and
# otherwise at the least diffusion spacing (0.30 um contacted diffusion, Act.b 0.21 um)
UNIT_STUB_GAP = 0.62
UNIT_DIFFUSION_GAP = 0.51

# A finger narrower than this leaves its source and drain Metal1 under the Metal1 area rule (M1.d, 0.09 um2)
NARROW_FINGER = 0.39

CHANNEL = "channel"

# Least distance of a shield jumper from the end of its pair's tracks and from any Metal2 stub in the channel
SHIELD_JUMPER = 0.60

# Length of the stub of a port that reaches no device
LOOSE_STUB = 1.00

# Wells reach this far past a device's ring centre line
WELL_MARGIN = 0.80

# NWell past the centre line of a PMOS ring: half the tap's width, 0.15 um, and the kit's 0.62 um surround
RING_WELL = 0.77

# Central block: space between stacked parts and the first bus's distance below parts side by side, and the
# first joining line's distance left of a part
PART_GAP = 2.00
LINE_START = 1.50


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
class Region:
    """Items placed left to right; an item is a list of rows of devices, bottom first, whose rings are shared.
    Row k's terminals leave towards the channel on exits[k], rows past the last exit on the last. A row whose
    exit passes the item's other rows rises over them in Metal4."""
    items: list
    exits: tuple = (-1,)
    rises: bool = False
    blocks: list = field(default_factory=list)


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
    rises: bool = False
    chain: str = ""
    index: int = 0
    ringed: bool = True
    stub_gap: float = UNIT_STUB_GAP

    @property
    def half_width(self):
        """Half width of the guard ring's centre line, or of a capacitor with its plate taps."""
        if self.kind == "cap_cmim":
            return self.w / 2 + CMIM_PLATE + CMIM_TAP
        if self.kind == "rppd":
            return self.w / 2 + 0.56 + (self.fingers - 1) * (self.w + 0.48) / 2
        return self.l / 2 + 0.70 + (self.fingers - 1) * (self.l + 0.38) / 2

    @property
    def half_pitch(self):
        """Half the pitch of a MOS unit beside another in one shared guard ring."""
        return (self.fingers * (self.l + 0.38) + self.stub_gap) / 2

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
                f"guard {int(self.ringed)} viagate 0 doports 0")


def read_netlist(path, cell):
    """Devices of one subcircuit, with series rppd segments joined into chains."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LayoutError(f"{path}: no such netlist") from None
    body = re.search(rf"(?ims)^\.subckt {cell}\b.*?$(.*?)^\.ends", text)
    if not body:
        raise LayoutError(f"{path} has no subcircuit {cell}")
    devices, chains = [], {}
    for line in body[1].splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        words = [field for field in fields if "=" not in field]
        number = lambda key: parameter(path, line, values, key, float)
        if not words:
            raise LayoutError(f"{path}: cannot draw '{line.strip()}'")
        if words[-1] in ("sg13_hv_nmos", "sg13_hv_pmos") and len(words) == 6:
            name, drain, gate, source, bulk, model = words
            fingers = parameter(path, line, values, "ng", int)

            # Round the finger width, so that 97.35 um in 15 fingers matches 6.49 um in one
            devices.append(Device(name, model[-4:], round(number("w") / fingers, FINGER_DIGITS), number("l"), fingers,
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


def parameter(path, line, values, key, kind):
    """A device line's key=value as a positive length in um, or as a whole number for ng."""
    if key not in values:
        raise LayoutError(f"{path}: '{line.strip()}' has no {key}=")
    text = values[key].rstrip("u") if kind is float else values[key]
    try:
        value = kind(text)
    except ValueError:
        value = None
    if value is None or not math.isfinite(value) or value <= 0:
        wanted = "a whole number of at least 1" if kind is int else "a positive length in um"
        raise LayoutError(f"{path}: '{line.strip()}': {key}={values[key]} is not {wanted}")
    return value


def units_of(devices, rail, matched=()):
    """The row's items, each a list of rows of devices whose guard rings overlap, bottom first. Devices of one
    kind, finger and gate are split into unit fingers: on one centroid in two rows where their gate is in
    matched, interdigitated in one row otherwise, with a dummy at each row end. Every other device stands alone."""
    groups = {}
    for device in devices:
        groups.setdefault((device.kind, device.w, device.l, device.nets["g"]), []).append(device)
    items, done = [], set()
    for device in devices:
        key = (device.kind, device.w, device.l, device.nets["g"])
        if key in done:
            continue
        done.add(key)
        members = groups[key]
        if len(members) < 2:
            items.append([[device]])
            continue
        if device.nets["g"] in matched:
            items.append(centroid_rows(members, rail))
            continue

        # Spread each device's fingers evenly along the row
        spread = sorted(((k + 0.5) / member.fingers, order, k, member) for order, member in enumerate(members)
                        for k in range(member.fingers))
        row = [dummy(device, rail, "left")]
        row += [Device(f"{member.name}_{k + 1}", member.kind, member.w, member.l, 1, dict(member.nets))
                for _, _, k, member in spread]
        row.append(dummy(device, rail, "right"))
        items.append([row])
    return items


def centroid_rows(devices, rail):
    """Matched devices of equal even unit counts as one item of two rows on one centroid. Each row runs the
    devices forward and backward in turn, the upper row starting backward: ABBA over BAAB for two devices of
    four units, ABC over CBA for three of two. A dummy of the same orientation ends each row."""
    for device in devices:
        if device.fingers % 2:
            raise LayoutError(f"{device.name}: {device.fingers} unit fingers do not split into two equal rows; "
                              f"a matched device needs an even count")
    if len({device.fingers for device in devices}) > 1:
        counts = ", ".join(f"{device.name} {device.fingers}" for device in devices)
        raise LayoutError(f"{devices[0].name}: matched devices need equal unit counts, not {counts}")
    taken = {device.name: 0 for device in devices}

    def unit(device):
        taken[device.name] += 1
        return Device(f"{device.name}_{taken[device.name]}", device.kind, device.w, device.l, 1, dict(device.nets))

    # Alternate the forward and backward runs, each row half of every device's units
    runs = (devices, devices[::-1])
    rows = []
    for row in range(2):
        order = [device for k in range(devices[0].fingers // 2) for device in runs[(row + k) % 2]]
        rows.append([dummy(devices[0], rail, "left", row), *[unit(device) for device in order],
                     dummy(devices[0], rail, "right", row)])
    return rows


def unit_rows(devices, rail, rows):
    """Matched devices of one kind, finger and gate as one item of unit fingers in rows, bottom first, each
    device's fingers spread evenly over the rows and a dummy at each end of each row."""
    spread = sorted(((k + 0.5) / member.fingers, order, k, member) for order, member in enumerate(devices)
                    for k in range(member.fingers))
    if len(spread) % rows:
        raise LayoutError(f"{devices[0].name}: {len(spread)} unit fingers do not fill {rows} equal rows")
    units = [Device(f"{member.name}_{k + 1}", member.kind, member.w, member.l, 1, dict(member.nets))
             for _, _, k, member in spread]
    size = len(units) // rows
    return [[dummy(devices[0], rail, "left", row), *units[row * size:(row + 1) * size], dummy(devices[0], rail, "right", row)]
            for row in range(rows)]


def dummy(device, rail, end, row=0):
    nets = {"d": rail, "g": rail, "s": rail, "b": device.nets["b"]}
    suffix = f"_{row + 1}" if row else ""
    return Device(f"{device.name}_DUMMY_{end}{suffix}".upper(), device.kind, device.w, device.l, 1, nets)


def shares_ring(row):
    """Whether a row's devices are MOS units in one guard ring of their own, drawn without the kit's rings."""
    return len(row) > 1 and all(device.kind in ("nmos", "pmos") for device in row)


def wells(item):
    """The bulk nets of an item's PMOS devices."""
    return {device.nets["b"] for row in item for device in row if device.kind == "pmos"}


def is_mos(item):
    return any(device.kind in ("nmos", "pmos") for row in item for device in row)


def item_gap(left, right):
    """Space between the ring centre lines of two neighbouring items, each a list of rows: WELL_GAP between
    NWells of different bulks, RING_GAP beside a shared unit ring or between a PMOS and an NMOS item, and
    DEVICE_GAP otherwise."""
    if wells(left) and wells(right) and len(wells(left) | wells(right)) > 1:
        return WELL_GAP
    if any(shares_ring(row) for row in [*left, *right]):
        return RING_GAP
    if is_mos(left) and is_mos(right) and bool(wells(left)) != bool(wells(right)):
        return RING_GAP
    return DEVICE_GAP


def well_bridge(left, right):
    """The NWell rectangle that joins two neighbouring PMOS items of one bulk across RING_GAP, or None."""
    if item_gap(left, right) != RING_GAP or not wells(left) or wells(left) != wells(right):
        return None
    spans = [(min(device.y for device in item[0]) - item_height(item),
              max(device.y for device in item[-1]) + item_height(item)) for item in (left, right)]
    x1 = max(device.x + device.half_width for row in left for device in row)
    x2 = min(device.x - device.half_width for row in right for device in row)
    return x1, max(low for low, _ in spans) - RING_WELL, x2, min(high for _, high in spans) + RING_WELL


def items_width(items):
    """Width of items side by side, each a list of rows."""
    gaps = sum(item_gap(left, right) for left, right in zip(items, items[1:]))
    return sum(max(row_width(row) for row in item) for item in items) + gaps


def place_row(items, x_start, y):
    """Place each item's devices side by side, items apart by item_gap. MOS units of one row stand
    stub_gap apart in one guard ring; other devices share their kit ring sides."""
    x = x_start
    for order, item in enumerate(items):
        if order:
            x += item_gap([items[order - 1]], [item])
        shared = shares_ring(item)
        for k, device in enumerate(item):
            device.ringed = not shared
            before = device.half_pitch if shared and k > 0 else device.half_width
            after = device.half_pitch if shared and k < len(item) - 1 else device.half_width
            device.x = snap(x + before)
            device.y = snap(y)
            x = device.x + after
    return x


def row_width(row):
    """Width of one row of devices between its outer ring centre lines."""
    if not shares_ring(row):
        return sum(2 * device.half_width for device in row)
    inner = sum(2 * device.half_pitch for device in row)
    return inner + row[0].half_width - row[0].half_pitch + row[-1].half_width - row[-1].half_pitch


def item_height(item):
    return max(device.half_height for row in item for device in row)


def exit_of(region, k):
    """The side that row k of a region's items leaves on."""
    return region.exits[min(k, len(region.exits) - 1)]


def place_region(region, x_start):
    """Place a region's items from x_start, each row of an item on the one below it with their rings shared and
    their left ends aligned; y is relative to the first row's centre."""
    x = x_start
    for order, item in enumerate(region.items):
        # Raise rows whose exit passes the item's other rows; in a rising region their risers would meet
        for k, row in enumerate(item):
            passes = bool(item[k + 1:] if exit_of(region, k) > 0 else item[:k])
            if passes and region.rises:
                raise LayoutError(f"{row[0].name}: two rows of one item cannot rise into one channel")
            for device in row:
                device.rises = region.rises or passes

        # Space the units of every row of the item alike, for the Metal4 pads if any row rises
        gap = UNIT_STUB_GAP if any(device.rises for row in item for device in row) else UNIT_DIFFUSION_GAP
        for row in item:
            for device in row:
                device.stub_gap = gap

        if order:
            x += item_gap(region.items[order - 1], item)
        for k, row in enumerate(item):
            place_row([row], x, 2 * k * item_height(item))
        x += max(row_width(row) for row in item)


def shift_region(region, y):
    """Move a placed region so that its first row's centre lies at y."""
    for item in region.items:
        for k, row in enumerate(item):
            for device in row:
                device.y = snap(y + 2 * k * item_height(item))


def region_extent(region):
    """Lowest and highest ring edge of a placed region."""
    devices = [device for item in region.items for row in item for device in row]
    return (min(device.y - device.half_height for device in devices),
            max(device.y + device.half_height for device in devices))


def far_gate(device):
    """Whether the device's gate stubs would stand too close to its source and drain stubs."""
    return device.kind in ("nmos", "pmos") and (device.l + 0.38) / 2 - 0.20 < METAL2_SPACE - EPSILON


def terminals(device, side, ring=True):
    """Where each net leaves the device, as metal2 points; side +1 leaves upward, -1 downward."""
    found = []
    pitch = device.l + 0.38
    if device.kind in ("nmos", "pmos"):
        first = -device.fingers * pitch / 2
        for k in range(device.fingers + 1):
            net = device.nets["d"] if k % 2 == 0 else device.nets["s"]
            found.append(Terminal(net, device.x + first + k * pitch, device.y + side * (device.w / 2 - 0.03), "stub"))

        # Take a short device's gate from the middle finger on the far side
        if far_gate(device):
            found.append(Terminal(device.nets["g"], device.x + first + (device.fingers // 2 + 0.5) * pitch,
                                  device.y - side * (device.w / 2 + 0.22), "far"))
        else:
            for k in range(device.fingers):
                found.append(Terminal(device.nets["g"], device.x + first + (k + 0.5) * pitch,
                                      device.y + side * (device.w / 2 + 0.22), "gate"))
    elif device.kind == "cap_cmim":
        tap = cap_tap_y(device, side)
        found.append(Terminal(device.nets["bottom"], device.x - device.w / 2 - CMIM_VIA4_CLEAR, tap, "plate"))
        found.append(Terminal(device.nets["top"], cap_island_x(device), tap, "plate"))
        return found
    else:
        stripe = device.w + 0.48
        first = -(device.fingers - 1) * stripe / 2
        pad = device.l / 2 + 0.24
        found.append(Terminal(device.nets["top"], device.x + first, device.y + side * pad, "end"))
        if device.fingers % 2:
            found.append(Terminal(device.nets["bottom"], device.x - first + RESISTOR_JOG, device.y - side * pad, "jog"))
        else:
            found.append(Terminal(device.nets["bottom"], device.x - first, device.y + side * pad, "end"))
    if ring:
        found.append(Terminal(device.nets["b"], device.x + device.half_width + 0.30,
                              device.y + side * (device.half_height - 0.30), "ring"))
    return found


def riser(device, terminal):
    """Whether the terminal reaches its track in Metal4."""
    return device.rises or terminal.kind in ("far", "jog")


def pack(spans, apart=(), bundles=()):
    """Tracks for nets by the left-edge rule: nets whose spans leave TRACK_GAP between them share a track,
    and a pair in apart never takes neighbouring tracks where their spans overlap. The nets of a bundle take
    neighbouring tracks in its order, each over its own span."""
    members = {net: bundle for bundle in bundles for net in bundle}
    tracks, placed = {}, []

    def free(net, track):
        low, high = spans[net]
        clash = any(other_track == track and not (low - other_high > TRACK_GAP - EPSILON
                                                  or other_low - high > TRACK_GAP - EPSILON)
                    for other_track, other_low, other_high, _ in placed)
        near = any(abs(other_track - track) == 1 and {net, other} in [set(pair) for pair in apart]
                   and not (low > other_high or other_low > high)
                   for other_track, other_low, other_high, other in placed)
        return not clash and not near

    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        if net in tracks:
            continue
        group = members.get(net, (net,))
        track = 0
        while not all(free(member, track + k) for k, member in enumerate(group)):
            track += 1
        for k, member in enumerate(group):
            tracks[member] = track + k
            placed.append((track + k, *spans[member], member))
    return tracks


def cap_tap_y(device, side):
    return device.y + side * (device.l / 2 - 0.5)


def cap_island_x(device):
    return device.x + device.w / 2 + CMIM_PLATE + CMIM_WIDE_SPACE + 0.6


def draw_cap_taps(device, side, drawing):
    """Bring both plates of a cap_cmim down to Metal4: the Metal5 bottom plate through a tab, and the
    TopMetal1 top plate through a strip to a Metal5 island beside the plate."""
    y = cap_tap_y(device, side)
    half = device.w / 2

    # Extend the bottom plate to a Via4 clear of the MIM
    bottom = device.x - half - CMIM_VIA4_CLEAR
    drawing.rect("metal5", device.x - half - CMIM_PLATE + 0.1, y - 0.5, bottom - 0.5, y + 0.5)
    drawing.via("via4", bottom, y, 0.2, 0.2, 0.2, 0.2)

    # Take the top plate over to its island through TopVia1
    island = cap_island_x(device)
    via_y = y + side * 0.85
    drawing.rect("metal5", island - 0.6, min(y, via_y) - 0.5, island + 0.6, max(y, via_y) + 0.5)
    drawing.rect("via5", island - 0.31, via_y - 0.31, island + 0.31, via_y + 0.31)
    drawing.rect("metal6", device.x + half - 2.0, via_y - TOPMETAL_WIDTH / 2, island + 0.82,
                 via_y + TOPMETAL_WIDTH / 2)
    drawing.via("via4", island, y, 0.2, 0.2, 0.2, 0.2)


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


def route(device, terminal, track_y, side, drawing):
    """Take one terminal out of its ring to its track."""
    x, y = terminal.x, terminal.y
    start = y - side * 0.2
    if terminal.kind == "gate":
        drawing.via("via1", x, y, 0.15, 0.105, 0.1, 0.145)
        start = y - side * 0.145
    elif terminal.kind == "ring":
        ring_x = device.x + device.half_width
        drawing.via("via1", x, y, 0.1, 0.105, 0.1, 0.145)
        drawing.rect("metal1", ring_x - 0.08, y - 0.105, x + 0.15, y + 0.105)
        start = y - side * 0.145
    elif terminal.kind == "far":
        outward = -side
        drawing.via("via1", x, y, 0.15, 0.105, 0.1, 0.145)
        drawing.rect("metal2", x - 0.1, y - outward * 0.145, x + 0.1, y + outward * FAR_PAD)
        y += outward * (FAR_PAD - 0.15)
    elif terminal.kind == "jog":
        drawing.rect("metal2", x - RESISTOR_JOG, y - 0.185, x + 0.1, y + 0.185)

    # Rise from the bottom row in Metal4, clear of the Metal2 stubs that come down into the same channel
    if riser(device, terminal):
        if device.rises and terminal.kind in ("ring", "stub", "gate"):
            drawing.rect("metal2", x - 0.2, start, x + 0.2, y + side * 0.45)
            y += side * 0.25
        if terminal.kind != "plate":
            drawing.via("via2", x, y, 0.1, 0.145, 0.2, 0.2)
        drawing.via("via3", x, y, 0.2, 0.2, 0.2, 0.2)
        drawing.rect("metal4", x - STUB4_WIDTH / 2, y, x + STUB4_WIDTH / 2, track_y + side * 0.2)
        drawing.via("via3", x, track_y, 0.2, 0.15, 0.2, 0.2)
        return
    drawing.rect("metal2", x - 0.1, start, x + 0.1, track_y + side * 0.145)
    drawing.via("via2", x, track_y, 0.1, 0.145, 0.15, 0.15)


def pad_ends(device, drawing):
    """Widen the outer source and drain Metal1 of a narrow one-finger device with a bar on the side away from
    the gate. The gate contacts stand 0.21 um from each stub on the gate side, too close for any pad there, so
    a narrow device of more fingers is refused."""
    if device.fingers > 1:
        raise LayoutError(f"{device.name}: fingers of {device.w:g} um under {NARROW_FINGER:g} um leave the inner "
                          f"source and drain Metal1 under the area rule")
    half = (device.l + 0.38) / 2
    for side in (-1, +1):
        x = device.x + side * half
        drawing.rect("metal1", x + side * 0.15, device.y - 0.30, x - side * 0.01, device.y + 0.30)


def join_gates(device, drawing):
    """Join a far-gated device's gate contacts on both sides in Metal1, since each finger's own contact is
    smaller than the Metal1 area rule."""
    pitch = device.l + 0.38
    reach = (device.fingers - 1) * pitch / 2 + device.l / 2 - 0.02
    for side in (-1, +1):
        y = device.y + side * (device.w / 2 + 0.22)
        drawing.rect("metal1", device.x - reach, y - 0.08, device.x + reach, y + 0.08)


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


def interleave(chains):
    """rppd chains of one stripe length as one block of single-stripe cells, each chain spread evenly
    along the block and every ring side shared. A dummy stripe ends the block on each side, so that no working
    stripe sits at an end."""
    spread = sorted(((k + 0.5) / chain.fingers, order, k, chain) for order, chain in enumerate(chains)
                    for k in range(chain.fingers))
    stripes = [Device(f"{chain.name}_{k + 1}", "rppd", chain.w, chain.l, 1, {"b": chain.nets["b"]},
                      chain=chain.name, index=k) for _, _, k, chain in spread]
    first = chains[0]
    left, right = (Device(f"{first.name}_DUMMY_{end}", "rppd", first.w, first.l, 1, {"b": first.nets["b"]})
                   for end in ("LEFT", "RIGHT"))
    return [left, *stripes, right]


def chain_terminals(stripes, chains):
    """Each chain's two ends, at the top of its first and last stripe, and each dummy stripe's top end on the
    body net."""
    found = []
    for stripe in stripes:
        if not stripe.chain:
            found.append((stripe, Terminal(stripe.nets["b"], stripe.x, stripe.y + stripe.l / 2 + 0.24, "end"), +1))
    for chain in chains:
        members = sorted((stripe for stripe in stripes if stripe.chain == chain.name), key=lambda stripe: stripe.index)
        for stripe, net in ((members[0], chain.nets["top"]), (members[-1], chain.nets["bottom"])):
            found.append((stripe, Terminal(net, stripe.x, stripe.y + stripe.l / 2 + 0.24, "end"), +1))
    found.append((stripes[-1], Terminal(stripes[-1].nets["b"], stripes[-1].x + stripes[-1].half_width + 0.30,
                                        stripes[-1].y + stripes[-1].half_height - 0.30, "ring"), +1))
    return found


def join_block(stripes, chains, drawing):
    """Join each chain's stripes at alternate ends, past the other chain's stripes: the first chain on a
    Metal2 tier and the second on a Metal3 tier, each clear of the end pads."""

    # Short each dummy stripe's ends together over its body, so that LVS drops it
    for stripe in stripes:
        if not stripe.chain:
            pad = stripe.l / 2 + 0.24
            drawing.rect("metal2", stripe.x - 0.15, stripe.y - pad, stripe.x + 0.15, stripe.y + pad)

    for order, chain in enumerate(chains):
        layer = ("metal2", "metal3")[order]
        members = sorted((stripe for stripe in stripes if stripe.chain == chain.name), key=lambda stripe: stripe.index)
        for k, (first, second) in enumerate(zip(members, members[1:])):
            sign = -1 if k % 2 == 0 else 1
            pad = first.y + sign * (first.l / 2 + 0.24)
            tier = first.y + sign * (first.l / 2 + BLOCK_TIER)
            for stripe in (first, second):
                if layer == "metal3":
                    drawing.via("via2", stripe.x, pad, 0.1, 0.145, 0.15, 0.15)
                drawing.rect(layer, stripe.x - 0.15, pad, stripe.x + 0.15, tier + sign * 0.15)
            drawing.rect(layer, first.x - 0.15, tier - 0.15, second.x + 0.15, tier + 0.15)


def generate(netlist_path, cell, blocks):
    """The Magic script of a cell, drawn by its block in blocks, {cell: block}."""
    if cell not in blocks:
        raise LayoutError(f"no port order is known for {cell}")
    owner = blocks[cell]
    if hasattr(owner, "PLACED"):
        parts = [(name, blocks[name].floorplan(read_netlist(netlist_path, name)), blocks[name].PORTS,
                  blocks[name].APART, getattr(blocks[name], "SHIELDED", None)) for name in owner.PLACED]
        body = assemble(cell, parts, owner.NETS, owner.PORTS)
    else:
        body, _, _ = draw(cell, owner.floorplan(read_netlist(netlist_path, cell)), owner.PORTS, owner.APART,
                          getattr(owner, "SHIELDED", None))
    return "\n".join([f"# {cell} layout, generated by `cumbias layout` from cells/{cell}.spice", "", PRELUDE.strip(), "",
                      *body, "", *WRITE.format(cell=cell).strip().splitlines(), ""])


def region_terminals(region):
    """Each row's terminals with the side that they leave on."""
    found = []
    for item in region.items:
        for k, row in enumerate(item):
            side = exit_of(region, k)
            chains = next((chains for stripes, chains in region.blocks if stripes is row), None)
            if chains:
                found += [(device, terminal, side) for device, terminal, _ in chain_terminals(row, chains)]
                continue
            found += [(device, terminal, side) for device in row for terminal in terminals(device, side, device is row[-1])]
    return found


def channel_terminals(plan):
    """The terminals that each channel of the plan takes, by the channel's place in the plan."""
    found = {k: [] for k, element in enumerate(plan) if element == CHANNEL}
    for k, element in enumerate(plan):
        if element == CHANNEL:
            continue
        for device, terminal, side in region_terminals(element):
            if k + side not in found:
                raise LayoutError(f"{device.name} leaves {'up' if side > 0 else 'down'} where the plan has no channel")
            found[k + side].append((device, terminal, side))
    return found


def place_vertically(plan, tracks):
    """Stack the plan from its first MOS region, whose first row lies at y 0: channels take their tracks
    outward from it and regions sit CHANNEL_CLEARANCE beyond a channel's last track, or ROW_GAP beyond a
    region. Returns each channel's track of each net."""
    core = next(k for k, element in enumerate(plan) if element != CHANNEL and not element.rises)
    shift_region(plan[core], 0.0)
    placed = {}
    for step in (+1, -1):
        low, high = region_extent(plan[core])
        edge = high if step > 0 else low
        after_region = True
        k = core + step
        while 0 <= k < len(plan):
            element = plan[k]
            if element == CHANNEL:
                placed[k] = {net: snap(edge + step * (CHANNEL_CLEARANCE + index * TRACK_PITCH))
                             for net, index in tracks[k].items()}
                edge = (max if step > 0 else min)(placed[k].values(), default=edge) + step * CHANNEL_CLEARANCE
                after_region = False
            else:
                edge += step * ROW_GAP if after_region else 0.0
                shift_region(element, 0.0)
                low, high = region_extent(element)
                shift_region(element, edge - (low if step > 0 else high))
                low, high = region_extent(element)
                edge = high if step > 0 else low
                after_region = True
            k += step
    return placed


def shield_column(high, terminals):
    """The first x past high that stands clear of every Metal2 stub coming into a channel."""
    x = snap(high + SHIELD_JUMPER)
    while any(abs(x - terminal.x) < SHIELD_JUMPER - EPSILON for _, terminal, _ in terminals):
        x = snap(x + GRID * 10)
    return x


def draw(cell, plan, ports, apart=(), shielded=None):
    """The Tcl lines that build one cell from its plan, each port's label point and the cell's box. A shielded
    pair, ((FIRST, SECOND), SHIELD), runs side by side in every channel that holds both, between two tracks
    of the shield net."""
    regions = [element for element in plan if element != CHANNEL]
    for region in regions:
        place_region(region, 0.0)
    devices = [device for region in reversed(regions) for item in region.items for row in item for device in row]
    edge = min(device.x - device.half_width for device in devices)
    found = channel_terminals(plan)
    channels = sorted(found, reverse=True)

    # Join nets that reach more than one channel with Metal4 trunks over the rows, each near its net's middle
    risers = [terminal.x for k in channels for device, terminal, _ in found[k] if riser(device, terminal)]
    order = dict.fromkeys(terminal.net for k in channels for _, terminal, _ in found[k])
    reach = {net: [k for k in channels if any(terminal.net == net for _, terminal, _ in found[k])] for net in order}
    trunks = {}
    for net in (net for net in order if len(reach[net]) > 1):
        xs = sorted(terminal.x for k in channels for _, terminal, _ in found[k] if terminal.net == net)
        x = snap(xs[len(xs) // 2])
        while any(abs(x - other) < TRUNK_PITCH for other in [*trunks.values(), *risers]):
            x = snap(x + TRUNK_PITCH)
        trunks[net] = x

    # Pack each channel's nets onto tracks, each port reaching the cell's left edge in its first channel, and a
    # port that reaches no device on a stub at that edge of the top channel
    loose = [port for port in ports if port not in order]
    spans, tracks, jumpers = {}, {}, {}
    for k in channels:
        xs = {port: [edge, edge + LOOSE_STUB] for port in loose if k == channels[0]}
        for _, terminal, _ in found[k]:
            xs.setdefault(terminal.net, []).append(terminal.x)
        for net, x in trunks.items():
            if k in reach[net]:
                xs[net].append(x)
        for port in ports:
            if port in reach and reach[port][0] == k:
                xs[port].append(edge)
        spans[k] = {net: (min(values), max(values)) for net, values in xs.items()}

        # Bundle the shielded pair over one span between the shield net's track and a second shield track,
        # tied to the first by a Metal2 jumper past their right end
        bundles = []
        if shielded:
            (first, second), shield = shielded
            if first in spans[k] and second in spans[k] and shield in spans[k]:
                low = min(spans[k][first][0], spans[k][second][0])
                high = max(spans[k][first][1], spans[k][second][1])
                x = shield_column(high, found[k])
                beyond = f"{shield} beyond {second}"
                spans[k].update({first: (low, high), second: (low, high), beyond: (low, x),
                                 shield: (min(spans[k][shield][0], low), max(spans[k][shield][1], x))})
                bundles.append((shield, first, second, beyond))
                jumpers[k] = (x, (shield, beyond))
        tracks[k] = pack(spans[k], apart, bundles)
    placed = place_vertically(plan, tracks)

    # Take every terminal to its track
    drawing = Drawing(cell)
    found = channel_terminals(plan)
    for k in channels:
        for device, terminal, side in found[k]:
            route(device, terminal, placed[k][terminal.net], side, drawing)
    for region in regions:
        blocks = {id(stripes): chains for stripes, chains in region.blocks}
        for item in region.items:
            for k, row in enumerate(item):
                side = exit_of(region, k)
                if id(row) in blocks:
                    join_block(row, blocks[id(row)], drawing)
                    continue
                for device in row:
                    if far_gate(device):
                        join_gates(device, drawing)
                    if device.kind in ("nmos", "pmos") and device.w < NARROW_FINGER - EPSILON:
                        pad_ends(device, drawing)
                    if device.kind == "cap_cmim":
                        draw_cap_taps(device, side, drawing)
                    elif device.kind == "rppd":
                        join_stripes(device, drawing)
    for net, x in trunks.items():
        ys = [placed[k][net] for k in reach[net]]
        drawing.rect("metal4", x - TRUNK_WIDTH / 2, min(ys) - 0.2, x + TRUNK_WIDTH / 2, max(ys) + 0.2)
        for y in ys:
            drawing.via("via3", x, y, 0.2, 0.15, 0.2, 0.2)

    # Tie each pair's shield tracks to the shield net
    for k, (x, nets) in jumpers.items():
        ys = [placed[k][net] for net in nets]
        drawing.rect("metal2", x - 0.15, min(ys) - 0.145, x + 0.15, max(ys) + 0.145)
        for y in ys:
            drawing.via("via2", x, y, 0.15, 0.145, 0.15, 0.15)

    # Draw the tracks and label every net on its track; a shield track is named by its net alone
    labels = []
    for k in channels:
        for net, y in placed[k].items():
            low, high = spans[k][net]
            drawing.rect("metal3", low - 0.25, y - TRACK_WIDTH / 2, high + 0.25, y + TRACK_WIDTH / 2)
            if " " not in net:
                labels.append((net, low - 0.25, y))

    # Ring each row of MOS units, the rows of one item sharing their ring sides
    rings = []
    for region in regions:
        for item in region.items:
            height = item_height(item)
            drawn = []
            for row in item:
                if not shares_ring(row):
                    continue
                first, last = row[0], row[-1]
                corners = (first.x - first.half_width, first.y - height, last.x + last.half_width, first.y + height)
                rings.append(f"ring {first.kind} " + " ".join(str(snap(value)) for value in corners))
                drawn.append(corners)

            # Cover a PMOS item's rings and units with one NWell, since the units' own wells leave notches
            if drawn and item[0][0].kind == "pmos":
                low = [min(corners[k] for corners in drawn) - RING_WELL for k in (0, 1)]
                high = [max(corners[k] for corners in drawn) + RING_WELL for k in (2, 3)]
                rings.append("rect nwell " + " ".join(str(snap(value)) for value in (*low, *high)))

        # Bridge the NWells of neighbouring PMOS items
        for left, right in zip(region.items, region.items[1:]):
            bridge = well_bridge(left, right)
            if bridge:
                rings.append("rect nwell " + " ".join(str(snap(value)) for value in bridge))

    generators = list(dict.fromkeys(device.generator() for device in devices))
    lines = ["# Device subcells"]
    lines += [f"set cell({k}) [magic::gencell_makecell {generator}]" for k, generator in enumerate(generators)]
    lines += ["", f"cellname create {cell}", f"load {cell}", "drc off", "", "# Place devices"]
    for device in devices:
        lines.append(f"place $cell({generators.index(device.generator())}) {device.name.lower()} {device.x} {device.y}")
    lines += ["", "# Guard rings"] + rings
    lines += ["", "# Wires"] + drawing.lines
    lines += ["", "# Ports, then inner nets"]
    done, pins = set(), {}
    for port in ports:
        found_label = [label for label in labels if label[0] == port]
        if not found_label:
            raise LayoutError(f"{cell}: port {port} reaches no device")
        net, x, y = found_label[0]
        lines.append(f"pin {port} {snap(x)} {snap(y)}")
        pins[port] = (snap(x), snap(y))
        done.add(port)
    for net, x, y in labels:
        if net not in done and not re.fullmatch(r"r[0p]_\d+", net):
            lines.append(f"name {net} {snap(x)} {snap(y)}")
            done.add(net)

    # Bound the cell by its wires and its devices' wells
    corners = [[float(value) for value in line.split()[2:]] for line in drawing.lines]
    box = (min([device.x - device.half_width - WELL_MARGIN for device in devices] + [c[0] for c in corners]),
           min([device.y - device.half_height - WELL_MARGIN for device in devices] + [c[1] for c in corners]),
           max([device.x + device.half_width + WELL_MARGIN for device in devices] + [c[2] for c in corners]),
           max([device.y + device.half_height + WELL_MARGIN for device in devices] + [c[3] for c in corners]))
    return lines, pins, box


def side_by_side(cell, drawn, nets, ports):
    """The top cell's lines for drawn parts, (name, body, pins, box) each, placed left to right on one bottom edge,
    and their bounding box. Each part's ports leave to the left on Metal3 to Metal4 lines in the gap before it.
    The lines of every part but the first drop to Metal3 buses below the parts, which join the first part's lines
    or run on to the cell's left edge, where the top cell's ports are labelled."""
    first = drawn[0][0]

    # Give each net that joins the first part to another a Metal4 line left of it
    joined = [net for net in dict.fromkeys(net for part in nets.values() for net in part.values())
              if sum(net in part.values() for part in nets.values()) > 1]
    columns = {(first, net): snap(-LINE_START - k * TRUNK_PITCH)
               for k, net in enumerate(net for net in joined if net in nets[first].values())}
    far = snap(min(columns.values(), default=-LINE_START) - LINE_START)

    # Place each further part past the lines of its own nets, bottoms aligned
    placed, right = [], None
    for name, _, pins, box in drawn:
        part_nets = list(dict.fromkeys(nets[name][port] for port in pins))
        x = 0.0 if right is None else snap(right + 2 * LINE_START + (len(part_nets) - 1) * TRUNK_PITCH - box[0])
        y = snap(-box[1])
        if right is not None:
            columns.update({(name, net): snap(x + box[0] - LINE_START - k * TRUNK_PITCH)
                            for k, net in enumerate(part_nets)})
        placed.append((name, x, y, pins, box))
        right = x + box[2]

    # Run a bus below the parts for each net of a further part
    later = list(dict.fromkeys(net for name, _, _, pins, _ in placed[1:] for net in (nets[name][port] for port in pins)))
    buses = {net: snap(-PART_GAP - k * TRACK_PITCH) for k, net in enumerate(later)}

    # Take every part's ports to their lines; a port of the first part runs on to the left edge
    drawing, reach, labels = Drawing(cell), {}, {}
    for name, x_offset, y_offset, pins, _ in placed:
        for port, (x, y) in pins.items():
            net, x, y = nets[name][port], snap(x + x_offset), snap(y + y_offset)
            column = columns.get((name, net))
            if column is None and net not in ports:
                raise LayoutError(f"{cell}: {name}'s {port} on {net} reaches no other part and no port")
            end = far if name == first and net in ports else column - 0.2
            drawing.rect("metal3", end, y - TRACK_WIDTH / 2, x + 0.25, y + TRACK_WIDTH / 2)
            if column is not None:
                drawing.via("via3", column, y, 0.2, 0.15, 0.2, 0.2)
                reach.setdefault((name, net), []).append(y)
            if net in ports and name == first:
                labels.setdefault(net, y)

    # Drop each line to its bus, and join the bus's lines, running a port's bus to the left edge
    for net, y in buses.items():
        xs = [column for (name, other), column in columns.items() if other == net]
        if net in ports and net not in labels:
            xs.append(far)
            labels[net] = y
        drawing.rect("metal3", min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)
        for (name, other), column in columns.items():
            if other == net:
                drawing.via("via3", column, y, 0.2, 0.15, 0.2, 0.2)
                reach.setdefault((name, net), []).append(y)
    for key, column in columns.items():
        ys = reach.get(key, [])
        if len(ys) < 2:
            raise LayoutError(f"{cell}: {key[1]} on {key[0]} joins nothing")
        drawing.rect("metal4", column - TRUNK_WIDTH / 2, min(ys) - 0.2, column + TRUNK_WIDTH / 2, max(ys) + 0.2)

    return top_lines(cell, placed, drawing, far, labels, ports)


def stacked(cell, drawn, nets, ports):
    """The top cell's lines for drawn parts stacked bottom first on one left edge, and their bounding box. The
    ports leave to the left on Metal3, and the nets that join parts run up Metal4 lines left of the parts."""
    placed, y = [], 0.0
    for name, _, pins, box in drawn:
        offset = snap(y - box[1])
        placed.append((name, 0.0, offset, pins, box))
        y = offset + box[3] + PART_GAP

    # Give each net that joins parts a Metal4 line left of the parts, and end every stub past the lines
    joined = [net for net in dict.fromkeys(net for part in nets.values() for net in part.values())
              if sum(net in part.values() for part in nets.values()) > 1]
    lines_x = {net: snap(-LINE_START - k * TRUNK_PITCH) for k, net in enumerate(joined)}
    far = snap(min(lines_x.values(), default=-LINE_START) - LINE_START)
    drawing, stubs, labels = Drawing(cell), {}, {}
    for name, _, offset, pins, _ in placed:
        for port, (x, y) in pins.items():
            net = nets[name][port]
            y = snap(y + offset)
            end = far if net in ports else lines_x[net] - 0.2
            drawing.rect("metal3", end, y - TRACK_WIDTH / 2, x + 0.25, y + TRACK_WIDTH / 2)
            if net in lines_x:
                drawing.via("via3", lines_x[net], y, 0.2, 0.15, 0.2, 0.2)
            stubs.setdefault(net, []).append(y)
            labels.setdefault(net, y)
    for net, x in lines_x.items():
        drawing.rect("metal4", x - TRUNK_WIDTH / 2, min(stubs[net]) - 0.2, x + TRUNK_WIDTH / 2, max(stubs[net]) + 0.2)
    return top_lines(cell, placed, drawing, far, labels, ports)


def top_lines(cell, placed, drawing, far, labels, ports):
    """The top cell's lines for placed parts, (name, x, y, pins, box) each, with their wires and port labels,
    and the bounding box of parts and wires."""
    lines = [f"# {cell}", f"cellname create {cell}", f"load {cell}", "drc off", "", "# Place parts"]
    lines += [f"place {name} x{name.split('_', 1)[1]} {x} {y}" for name, x, y, _, _ in placed]
    lines += ["", "# Wires"] + drawing.lines + ["", "# Ports"]
    for port in ports:
        if port not in labels:
            raise LayoutError(f"{cell}: port {port} reaches no part")
        lines.append(f"pin {port} {far} {labels[port]}")
    corners = [[float(value) for value in line.split()[2:]] for line in drawing.lines]
    corners += [[x + box[0], y + box[1], x + box[2], y + box[3]] for _, x, y, _, box in placed]
    box = (min(c[0] for c in corners), min(c[1] for c in corners), max(c[2] for c in corners),
           max(c[3] for c in corners))
    return lines, box


def assemble(cell, parts, nets, ports):
    """Tcl lines for a top cell of parts, each drawn once from its plan, side by side or stacked, whichever
    bounding box is the smaller. Side by side wins ties."""
    drawn = [(name, *draw(name, plan, part_ports, apart, shielded)) for name, plan, part_ports, apart, shielded in parts]
    arrangements = [side_by_side(cell, drawn, nets, ports), stacked(cell, drawn, nets, ports)]
    lines, _ = min(arrangements, key=lambda arrangement: area_of(arrangement[1]))
    return [line for name, body, _, _ in drawn for line in (f"# {name}", *body, "")] + lines


def area_of(box):
    return (box[2] - box[0]) * (box[3] - box[1])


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

# Draw a closed, contacted tap ring with a full Metal1 strap on the centre lines x1 y1 x2 y2, p+ for NMOS
# units and n+ for PMOS units, through the kit's own ring procedure
proc ring {kind x1 y1 x2 y2} {
    if {$kind == "pmos"} {
        set types [dict create plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell]
    } else {
        set types [dict create plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub]
    }
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values ${x}um ${y}um ${x}um ${y}um
    sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sg13g2::ruleset $types]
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


WRITE = """
# Write GDS and the LEF abstract
select top cell
gds write {cell}.gds

# Clear FIXED_BBOX, which the kit's guard_ring procedure sets on the cell that it draws into, since
# lef write would otherwise take the last drawn ring's box as the cell's size
property FIXED_BBOX {{}}
lef write {cell}.lef -hide
puts "layout: wrote {cell}.gds"
quit -noprompt
"""


def write(cell, blocks, netlist_path=None, folder="build/layout"):
    netlist_path = netlist_path or f"cells/{cell}.spice"
    path = files.check_target(Path(folder) / f"{cell}.tcl")
    files.write_all({path: generate(netlist_path, cell, blocks)})
    print(f"layout: wrote {path}")
    return path
