"""Amplifier block"""

import cmath
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import accuracy, design, files, kit, layout, lut, netlist, ngspice

CELL = "cumbias_amp"
LIMITS = "signoff/cumbias.limits.toml"
TABLE_VDS = 1.65
POINT_PASSES = 3
TEMPLATES = ("cumbias_opamp.spice.j2", "cumbias_amp.spice.j2", "cumbias_ref.spice.j2")

# Loop scan of the small-signal model
SCAN_START_HZ = 100.0
SCAN_STOP_HZ = 1e11
SCAN_PER_DECADE = 12
BISECTIONS = 30
GAIN_HZ = 10.0

# Figures that the sizer predicts, named as the benches print them
PREDICTED = ("dc_gain_db", "ugf_mhz", "phase_margin_deg", "gain_change_db", "idd_ua", "slew_vus")
DEVICES = ("pair", "load", "tail", "second", "sink", "diode")

# Spec file keys and their ranges
CONDITIONS = {"vdd_v": (1.0, 5.0), "input_v": (0.1, 5.0), "load_pf": (0.01, 1000.0), "load_kohm": (0.01, 1e6)}
CHOICES = {"unit_nmos": "nmos", "pair": "nmos", "load": "pmos", "second": "pmos"}
GM_ID = (3.0, 25.0)
SEARCH_COUNTS = ("tail_units", "sink_units", "cc_side_um")


class SpecError(ValueError):
    pass


# Layout: ports in order, and the input pair's gates
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
APART = []
PAIR = ("INP", "INN")


