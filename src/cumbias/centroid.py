"""Common-centroid placement check"""

import math
from dataclasses import dataclass

import klayout.db as db

from . import gdsfix, kit

PAIR = ("INP", "INN")

# SG13G2 layers as Magic writes them
ACTIV = kit.LAYERS["Activ"]
STACK = tuple((name, kit.LAYERS[name]) for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
                                                    "Via3", "Metal4", "Via4", "Metal5"))
LABELS = kit.TEXTS

# Limits
LIMIT_UM = 0.05
SNAP_UM = 0.01

# Total gate areas must agree to float noise: one database unit more width on one gate already shows
AREA_UM2 = 1e-6


class CentroidError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    net: str
    x: float
    y: float
    width: float
    length: float
    area: float
    sides: tuple = ()


@dataclass(frozen=True)
class Judgement:
    names: tuple
    counts: tuple
    rows: int
    distance: float
    findings: tuple
    gate: str = ""

    @property
    def passed(self):
        return not self.findings

    def lines(self, cell):
        title = f"gate {self.gate}: " if self.gate else ""
        if self.findings:
            return [f"centroid: {cell}: centroid broken: {title}{finding}" for finding in self.findings]
        devices = ", ".join(f"{name} {count} gates" for name, count in zip(self.names, self.counts))
        rows = f"{self.rows} row" + ("" if self.rows == 1 else "s")
        apart = "apart" if len(self.names) == 2 else "apart at most"
        return [f"centroid: {cell}: {title}{devices} in {rows}, each row with end dummies, "
                f"centroids {self.distance:.3f} um {apart}"]


# Extraction

def read(path):
    return gdsfix.read_single(path, CentroidError)


def flat_copy(layout, top):
    copy = db.Layout()
    copy.dbu = layout.dbu
    flat = copy.create_cell(top.name)
    flat.copy_tree(top)
    flat.flatten(True)
    return copy, flat


def size_of(polygon, poly):
    """Width and length in dbu: the poly runs on past the gate's edges across the width."""
    box = polygon.bbox()
    across_y = poly & db.Region(box.enlarged(0, 1))
    if across_y.area() > polygon.area():
        return box.height(), box.width()
    return box.width(), box.height()


def gates_of(path):
    """The top cell's name and a Gate for each Activ & GatPoly polygon, on the net its poly reaches."""
    layout, top = read(path)
    copy, flat = flat_copy(layout, top)
    dbu = copy.dbu

    # Load the conductors
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(copy, flat, []))
    activ = l2n.make_polygon_layer(copy.layer(*ACTIV), "Activ")
    conductors = {name: l2n.make_polygon_layer(copy.layer(*layer), name) for name, layer in STACK}
    gate = activ & conductors["GatPoly"]
    l2n.register(gate, "gate")

    # Connect the gate to its poly and each layer to the one above, and the diffusion beside the gates to its
    # contacts. Gate and diffusion stay apart, so that no gate joins its source or drain.
    diffusion = activ - conductors["GatPoly"]
    l2n.register(diffusion, "diffusion")
    chain = [gate, *conductors.values()]
    for region in [*chain, diffusion]:
        l2n.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(diffusion, conductors["Cont"])

    # Name nets from the metal labels
    for name, layer in LABELS.items():
        l2n.connect(conductors[name], l2n.make_text_layer(copy.layer(*layer), f"{name}.label"))

    # Extract
    try:
        l2n.extract_netlist()
        l2n.check_extraction_errors()
    except RuntimeError as error:
        raise CentroidError(f"{path}: cannot extract the nets: {error}") from None

    # Merge the poly for the gate sizes
    poly = db.Region(flat.begin_shapes_rec(copy.layer(*STACK[0][1]))).merged()

    # Find the diffusion nets beside each gate; a cell with nothing on the stack extracts no circuit at all
    circuit = l2n.netlist().top_circuit()
    nets = list(circuit.each_net()) if circuit is not None else []
    every_gate = db.Region()
    for net in nets:
        every_gate.insert(l2n.shapes_of_net(net, gate, True))
    sides = {}
    for net in nets:
        beside = l2n.shapes_of_net(net, diffusion, True)
        if beside.is_empty():
            continue
        for polygon in every_gate.interacting(beside).each():
            sides.setdefault(polygon.bbox(), set()).add(net.expanded_name())

    # Measure each gate on its net
    gates = []
    for net in nets:
        for polygon in l2n.shapes_of_net(net, gate, True).each():
            width, length = size_of(polygon, poly)
            centre = polygon.bbox().center()
            gates.append(Gate(net.name or "", centre.x * dbu, centre.y * dbu, width * dbu, length * dbu,
                              polygon.area() * dbu * dbu, tuple(sorted(sides.get(polygon.bbox(), ())))))
    return top.name, sorted(gates, key=lambda gate: (gate.y, gate.x, gate.net))


