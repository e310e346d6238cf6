"""Shared sizing"""

import cmath
import math

import numpy

from . import design, kit

# Loop scan of a small-signal model
SCAN_START_HZ = 100.0
SCAN_STOP_HZ = 1e11
SCAN_PER_DECADE = 48
BISECTIONS = 24
GAIN_HZ = 10.0
FREQUENCIES = numpy.logspace(math.log10(SCAN_START_HZ), math.log10(SCAN_STOP_HZ),
                             round(SCAN_PER_DECADE * math.log10(SCAN_STOP_HZ / SCAN_START_HZ)) + 1)


class SpecError(ValueError):
    pass


class SizingError(ValueError):
    pass


class TableError(ValueError):
    pass


# Loop figures

def loop_figures(gain):
    """DC gain at GAIN_HZ in dB, the first unity crossing in Hz and the phase margin in degrees of gain(f), which
    takes a scalar or an array of frequencies. A scan of 48 points a decade brackets the crossing, and bisection on
    a log scale closes in on it."""
    low = abs(gain(GAIN_HZ))
    if low <= 1:
        return 20 * math.log10(low) if low > 0 else -math.inf, None, None
    values = gain(FREQUENCIES)
    below = numpy.flatnonzero(numpy.abs(values) <= 1)
    if below.size == 0 or below[0] == 0:
        return 20 * math.log10(low), None, None

    # Follow the phase from the scan's start to the bracket
    phases = numpy.unwrap(numpy.angle(values))
    k = below[0]
    frequency, value, phase = FREQUENCIES[k - 1], complex(values[k - 1]), phases[k - 1]
    upper, upper_phase = FREQUENCIES[k], phases[k]

    # Halve the bracket on a log scale
    for _ in range(BISECTIONS):
        middle = math.sqrt(frequency * upper)
        middle_value = complex(gain(middle))
        middle_phase = phase + cmath.phase(middle_value / value)
        if abs(middle_value) > 1:
            frequency, value, phase = middle, middle_value, middle_phase
        else:
            upper, upper_phase = middle, middle_phase
    return 20 * math.log10(low), upper, 180 + math.degrees(upper_phase)


def largest(values, miss):
    """The largest of rising values that miss(value) passes, by bisection, as (None, found) or (first miss, None).

    miss returns (reason or None, found), and must pass every value below one that it passes."""
    first, chosen = miss(values[0])
    if first:
        return first, None
    low, high = 0, len(values) - 1
    last, found = miss(values[high])
    if not last:
        return None, found
    while high - low > 1:
        middle = (low + high) // 2
        failed, found = miss(values[middle])
        if failed:
            high = middle
        else:
            low, chosen = middle, found
    return None, chosen


# Reference and passives at a corner

def reference_currents(bias, corners):
    """The reference's predicted output current and its own supply current in uA at each corner and temperature
    of its tables, {corner: {temperature: {"out_ua", "supply_ua"}}}."""
    prediction = bias["prediction"]
    weight = prediction.get("ntc_weight")
    found = {}
    for corner in corners:
        row = prediction.get(corner["name"])
        if not isinstance(row, dict) or weight is None or any(key not in row for key in design.BIAS_FIGURES):
            raise SizingError(f"the reference's design has no predicted currents at {corner['name']}; "
                              "run cumbias size bias")

        # Count MP1, MP2, the weighted copy and the two cascode bias legs, MP21 to MP23, and the three output legs;
        # the prediction gives the NTC current through its copy, weight times the loop's own. Scale the supply with
        # the output over temperature.
        supply = (4 + weight) / weight * row["ntc_ua"] + 3 * row["ptc_ua"] + 3 * row["out_ua"]
        found[corner["name"]] = {temp: {"out_ua": row[key], "supply_ua": supply * row[key] / row["out_ua"]}
                                 for temp, key in design.BIAS_OUTPUTS.items()}
    return found


def reference_at(references, corner, temp):
    """The reference's currents at a corner and one temperature of its prediction, or a table error."""
    rows = references[corner]
    if temp not in rows:
        known = ", ".join(f"{known:g}" for known in rows)
        raise TableError(f"table error: the reference is predicted at {known} C, not at {temp:g} C")
    return rows[temp]


def passives(corner):
    """Cap density in fF/um2 and rppd sheet resistance in ohm/sq at a corner."""
    cap = corner.get("cap", kit.TYPICAL["cap"])
    res = corner.get("res", kit.TYPICAL["res"])
    return (kit.corner_parameter("cornerCAP.lib", f"cap_{cap}", "cap_carea") * 1e15,
            kit.corner_parameter("cornerRES.lib", f"res_{res}", "rsh_rppd"))


