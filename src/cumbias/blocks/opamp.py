"""Amplifier block"""

import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import accuracy, design, files, kit, layout, lut, netlist, ngspice, sizing

CELL = "cumbias_amp"
LIMITS = "signoff/cumbias.limits.toml"
TABLE_VDS = 1.65
POINT_PASSES = 3
TEMPLATES = ("cumbias_opamp.spice.j2", "cumbias_amp.spice.j2", "cumbias_ref.spice.j2")

# Figures that the sizer predicts, named as the benches print them
PREDICTED = ("dc_gain_db", "ugf_mhz", "phase_margin_deg", "gain_change_db", "idd_ua", "slew_vus")
DEVICES = ("pair", "load", "tail", "second", "sink", "diode")

# Spec file keys and their ranges; the roles that the search shapes, each of one kind
CONDITIONS = {"vdd_v": (1.0, 5.0), "input_v": (0.1, 5.0), "load_pf": (0.01, 1000.0), "load_kohm": (0.01, 1e6)}
ROLES = {"unit": "nmos", "pair": "nmos", "load": "pmos", "second": "pmos"}
GM_ID = (3.0, 25.0)
SEARCH_COUNTS = ("tail_units", "sink_units", "cc_side_um")
SEARCH_LIMITS = {"coarse": (1, 10), "passes": (1, 10), "evaluations": (1, 10**7), "schematic_checks": (0, 10)}

SpecError = sizing.SpecError
SizingError = sizing.SizingError
TableError = sizing.TableError


# Layout: ports in order, and the input pair's gates
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
APART = []
PAIR = ("INP", "INN")

# Gate of the mirror load, drawn on one centroid
MATCHED = ("mirror",)

# Input tracks side by side between two VSS tracks in every channel, so that both see the same neighbours
SHIELDED = (PAIR, "VSS")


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
    channel, the mirror load's lower row rising over its upper row. Rows that face each other across one
    channel would bring their Metal2 stubs side by side."""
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
    pmos_region = layout.Region(layout.units_of(pmos, "VDD", MATCHED), (+1,))
    bottom = layout.Region([[[device]] for device in passive], (+1,), rises=True)
    return [bottom, layout.CHANNEL, nmos_region, layout.CHANNEL, pmos_region, layout.CHANNEL]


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


def _role(path, name, kind, table):
    """One role's lengths, gm/ID range and step; the second stage has no step, since its gm/ID follows."""
    where = f"{path}: roles.{name}"
    keys = ["lengths", "gm_id"] if name == "second" else ["lengths", "gm_id", "step"]
    table = _table(where, table, keys)
    lengths = table["lengths"]
    if not isinstance(lengths, list) or not lengths:
        raise SpecError(f"{where}.lengths must be a list of lengths in um")
    lengths = [_number(f"{where}.lengths", length, design.LEAST_L[kind], design.LONGEST_L[kind]) for length in lengths]
    if lengths != sorted(set(lengths)):
        raise SpecError(f"{where}.lengths must rise, without repeats")
    span = table["gm_id"]
    if not isinstance(span, list) or len(span) != 2 or any(type(end) not in (int, float) for end in span):
        raise SpecError(f"{where}.gm_id must be [LOW, HIGH] in 1/V")
    low, high = (_number(f"{where}.gm_id", end) for end in span)
    if not low <= high:
        raise SpecError(f"{where}.gm_id = {span} must rise")
    if low < GM_ID[0] or high > GM_ID[1]:
        raise SpecError(f"{where}.gm_id = [{low:g}, {high:g}] leaves {GM_ID[0]:g} to {GM_ID[1]:g} /V")
    role = {"kind": kind, "lengths": lengths, "gm_id": (low, high)}
    if name != "second":
        step = _number(f"{where}.step", table["step"], 0.01, GM_ID[1])
        count = (high - low) / step
        if abs(count - round(count)) > 1e-9:
            raise SpecError(f"{where}: gm_id from {low:g} to {high:g} /V is no whole number of steps of {step:g}")
        role["step"] = step
        role["values"] = [round(low + step * k, 6) for k in range(round(count) + 1)]
    return role


