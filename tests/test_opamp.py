"""Amplifier block"""

import cmath
import math
import os
import re

import pytest

from cumbias import cli, design, kit, lut, netlist, sizing
from cumbias.blocks import opamp

SPEC = "spec/opamp_hv33.toml"


def spec_variant(root, tmp_path, old, new):
    text = (root / SPEC).read_text()
    assert old in text, old
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


def load_variant(root, tmp_path, old, new):
    return opamp.load_spec(spec_variant(root, tmp_path, old, new), root / opamp.LIMITS)


# Specification

def test_committed_spec_reads(root):
    spec = opamp.load_spec(root / SPEC, root / opamp.LIMITS)
    print({name: (target["bound"], target["value"], target["unit"]) for name, target in spec["targets"].items()})
    assert spec["targets"]["ugf"] == {"figure": "ugf_mhz", "bound": "min", "value": 16.5, "unit": "MHz",
                                      "stretch": False}
    assert spec["targets"]["supply_current"]["bound"] == "max"
    assert [corner["name"] for corner in spec["corners"]] == ["tt", "ss_rhigh", "ff_rlow", "ss_rlow", "ff_rhigh"]


def test_missing_row_is_refused(root, tmp_path):
    with pytest.raises(opamp.SpecError, match="lacks the row phase_margin"):
        load_variant(root, tmp_path, 'phase_margin = {unit = "deg", min = 60}\n', "")


@pytest.mark.parametrize("old, new, key", [
    ('ugf = {unit = "MHz", min = 16.5}', 'ugf = {unit = "dB", min = 16.5}', "targets.ugf.unit"),
    ('ugf = {unit = "MHz", min = 16.5}', 'ugf = {unit = "MHz", min = "16.5 MHz"}', "targets.ugf.min"),
    ('ugf = {unit = "MHz", min = 16.5}', 'ugf = {min = 16.5}', "targets.ugf lacks unit"),
    ('dc_gain = {unit = "dB", min = 66}', 'dc_gain = {unit = "dB", max = 66}', "targets.dc_gain has unknown keys max"),
])
def test_unit_in_the_wrong_place_is_refused(root, tmp_path, old, new, key):
    with pytest.raises(opamp.SpecError, match=key) as error:
        load_variant(root, tmp_path, old, new)
    print(error.value)


@pytest.mark.parametrize("old, new, refused", [
    ('ugf = {unit = "MHz", min = 16.5}', 'ugf = {unit = "MHz", min = 15}', False),
    ('ugf = {unit = "MHz", min = 16.5}', 'ugf = {unit = "MHz", min = 14.99}', True),
    ('supply_current = {unit = "uA", max = 430}', 'supply_current = {unit = "uA", max = 600}', False),
    ('supply_current = {unit = "uA", max = 430}', 'supply_current = {unit = "uA", max = 600.01}', True),
    ("gm_id = [8, 20], step = 2}", "gm_id = [8, 25], step = 1}", False),
    ("gm_id = [8, 20], step = 2}", "gm_id = [8, 25.01], step = 1}", True),
    ("gm_id = [8, 20], step = 2}", "gm_id = [3, 21], step = 2}", False),
    ("gm_id = [8, 20], step = 2}", "gm_id = [2.99, 20], step = 2}", True),
    ("gm_id = [8, 20], step = 2}", "gm_id = [8, 20], step = 5}", True),
    ("gm_id = [8, 20], step = 2}", "gm_id = [20, 8], step = 2}", True),
    ("unit = {lengths = [0.45, 1.0", "unit = {lengths = [0.45, 1.0", False),
    ("unit = {lengths = [0.45, 1.0", "unit = {lengths = [0.44, 1.0", True),
    ("unit = {lengths = [0.45, 1.0", "unit = {lengths = [1.0, 0.45", True),
    ("second = {lengths = [0.4, 1.0]", "second = {lengths = [0.4, 10.0]", False),
    ("second = {lengths = [0.4, 1.0]", "second = {lengths = [0.4, 10.01]", True),
    ("cc_side_um = [15, 45]", "cc_side_um = [7, 75]", False),
    ("cc_side_um = [15, 45]", "cc_side_um = [6, 45]", True),
    ("rz = {w = 1.0, l = [1.0, 40.0], step = 0.5}", "rz = {w = 1.0, l = [0.5, 40.0], step = 0.5}", False),
    ("rz = {w = 1.0, l = [1.0, 40.0], step = 0.5}", "rz = {w = 1.0, l = [0.49, 40.0], step = 0.5}", True),
    ("evaluations = 20000", "evaluations = 1", False),
    ("evaluations = 20000", "evaluations = 0", True),
    ("schematic_checks = 3", "schematic_checks = 0", False),
    ("schematic_checks = 3", "schematic_checks = -1", True),
])
def test_limits_of_the_spec_on_both_sides(root, tmp_path, old, new, refused):
    if refused:
        with pytest.raises(opamp.SpecError) as error:
            load_variant(root, tmp_path, old, new)
        print(f"{new}: {error.value}")
    else:
        load_variant(root, tmp_path, old, new)
        print(f"{new}: accepted")


