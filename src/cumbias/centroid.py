"""Input pair placement check"""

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


@dataclass(frozen=True)
class Judgement:
    pair: tuple
    counts: tuple
    rows: int
    distance: float
    findings: tuple

    @property
    def passed(self):
        return not self.findings

    def lines(self, cell):
        if self.findings:
            return [f"centroid: {cell}: centroid broken: {finding}" for finding in self.findings]
        (first, second), (first_count, second_count) = self.pair, self.counts
        rows = f"{self.rows} row" + ("" if self.rows == 1 else "s")
        return [f"centroid: {cell}: {first} {first_count} gates, {second} {second_count} gates in {rows}, "
                f"each row with end dummies, centroids {self.distance:.3f} um apart"]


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

    # Connect the gate to its poly and each layer to the one above; Activ stays out, so that no gate joins its
    # source or drain
    chain = [gate, *conductors.values()]
    for region in chain:
        l2n.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)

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

    # Measure each gate on its net; a cell with nothing on the stack extracts no circuit at all
    circuit = l2n.netlist().top_circuit()
    nets = circuit.each_net() if circuit is not None else []
    gates = []
    for net in nets:
        for polygon in l2n.shapes_of_net(net, gate, True).each():
            width, length = size_of(polygon, poly)
            centre = polygon.bbox().center()
            gates.append(Gate(net.name, centre.x * dbu, centre.y * dbu, width * dbu, length * dbu,
                              polygon.area() * dbu * dbu))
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


def has_dummy(gates, pair, end, x):
    return any(gate.net not in pair and abs(gate.x - x) <= SNAP_UM and abs(gate.y - end.y) <= SNAP_UM
               and same_size(gate, end) for gate in gates)


def row_findings(gates, pair):
    rows = rows_of([gate for gate in gates if gate.net in pair])
    findings = []
    for number, row in enumerate(rows, 1):
        where = f"row {number} of {len(rows)} at y {row[0].y:.3f} um"
        if len(row) < 2:
            findings.append(f"{where} holds one pair gate, which gives no pitch to place its dummies by")
            continue
        pitch = min(right.x - left.x for left, right in zip(row, row[1:]))
        for side, end, x in (("left", row[0], row[0].x - pitch), ("right", row[-1], row[-1].x + pitch)):
            if not has_dummy(gates, pair, end, x):
                findings.append(f"{where} has no dummy at its {side} end, where one would sit at x {x:.3f} um")
    return len(rows), findings


def judge(gates, pair=PAIR):
    """Judge the pair's gates against the common-centroid rules: a Judgement with the findings, if any."""
    first, second = pair
    findings = []

    # Find labels shorted onto a pair net
    for net in sorted({gate.net for gate in gates if "," in gate.net}):
        names = net.split(",")
        if set(names) & set(pair):
            findings.append(f"one net carries the labels {' and '.join(names)}")

    # Count the gates of each side
    sides = [[gate for gate in gates if gate.net == name] for name in pair]
    counts = tuple(len(side) for side in sides)
    for name, side in zip(pair, sides):
        if not side:
            findings.append(f"no gate on {name}")
    if not all(sides):
        return Judgement(pair, counts, 0, math.nan, tuple(findings))
    if counts[0] != counts[1]:
        findings.append(f"{first} has {counts[0]} gates and {second} has {counts[1]}")

    # Compare total gate areas
    areas = [sum(gate.area for gate in side) for side in sides]
    if abs(areas[0] - areas[1]) > AREA_UM2:
        findings.append(f"total gate area of {first} is {areas[0]:.6f} um2 and of {second} {areas[1]:.6f} um2")

    # Compare the centroids; round far below the database unit so that exactly 0.05 um passes
    (first_x, first_y), (second_x, second_y) = centre_of(sides[0]), centre_of(sides[1])
    distance = math.hypot(first_x - second_x, first_y - second_y)
    if round(distance, 6) > LIMIT_UM:
        findings.append(f"centroids of {first} ({first_x:.3f}, {first_y:.3f}) um and {second} "
                        f"({second_x:.3f}, {second_y:.3f}) um lie {distance:.3f} um apart, over {LIMIT_UM:.3f} um")

    # Look for each row's end dummies
    rows, missing = row_findings(gates, pair)
    findings.extend(missing)
    return Judgement(pair, counts, rows, distance, tuple(findings))


def check(path, pair=PAIR):
    """Print the judgement of path's top cell: 0 when it passes, 1 with findings."""
    if len(set(pair)) != 2:
        raise CentroidError(f"--pair takes two different nets, not {' and '.join(pair)}")
    cell, gates = gates_of(path)
    judgement = judge(gates, tuple(pair))
    for line in judgement.lines(cell):
        print(line)
    return 0 if judgement.passed else 1