def load_spec(path, limits=LIMITS):
    """Read and check an amplifier sizing specification against the limits file."""
    path = Path(path)
    data = design.read_toml(path, SpecError, "spec file")
    spec = design.spec_header(path, data, {"conditions", "targets", "roles", "devices", "search"}, SpecError)

    # Conditions
    conditions = _table(f"{path}: [conditions]", data.get("conditions"), [*CONDITIONS, "temps_c"])
    spec["conditions"] = {key: _number(f"{path}: conditions.{key}", conditions[key], *CONDITIONS[key])
                          for key in CONDITIONS}
    spec["conditions"]["temps_c"] = design.spec_temperatures(path, conditions["temps_c"], SpecError)

    # Targets against the limits file's rows
    spec["targets"], spec["corners"] = design.spec_targets(path, data, limits, CELL, "amplifier", predicted_figure,
                                                           SpecError)

    # Roles and their ranges
    roles = _table(f"{path}: [roles]", data.get("roles"), list(ROLES))
    spec["roles"] = {name: _role(path, name, kind, roles[name]) for name, kind in ROLES.items()}
    devices = _table(f"{path}: [devices]", data.get("devices"), ["finger_max_um", "headroom_v"])
    spec["devices"] = {"finger_max_um": _number(f"{path}: devices.finger_max_um", devices["finger_max_um"],
                                                *design.FINGER_W),
                       "headroom_v": _number(f"{path}: devices.headroom_v", devices["headroom_v"], 0.0, 1.0)}

    # Search ranges and stages
    search = _table(f"{path}: [search]", data.get("search"), [*SEARCH_COUNTS, "rz", *SEARCH_LIMITS])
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
    for key, (least, most) in SEARCH_LIMITS.items():
        if type(search[key]) is not int or not least <= search[key] <= most:
            raise SpecError(f"{path}: search.{key} must be a whole number from {least} to {most}, not {search[key]!r}")
        spec["search"][key] = search[key]
    return spec


def spec_lengths(spec):
    """The lengths in um that a specification allows its roles, by MOS kind."""
    found = {kind: set() for kind in design.LEAST_L}
    for role in spec["roles"].values():
        found[role["kind"]].update(role["lengths"])
    return found


# Shapes

Tables = lut.Tables


def snap_mos(width, length, finger_max, multiple=1):
    """A device of about width um as fingers on the 0.01 um grid, a multiple of fingers long."""
    fingers = multiple * max(1, math.ceil(width / (finger_max * multiple)))
    finger = max(round(width / fingers, 2), design.FINGER_W[0])
    return {"w": round(finger * fingers, 2), "l": length, "ng": fingers}


def times(unit, count):
    return {"w": round(unit["w"] * count, 2), "l": unit["l"], "ng": unit["ng"] * count}