def common_centroid(first, second, rail):
    """The input pair as one item of two rows of unit fingers, ABBA along the lower row and the upper row
    with A and B swapped, so that both centroids fall on the array's centre, and a dummy at each row end."""
    if first.fingers != second.fingers or first.fingers % 4:
        raise layout.LayoutError(f"{first.name} and {second.name}: the input pair needs equal finger counts "
                                 f"that are a multiple of 4, not {first.fingers} and {second.fingers}")
    counts = {first.name: 0, second.name: 0}

    def unit(device):
        counts[device.name] += 1
        return layout.Device(f"{device.name}_{counts[device.name]}", device.kind, device.w, device.l, 1, dict(device.nets))

    lower = [first, second, second, first] * (first.fingers // 4)
    upper = [second if device is first else first for device in lower]
    return [[layout.dummy(first, rail, "left", row), *[unit(device) for device in order],
             layout.dummy(first, rail, "right", row)] for row, order in enumerate((lower, upper))]


def floorplan(devices):
    """The amplifier's rows, bottom first: Cc and Rz rising into the lower channel, the NMOS rows around the
    input pair leaving down into it and up into the middle channel, and the PMOS row leaving up into the top
    channel. Rows that face each other across one channel would bring their Metal2 stubs side by side."""
    nmos = [device for device in devices if device.kind == "nmos"]
    pmos = [device for device in devices if device.kind == "pmos"]
    passive = [device for device in devices if device.kind in ("rppd", "cap_cmim")]
    pair = [device for device in nmos if device.nets["g"] in PAIR]
    if sorted(device.nets["g"] for device in pair) != sorted(PAIR) or not pmos or not passive:
        raise layout.LayoutError("cumbias_opamp needs an NMOS pair on INP and INN, PMOS devices, Cc and Rz")

    # Build the current sources of one size from unit fingers in two rows, and keep any other NMOS alone
    groups = {}
    for device in nmos:
        if device not in pair:
            groups.setdefault((device.w, device.l, device.nets["g"]), []).append(device)
    sources = []
    for members in groups.values():
        fingers = sum(member.fingers for member in members)
        sources.append(layout.unit_rows(members, "VSS", 2 if fingers % 2 == 0 and fingers > 2 else 1)
                       if len(members) > 1 else [[members[0]]])

    nmos_region = layout.Region([common_centroid(*pair, "VSS"), *sources], (-1, +1))
    pmos_region = layout.Region([[item] for item in layout.units_of(pmos, "VDD")], (+1,))
    bottom = layout.Region([[[device]] for device in passive], (+1,), rises=True)
    return [bottom, layout.CHANNEL, nmos_region, layout.CHANNEL, pmos_region, layout.CHANNEL]


class SizingError(ValueError):
    pass


class TableError(ValueError):
    pass


# Specification

def _number(where, value, low=None, high=None):
    return design.check_number(where, value, low, high, SpecError)


def _table(where, value, keys):
    return design.check_table(where, value, keys, SpecError)


def _span(where, value, kind=int):
    return design.check_span(where, value, kind, SpecError)


def predicted_figure(where, name, row):
    """The figure that the sizer predicts for a limits row, or a refusal."""
    figure = row["figure"].split(".")[-1]
    if figure not in PREDICTED:
        raise SpecError(f"{where}: the sizer predicts no {figure}")
    return figure


def load_spec(path, limits=LIMITS):
    """Read and check an amplifier sizing specification against the limits file."""
    path = Path(path)
    data = design.read_toml(path, SpecError, "spec file")
    spec = design.spec_header(path, data, {"conditions", "targets", "devices", "search"}, SpecError)

    # Conditions
    conditions = _table(f"{path}: [conditions]", data.get("conditions"), [*CONDITIONS, "temps_c"])
    spec["conditions"] = {key: _number(f"{path}: conditions.{key}", conditions[key], *CONDITIONS[key])
                          for key in CONDITIONS}
    spec["conditions"]["temps_c"] = design.spec_temperatures(path, conditions["temps_c"], SpecError)

    # Targets against the limits file's rows
    spec["targets"], spec["corners"] = design.spec_targets(path, data, limits, CELL, "amplifier", predicted_figure,
                                                           SpecError)

    # Device choices
    devices = _table(f"{path}: [devices]", data.get("devices"), [*CHOICES, "finger_max_um", "headroom_v"])
    spec["devices"] = {}
    for name, kind in CHOICES.items():

        # Size the second stage by the load's VGS, and the others by their gm/ID
        keys = ["l"] if name == "second" else ["l", "gm_id"]
        choice = _table(f"{path}: devices.{name}", devices[name], keys)
        spec["devices"][name] = {"kind": kind, "l": _number(f"{path}: devices.{name}.l", choice["l"],
                                                            design.LEAST_L[kind], 2.0)}
        if "gm_id" in keys:
            spec["devices"][name]["gm_id"] = _number(f"{path}: devices.{name}.gm_id", choice["gm_id"], *GM_ID)
    spec["devices"]["finger_max_um"] = _number(f"{path}: devices.finger_max_um", devices["finger_max_um"],
                                               *design.FINGER_W)
    spec["devices"]["headroom_v"] = _number(f"{path}: devices.headroom_v", devices["headroom_v"], 0.0, 1.0)

    # Search ranges
    search = _table(f"{path}: [search]", data.get("search"), [*SEARCH_COUNTS, "rz"])
    spec["search"] = {key: _span(f"{path}: search.{key}", search[key]) for key in SEARCH_COUNTS}
    low, high = spec["search"]["cc_side_um"]
    if low < design.CMIM_SIDE[0] or high > design.CMIM_SIDE[1]:
        raise SpecError(f"{path}: search.cc_side_um = {[low, high]} leaves the cap_cmim range of "
                        f"{design.CMIM_SIDE[0]:g} to {design.CMIM_SIDE[1]:g} um")
    rz = _table(f"{path}: search.rz", search["rz"], ["w", "l", "step"])
    spec["search"]["rz"] = {"w": _number(f"{path}: search.rz.w", rz["w"], design.RPPD_LEAST, 10.0),
                            "l": _span(f"{path}: search.rz.l", rz["l"], float),
                            "step": _number(f"{path}: search.rz.step", rz["step"], 0.01, 10.0)}
    if spec["search"]["rz"]["l"][0] < design.RPPD_LEAST:
        raise SpecError(f"{path}: search.rz.l starts below the least rppd length of {design.RPPD_LEAST} um")
    return spec


def spec_lengths(spec):
    """The lengths in um that a specification gives its devices, by MOS kind."""
    found = {kind: set() for kind in design.LEAST_L}
    for name in CHOICES:
        found[spec["devices"][name]["kind"]].add(spec["devices"][name]["l"])
    return found


# Device operating points from the tables

Tables = lut.Tables


def snap_mos(width, length, finger_max, multiple=1):
    """A device of about width um as fingers on the 0.01 um grid, a multiple of fingers long."""
    fingers = multiple * max(1, math.ceil(width / (finger_max * multiple)))
    finger = max(round(width / fingers, 2), design.FINGER_W[0])
    return {"w": round(finger * fingers, 2), "l": length, "ng": fingers}


def times(unit, count):
    return {"w": round(unit["w"] * count, 2), "l": unit["l"], "ng": unit["ng"] * count}


# Small-signal model of the follower's loop

def response(parts, frequency):
    """Open-loop gain of the two-stage Miller amplifier at one frequency, from its two nodes."""
    s = 2j * math.pi * frequency
    compensation = s * parts["cc"] / (1 + s * parts["rz"] * parts["cc"])
    feedthrough = s * parts["cgd"]
    y11 = parts["g1"] + s * parts["c1"] + compensation + feedthrough
    y12 = -(compensation + feedthrough)
    y21 = parts["gm6"] - compensation - feedthrough
    y22 = parts["g2"] + s * parts["c2"] + compensation + feedthrough

    # Take the mirror's pole and its zero at twice the pole
    first = -parts["gm1"] * (1 + s / (2 * parts["mirror"])) / (1 + s / parts["mirror"])
    return -y21 * first / (y11 * y22 - y12 * y21)


def loop_figures(gain):
    """DC gain at GAIN_HZ in dB, the first unity crossing in Hz and the phase margin, of gain(f)."""
    low = abs(gain(GAIN_HZ))
    if low <= 1:
        return 20 * math.log10(low) if low > 0 else -math.inf, None, None

    # Scan up in frequency, following the phase, until the gain falls through one
    frequency, value = SCAN_START_HZ, gain(SCAN_START_HZ)
    phase = cmath.phase(value)
    ratio = 10 ** (1 / SCAN_PER_DECADE)
    while frequency < SCAN_STOP_HZ:
        upper = frequency * ratio
        upper_value = gain(upper)
        upper_phase = phase + _turn(value, upper_value)
        if abs(upper_value) <= 1:
            break
        frequency, value, phase = upper, upper_value, upper_phase
    else:
        return 20 * math.log10(low), None, None

    # Halve the bracket on a log scale
    for _ in range(BISECTIONS):
        middle = math.sqrt(frequency * upper)
        middle_value = gain(middle)
        middle_phase = phase + _turn(value, middle_value)
        if abs(middle_value) > 1:
            frequency, value, phase = middle, middle_value, middle_phase
        else:
            upper, upper_value, upper_phase = middle, middle_value, middle_phase
    return 20 * math.log10(low), upper, 180 + math.degrees(upper_phase)


def _turn(before, after):
    """Phase step from one value to the next, within a half turn."""
    return cmath.phase(after / before)


# Reference and passives at a corner

def reference_currents(bias, corners):
    """The reference's output current and its own supply current in uA at each corner, at 27 C.

    The sizer takes them at every temperature, since the reference's box coefficient keeps its
    output within about 1.6 % over 0 to 120 C."""
    prediction = bias["prediction"]
    weight = prediction.get("ntc_weight")
    found = {}
    for corner in corners:
        row = prediction.get(corner["name"])
        if not isinstance(row, dict) or weight is None or any(key not in row for key in ("ntc_ua", "ptc_ua", "out_ua")):
            raise SizingError(f"the reference's design has no predicted currents at {corner['name']}; "
                              "run cumbias size bias")

        # Count MP1, MP2, the weighted copy and the two cascode bias legs, MP21 to MP23, and the three output legs;
        # the branch runs give the NTC current through its copy, weight times the loop's own
        supply = (4 + weight) / weight * row["ntc_ua"] + 3 * row["ptc_ua"] + 3 * row["out_ua"]
        found[corner["name"]] = {"out_ua": row["out_ua"], "supply_ua": supply}
    return found


def passives(corner):
    """Cap density in fF/um2 and rppd sheet resistance in ohm/sq at a corner."""
    cap = corner.get("cap", kit.TYPICAL["cap"])
    res = corner.get("res", kit.TYPICAL["res"])
    return (kit.corner_parameter("cornerCAP.lib", f"cap_{cap}", "cap_carea") * 1e15,
            kit.corner_parameter("cornerRES.lib", f"res_{res}", "rsh_rppd"))


def capacitance(cc, density):
    return (cc["w"] * cc["l"] * density + 2 * (cc["w"] + cc["l"]) * kit.CMIM_EDGE_FF_PER_UM) * 1e-15


def resistance(rz, sheet, temp):
    return (sheet * rz["l"] / rz["w"] + kit.RPPD_HEADS_OHM_UM / rz["w"]) * (1 + kit.rppd_coefficients()["tc1"] * (temp - 27))


# One design at one corner and temperature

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


def operating_points(sizes, point, spec):
    """Each device's operating point at a point, or a LutError where a current leaves the tables. The pair is read
    with its source at the tail's drain, the tail at that VDS, and the diodes at their own VGS; the second stage and
    the sink at the table's VDS of half the supply, where the output rests."""
    conditions = spec["conditions"]
    load_ua = conditions["input_v"] / conditions["load_kohm"] * 1e3
    half = sizes["units"]["tail"] * point.iref_ua / 2
    sink = sizes["units"]["sink"] * point.iref_ua
    currents = {"pair": half, "load": half, "tail": 2 * half, "second": sink + load_ua, "sink": sink,
                "diode": point.iref_ua}
    kinds = {"pair": "nmos", "load": "pmos", "tail": "nmos", "second": "pmos", "sink": "nmos", "diode": "nmos"}

    def operate(name, vds=TABLE_VDS, vsb=0.0):
        return point.tables.operate(kinds[name], sizes["devices"][name], currents[name], point.process, point.temp,
                                    within(vds), vsb)

    # Settle the diodes at their own VGS, and the pair's source, a few passes each
    found = {name: operate(name) for name in DEVICES}
    for _ in range(POINT_PASSES):
        for name in ("load", "diode"):
            found[name] = operate(name, found[name]["vgs"])
        source = conditions["input_v"] - found["pair"]["vgs"]
        if not lut.SOURCE_VOLTS[0] <= source <= lut.SOURCE_VOLTS[-1]:
            raise lut.LutError(f"the pair's source would sit at {source:.3f} V at {point.name}, outside the tables' VSB")
        found["pair"] = operate("pair", conditions["vdd_v"] - found["load"]["vgs"] - source, source)
        found["tail"] = operate("tail", source)
    return found, currents


def within(vds):
    """A drain voltage held within the tables' VDS, where a device in saturation changes little beyond its ends."""
    return min(max(vds, lut.DRAIN_VOLTS[0]), lut.DRAIN_VOLTS[-1])


def small_signal(sizes, point, spec, devices):
    """The loop model's conductances, capacitances and transconductances at a point."""
    conditions = spec["conditions"]
    shape = sizes["devices"]
    pair, load, second, sink = devices["pair"], devices["load"], devices["second"], devices["sink"]
    cgd = overlap("pmos", shape["second"])
    mirror = 2 * load["cgg"] + junction("pmos", shape["load"]) + junction("nmos", shape["pair"]) + overlap("nmos", shape["pair"])
    return {
        "gm1": pair["gm"], "gm6": second["gm"],
        "g1": pair["gds"] + load["gds"],
        "g2": second["gds"] + sink["gds"] + 1 / (conditions["load_kohm"] * 1e3),
        "c1": second["cgg"] - cgd + junction("nmos", shape["pair"]) + junction("pmos", shape["load"])
              + overlap("nmos", shape["pair"]) + overlap("pmos", shape["load"]),
        "c2": conditions["load_pf"] * 1e-12 + junction("pmos", shape["second"]) + junction("nmos", shape["sink"])
              + overlap("nmos", shape["sink"]),
        "cgd": cgd, "mirror": load["gm"] / mirror,
        "cc": capacitance(sizes["cc"], point.density),
        "rz": resistance(sizes["rz"], point.sheet, point.temp),
    }


def predict(sizes, point, spec):
    """Every figure of one design at one point."""
    conditions = spec["conditions"]
    devices, currents = operating_points(sizes, point, spec)
    parts = small_signal(sizes, point, spec, devices)
    gain_db, ugf, margin = loop_figures(lambda f: response(parts, f))
    half = dict(parts, cc=parts["cc"] / 2)
    _, half_ugf, half_margin = loop_figures(lambda f: response(half, f))
    if ugf is None or half_ugf is None:
        raise SizingError(f"the loop gain never falls through one at {point.name}")
    load_ua = conditions["input_v"] / conditions["load_kohm"] * 1e3
    rising = currents["tail"] * 1e-6 / parts["cc"] / 1e6
    falling = (currents["sink"] + load_ua) * 1e-6 / parts["c2"] / 1e6
    figures = {"iref_ua": point.iref_ua, **{f"gm_{name}_us": devices[name]["gm"] * 1e6 for name in DEVICES},
               "dc_gain_db": gain_db, "ugf_mhz": ugf / 1e6, "phase_margin_deg": margin, "half_cc_pm_deg": half_margin,
               "idd_ua": point.ref_supply_ua + currents["tail"] + currents["second"],
               "slew_vus": min(rising, falling),
               "tail_headroom_v": conditions["input_v"] - devices["pair"]["vgs"] - devices["tail"]["vdsat"]}
    return figures


# Search

def unit_sizes(spec, tables, iref_ua):
    """The NMOS unit carries the reference current, the PMOS unit half the tail's."""
    choices, finger = spec["devices"], spec["devices"]["finger_max_um"]
    nmos = choices["unit_nmos"]
    row = tables.table("nmos", "tt").at(nmos["l"], nmos["gm_id"], 27, TABLE_VDS)
    return snap_mos(iref_ua / row["id_w_ua_um"], nmos["l"], finger)


def shaped(spec, tables, iref_ua, tail, sink):
    """Sizes of a design with tail and sink units, before Cc and Rz."""
    choices, finger = spec["devices"], spec["devices"]["finger_max_um"]
    conditions = spec["conditions"]
    unit_nmos = unit_sizes(spec, tables, iref_ua)
    half = tail * iref_ua / 2
    nmos, pmos = tables.table("nmos", "tt"), tables.table("pmos", "tt")

    # Size the pair and the mirror load at their gm/ID, at tt and 27 C
    pair, load = choices["pair"], choices["load"]
    pair_row = nmos.at(pair["l"], pair["gm_id"], 27, TABLE_VDS)
    load_row = pmos.at(load["l"], load["gm_id"], 27, TABLE_VDS)
    pair_size = snap_mos(half / pair_row["id_w_ua_um"], pair["l"], finger, multiple=4)
    load_size = snap_mos(half / load_row["id_w_ua_um"], load["l"], finger)

    # Give the second stage the load's VGS, so that the pair sees no systematic offset
    load_ua = conditions["input_v"] / conditions["load_kohm"] * 1e3
    second_row = pmos.gate(choices["second"]["l"], load_row["vgs_v"], 27, TABLE_VDS)
    second = snap_mos((sink * iref_ua + load_ua) / second_row["id_w_ua_um"], choices["second"]["l"], finger)
    return {"unit_nmos": unit_nmos, "units": {"tail": tail, "sink": sink},
            "devices": {"pair": pair_size, "load": load_size, "tail": times(unit_nmos, tail), "second": second,
                        "sink": times(unit_nmos, sink), "diode": unit_nmos}}


def meets(value, target):
    return value >= target["value"] if target["bound"] == "min" else value <= target["value"]


def worse(value, known, bound):
    """Whether value lies further from a bound's good side than known."""
    return known is None or (value < known if bound == "min" else value > known)


def goals_of(spec):
    """The targets that the search holds, the spec's rows and the tail's and pair's headroom."""
    headroom = {"bound": "min", "value": spec["devices"]["headroom_v"], "unit": "V"}
    return {**spec["targets"], "tail_headroom": dict(headroom, figure="tail_headroom_v"),
            "pair_headroom": dict(headroom, figure="pair_headroom_v")}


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


def check_static(sizes, points, spec):
    """Gain, drift, supply and headroom of a shaped design, which Cc and Rz do not move, as the first miss or
    None, and the worst value and place of each."""
    conditions, goals = spec["conditions"], goals_of(spec)
    rows, gains = [], {}
    for point in points:
        devices, currents = operating_points(sizes, point, spec)
        parts = small_signal(dict(sizes, cc={"w": 10.0, "l": 10.0}, rz={"w": 1.0, "l": 1.0}), point, spec, devices)
        gain_db = 20 * math.log10(parts["gm1"] * parts["gm6"] / (parts["g1"] * parts["g2"]))
        gains.setdefault(point.corner["name"], []).append(gain_db)

        # Keep the tail and the pair saturated with the input at its common mode
        source = conditions["input_v"] - devices["pair"]["vgs"]
        rows.append(({"dc_gain_db": gain_db, "idd_ua": point.ref_supply_ua + currents["tail"] + currents["second"],
                      "tail_headroom_v": source - devices["tail"]["vdsat"],
                      "pair_headroom_v": conditions["vdd_v"] - devices["load"]["vgs"] - source - devices["pair"]["vdsat"]},
                     point.name))
    rows += [({"gain_change_db": max(values) - min(values)}, corner) for corner, values in gains.items()]
    values = worst_values(goals, rows)
    return first_miss(goals, values), values


def rz_on_second_pole(sizes, point, spec, cc):
    """The rppd that puts the zero on the second pole, Rz = (1 + C2/Cc)/gm6, on the length grid."""
    rz_search = spec["search"]["rz"]
    devices, _ = operating_points(sizes, point, spec)
    parts = small_signal(dict(sizes, cc=cc, rz={"w": rz_search["w"], "l": rz_search["l"][0]}), point, spec, devices)
    wanted = (1 + parts["c2"] / parts["cc"]) / parts["gm6"]
    length = (wanted / (1 + kit.rppd_coefficients()["tc1"] * (point.temp - 27)) - kit.RPPD_HEADS_OHM_UM / rz_search["w"]) \
        * rz_search["w"] / point.sheet
    steps = round((length - rz_search["l"][0]) / rz_search["step"])
    length = round(rz_search["l"][0] + steps * rz_search["step"], 2)
    if not rz_search["l"][0] <= length <= rz_search["l"][1]:
        return None
    return {"w": rz_search["w"], "l": length}


def loop_at_all(sizes, points, spec, cc, rz):
    """The first miss of the unity-gain, phase-margin and slew targets over the points or None, and the worst
    value and place of each."""
    goals = spec["targets"]
    design_sizes = dict(sizes, cc=cc, rz=rz)
    rows = []
    for point in points:
        devices, currents = operating_points(sizes, point, spec)
        parts = small_signal(design_sizes, point, spec, devices)
        _, ugf, margin = loop_figures(lambda f: response(parts, f))
        if ugf is None:
            return f"no unity crossing at {point.name}", worst_values(goals, rows)

        # Hold both the crossing and gm1/(2 pi Cc) to the target, so that the zero's lift does not carry it
        rows.append(({"ugf_mhz": min(ugf, parts["gm1"] / (2 * math.pi * parts["cc"])) / 1e6,
                      "phase_margin_deg": margin, "slew_vus": currents["tail"] * 1e-6 / parts["cc"] / 1e6},
                     point.name))
    values = worst_values(goals, rows)
    return first_miss(goals, values), values


def compensate(sizes, points, spec, typical, reach=None):
    """The largest Cc that meets the unity-gain and slew targets, with Rz on the second pole at tt and 27 C.
    Each loop's worst values go to reach, where given."""
    sides = list(range(spec["search"]["cc_side_um"][0], spec["search"]["cc_side_um"][1] + 1))
    speed = ("ugf_mhz", "slew_vus")

    def miss(side):
        cc = {"w": float(side), "l": float(side)}
        rz = rz_on_second_pole(sizes, typical, spec, cc)
        if rz is None:
            return "Rz leaves its search range", None
        found, values = loop_at_all(sizes, points, dict(spec, targets={
            name: target for name, target in spec["targets"].items() if target["figure"] in speed}), cc, rz)
        if reach is not None:
            reach.note(values)
        return found, (cc, rz)

    # Take the largest side that meets them, since a larger Cc lowers the crossing and the slew
    failed, chosen = largest(sides, miss)
    if failed:
        return failed, None

    # Check every target of the loop with that Cc and Rz
    found, values = loop_at_all(sizes, points, spec, *chosen)
    if reach is not None:
        reach.note(values)
    return found, chosen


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
            goal = self.goals[name]
            gap = (goal["value"] - value if goal["bound"] == "min" else value - goal["value"]) / (abs(goal["value"]) or 1)
            if gap > 0:
                beyond.append((gap, name, value, where))
        if not beyond:
            return "every target was met by some design, but none met all"
        _, name, value, where = max(beyond)
        goal = self.goals[name]
        return (f"the farthest out of reach is {name} {'at least' if goal['bound'] == 'min' else 'at most'} "
                f"{goal['value']:g} {goal['unit']}, whose best was {value:.4g} {goal['unit']} ({where})")


def check_tables(spec, tables, points):
    """Refuse a temperature, VDS or length that the tables do not hold, before the search, since the search would
    read it as a design miss."""
    for point in points:
        for kind, wanted in spec_lengths(spec).items():
            table = tables.table(kind, point.process)
            try:
                table.check(point.temp, TABLE_VDS)
            except lut.LutError as error:
                raise TableError(f"table error: {error}") from None
            known = table.lengths(point.temp, TABLE_VDS)
            for length in sorted(wanted):
                if not known[0] <= length <= known[-1]:
                    raise TableError(f"table error: {table.source}: L = {length:g} um is outside the table's "
                                     f"{known[0]:g} to {known[-1]:g} um")


def search(spec, points, tables, iref_ua, verbose=False):
    """The design of least supply current that meets every target, and of largest Cc among equals."""
    tails = range(spec["search"]["tail_units"][0], spec["search"]["tail_units"][1] + 1)
    sinks = range(spec["search"]["sink_units"][0], spec["search"]["sink_units"][1] + 1)
    typical = next(point for point in points if point.corner["name"] == "tt" and point.temp == 27)
    reach = Reach(goals_of(spec))
    for total in range(tails[0] + sinks[0], tails[-1] + sinks[-1] + 1):
        found, misses = [], []
        for tail in tails:
            if total - tail not in sinks:
                continue
            sizes = shaped(spec, tables, iref_ua, tail, total - tail)
            reach.design = f"tail {tail}, sink {total - tail}"

            # Take a current that leaves the tables as this design's miss
            try:
                miss, values = check_static(sizes, points, spec)
                reach.note(values)
                if not miss:
                    miss, compensation = compensate(sizes, points, spec, typical, reach)
            except lut.LutError as error:
                miss = str(error)
            if miss:
                misses.append(f"tail {tail}, sink {total - tail}: {miss}")
                continue
            cc, rz = compensation
            found.append((cc["w"], tail, dict(sizes, cc=cc, rz=rz)))
        if found:
            chosen = choose(found)
            print(f"size opamp: {total} units of current: tail {chosen['units']['tail']}, sink "
                  f"{chosen['units']['sink']}, Cc {chosen['cc']['w']:g} um and Rz {chosen['rz']['l']:g} um meet every "
                  f"target ({len(found)} of {len(found) + len(misses)} designs)", flush=True)
            return chosen
        print(f"size opamp: {total} units of current: none of {len(misses)} designs meets every target", flush=True)
        if verbose:
            for miss in misses:
                print(f"size opamp:   {miss}", flush=True)
    raise SizingError(f"no design in the search ranges meets the targets; {reach.farthest()}")


def choose(options):
    """Of (Cc side, tail units, design) options of equal current, the largest Cc, then the fewest tail units."""
    if not options:
        raise SizingError("no design to choose from")
    return max(options, key=lambda option: (option[0], -option[1]))[2]


# Design file

def command(spec_path):
    return f"cumbias size opamp --spec {spec_path}"


def mos_text(device):
    return f"{{w = {device['w']:.2f}, l = {device['l']:.2f}, ng = {device['ng']}}}"


def point_key(temp):
    return f'"{temp:g}"'


def render(spec, sizes, predictions, drifts):
    """The design file's text."""
    lines = [f"# Generated by `{command(spec['path'])}`; change the sizer or the spec, not this file",
             f'kit = "{kit.KIT}"', "",
             "# NMOS unit in um, which the IBIAS diode is",
             "[unit]", f"nmos = {mos_text(sizes['unit_nmos'])}", "",
             "# Tail and sink in NMOS units", "[units]",
             *(f"{name} = {sizes['units'][name]}" for name in design.OPAMP_UNITS), "",
             "# Input pair each side, mirror load each side and second stage, in um", "[devices]",
             *(f"{name} = {mos_text(sizes['devices'][name])}" for name in ("pair", "load", "second")), "",
             "# Compensation in um, Cc a cap_cmim and Rz an rppd", "[compensation]",
             f"cc = {{w = {sizes['cc']['w']:.2f}, l = {sizes['cc']['l']:.2f}}}",
             f"rz = {{w = {sizes['rz']['w']:.2f}, l = {sizes['rz']['l']:.2f}}}", "",
             "# Small-signal predictions from the tables at each corner and temperature in C: reference current and",
             "# supply current with the load in uA, gm in uS, the follower loop's gain at 10 Hz, unity-gain frequency and",
             "# phase margin, the margin with Cc halved, slew rate in V/us and the tail's headroom in V",
             "[prediction]", f'spec = "{spec["path"]}"']
    for corner, points in predictions.items():
        lines += ["", f"[prediction.{corner}]", f"gain_change_db = {drifts[corner]:.2f}"]
        for temp, figures in points.items():
            fields = ", ".join(f"{name} = {figures[name]:.2f}" for name in design.OPAMP_FIGURES)
            lines.append(f"{point_key(temp)} = {{{fields}}}")
    return "\n".join(lines) + "\n"


def print_predictions(predictions, drifts):
    print(f"{'corner':9s} {'temp':>5s} {'iref':>6s} {'gm1':>6s} {'gm6':>6s} {'gain':>6s} {'drift':>5s} {'ugf':>6s} "
          f"{'pm':>5s} {'pm Cc/2':>7s} {'idd':>6s} {'slew':>5s}")
    for corner, points in predictions.items():
        for temp, figures in points.items():
            print(f"{corner:9s} {temp:5g} {figures['iref_ua']:6.2f} {figures['gm_pair_us']:6.1f} "
                  f"{figures['gm_second_us']:6.1f} {figures['dc_gain_db']:6.2f} {drifts[corner]:5.2f} "
                  f"{figures['ugf_mhz']:6.2f} {figures['phase_margin_deg']:5.1f} {figures['half_cc_pm_deg']:7.1f} "
                  f"{figures['idd_ua']:6.1f} {figures['slew_vus']:5.1f}")
    print("(uA, uS, dB, MHz, deg, V/us)")


def worst(predictions, drifts, target):
    """The worst predicted value of a target's figure, and where."""
    if target["figure"] == "gain_change_db":
        values = [(value, corner) for corner, value in drifts.items()]
    else:
        values = [(figures[target["figure"]], f"{corner} {temp:g} C")
                  for corner, points in predictions.items() for temp, figures in points.items()]
    return (min if target["bound"] == "min" else max)(values)


def size(spec_path, out="design/opamp.toml", cells="cells", kit_name=kit.KIT, verbose=False):
    """Size the amplifier from its spec, write the design file and render its netlists."""
    # Check every input and output before the search
    kit.check(kit_name)
    spec = load_spec(spec_path)
    targets = [out, Path(cells) / "cumbias_opamp.spice", Path(cells) / "cumbias_amp.spice"]
    for target in targets:
        files.check_target(target)
    netlist.require(*TEMPLATES)
    try:
        bias = design.load_bias(spec["bias"])
    except design.DesignError as error:
        raise SpecError(f"{spec_path}: bias = {spec['bias']!r}: {error}") from None
    references = reference_currents(bias, spec["corners"])
    if "tt" not in references:
        raise SizingError("the limits file has no tt corner")

    # Search the unit counts, then Cc and Rz
    tables = Tables()
    temps = spec["conditions"]["temps_c"]
    points = [Point(corner, temp, references[corner["name"]], tables) for corner in spec["corners"] for temp in temps]
    check_tables(spec, tables, points)
    print(f"size opamp: {len(points)} corners and temperatures, reference {references['tt']['out_ua']:.2f} uA at tt",
          flush=True)
    sizes = search(spec, points, tables, references["tt"]["out_ua"], verbose)

    # Predict every figure of the chosen design
    predictions = {corner["name"]: {} for corner in spec["corners"]}
    for point in points:
        predictions[point.corner["name"]][point.temp] = predict(sizes, point, spec)
    drifts = {corner: max(figures["dc_gain_db"] for figures in points.values())
              - min(figures["dc_gain_db"] for figures in points.values()) for corner, points in predictions.items()}
    print_predictions(predictions, drifts)
    for name, target in spec["targets"].items():
        value, where = worst(predictions, drifts, target)
        print(f"size opamp: {name} worst {value:.2f} {target['unit']} at {where}, target "
              f"{'at least' if target['bound'] == 'min' else 'at most'} {target['value']:g}")
    halved = min(figures["half_cc_pm_deg"] for points in predictions.values() for figures in points.values())
    print(f"size opamp: with Cc halved the least phase margin is {halved:.1f} deg")

    # Check the text as a design file, then write it and its netlists together
    text = render(spec, sizes, predictions, drifts)
    values = design.opamp_values(tomllib.loads(text), out)
    files.write_all({out: text, **netlist.amplifier_texts(values, bias, cells)})
    for target in targets:
        print(f"{'size opamp' if target == out else 'netlist'}: wrote {target}")
    return Path(out)


# Accuracy against the schematic

PROBES = {"pair": ("xmn2", "nmos"), "load": ("xmp4", "pmos"), "tail": ("xmn5", "nmos"), "second": ("xmp6", "pmos"),
          "sink": ("xmn7", "nmos"), "diode": ("xmn8", "nmos")}

# Figures of the benches that each prediction is held to, as (bench, printed name)
BENCH_FIGURES = {"dc_gain_db": ("loop", "dc_gain_db"), "ugf_mhz": ("loop", "ugf_mhz"),
                 "phase_margin_deg": ("loop", "phase_margin_deg"), "half_cc_pm_deg": ("halved", "phase_margin_deg"),
                 "idd_ua": ("supply", "idd_ua"), "slew_vus": ("step", "slew_vus"),
                 "gain_change_db": ("drift", "gain_change_db")}

# Deck of each bench above, where the two differ
BENCH_DECKS = {"halved": "loop"}


def figures_of(output):
    """Every 'name = number' line that ngspice printed, the last value of each name."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", output):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise ngspice.SimulationError(f"cannot read {name} = {value}")
    return found


def run_bench(bench, cell, folder):
    """Run a bench deck alone at tt on a cell file, laid out as the deck's include expects."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "cells").mkdir(parents=True)
    (folder / "bench").mkdir()
    shutil.copy(cell, folder / "cells" / "cumbias_amp.spice")
    shutil.copy(Path("benches") / "cumbias_ref_state.spice", folder / "bench")
    shutil.copy(Path("benches") / f"{bench}.sp", folder / "bench")
    shutil.copy(kit.spiceinit(), folder / "bench" / ".spiceinit")
    return figures_of(ngspice.run_deck(folder / "bench", f"{bench}.sp", bench))


def halved_cell(design_path, bias_path, folder):
    """The central block rendered again with Cc at half its area."""
    values = design.load_opamp(design_path)
    values["cc"] = dict(values["cc"], w=values["cc"]["w"] / 2)
    amplifier = netlist.render("cumbias_opamp.spice.j2", values)
    reference = netlist.render("cumbias_ref.spice.j2", design.load_bias(bias_path))
    path = Path(folder) / "cumbias_amp_halved.spice"
    files.write_all({path: netlist.render("cumbias_amp.spice.j2", {"reference": reference.rstrip("\n"),
                                                                   "amplifier": amplifier.rstrip("\n")})})
    return path


def operating_figures(cell, folder, corner):
    """Each device's gm, the bias diode's current and the tail's headroom at the follower's operating point."""
    prefix = "@n.xamp.xopamp"
    body = "\n".join([
        f".include {Path(cell).resolve()}", "VDD vdd 0 3.3", "VINP inp 0 1.65", "VREF iref 0 1.0",
        "XAMP vdd 0 inp out out iref cumbias_amp", "CL out 0 5p", "RL out 0 50k",
        ".control", "set num_threads=1", "op", "echo begin gm",
        *(f"print {prefix}.{device}.nsg13_hv_{kind}[gm]" for device, kind in PROBES.values()),
        "echo end gm", f"let headroom = v(xamp.xopamp.tail) - {prefix}.xmn5.nsg13_hv_nmos[vdss]",
        "echo begin bias", f"print {prefix}.xmn8.nsg13_hv_nmos[ids]", "print headroom", "echo end bias", ".endc"])
    output = ngspice.run(Path(folder) / "op", "cumbias_amp operating point at tt", body, corner)
    gms = [row[-1] for row in ngspice.table(output, "gm")]
    bias = [row[-1] for row in ngspice.table(output, "bias")]
    if len(gms) != len(PROBES) or len(bias) != 2:
        raise ngspice.SimulationError("the operating point printed too few values")
    found = {f"gm_{name}_us": value * 1e6 for name, value in zip(PROBES, gms)}
    found["iref_ua"] = abs(bias[0]) * 1e6
    found["tail_headroom_v"] = bias[1]
    return found


def accuracy_of(design_path="design/opamp.toml", bias_path="design/bias.toml", cell="cells/cumbias_amp.spice",
                folder=None):
    """Every predicted figure at tt and 27 C against ngspice on the schematic."""
    # Read both design files before any run
    values = design.load_opamp(design_path)
    bias = design.load_bias(bias_path)
    predicted = dict(values["prediction"].get("tt", {}).get("27", {}))
    if not predicted:
        raise design.DesignError(f"{design_path} holds no prediction at tt and 27 C; run cumbias size opamp")
    predicted["gain_change_db"] = values["prediction"]["tt"]["gain_change_db"]
    corner = next((corner for corner in ngspice.corners() if corner["name"] == "tt"), None)
    if corner is None:
        raise ngspice.SimulationError("the limits file has no tt corner")

    # Check the cell, the decks and the templates before the first run
    files.existing(cell, "netlist")
    decks = sorted({BENCH_DECKS.get(bench, bench) for bench, _ in BENCH_FIGURES.values()})
    for name in ("cumbias_ref_state.spice", *(f"{deck}.sp" for deck in decks)):
        files.existing(Path("benches") / name, "bench file")
    netlist.require(*TEMPLATES)
    rendered = netlist.amplifier_texts(values, bias, ".")[Path("cumbias_amp.spice")]
    netlist.check_rendered(cell, rendered, (design_path, bias_path))
    kit.root()
    ngspice.require()

    # Run the operating point, the benches, and the loop again with Cc halved
    folder = folder or ngspice.own_folder("accuracy_opamp")
    simulated = operating_figures(cell, folder, corner)
    cells = {"halved": halved_cell(design_path, bias_path, Path(folder) / "halved_cc")}
    runs = {}
    for bench in sorted({bench for bench, _ in BENCH_FIGURES.values()}):
        deck = BENCH_DECKS.get(bench, bench)
        print(f"accuracy opamp: {bench} at tt", flush=True)
        runs[bench] = run_bench(deck, cells.get(bench, cell), Path(folder) / bench)
    for name, (bench, printed) in BENCH_FIGURES.items():
        if printed not in runs[bench]:
            raise ngspice.SimulationError(f"the {bench} bench printed no {printed}")
        simulated[name] = runs[bench][printed]

    rows, misses = [], []
    for name in design.OPAMP_FIGURES + ("gain_change_db",):
        error, held = accuracy.compare_figure(name, predicted[name], simulated[name])
        rows.append((name, predicted[name], simulated[name], error, held))
        if not held:
            misses.append(name)
    print(f"{'figure':18s} {'predicted':>24s} {'simulated':>24s} {'error':>7s}  (tt, 27 C, schematic)")
    for name, guess, value, error, held in rows:
        print(f"{name:18s} {accuracy.shown(name, guess):>24s} {accuracy.shown(name, value):>24s} {error * 100:6.1f}%  "
              f"{'within 20%' if held else 'MISS'}")
    print(f"accuracy opamp: {len(rows) - len(misses)} of {len(rows)} within {accuracy.TOLERANCE * 100:.0f}%"
          + (f"; misses: {', '.join(misses)}" if misses else ""))
    return rows


# Benches through the sign-off command

BENCHES = ("loop", "drift", "supply", "step", "psrr", "offset")

# A run that ngspice failed on, such as "loop tt temp=0: ngspice: Error: unknown subckt: ..."
RUN_ERROR = re.compile(r"^\w+ \w+( \S+)?: ngspice: ")
LONG_TEMPS = "temp=" + ",".join(str(temp) for temp in range(0, 121, 10))


def bench(short=True, config="signoff/cumbias.toml", folder=None):
    """Run the amplifier's benches on the schematic with signoff sim, and pass its output through."""
    if shutil.which("signoff") is None:
        raise ngspice.SimulationError("the sign-off command signoff is not on PATH")
    ngspice.require()
    files.existing(config, "sign-off configuration")
    if folder is None:
        folder = ngspice.own_folder("bench")
        ngspice.keep_runs()
    arguments = ["signoff", "sim", config, *BENCHES, "--schematic", "--out", str(folder)]
    if not short:
        arguments += ["--samples", "300", "--at", LONG_TEMPS]
    print("bench opamp: " + " ".join(arguments), flush=True)

    # Pass the output through as it comes, and keep it to name the first failed run
    lines = []
    with subprocess.Popen(arguments, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
    if process.returncode != 0:
        raise ngspice.SimulationError(f"signoff sim ended with exit {process.returncode}: {failed_run(lines)}")
    return process.returncode


def failed_run(lines):
    """The first run that ngspice failed on, as signoff sim printed it, or else its last line."""
    for line in lines:
        if RUN_ERROR.match(line.strip()):
            return line.strip()
    printed = [line.strip() for line in lines if line.strip()]
    return printed[-1] if printed else "no output"