# Judgement

def centre_of(gates):
    area = sum(gate.area for gate in gates)
    return (sum(gate.x * gate.area for gate in gates) / area, sum(gate.y * gate.area for gate in gates) / area)


def rows_of(gates):
    rows = []
    for gate in sorted(gates, key=lambda gate: (gate.y, gate.x)):
        if rows and gate.y - rows[-1][0].y <= SNAP_UM:
            rows[-1].append(gate)
        else:
            rows.append([gate])
    return [sorted(row, key=lambda gate: gate.x) for row in rows]


def same_size(gate, other):
    return abs(gate.width - other.width) <= SNAP_UM and abs(gate.length - other.length) <= SNAP_UM


def has_dummy(gates, member, end, x):
    return any(not member(gate) and abs(gate.x - x) <= SNAP_UM and abs(gate.y - end.y) <= SNAP_UM
               and same_size(gate, end) for gate in gates)


def row_findings(gates, member, what):
    rows = rows_of([gate for gate in gates if member(gate)])
    findings = []
    for number, row in enumerate(rows, 1):
        where = f"row {number} of {len(rows)} at y {row[0].y:.3f} um"
        if len(row) < 2:
            findings.append(f"{where} holds one {what} gate, which gives no pitch to place its dummies by")
            continue
        pitch = min(right.x - left.x for left, right in zip(row, row[1:]))
        for side, end, x in (("left", row[0], row[0].x - pitch), ("right", row[-1], row[-1].x + pitch)):
            if not has_dummy(gates, member, end, x):
                findings.append(f"{where} has no dummy at its {side} end, where one would sit at x {x:.3f} um")
    return len(rows), findings


def listed(parts):
    return parts[0] if len(parts) == 1 else f"{', '.join(parts[:-1])} and {parts[-1]}"


def judge_devices(gates, devices, member, what, gate=""):
    """Judge matched devices, {name: gates}, against the common-centroid rules: equal counts and areas, every
    centroid within the limit of every other, and a dummy at each end of each row of member gates."""
    names = tuple(devices)
    sides = list(devices.values())
    counts = tuple(len(side) for side in sides)
    findings = []

    # Count the gates of each device
    if len(set(counts)) > 1:
        findings.append(listed([f"{names[0]} has {counts[0]} gates",
                                *(f"{name} has {count}" for name, count in zip(names[1:], counts[1:]))]))

    # Compare total gate areas
    areas = [sum(one.area for one in side) for side in sides]
    if max(areas) - min(areas) > AREA_UM2:
        findings.append(listed([f"total gate area of {names[0]} is {areas[0]:.6f} um2",
                                *(f"of {name} {area:.6f} um2" for name, area in zip(names[1:], areas[1:]))]))

    # Compare the centroids of the farthest two; round far below the database unit so that exactly 0.05 um passes
    centres = [centre_of(side) for side in sides]
    distance, first, second = max((math.hypot(centres[i][0] - centres[j][0], centres[i][1] - centres[j][1]), i, j)
                                  for i in range(len(names)) for j in range(i + 1, len(names)))
    if round(distance, 6) > LIMIT_UM:
        (first_x, first_y), (second_x, second_y) = centres[first], centres[second]
        findings.append(f"centroids of {names[first]} ({first_x:.3f}, {first_y:.3f}) um and {names[second]} "
                        f"({second_x:.3f}, {second_y:.3f}) um lie {distance:.3f} um apart, over {LIMIT_UM:.3f} um")

    # Look for each row's end dummies
    rows, missing = row_findings(gates, member, what)
    findings.extend(missing)
    return Judgement(names, counts, rows, distance, tuple(findings), gate)