def shaped(spec, tables, iref_ua, shape, tail, sink):
    """Sizes of a design, before Cc and Rz, with tail and sink units and each role's length and gm/ID at tt and
    27 C: shape = {role: (L, gm/ID)}, the second stage's as (L, None), since it takes the load's VGS."""
    finger, conditions = spec["devices"]["finger_max_um"], spec["conditions"]
    nmos, pmos = tables.table("nmos", "tt"), tables.table("pmos", "tt")
    half = tail * iref_ua / 2

    # Size the unit, the pair and the mirror load at their gm/ID, the pair and the load in multiples of four
    # fingers, since each is placed ABBA over BAAB
    unit_l, unit_gm_id = shape["unit"]
    unit = snap_mos(iref_ua / nmos.at(unit_l, unit_gm_id, 27, TABLE_VDS)["id_w_ua_um"], unit_l, finger)
    pair_l, pair_gm_id = shape["pair"]
    load_l, load_gm_id = shape["load"]
    load_row = pmos.at(load_l, load_gm_id, 27, TABLE_VDS)
    pair = snap_mos(half / nmos.at(pair_l, pair_gm_id, 27, TABLE_VDS)["id_w_ua_um"], pair_l, finger, multiple=4)
    load = snap_mos(half / load_row["id_w_ua_um"], load_l, finger, multiple=4)

    # Give the second stage the load's VGS, so that the pair sees no systematic offset
    load_ua = conditions["input_v"] / conditions["load_kohm"] * 1e3
    second_l = shape["second"][0]
    second_row = pmos.gate(second_l, load_row["vgs_v"], 27, TABLE_VDS)
    low, high = spec["roles"]["second"]["gm_id"]
    if not low <= second_row["gm_id_per_v"] <= high:
        raise lut.LutError(f"the second stage at L = {second_l:g} um would run at gm/ID "
                           f"{second_row['gm_id_per_v']:.1f} /V, outside its {low:g} to {high:g} /V")
    second = snap_mos((sink * iref_ua + load_ua) / second_row["id_w_ua_um"], second_l, finger)
    return {"unit_nmos": unit, "units": {"tail": tail, "sink": sink},
            "choice": {**{role: {"l": l, "gm_id": gm_id} for role, (l, gm_id) in shape.items() if role != "second"},
                       "second": {"l": second_l, "gm_id": round(second_row["gm_id_per_v"], 2)}},
            "devices": {"pair": pair, "load": load, "tail": times(unit, tail), "second": second,
                        "sink": times(unit, sink), "diode": unit}}


def area_of(sizes):
    """Gate area of every device and Cc's area, in um2, which breaks a tie between designs."""
    gates = sum(device["w"] * device["l"] * (2 if name in ("pair", "load") else 1)
                for name, device in sizes["devices"].items())
    return gates + sizes["cc"]["w"] * sizes["cc"]["l"] if "cc" in sizes else gates


# Small-signal model of the follower's loop

def response(parts, frequency):
    """Open-loop gain of the two-stage Miller amplifier at a frequency or an array of them, from its two nodes."""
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