@pytest.mark.parametrize("old, new, message", [
    ("[search]", "[search]\nextra = 1", "unknown keys extra"),
    ("[roles]", "[roles]\nsink = {lengths = [1.0], gm_id = [6, 8], step = 2}", "roles\\] has unknown keys sink"),
    ("second = {lengths = [0.4, 1.0], gm_id = [3, 25]}", "second = {lengths = [0.4, 1.0]}", "roles.second lacks gm_id"),
    ('slew_rate = {unit = "V/us", min = 12}', 'offset_3sigma = {unit = "mV", min = -5}', "predicts no vos_mv"),
    ('slew_rate = {unit = "V/us", min = 12}', 'iref_tc = {unit = "ppm/C", max = 500}', "no amplifier row"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "nokit"),
    ("temps_c = [0, 27, 120]", "temps_c = [120, 0]", "must rise"),
    ("[conditions]", "[conditions", "not valid TOML"),
])
def test_garbled_spec_is_refused(root, tmp_path, old, new, message):
    with pytest.raises(opamp.SpecError, match=message):
        load_variant(root, tmp_path, old, new)


def test_missing_spec_is_refused(root, tmp_path):
    with pytest.raises(opamp.SpecError, match="no such spec file"):
        opamp.load_spec(tmp_path / "absent.toml", root / opamp.LIMITS)


# Small-signal model

def two_pole(gain, first, second):
    return lambda frequency: gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


@pytest.mark.parametrize("first, second", [(1e3, 20e6), (20e6, 1e3)])
def test_loop_figures_of_two_poles_in_either_order(first, second):
    # |T|^2 = 1 is a quadratic in f^2, as in the loop bench's test
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - 1e8
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    gain_db, ugf, phase_margin = opamp.loop_figures(two_pole(1e4, first, second))
    print(f"hand {crossing / 1e6:.5f} MHz {margin:.3f} deg; model {ugf / 1e6:.5f} MHz {phase_margin:.3f} deg")
    assert ugf == pytest.approx(crossing, rel=1e-6)
    assert phase_margin == pytest.approx(margin, abs=1e-3)
    assert gain_db == pytest.approx(20 * math.log10(abs(two_pole(1e4, first, second)(10))), abs=1e-9)


def test_loop_figures_follow_the_phase_past_a_half_turn():
    # Three poles at 1 MHz under 60 dB: (1 + x^2)^1.5 = 1000 puts the crossing at sqrt(99) MHz,
    # where the phase is -3 atan(sqrt(99)), -252.8 degrees, a margin of -72.8 degrees
    gain = lambda frequency: 1e3 / (1 + 1j * frequency / 1e6) ** 3
    crossing = math.sqrt(99) * 1e6
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(99)))
    _, ugf, margin = opamp.loop_figures(gain)
    print(f"crossing {ugf / 1e6:.4f} MHz, margin {margin:.2f} deg; hand {crossing / 1e6:.4f} MHz, {expected:.2f} deg")
    assert ugf == pytest.approx(crossing, rel=1e-6)
    assert margin == pytest.approx(expected, abs=1e-3)


def test_loop_without_crossing_gives_no_figures():
    gain_db, ugf, margin = opamp.loop_figures(two_pole(0.5, 1e3, 1e6))
    print(f"gain {gain_db:.2f} dB, crossing {ugf}, margin {margin}")
    assert ugf is None and margin is None