def shorted(gates, nets):
    """Findings for nets that carry one of nets' labels with another."""
    findings = []
    for net in sorted({gate.net for gate in gates if "," in gate.net}):
        names = net.split(",")
        if set(names) & set(nets):
            findings.append(f"one net carries the labels {' and '.join(names)}")
    return findings


def judge(gates, pair=PAIR):
    """Judge the pair's gates against the common-centroid rules: a Judgement with the findings, if any."""
    findings = shorted(gates, pair)

    # Find each side's gates
    sides = {name: [gate for gate in gates if gate.net == name] for name in pair}
    for name, side in sides.items():
        if not side:
            findings.append(f"no gate on {name}")
    if not all(sides.values()):
        return Judgement(tuple(pair), tuple(len(side) for side in sides.values()), 0, math.nan, tuple(findings))

    judgement = judge_devices(gates, sides, lambda gate: gate.net in pair, "pair")
    return Judgement(judgement.names, judgement.counts, judgement.rows, judgement.distance,
                     (*findings, *judgement.findings))


def judge_group(gates, net):
    """Judge the devices on one gate net, told apart by the diffusion nets beside their gates, and each named
    by the nets that set it apart from the others."""
    findings = shorted(gates, (net,))

    # Split the gate's units into devices
    devices = {}
    for gate in gates:
        if gate.net == net:
            devices.setdefault(gate.sides, []).append(gate)
    if not devices:
        findings.append(f"no gate on {net}")
    elif len(devices) == 1:
        findings.append(f"every gate on {net} lies between the same nets {listed(list(next(iter(devices))) or ['none'])}, "
                        f"so there are no two devices to match")
    if len(devices) < 2:
        return Judgement((), tuple(len(side) for side in devices.values()), 0, math.nan, tuple(findings), net)

    # Name each device by the diffusion nets that the others lack
    common = set.intersection(*(set(sides) for sides in devices))
    named = {",".join(sorted(set(sides) - common) or sides): units for sides, units in devices.items()}
    judgement = judge_devices(gates, named, lambda gate: gate.net == net, "matched", net)
    return Judgement(judgement.names, judgement.counts, judgement.rows, judgement.distance,
                     (*findings, *judgement.findings), net)


def expected(cell):
    """The input pair and the matched gates that a cell's blocks draw; a cell of no block is taken to hold the
    input pair alone."""
    from . import library

    block = library.CELLS.get(cell)
    if block is None:
        return PAIR, ()
    blocks = [library.CELLS[name] for name in library.parts_of(block)] or [block]
    pair = next((block.PAIR for block in blocks if hasattr(block, "PAIR")), None)
    return pair, tuple(net for block in blocks for net in getattr(block, "MATCHED", ()))


def check(path, pair=None, matched=None):
    """Print the judgement of path's top cell: 0 when every group passes, 1 with findings. A pair or matched gates
    given replace those that the cell's blocks draw."""
    if pair is not None and len(set(pair)) != 2:
        raise CentroidError(f"--pair takes two different nets, not {' and '.join(pair)}")
    cell, gates = gates_of(path)
    if pair is None and not matched:
        pair, matched = expected(cell)
    matched = tuple(matched or ())
    if not pair and not matched:
        raise CentroidError(f"{path}: {cell} draws no input pair and no matched gate; name them with --pair or --gate")

    # Judge the pair, then each matched gate
    judgements = [judge(gates, tuple(pair))] if pair else []
    judgements += [judge_group(gates, net) for net in matched]
    for judgement in judgements:
        for line in judgement.lines(cell):
            print(line)
    return 0 if all(judgement.passed for judgement in judgements) else 1