loop_figures = sizing.loop_figures
Point = sizing.Point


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
    cgd = sizing.overlap("pmos", shape["second"])
    mirror = 2 * load["cgg"] + sizing.junction("pmos", shape["load"]) + sizing.junction("nmos", shape["pair"]) \
        + sizing.overlap("nmos", shape["pair"])
    return {
        "gm1": pair["gm"], "gm6": second["gm"],
        "g1": pair["gds"] + load["gds"],
        "g2": second["gds"] + sink["gds"] + 1 / (conditions["load_kohm"] * 1e3),
        "c1": second["cgg"] - cgd + sizing.junction("nmos", shape["pair"]) + sizing.junction("pmos", shape["load"])
              + sizing.overlap("nmos", shape["pair"]) + sizing.overlap("pmos", shape["load"]),
        "c2": conditions["load_pf"] * 1e-12 + sizing.junction("pmos", shape["second"])
              + sizing.junction("nmos", shape["sink"]) + sizing.overlap("nmos", shape["sink"]),
        "cgd": cgd, "mirror": load["gm"] / mirror,
        "cc": sizing.capacitance(sizes["cc"], point.density),
        "rz": sizing.resistance(sizes["rz"], point.sheet, point.temp),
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
    figures = {"iref_ua": point.iref_ua, **{f"gm_{name}_us": devices[name]["gm"] * 1e6 for name in DEVICES},
               "dc_gain_db": gain_db, "ugf_mhz": ugf / 1e6, "phase_margin_deg": margin, "half_cc_pm_deg": half_margin,
               "idd_ua": point.ref_supply_ua + currents["tail"] + currents["second"],
               "slew_vus": slew(currents, parts, spec),
               "tail_headroom_v": conditions["input_v"] - devices["pair"]["vgs"] - devices["tail"]["vdsat"]}
    return figures


# Checks of one design

def goals_of(spec):
    """The targets that the search holds, the spec's rows and the tail's and pair's headroom."""
    headroom = {"bound": "min", "value": spec["devices"]["headroom_v"], "unit": "V"}
    return {**spec["targets"], "tail_headroom": dict(headroom, figure="tail_headroom_v"),
            "pair_headroom": dict(headroom, figure="pair_headroom_v")}


def check_static(sizes, points, spec):
    """Gain, drift, supply and headroom of a shaped design, which Cc and Rz do not move, as the first miss or
    None, and the worst value and place of each."""
    conditions, goals = spec["conditions"], goals_of(spec)
    rows, gains, parts = [], {}, {}
    for point in points:
        devices, currents = operating_points(sizes, point, spec)
        found = small_signal(dict(sizes, cc={"w": 10.0, "l": 10.0}, rz={"w": 1.0, "l": 1.0}), point, spec, devices)
        parts[point.name] = (found, currents)
        gain_db = 20 * math.log10(found["gm1"] * found["gm6"] / (found["g1"] * found["g2"]))
        gains.setdefault(point.corner["name"], []).append(gain_db)

        # Keep the tail and the pair saturated with the input at its common mode
        source = conditions["input_v"] - devices["pair"]["vgs"]
        rows.append(({"dc_gain_db": gain_db, "idd_ua": point.ref_supply_ua + currents["tail"] + currents["second"],
                      "tail_headroom_v": source - devices["tail"]["vdsat"],
                      "pair_headroom_v": conditions["vdd_v"] - devices["load"]["vgs"] - source - devices["pair"]["vdsat"]},
                     point.name))
    rows += [({"gain_change_db": max(values) - min(values)}, corner) for corner, values in gains.items()]
    values = sizing.worst_values(goals, rows)
    return sizing.first_miss(goals, values), values, parts


def load_current(spec):
    """The load's current in uA with the output at the input's common mode."""
    conditions = spec["conditions"]
    return conditions["input_v"] / conditions["load_kohm"] * 1e3


def slew(currents, parts, spec):
    """The slower edge's slew rate in V/us. The rising edge is the tail's current into Cc. On the falling edge the
    first stage's output rests near VDD, so the sink and the load discharge the output node and Cc together."""
    rising = currents["tail"] * 1e-6 / parts["cc"]
    falling = (currents["sink"] + load_current(spec)) * 1e-6 / (parts["c2"] + parts["cc"])
    return min(rising, falling) / 1e6


def side_for(capacitance, density):
    """The side in um of a square cap_cmim of capacitance in F at a density in fF/um2, plate edge included, or 0
    where the capacitance is not positive."""
    if capacitance <= 0:
        return 0.0
    edge = 4 * kit.CMIM_EDGE_FF_PER_UM
    area_ff = capacitance * 1e15
    return (-edge + math.sqrt(edge * edge + 4 * density * area_ff)) / (2 * density)


def largest_cc(sizes, points, spec, parts):
    """The largest Cc side on the whole-um grid that holds gm1 / (2 pi Cc) and both edges' slew to their targets at
    every point, or None where no target bounds it."""
    sides = []
    for target in spec["targets"].values():
        for point in points:
            found, currents = parts[point.name]
            if target["figure"] == "ugf_mhz":
                most = found["gm1"] / (2 * math.pi * target["value"] * 1e6)
            elif target["figure"] == "slew_vus":
                rate = target["value"] * 1e6
                most = min(currents["tail"] * 1e-6 / rate, (currents["sink"] + load_current(spec)) * 1e-6 / rate - found["c2"])
            else:
                continue
            sides.append(side_for(most, point.density))
    return math.floor(min(sides) + 1e-9) if sides else None


def rz_for(sizes, points, spec, cc, parts):
    """The rppd that puts the zero on the second pole, Rz = (1 + C2/Cc)/gm6, at the point where that asks the
    longest resistor, on the length grid, with the end of the search range that binds or None."""
    rz_search = spec["search"]["rz"]
    width, low, high, step = rz_search["w"], *rz_search["l"], rz_search["step"]
    longest = low
    for point in points:
        found, _ = parts[point.name]
        wanted = (1 + found["c2"] / sizing.capacitance(cc, point.density)) / found["gm6"]
        length = (wanted / (1 + kit.rppd_coefficients()["tc1"] * (point.temp - 27)) - kit.RPPD_HEADS_OHM_UM / width) \
            * width / point.sheet
        longest = max(longest, length)
    length = round(low + math.ceil((longest - low) / step - 1e-9) * step, 2)
    if length > high:
        return {"w": width, "l": high}, f"Rz at the search range's end of {high:g} um, short of {longest:.2f} um"
    return {"w": width, "l": length}, None


def loop_at_all(sizes, points, spec, cc, rz, parts=None):
    """The first miss of the unity-gain, phase-margin and slew targets over the points or None, and the worst
    value and place of each. parts holds each point's small-signal model from check_static, where it ran."""
    goals = spec["targets"]
    rows = []
    for point in points:
        if parts is None:
            devices, currents = operating_points(sizes, point, spec)
            model = small_signal(dict(sizes, cc=cc, rz=rz), point, spec, devices)
        else:
            found, currents = parts[point.name]
            model = dict(found, cc=sizing.capacitance(cc, point.density),
                         rz=sizing.resistance(rz, point.sheet, point.temp))
        _, ugf, margin = loop_figures(lambda f: response(model, f))
        if ugf is None:
            return f"no unity crossing at {point.name}", sizing.worst_values(goals, rows)

        # Hold both the crossing and gm1/(2 pi Cc) to the target, so that the zero's lift does not carry it
        rows.append(({"ugf_mhz": min(ugf, model["gm1"] / (2 * math.pi * model["cc"])) / 1e6,
                      "phase_margin_deg": margin, "slew_vus": slew(currents, model, spec)},
                     point.name))
    values = sizing.worst_values(goals, rows)
    return sizing.first_miss(goals, values), values


def compensate(sizes, points, spec, parts):
    """The largest Cc that holds the unity-gain and slew targets, and Rz where its rule is hardest, as (miss or None,
    Cc, Rz, the loop's worst values, notes on the search ranges' ends that bind)."""
    low, high = spec["search"]["cc_side_um"]
    side = largest_cc(sizes, points, spec, parts)
    notes = []
    if side is None or side > high:
        side = high
        notes.append(f"Cc at the search range's end of {high} um")
    if side < low:
        notes.append(f"Cc at the search range's least end of {low} um, above the {side} um that the speed targets allow")
        side = low
    cc = {"w": float(side), "l": float(side)}
    rz, note = rz_for(sizes, points, spec, cc, parts)
    if note:
        notes.append(note)
    miss, values = loop_at_all(sizes, points, spec, cc, rz, parts)
    return miss, cc, rz, values, notes


# Search

class Evaluation:
    """One design's outcome: its sizes, its first miss or None, the worst value of each goal, its least margin
    over the goals, and its area."""

    def __init__(self, shape, sizes, miss, values, goals, notes=()):
        self.shape, self.sizes, self.miss, self.values, self.notes = shape, sizes, miss, values, list(notes)
        self.least = sizing.least_margin(goals, values) if values else (-math.inf, "")
        self.area = area_of(sizes) if sizes else math.inf

    def rank(self):
        """Meeting every goal first, then the largest least margin to 0.1 %, then the least area."""
        return (self.miss is None, round(self.least[0], 3), -self.area)


class Search:
    """The staged search over the roles' lengths and gm/ID for each count of current units."""

    def __init__(self, spec, points, tables, iref_ua, verbose=False):
        self.spec, self.points, self.tables, self.iref_ua, self.verbose = spec, points, tables, iref_ua, verbose
        self.goals = goals_of(spec)
        self.reach = sizing.Reach(self.goals)
        self.evaluations = 0
        self.found = {}
        roles, coarse = spec["roles"], spec["search"]["coarse"]
        self.fine = {name: [(length, value) for length in role["lengths"] for value in role["values"]]
                     if name != "second" else [(length, None) for length in role["lengths"]]
                     for name, role in roles.items()}
        self.coarse = {name: [(length, value) for length in role["lengths"]
                              for value in sorted({*role["values"][::coarse], role["values"][-1]})]
                       if name != "second" else self.fine[name] for name, role in roles.items()}

    def evaluate(self, shape, tail, sink):
        """One design, counted, each shape and count of units once."""
        key = (tuple(sorted(shape.items())), tail, sink)
        if key in self.found:
            return self.found[key]
        if self.evaluations >= self.spec["search"]["evaluations"]:
            raise SizingError(f"the search reached its limit of {self.spec['search']['evaluations']} evaluations; "
                              f"{self.reach.farthest()}")
        self.evaluations += 1
        self.reach.design = f"tail {tail}, sink {sink}, {shape_text(shape)}"
        try:
            sizes = shaped(self.spec, self.tables, self.iref_ua, shape, tail, sink)
            miss, values, parts = check_static(sizes, self.points, self.spec)
            self.reach.note(values)
            if miss:
                found = Evaluation(shape, sizes, miss, values, self.goals)
            else:
                miss, cc, rz, loop, notes = compensate(sizes, self.points, self.spec, parts)
                self.reach.note(loop)
                sizes = dict(sizes, cc=cc, rz=rz) if cc else sizes
                found = Evaluation(shape, sizes, miss, {**values, **loop}, self.goals, notes)
        except lut.LutError as error:
            found = Evaluation(shape, None, str(error), {}, self.goals)
        self.found[key] = found
        return found

    def descend(self, start, grid, tail, sink):
        """The best design from start, by passes over the roles, each trying every value of one role on the grid
        with the others held."""
        best = self.evaluate(start, tail, sink)
        for _ in range(self.spec["search"]["passes"]):
            moved = False
            for role, values in grid.items():
                for value in values:
                    found = self.evaluate(dict(best.shape, **{role: value}), tail, sink)
                    if found.rank() > best.rank():
                        best, moved = found, True
            if not moved:
                break
        return best

    def around(self, shape):
        """The fine grid within one coarse step of a shape, each role."""
        near = {}
        for name, values in self.fine.items():
            role = self.spec["roles"][name]
            if name == "second":
                near[name] = values
                continue
            reach = role["step"] * self.spec["search"]["coarse"]
            near[name] = [(length, value) for length, value in values if abs(value - shape[name][1]) <= reach + 1e-9]
        return near

    def at_total(self, total):
        """Every split of total units between tail and sink, each searched coarse, then fine around its best."""
        low, high = self.spec["search"]["tail_units"]
        sinks = self.spec["search"]["sink_units"]
        start = {name: values[len(values) // 2] for name, values in self.coarse.items()}
        bests = []
        for tail in range(low, high + 1):
            sink = total - tail
            if not sinks[0] <= sink <= sinks[1]:
                continue
            coarse = self.descend(start, self.coarse, tail, sink)
            best = self.descend(coarse.shape, self.around(coarse.shape), tail, sink)
            bests.append((tail, sink, best))
            start = best.shape
            if self.verbose:
                print(f"size opamp:   tail {tail}, sink {sink}: {summary(best)}", flush=True)
        return bests


def shape_text(shape):
    return ", ".join(f"{role} {length:g} um" + (f" at {value:g} /V" if value is not None else "")
                     for role, (length, value) in shape.items())


def summary(found):
    least, name = found.least
    if found.miss is None:
        return f"meets every target, least margin {least * 100:+.1f} % ({name})"
    return f"{found.miss}"


def search(spec, points, tables, iref_ua, verbose=False, check=None):
    """The design of least supply current that meets every goal, of the largest least margin among equals and of
    least area among those; check(design) may refuse a design, which moves the search on."""
    search_ = Search(spec, points, tables, iref_ua, verbose)
    tails, sinks = spec["search"]["tail_units"], spec["search"]["sink_units"]
    for total in range(tails[0] + sinks[0], tails[1] + sinks[1] + 1):
        bests = search_.at_total(total)
        meeting = sorted((found for _, _, found in bests if found.miss is None), key=Evaluation.rank, reverse=True)
        print(f"size opamp: {total} units of current: {len(meeting)} of {len(bests)} splits meet every target, "
              f"{search_.evaluations} designs so far", flush=True)
        if meeting and (check is None or not spec["search"]["schematic_checks"]):
            return meeting[0], search_
        for found in meeting[:spec["search"]["schematic_checks"]]:
            refusal = check(found.sizes)
            if refusal is None:
                return found, search_
            print(f"size opamp:   tail {found.sizes['units']['tail']}, sink {found.sizes['units']['sink']}: "
                  f"{refusal}; the search moves on", flush=True)
    raise SizingError(f"no design in the search ranges meets the targets; {search_.reach.farthest()}")


# Loop on the schematic

# Points of least predicted margin, each of its own corner, whose loop runs on the schematic before the file is
# written, since the loop model reads the margin 6 to 9 degrees high
SCHEMATIC_POINTS = 2


def design_values(sizes):
    """A searched design as the design file's reader gives it, for rendering its netlists."""
    return {"kit": kit.KIT, "unit": {"nmos": sizes["unit_nmos"]}, "units": sizes["units"],
            "devices": sizes["devices"], "cc": sizes["cc"], "rz": sizes["rz"]}


def schematic_check(spec, bias, points, folder):
    """check(sizes) for search(): the loop bench on the design's schematic at its points of least predicted
    margin, refusing a design whose margin there misses the target."""
    target = next((target for target in spec["targets"].values() if target["figure"] == "phase_margin_deg"), None)

    def check(sizes):
        if target is None:
            return None
        margins = sorted((predict(sizes, point, spec)["phase_margin_deg"], k) for k, point in enumerate(points))
        chosen = []
        for margin, k in margins:
            if all(points[k].corner["name"] != points[other].corner["name"] for _, other in chosen):
                chosen.append((margin, k))
            if len(chosen) == SCHEMATIC_POINTS:
                break
        cell = Path(folder) / "cumbias_amp.spice"
        files.write_all({cell: netlist.amplifier_texts(design_values(sizes), bias, ".")[Path("cumbias_amp.spice")]})
        for margin, k in chosen:
            point = points[k]
            found = run_bench("loop", cell, Path(folder) / f"loop_{point.corner['name']}_{point.temp:g}",
                              point.corner, point.temp)
            if "phase_margin_deg" not in found:
                raise ngspice.SimulationError(f"the loop bench printed no phase_margin_deg at {point.name}")
            simulated = found["phase_margin_deg"]
            print(f"size opamp: loop on the schematic at {point.name}: {simulated:.1f} deg, predicted {margin:.1f} deg",
                  flush=True)
            if not sizing.meets(simulated, target):
                return (f"phase margin {simulated:.1f} deg on the schematic at {point.name}, under "
                        f"{target['value']:g} deg, where the model predicted {margin:.1f} deg")
        return None

    return check


# Design file

def command(spec_path):
    return f"cumbias size opamp --spec {spec_path}"


mos_text = sizing.mos_text
point_key = sizing.point_key


def render(spec, sizes, predictions, drifts):
    """The design file's text."""
    lines = [f"# Generated by `{command(spec['path'])}`; change the sizer or the spec, not this file",
             f'kit = "{kit.KIT}"', "",
             "# Length in um and gm/ID in 1/V at tt and 27 C that the search chose for each role; the second stage's",
             "# gm/ID follows from the load's VGS", "[choice]",
             *(f"{role} = {{l = {choice['l']:.2f}, gm_id = {choice['gm_id']:.2f}}}"
               for role, choice in sizes["choice"].items()), "",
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


def merit(predictions, spec):
    """UGF x CL / I in MHz pF/mA at the point where it is least, the reference's and the load's current counted."""
    load_pf = spec["conditions"]["load_pf"]
    return min((figures["ugf_mhz"] * load_pf / figures["idd_ua"] * 1e3, f"{corner} {temp:g} C")
               for corner, points in predictions.items() for temp, figures in points.items())


def size(spec_path, out="design/opamp.toml", cells="cells", kit_name=kit.KIT, verbose=False, folder=None):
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
    references = sizing.reference_currents(bias, spec["corners"])
    if "tt" not in references:
        raise SizingError("the limits file has no tt corner")
    if spec["search"]["schematic_checks"]:
        ngspice.require()
        for name in ("loop.sp", "cumbias_ref_state.spice"):
            files.existing(Path("benches") / name, "bench file")

    # Search the roles and the unit counts, then Cc and Rz
    tables = Tables()
    temps = spec["conditions"]["temps_c"]
    points = [Point(corner, temp, sizing.reference_at(references, corner["name"], temp), tables)
              for corner in spec["corners"] for temp in temps]
    sizing.check_tables(spec_lengths(spec), tables, points, TABLE_VDS)
    iref_ua = sizing.reference_at(references, "tt", 27.0)["out_ua"]
    print(f"size opamp: {len(points)} corners and temperatures, reference {iref_ua:.2f} uA at tt and 27 C",
          flush=True)
    check = schematic_check(spec, bias, points, folder or ngspice.own_folder("size_opamp"))
    found, search_ = search(spec, points, tables, iref_ua, verbose, check)
    sizes = found.sizes

    # Predict every figure of the chosen design
    predictions = {corner["name"]: {} for corner in spec["corners"]}
    for point in points:
        predictions[point.corner["name"]][point.temp] = predict(sizes, point, spec)
    drifts = {corner: max(figures["dc_gain_db"] for figures in points.values())
              - min(figures["dc_gain_db"] for figures in points.values()) for corner, points in predictions.items()}
    print_predictions(predictions, drifts)

    # Print the choice, each target's closest point and the figure of merit
    for role, choice in sizes["choice"].items():
        print(f"size opamp: {role} L {choice['l']:g} um, gm/ID {choice['gm_id']:g} /V")
    print(f"size opamp: tail {sizes['units']['tail']} and sink {sizes['units']['sink']} units, Cc {sizes['cc']['w']:g} "
          f"um, Rz {sizes['rz']['w']:g}/{sizes['rz']['l']:g} um, after {search_.evaluations} designs")
    for note in found.notes:
        print(f"size opamp: {note}")
    for name, target in spec["targets"].items():
        value, where = worst(predictions, drifts, target)
        print(f"size opamp: {name} worst {value:.2f} {target['unit']} at {where}, target "
              f"{'at least' if target['bound'] == 'min' else 'at most'} {target['value']:g}, margin "
              f"{sizing.margin(value, target) * 100:+.1f} %")
    halved = min(figures["half_cc_pm_deg"] for points in predictions.values() for figures in points.values())
    print(f"size opamp: with Cc halved the least phase margin is {halved:.1f} deg")
    figure, where = merit(predictions, spec)
    print(f"size opamp: UGF x CL / I is {figure:.0f} MHz pF/mA at {where}, the reference's and the load's current "
          "counted")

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


def run_bench(bench, cell, folder, corner=None, temp=None):
    """Run a bench deck alone on a cell file, laid out as the deck's include expects, at tt as the deck holds it or
    at a corner of the limits file and a temperature."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "cells").mkdir(parents=True)
    (folder / "bench").mkdir()
    shutil.copy(cell, folder / "cells" / "cumbias_amp.spice")
    shutil.copy(Path("benches") / "cumbias_ref_state.spice", folder / "bench")
    deck = (Path("benches") / f"{bench}.sp").read_text()
    if corner is not None:
        deck = at_corner(deck, corner, temp, bench)
    (folder / "bench" / f"{bench}.sp").write_text(deck)
    shutil.copy(kit.spiceinit(), folder / "bench" / ".spiceinit")
    return figures_of(ngspice.run_deck(folder / "bench", f"{bench}.sp", bench))


def at_corner(deck, corner, temp, bench):
    """A deck with its model libraries at a corner and its temperature set after the title."""
    lines = deck.splitlines()
    kept = [line for line in lines if not re.match(r"(?i)^\.lib\s+corner(MOShv|RES|CAP)\.lib\s", line)]
    if len(lines) - len(kept) != len(kit.MODEL_LIBS):
        raise ngspice.SimulationError(f"benches/{bench}.sp does not hold one .lib line of each corner library")
    return "\n".join([kept[0], *kit.model_lines(corner), f".temp {temp:g}", *kept[1:]]) + "\n"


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