def test_response_at_low_frequency_is_the_stage_gains():
    parts = {"gm1": 160e-6, "gm6": 1.5e-3, "g1": 0.7e-6, "g2": 45e-6, "c1": 0.3e-12, "c2": 5.2e-12, "cgd": 15e-15,
             "mirror": 1e9, "cc": 1e-12, "rz": 3e3}
    expected = 160e-6 / 0.7e-6 * 1.5e-3 / 45e-6
    value = opamp.response(parts, 1e-3)
    print(f"gain at 1 mHz {abs(value):.1f}, hand {expected:.1f}")
    assert abs(value) == pytest.approx(expected, rel=1e-6)
    assert abs(cmath.phase(value)) < 1e-3


def committed_parts(root):
    """The committed design's static check at every point, with its spec and points."""
    spec = opamp.load_spec(root / SPEC, root / opamp.LIMITS)
    values = design.load_opamp(root / "design/opamp.toml")
    references = sizing.reference_currents(design.load_bias(root / "design/bias.toml"), spec["corners"])
    tables = opamp.Tables(root / "tests/cases/lut")
    points = [opamp.Point(corner, temp, sizing.reference_at(references, corner["name"], temp), tables)
              for corner in spec["corners"] for temp in spec["conditions"]["temps_c"]]
    sizes = {"devices": values["devices"], "units": values["units"], "cc": values["cc"], "rz": values["rz"]}
    _, _, parts = opamp.check_static(sizes, points, spec)
    return spec, values, sizes, points, parts


def test_zero_lies_on_the_second_pole_where_the_rule_asks_most(root):
    spec, values, sizes, points, parts = committed_parts(root)
    chosen, note = opamp.rz_for(sizes, points, spec, values["cc"], parts)
    assert chosen == values["rz"] and note is None

    # Find the point whose rule asks the most resistance against what is drawn there
    rows = []
    for point in points:
        found, _ = parts[point.name]
        wanted = (1 + found["c2"] / sizing.capacitance(values["cc"], point.density)) / found["gm6"]
        rows.append((wanted / sizing.resistance(chosen, point.sheet, point.temp), wanted, point))
    ratio, wanted, point = max(rows, key=lambda row: row[0])
    step = point.sheet * spec["search"]["rz"]["step"] / chosen["w"]
    print(f"hardest at {point.name}: wanted {wanted:.0f} ohm, drawn {wanted / ratio:.0f} ohm there; a step is "
          f"{step:.0f} ohm")
    assert ratio <= 1 + 1e-9
    assert wanted / ratio - wanted <= step * 1.1 + 1e-6


def test_rz_past_its_range_is_reported_as_binding(root):
    spec, values, sizes, points, parts = committed_parts(root)
    spec = dict(spec, search=dict(spec["search"], rz=dict(spec["search"]["rz"], l=[1.0, 5.0])))
    chosen, note = opamp.rz_for(sizes, points, spec, values["cc"], parts)
    print(f"{chosen}: {note}")
    assert chosen["l"] == 5.0 and "search range's end of 5 um" in note


# Picks

def evaluation(miss, least, area):
    found = opamp.Evaluation({}, None, miss, {}, {})
    found.least, found.area = (least, "gain"), area
    return found


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("better, worse", [
    (evaluation(None, 0.05, 500.0), evaluation("ugf 15 MHz", 0.30, 100.0)),
    (evaluation(None, 0.06, 500.0), evaluation(None, 0.05, 100.0)),
    (evaluation(None, 0.05, 100.0), evaluation(None, 0.0501, 500.0)),
], ids=["meeting first", "larger margin", "area breaks a tie"])
def test_rank_meets_then_margin_then_area(order, better, worse):
    found = sorted([better, worse] if order else [worse, better], key=opamp.Evaluation.rank, reverse=True)
    print(f"{[(item.miss, item.least[0], item.area) for item in found]}")
    assert found[0] is better


@pytest.mark.parametrize("limit", [7, 15, 16, 44, 45])
def test_largest_passing_value_by_bisection(limit):
    values = list(range(7, 46))
    found = sizing.largest(values, lambda value: (None, value) if value <= limit else ("too large", None))
    print(f"limit {limit}: {found}")
    assert found == (None, limit)


def test_largest_reports_the_first_miss():
    assert sizing.largest([3, 4, 5], lambda value: ("too large", None)) == ("too large", None)