def capacitance(cc, density):
    return (cc["w"] * cc["l"] * density + 2 * (cc["w"] + cc["l"]) * kit.CMIM_EDGE_FF_PER_UM) * 1e-15


def resistance(resistor, sheet, temp):
    return (sheet * resistor["l"] / resistor["w"] + kit.RPPD_HEADS_OHM_UM / resistor["w"]) \
        * (1 + kit.rppd_coefficients()["tc1"] * (temp - 27))


def junction(kind, size):
    return kit.DRAIN_JUNCTION_FF_PER_UM[kind] * size["w"] * 1e-15


def overlap(kind, size):
    return kit.GATE_DRAIN_OVERLAP_FF_PER_UM[kind] * size["w"] * 1e-15


class Point:
    """A corner and temperature with its reference current, passives and device tables."""

    def __init__(self, corner, temp, reference, tables):
        self.corner, self.temp, self.tables = corner, temp, tables
        self.name = f"{corner['name']} {temp:g} C"
        self.iref_ua = reference["out_ua"]
        self.ref_supply_ua = reference["supply_ua"]
        self.density, self.sheet = passives(corner)
        self.process = corner.get("process", "tt")


def check_tables(lengths, tables, points, vds=1.65):
    """Refuse a temperature or a length, {kind: lengths}, that the tables do not hold, before a search, since the
    search would read it as a design miss."""
    for point in points:
        for kind, wanted in lengths.items():
            table = tables.table(kind, point.process)
            try:
                table.check(point.temp, vds)
            except ValueError as error:
                raise TableError(f"table error: {error}") from None
            known = table.lengths(point.temp, vds)
            for length in sorted(wanted):
                if not known[0] <= length <= known[-1]:
                    raise TableError(f"table error: {table.source}: L = {length:g} um is outside the table's "
                                     f"{known[0]:g} to {known[-1]:g} um")


# Targets

def meets(value, target):
    return value >= target["value"] if target["bound"] == "min" else value <= target["value"]


def worse(value, known, bound):
    """Whether value lies further from a bound's good side than known."""
    return known is None or (value < known if bound == "min" else value > known)


def margin(value, target):
    """How far value lies on the good side of a target, over the target: negative where it misses."""
    gap = value - target["value"] if target["bound"] == "min" else target["value"] - value
    return gap / (abs(target["value"]) or 1)


def worst_values(goals, rows):
    """Of (figures, where) rows, the worst value and place of each goal whose figure the rows hold."""
    found = {}
    for figures, where in rows:
        for name, goal in goals.items():
            value = figures.get(goal["figure"])
            if value is not None and worse(value, found.get(name, (None,))[0], goal["bound"]):
                found[name] = (value, where)
    return found


def first_miss(goals, values):
    """The first goal, in the spec's order, whose worst value misses it, as a short reason, or None."""
    for name, goal in goals.items():
        if name in values and not meets(values[name][0], goal):
            value, where = values[name]
            return f"{name} {value:.3g} {goal['unit']} at {where}"
    return None


def least_margin(goals, values):
    """The least margin over the goals that values hold, and its goal."""
    return min((margin(values[name][0], goal), name) for name, goal in goals.items() if name in values)


class Reach:
    """The best worst-case value that any design reached for each goal, to name the goal farthest out of reach
    when no design meets them all."""

    def __init__(self, goals):
        self.goals = goals
        self.best = {}
        self.design = ""

    def note(self, values):
        for name, (value, where) in values.items():
            known = self.best.get(name)
            if known is None or worse(known[0], value, self.goals[name]["bound"]):
                self.best[name] = (value, f"{self.design}, at {where}")

    def farthest(self):
        """The goal whose best value lies farthest beyond it, relative to the goal, as a sentence."""
        beyond = []
        for name, (value, where) in self.best.items():
            gap = -margin(value, self.goals[name])
            if gap > 0:
                beyond.append((gap, name, value, where))
        if not beyond:
            return "every target was met by some design, but none met all"
        _, name, value, where = max(beyond)
        goal = self.goals[name]
        return (f"the farthest out of reach is {name} {'at least' if goal['bound'] == 'min' else 'at most'} "
                f"{goal['value']:g} {goal['unit']}, whose best was {value:.4g} {goal['unit']} ({where})")


# Design files

def mos_text(device):
    return f"{{w = {device['w']:.2f}, l = {device['l']:.2f}, ng = {device['ng']}}}"


def point_key(temp):
    return f'"{temp:g}"'