@pytest.mark.parametrize("values, bound, expected", [
    ({"tt": 70.0, "ff": 64.0}, "min", (64.0, "ff 27 C")), ({"ff": 64.0, "tt": 70.0}, "min", (64.0, "ff 27 C")),
    ({"tt": 230.0, "ss": 310.0}, "max", (310.0, "ss 27 C")), ({"ss": 310.0, "tt": 230.0}, "max", (310.0, "ss 27 C")),
])
def test_worst_prediction_in_either_order(values, bound, expected):
    predictions = {corner: {27.0: {"phase_margin_deg": value}} for corner, value in values.items()}
    target = {"figure": "phase_margin_deg", "bound": bound}
    print(f"{values} {bound} -> {opamp.worst(predictions, {}, target)}")
    assert opamp.worst(predictions, {}, target) == expected


@pytest.mark.parametrize("value, target, held", [
    (60.0, {"bound": "min", "value": 60.0}, True), (59.99, {"bound": "min", "value": 60.0}, False),
    (430.0, {"bound": "max", "value": 430.0}, True), (430.01, {"bound": "max", "value": 430.0}, False),
])
def test_target_edges(value, target, held):
    assert sizing.meets(value, target) is held


# Tables

def test_density_inverts_the_table(root):
    table = lut.load("sg13_hv_nmos", "tt", root / "tests/cases/lut")
    for length in (1.0, 1.5):
        density = table.at(length, 12.0)["id_w_ua_um"]
        found = table.density(length, density)
        print(f"L {length} um: ID/W {density:.4g} uA/um gives gm/ID {found['gm_id_per_v']:.5f} /V")
        assert found["gm_id_per_v"] == pytest.approx(12.0, rel=1e-4)


@pytest.mark.parametrize("density", [0.0, -1.0, 1e-9, 1e4])
def test_density_outside_the_table_fails(root, density):
    table = lut.load("sg13_hv_nmos", "tt", root / "tests/cases/lut")
    with pytest.raises(lut.LutError):
        table.density(1.0, density)


def test_gate_lookup_lies_between_rows(root):
    table = lut.load("sg13_hv_pmos", "tt", root / "tests/cases/lut")
    rows = table.curve(1.0)
    k = next(k for k, row in enumerate(rows) if abs(row["vgs_v"] - 0.8) < 1e-9)
    middle = table.gate(1.0, 0.8125)
    print(f"ID/W at 0.8, 0.8125 and 0.825 V: {rows[k]['id_w_ua_um']:.4g}, {middle['id_w_ua_um']:.4g}, "
          f"{rows[k + 1]['id_w_ua_um']:.4g} uA/um")
    assert rows[k]["id_w_ua_um"] < middle["id_w_ua_um"] < rows[k + 1]["id_w_ua_um"]
    with pytest.raises(lut.LutError):
        table.gate(1.0, 3.4)


# Kit values

@pytest.mark.parametrize("library, section, name, expected", [
    ("cornerRES.lib", "res_typ", "rsh_rppd", 260.0), ("cornerRES.lib", "res_bcs", "rsh_rppd", 234.0),
    ("cornerRES.lib", "res_wcs", "rsh_rppd", 286.0), ("cornerCAP.lib", "cap_bcs", "cap_carea", 1.35e-15),
    ("cornerCAP.lib", "cap_wcs", "cap_carea", 1.65e-15),
])
def test_corner_parameters_of_the_kit(library, section, name, expected):
    assert kit.corner_parameter(library, section, name) == pytest.approx(expected)


@pytest.mark.parametrize("section, name, message", [("res_nokit", "rsh_rppd", "no section"),
                                                    ("res_typ", "rsh_nokit", "sets no")])
def test_missing_kit_parameter_fails(section, name, message):
    with pytest.raises(kit.KitError, match=message):
        kit.corner_parameter("cornerRES.lib", section, name)


# Design file and sizing

def test_committed_design_is_the_sized_one(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    out = opamp.size(SPEC, tmp_path / "opamp.toml", tmp_path / "cells")
    assert out.read_text() == (root / "design/opamp.toml").read_text()
    for cell in ("cumbias_opamp.spice", "cumbias_amp.spice"):
        assert (tmp_path / "cells" / cell).read_text() == (root / "cells" / cell).read_text()


def test_unknown_kit_is_refused_before_sizing(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    with pytest.raises(kit.KitError):
        opamp.size(SPEC, tmp_path / "opamp.toml", tmp_path / "cells", kit_name="nokit")
    assert not (tmp_path / "opamp.toml").exists()


def test_unreachable_target_fails_and_writes_nothing(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    spec = spec_variant(root, tmp_path, 'supply_current = {unit = "uA", max = 430}',
                        'supply_current = {unit = "uA", max = 150}')
    with pytest.raises(opamp.SizingError, match="no design in the search ranges") as error:
        opamp.size(spec, tmp_path / "opamp.toml", tmp_path / "cells")
    print(error.value)
    assert not (tmp_path / "opamp.toml").exists()


@pytest.mark.parametrize("old, new, named", [
    ('ugf = {unit = "MHz", min = 16.5}', 'ugf = {unit = "MHz", min = 500}', "the farthest out of reach is ugf at least "
                                                                             "500 MHz, whose best was"),
    ('supply_current = {unit = "uA", max = 430}', 'supply_current = {unit = "uA", max = 150}',
     "the farthest out of reach is supply_current at most 150 uA, whose best was"),
])
def test_failed_search_names_the_target_farthest_out_of_reach(root, tmp_path, monkeypatch, capsys, old, new, named):
    monkeypatch.chdir(root)
    spec = spec_variant(root, tmp_path, old, new)
    assert cli.main(["size", "opamp", "--spec", str(spec), "--out", str(tmp_path / "opamp.toml")]) == 2
    err = capsys.readouterr().err.strip()
    print(err)
    assert err.startswith("cumbias: no design in the search ranges meets the targets; ") and named in err
    assert not (tmp_path / "opamp.toml").exists()


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("bound, values, best", [
    ("min", [(40.0, "tt 27 C"), (45.0, "ff 120 C")], "45"), ("max", [(200.0, "tt 27 C"), (180.0, "ss 0 C")], "180"),
])
def test_reach_keeps_the_best_value_in_either_order(order, bound, values, best):
    goal = {"bound": bound, "value": 50.0 if bound == "min" else 150.0, "unit": "X"}
    reach = sizing.Reach({"figure": goal})
    for value, where in values[::-1] if order else values:
        reach.design = where
        reach.note({"figure": (value, where)})
    sentence = reach.farthest()
    print(sentence)
    assert f"whose best was {best} X" in sentence


@pytest.mark.parametrize("order", [0, 1])
def test_reach_names_the_relatively_farthest_goal(order):
    # Gain misses by 10 %, supply by 20 %
    goals = {"gain": {"bound": "min", "value": 60.0, "unit": "dB"},
             "supply": {"bound": "max", "value": 400.0, "unit": "uA"}}
    reach = sizing.Reach(goals)
    notes = [{"gain": (54.0, "tt 27 C")}, {"supply": (480.0, "ss 0 C")}]
    for values in notes[::-1] if order else notes:
        reach.note(values)
    print(reach.farthest())
    assert "farthest out of reach is supply at most 400 uA, whose best was 480 uA" in reach.farthest()


def test_reach_of_goals_each_met_once_says_so():
    reach = sizing.Reach({"gain": {"bound": "min", "value": 60.0, "unit": "dB"}})
    reach.note({"gain": (60.0, "tt 27 C")})
    assert reach.farthest() == "every target was met by some design, but none met all"


@pytest.mark.parametrize("old, new, named", [
    ("temps_c = [0, 27, 120]", "temps_c = [0, 27, 85]", "table error: the reference is predicted at 0, 27, 120 C, "
                                                        "not at 85 C"),
    ("temps_c = [0, 27, 120]", "temps_c = [-5, 27, 120]", "not at -5 C"),
], ids=["85 C", "-5 C"])
def test_temperature_outside_the_tables_is_a_table_error(root, tmp_path, monkeypatch, capsys, old, new, named):
    monkeypatch.chdir(root)
    spec = spec_variant(root, tmp_path, old, new)
    monkeypatch.setattr(opamp, "search", lambda *arguments: pytest.fail("the search ran"))
    assert cli.main(["size", "opamp", "--spec", str(spec), "--out", str(tmp_path / "opamp.toml")]) == 2
    err = capsys.readouterr().err.strip()
    print(err)
    assert err.startswith("cumbias: table error: ") and named in err


# The PMOS tables hold L = 0.4 to 2 um
@pytest.mark.parametrize("length, held", [(2.0, True), (2.01, False), (0.4, True), (0.39, False)])
def test_length_outside_the_tables_is_a_table_error(root, length, held):
    spec = opamp.load_spec(root / SPEC, root / opamp.LIMITS)
    spec["roles"]["load"]["lengths"] = [length]
    tables = opamp.Tables(root / "tests/cases/lut")
    references = {"out_ua": 10.0, "supply_ua": 100.0}
    points = [opamp.Point(corner, 27.0, references, tables) for corner in spec["corners"]]
    if held:
        sizing.check_tables(opamp.spec_lengths(spec), tables, points)
        return
    with pytest.raises(opamp.TableError, match=f"table error: .*L = {length:g} um is outside") as error:
        sizing.check_tables(opamp.spec_lengths(spec), tables, points)
    print(error.value)


def test_search_prints_one_short_line_per_count_and_designs_with_verbose(root, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(root)
    monkeypatch.setattr(opamp, "schematic_check", lambda *arguments: None)
    for verbose in (False, True):
        options = ["-v"] if verbose else []
        assert cli.main(["size", "opamp", "--spec", SPEC, "--out", str(tmp_path / "opamp.toml"), *options]) == 0
        lines = [line for line in capsys.readouterr().out.splitlines() if "units of current" in line or "  tail" in line]
        print(f"verbose {verbose}: {len(lines)} lines, the longest {max(map(len, lines))} characters")
        counts = [line for line in lines if "units of current" in line]
        splits = [line for line in lines if line.startswith("size opamp:   tail")]
        assert len(counts) == len({line.split(" units")[0] for line in counts})
        assert max(map(len, counts)) < 120
        assert bool(splits) is verbose


# Search

def searched(root, changes=(), check=None, verbose=False):
    """The search on the committed spec with some of its fields changed, without the schematic's loop."""
    spec = opamp.load_spec(root / SPEC, root / opamp.LIMITS)
    for section, key, value in changes:
        spec[section][key] = value
    references = sizing.reference_currents(design.load_bias(root / "design/bias.toml"), spec["corners"])
    tables = opamp.Tables(root / "tests/cases/lut")
    points = [opamp.Point(corner, temp, sizing.reference_at(references, corner["name"], temp), tables)
              for corner in spec["corners"] for temp in spec["conditions"]["temps_c"]]
    iref_ua = sizing.reference_at(references, "tt", 27.0)["out_ua"]
    return opamp.search(spec, points, tables, iref_ua, verbose, check)


def test_search_is_deterministic_and_within_its_evaluations(root, monkeypatch):
    monkeypatch.chdir(root)
    first, search = searched(root)
    second, _ = searched(root)
    print(f"{search.evaluations} designs of at most {search.spec['search']['evaluations']}; chosen tail "
          f"{first.sizes['units']['tail']}, sink {first.sizes['units']['sink']}, {opamp.shape_text(first.shape)}")
    assert first.shape == second.shape and first.sizes == second.sizes
    assert search.evaluations <= search.spec["search"]["evaluations"]


def test_search_past_its_evaluations_stops_with_the_farthest_target(root, monkeypatch):
    monkeypatch.chdir(root)
    with pytest.raises(opamp.SizingError, match="the search reached its limit of 50 evaluations; the farthest") as error:
        searched(root, [("search", "evaluations", 50)])
    print(error.value)


def test_refused_design_moves_the_search_on(root, monkeypatch):
    monkeypatch.chdir(root)
    chosen, _ = searched(root)
    refused = []

    # Refuse the chosen design, so that another of the same or more current must follow
    def check(sizes):
        if sizes == chosen.sizes:
            refused.append(sizes)
            return "phase margin 50 deg on the schematic"
        return None

    found, _ = searched(root, check=check)
    print(f"refused tail {chosen.sizes['units']['tail']}, sink {chosen.sizes['units']['sink']}; took tail "
          f"{found.sizes['units']['tail']}, sink {found.sizes['units']['sink']}")
    assert refused and found.sizes != chosen.sizes
    total = lambda sizes: sizes["units"]["tail"] + sizes["units"]["sink"]
    assert total(found.sizes) >= total(chosen.sizes)


def test_chosen_design_takes_the_least_current_that_meets_every_target(root, monkeypatch):
    monkeypatch.chdir(root)
    found, search = searched(root)
    total = found.sizes["units"]["tail"] + found.sizes["units"]["sink"]
    lower = [item for (shape, tail, sink), item in search.found.items() if tail + sink < total and item.miss is None]
    print(f"chosen at {total} units, least margin {found.least[0] * 100:+.1f} % ({found.least[1]}); designs of fewer "
          f"units that meet every target: {len(lower)}")
    assert found.miss is None and not lower
    same = [item for (shape, tail, sink), item in search.found.items() if tail + sink == total and item.miss is None]
    assert all(item.rank() <= found.rank() for item in same)


def design_variant(root, tmp_path, pattern, new):
    text, count = re.subn(pattern, new, (root / "design/opamp.toml").read_text(), count=1, flags=re.M)
    assert count == 1, pattern
    path = tmp_path / "opamp.toml"
    path.write_text(text)
    return path


def test_committed_design_renders_the_committed_cells(root, tmp_path):
    netlist.write_amplifier(root / "design/opamp.toml", root / "design/bias.toml", tmp_path)
    for cell in ("cumbias_opamp.spice", "cumbias_amp.spice"):
        assert (tmp_path / cell).read_text() == (root / "cells" / cell).read_text()
    text = (tmp_path / "cumbias_amp.spice").read_text()
    assert "XREF VDD VSS ibias IREF cumbias_ref" in text and "XOPAMP VDD VSS INP INN OUT ibias cumbias_opamp" in text


@pytest.mark.parametrize("pattern, new, message", [
    (r"^\[compensation\]", "[compensations]", "unknown sections compensations"),
    (r"^tail = \d+\n", "", "lacks tail"),
    (r"^tail = \d+", "tail = 0", "whole number of at least 1"),
    (r"^cc = \{w = [\d.]+, l = ([\d.]+)\}", r"cc = {w = 6.99, l = \1}", "cc sides must lie within"),
    (r"^rz = \{w = [\d.]+, l = ([\d.]+)\}", r"rz = {w = 0.49, l = \1}", "least rppd"),
    (r"^pair = \{w = ([\d.]+), l = [\d.]+, ng = (\d+)\}", r"pair = {w = \1, l = 0.44, ng = \2}", "below the least 0.45"),
    (r"^gain_change_db = [\d.]+", "gain_change_db = nan", "must be a number"),
    (r'^kit = "ihp-sg13g2"', 'kit = "nokit"', "nokit"),
])
def test_garbled_design_is_refused(root, tmp_path, pattern, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.load_opamp(design_variant(root, tmp_path, pattern, new))


def test_checked_write_keeps_the_old_file_on_a_bad_text(tmp_path):
    out = tmp_path / "opamp.toml"
    out.write_text("old\n")
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.write_checked(out, "[unit\n", design.load_opamp)
    print(sorted(path.name for path in tmp_path.iterdir()))
    assert out.read_text() == "old\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["opamp.toml"]


def test_cc_at_the_least_side_is_accepted(root, tmp_path):
    values = design.load_opamp(design_variant(root, tmp_path, r"^cc = \{w = [\d.]+, l = ([\d.]+)\}",
                                              r"cc = {w = 7.00, l = \1}"))
    assert values["cc"]["w"] == 7.0


def test_units_expand_into_devices(root):
    values = design.load_opamp(root / "design/opamp.toml")
    unit = values["unit"]["nmos"]
    print(f"unit {unit}, tail {values['devices']['tail']}, sink {values['devices']['sink']}")
    assert values["devices"]["tail"] == {"w": round(unit["w"] * values["units"]["tail"], 2), "l": unit["l"],
                                         "ng": unit["ng"] * values["units"]["tail"]}
    assert values["devices"]["diode"] == unit


# Command line

@pytest.mark.parametrize("arguments", [["size", "opamp"], ["size", "opamp", "--spec", SPEC, "--tc-window", "0:120"],
                                       ["size", "bias", "--spec", SPEC]])
def test_mixed_sizing_options_are_refused(root, monkeypatch, capsys, arguments):
    monkeypatch.chdir(root)
    assert cli.main(arguments) == 2
    print(capsys.readouterr().err)


def test_bench_without_signoff_fails(root, monkeypatch, capsys):
    monkeypatch.chdir(root)
    monkeypatch.setenv("PATH", os.devnull)
    assert cli.main(["bench", "opamp", "--short"]) == 2
    assert "signoff is not on PATH" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["gain = 1.5e2x\n", "phase = nan\n"])
def test_garbled_bench_figure_fails(text):
    with pytest.raises(opamp.ngspice.SimulationError, match="cannot read"):
        opamp.figures_of(text)
