"""Reference sizer checks"""

import math

import pytest

from conftest import run_deck
from cumbias import design, kit, lut, ngspice
from cumbias.blocks import bias


def ramp(nominal, rise, points=3):
    """A sweep rising linearly by rise over the window, and its value at 27 C."""
    return [nominal - rise / 2 + rise * k / (points - 1) for k in range(points)], nominal


def flat(nominal, points=3):
    return [nominal] * points, nominal


# Box and slope figures

@pytest.mark.parametrize("figure", [bias.box_ppm, bias.slope_ppm])
def test_zero_nominal_is_refused_by_both_figures(figure):
    for nominal in (0.0, -0.0):
        with pytest.raises(ValueError, match="the current at 27 C is zero") as error:
            figure([9.0e-6, 10.2e-6], nominal, 120)
        print(f"{figure.__name__}, nominal {nominal}: {error.value}")


def test_box_of_an_empty_sweep_fails():
    with pytest.raises(ValueError) as error:
        bias.box_ppm([], 10.0e-6, 120)
    print(f"box_ppm of no points: {error.value}")


def test_slope_of_an_empty_sweep_fails_with_a_message():
    with pytest.raises(ValueError, match="two points") as error:
        bias.slope_ppm([], 10.0e-6, 120)
    print(f"slope_ppm of no points: {error.value}")


@pytest.mark.parametrize("figure", [bias.box_ppm, bias.slope_ppm])
def test_one_point_is_refused(figure):
    with pytest.raises(ValueError) as error:
        figure([10.0e-6], 10.0e-6, 120)
    print(f"{figure.__name__} of one point: {error.value}")


@pytest.mark.parametrize("currents", [[math.nan, 10.0e-6, 10.1e-6], [9.9e-6, math.nan, 10.1e-6]])
def test_nan_current_is_refused(currents):
    with pytest.raises(ValueError) as error:
        bias.box_ppm(currents, 10.0e-6, 120)
    print(f"box_ppm of {currents}: {error.value}")


def test_figures_of_two_points_in_both_orders():
    # 9.9 and 10.1 uA around 10.0 uA at 27 C over 60 C: 0.2 / (10 x 60) x 1e6 = 333.3 ppm/C
    for currents, slope in (([9.9, 10.1], 333.333), ([10.1, 9.9], -333.333)):
        box, found = bias.box_ppm(currents, 10.0, 60), bias.slope_ppm(currents, 10.0, 60)
        print(f"{currents}: box {box:.3f}, slope {found:.3f} ppm/C")
        assert box == pytest.approx(333.333, abs=1e-3)
        assert found == pytest.approx(slope, abs=1e-3)


# Best NTC weight

# Currents in uA at 0, 60 and 120 C. Corner a alone is flat at weight 0.8 and corner b at 1.2. At 1.0 the
# boxes are 0.4 / (9.8 x 120) and 0.4 / (10.2 x 120), so the least worst is 340.1 ppm/C, below 793.7
# at 0.8 and 574.7 at 1.2
NTC = ([10.0, 9.0, 8.0], 9.0)
GAIN = ([1.0, 1.0, 1.0], 1.0)
CORNER_A = (NTC, ([0.0, 0.8, 1.6], 0.8), GAIN)
CORNER_B = (NTC, ([0.0, 1.2, 2.4], 1.2), GAIN)


@pytest.mark.parametrize("curves", [{"a": CORNER_A, "b": CORNER_B}, {"b": CORNER_B, "a": CORNER_A}])
@pytest.mark.parametrize("weights", [[0.8, 1.0, 1.2], [1.2, 1.0, 0.8]])
def test_best_weight_is_the_least_worst_over_corners(curves, weights):
    weight, worst = bias.best_weight(curves, weights)
    print(f"corners {list(curves)}, weights {weights}: weight {weight}, worst {worst:.1f} ppm/C")
    assert weight == 1.0
    assert worst == pytest.approx(0.4 / (9.8 * 120) * 1e6)


@pytest.mark.parametrize("corner, expected", [(CORNER_A, 0.8), (CORNER_B, 1.2)])
def test_best_weight_of_each_corner_alone(corner, expected):
    for weights in ([0.8, 1.0, 1.2], [1.2, 1.0, 0.8]):
        weight, worst = bias.best_weight({"only": corner}, weights)
        print(f"weights {weights}: weight {weight}, worst {worst:.3g} ppm/C")
        assert weight == expected and worst == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("curves, weights", [({}, [1.0]), ({"a": CORNER_A}, [])])
def test_best_weight_without_corners_or_weights_fails(curves, weights):
    with pytest.raises(ValueError) as error:
        bias.best_weight(curves, weights)
    print(f"corners {list(curves)}, weights {weights}: {error.value}")


# Point count of a branch sweep

def sweep_output(points):
    rows = "".join(f"{k}\t{5.0 * k}\t{1.0e-6 + 1.0e-8 * k}\n" for k in range(points))
    return f"begin sweep0\n{rows}end sweep0\nbegin nominal0\ni(vout) = 1.05e-6\nend nominal0\n"


def test_sweep_of_the_right_count_reads():
    found = bias.read_sweeps(sweep_output(25), 1, 25)
    print(f"{len(found[0][0])} points, nominal {found[0][1]}")
    assert len(found[0][0]) == 25 and found[0][1] == 1.05e-6


@pytest.mark.parametrize("printed, message", [(26, "26 points, not 25"), (24, "24 points, not 25")])
def test_sweep_with_a_point_more_or_less_fails(printed, message):
    with pytest.raises(ngspice.SimulationError, match=message) as error:
        bias.read_sweeps(sweep_output(printed), 1, 25)
    print(f"{printed} points: {error.value}")


def test_sweep_without_its_nominal_fails():
    output = sweep_output(25).split("begin nominal0")[0]
    with pytest.raises(ngspice.SimulationError, match="no table nominal0"):
        bias.read_sweeps(output, 1, 25)


# Window of the sizer

@pytest.mark.parametrize("text, expected", [("-55:150", (-55.0, 150.0)), ("-55:-50", (-55.0, -50.0)),
                                            ("145:150", (145.0, 150.0))])
def test_window_at_its_bounds_is_accepted(text, expected):
    window = bias.parse_window(text)
    print(f"{text}: {window}")
    assert window == expected


@pytest.mark.parametrize("text", ["-60:150", "-55:155", "-60:-55", "150:155", "0:117.5", "0:120.01", "2.5:5",
                                  "nan:120", "0:inf", "-inf:0", "0:120:"])
def test_window_past_its_bounds_or_off_the_grid_is_refused(text):
    with pytest.raises(bias.SizingError) as error:
        bias.parse_window(text)
    print(f"{text}: {error.value}")


# Interpolation between grid lengths

GRID = [10.0, 10.5, 11.0]
CURVES = [([1.0, 2.0], 1.5), ([3.0, 4.0], 3.5), ([7.0, 8.0], 7.5)]


@pytest.mark.parametrize("length, expected", [
    (10.0, ([1.0, 2.0], 1.5)),
    (11.0, ([7.0, 8.0], 7.5)),
    (10.5, ([3.0, 4.0], 3.5)),
    (10.25, ([2.0, 3.0], 2.5)),
    (10.75, ([5.0, 6.0], 5.5)),
])
def test_between_at_the_grid_ends_and_inside(length, expected):
    sweep, nominal = bias.between(CURVES, GRID, length)
    print(f"L {length}: {sweep}, {nominal}")
    assert sweep == pytest.approx(expected[0]) and nominal == pytest.approx(expected[1])


def test_between_at_the_ends_of_the_sizer_grid():
    curves = [flat(float(k), 2) for k in range(len(bias.SEGMENTS))]
    for length, expected in ((bias.SEGMENTS[0], 0.0), (bias.SEGMENTS[-1], len(bias.SEGMENTS) - 1.0)):
        sweep, nominal = bias.between(curves, bias.SEGMENTS, length)
        print(f"L {length}: nominal {nominal}")
        assert nominal == pytest.approx(expected)


@pytest.mark.parametrize("length", [9.99, 11.01, math.nan])
def test_between_past_the_grid_is_refused(length):
    with pytest.raises(bias.SizingError, match="outside the grid") as error:
        bias.between(CURVES, GRID, length)
    print(f"L {length}: {error.value}")


# Nearest RP and the current band

def use_small_grid(monkeypatch):
    """Three grid lengths that the search also takes as its fine steps, and one NTC ratio of weight 1."""
    monkeypatch.setattr(bias, "SEGMENTS", [10.0, 11.0, 12.0])
    monkeypatch.setattr(bias, "FINE", 1.0)
    monkeypatch.setattr(bias, "ratios", lambda: [(1, 1)])


@pytest.fixture
def small_grid(monkeypatch):
    use_small_grid(monkeypatch)


def sweeps_of(ntc, ptc):
    """Search input at tt: an NTC curve per R0 length, a PTC curve per RP length, and a flat output stage."""
    return {("tt", "ntc"): ntc, ("tt", "ptc"): ptc, ("tt", "chain"): [flat(1.0)]}


# 6 uA of NTC current leaves 4 uA wanted from the PTC branch: the nearest lies below it in the first
# two cases and above it in the last two, each with RP's lengths in both orders
@pytest.mark.parametrize("ptc_ua, rp", [
    ([3.97, 4.05, 5.00], 10.0),
    ([5.00, 4.05, 3.97], 12.0),
    ([3.95, 4.03, 5.00], 11.0),
    ([5.00, 4.03, 3.95], 11.0),
])
def test_rp_nearest_the_target_is_taken(small_grid, ptc_ua, rp):
    sweeps = sweeps_of([flat(6.0e-6)] * 3, [flat(value * 1e-6) for value in ptc_ua])
    found = bias.search(sweeps, ["tt"], (0.0, 120.0), 100.0)[3]
    print(f"PTC {ptc_ua} uA at RP 10, 11, 12 um: took RP {found} um")
    assert found == rp


@pytest.mark.parametrize("ntc_ua, r0", [(6.199, 10.0), (6.201, 11.0), (5.801, 10.0), (5.799, 11.0)])
def test_total_within_two_percent_is_kept(small_grid, ntc_ua, r0):
    # R0 10 um is flat but its total sits near the 2 % edge; R0 11 um meets 10 uA exactly with an
    # 83.3 ppm/C box, and R0 12 um misses by 9 %
    ntc = [flat(ntc_ua * 1e-6), ramp(6.0e-6, 0.1e-6), flat(7.1e-6)]
    ptc = [flat(2.0e-6), flat(4.0e-6), flat(6.0e-6)]
    _, _, found, rp, worst = bias.search(sweeps_of(ntc, ptc), ["tt"], (0.0, 120.0), 100.0)
    total = ntc_ua + 4.0
    print(f"R0 10 um total {total:.3f} uA ({(total - 10) * 10:+.2f} %): took R0 {found} um, RP {rp} um, "
          f"worst {worst:.1f} ppm/C")
    assert (found, rp) == (r0, 11.0)


def test_no_total_in_the_band_fails(small_grid):
    ntc = [flat(6.201e-6), flat(5.799e-6), flat(7.1e-6)]
    ptc = [flat(2.0e-6), flat(4.0e-6), flat(6.0e-6)]
    with pytest.raises(bias.SizingError, match="no length on the grid gives 10 uA") as error:
        bias.search(sweeps_of(ntc, ptc), ["tt"], (0.0, 120.0), 100.0)
    print(error.value)


@pytest.mark.parametrize("options", [
    [("a", {"tt": math.nan, "ss": 5.0}), ("b", {"tt": 10.0, "ss": 10.0})],
    [("b", {"ss": 10.0, "tt": 10.0}), ("a", {"ss": 5.0, "tt": math.nan})],
])
def test_nan_box_is_refused(options):
    with pytest.raises(bias.SizingError):
        print(f"chose {bias.least_worst(options)}")


# Snapped design over the corners

CORNERS = ["tt", "ss_rhigh", "ff_rlow", "ss_rlow", "ff_rhigh"]
POINTS = 25


def output_stage(box_ppm):
    """An output stage whose gain rises linearly over 0 to 120 C to give the output this box."""
    rise = box_ppm * 120 / 1e6
    return [1.0 + rise * k / (POINTS - 1) for k in range(POINTS)], 1.0


def run_size(monkeypatch, tmp_path, boxes, max_ppm, stage=output_stage):
    """size with the branch runs replaced: flat sweeps for the search, and the snapped runs given per corner."""
    use_small_grid(monkeypatch)

    def grid_runs(values, window, folder):
        found = {}
        for name in CORNERS:
            found[(name, "ntc")] = [flat(6.0e-6, POINTS)] * 3
            found[(name, "ptc")] = [flat((3.9 + 0.1 * k) * 1e-6, POINTS) for k in range(3)]
            found[(name, "chain")] = [flat(1.0, POINTS)]
        return found

    def snapped_runs(values, window, folder):
        return {name: [flat(6.0e-6, POINTS), flat(4.0e-6, POINTS), stage(box)] for name, box in boxes.items()}

    monkeypatch.setattr(bias, "sweep_branches", grid_runs)
    monkeypatch.setattr(bias, "run_branches", snapped_runs)
    monkeypatch.setattr(bias, "operating_point", lambda **arguments: dict(bias.GUESS))
    monkeypatch.setattr(bias, "size_startup", lambda values, cell, folder: None)
    monkeypatch.setattr(bias, "table_prediction", lambda values, corners, tables: {
        corner["name"]: {"ntc_ua": 6.0, "ntc_ppm": -1400.0, "ptc_ua": 4.0, "ptc_ppm": 2500.0, "out_0c_ua": 10.0,
                         "out_ua": 10.0, "out_120c_ua": 10.0}
        for corner in corners})
    out = tmp_path / "bias.toml"
    return out, lambda: bias.size("0:120", out, max_ppm=max_ppm, folder=tmp_path / "runs")


BOXES = {"tt": 25.0, "ss_rhigh": 50.0, "ff_rlow": 8.0, "ss_rlow": 17.0, "ff_rhigh": 0.0}
ORDERS = [BOXES, dict(reversed(BOXES.items()))]


@pytest.mark.parametrize("boxes", ORDERS)
def test_snapped_design_over_the_limit_is_refused(root, tmp_path, monkeypatch, boxes):
    monkeypatch.chdir(root)
    out, size = run_size(monkeypatch, tmp_path, boxes, 49.9)
    with pytest.raises(bias.SizingError, match=r"the snapped design reaches 50\.0 ppm/C, over 49\.9") as error:
        size()
    print(f"corners {list(boxes)}: {error.value}")
    assert not out.exists()


@pytest.mark.parametrize("boxes", ORDERS)
def test_snapped_design_at_or_under_the_limit_is_written(root, tmp_path, monkeypatch, boxes):
    monkeypatch.chdir(root)

    # The limit at the worst box itself, as size computes it, and just above
    worst = bias.box_ppm(*bias.output_curve(flat(6.0e-6, POINTS), flat(4.0e-6, POINTS), output_stage(50.0)), 120)
    for limit in (worst, 50.1):
        out, size = run_size(monkeypatch, tmp_path, boxes, limit)
        size()
        written = {name: design.load_bias(out)["branch_runs"][name]["box_ppm"] for name in CORNERS}
        print(f"corners {list(boxes)}, limit {limit!r}: written boxes {written}")
        assert max(written.values()) == 50.0
        out.unlink()


def test_snapped_run_with_zero_nominal_fails(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    dead = lambda box: (output_stage(box)[0], 0.0) if box == 17.0 else output_stage(box)
    out, size = run_size(monkeypatch, tmp_path, BOXES, 100.0, stage=dead)
    with pytest.raises(ValueError, match="the current at 27 C is zero") as error:
        size()
    print(error.value)
    assert not out.exists()


def test_snapped_run_with_a_nan_current_fails(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)

    def broken(box):
        sweep, nominal = output_stage(box)
        if box == 50.0:
            sweep[POINTS // 2] = math.nan
        return sweep, nominal

    out, size = run_size(monkeypatch, tmp_path, BOXES, 100.0, stage=broken)
    try:
        size()
    except ValueError as error:
        print(f"refused: {error}")
    print(f"design written: {out.exists()}")
    assert not out.exists()


# Table prediction

@pytest.mark.parametrize("temp", [0.0, 27.0, 120.0])
def test_chain_resistance_matches_an_ngspice_segment(root, tmp_path, temp):
    segment = {"w": 1.0, "l": 13.45, "segments": 1}
    deck = "\n".join([
        "* rppd segment", ".lib cornerRES.lib res_typ", f".temp {temp}", "V1 a 0 0.1", "X1 a 0 0 rppd w=1u l=13.45u",
        ".control", "set num_threads=1", "op", "let ohms = 0.1 / abs(i(v1))", "print ohms", ".endc", ".end", ""])
    simulated = run_deck(tmp_path, deck)["ohms"][0]
    found = bias.chain_ohms(segment, 260.0, temp)
    print(f"{temp:g} C: chain_ohms {found:.1f} ohm, ngspice {simulated:.1f} ohm")
    assert found == pytest.approx(simulated, rel=0.005)


def test_chain_resistance_follows_both_coefficients():
    segment = {"w": 1.0, "l": 10.0, "segments": 2}
    cold, warm, hot = (bias.chain_ohms(segment, 260.0, temp) for temp in (-73.0, 27.0, 127.0))

    # tc2 of 0.4 ppm/K2 bends the body 4000 ppm up at both ends, so the ends' mean lies above the middle
    print(f"-73 C {cold:.2f}, 27 C {warm:.2f}, 127 C {hot:.2f} ohm")
    assert (cold + hot) / 2 > warm


def test_loop_current_finds_the_root_on_a_log_scale():
    found = bias.loop_current(lambda current: 1.0 - current * 1e5, what="test loop")
    print(f"root {found * 1e6:.6f} uA")
    assert found == pytest.approx(10e-6, rel=1e-6)


@pytest.mark.parametrize("error", [lambda current: 1.0, lambda current: -1.0, lambda current: current * 1e5 - 1.0])
def test_loop_without_a_falling_root_is_refused(error):
    with pytest.raises(bias.SizingError, match="no root") as refused:
        bias.loop_current(error, what="test loop")
    print(refused.value)


def test_table_prediction_holds_each_loop_equation(root):
    values = design.load_bias(root / "design/bias.toml")
    tables = lut.Tables(root / "tests/cases/lut")
    table = tables.table("nmos", "tt")
    for temp in bias.TABLE_TEMPS:
        ntc = bias.ntc_current(values, table, 260.0, temp)
        wide = values["ntc"]["wide"]
        vgs = bias.gate_voltage(table, wide, ntc, temp, bias.WIDE_NTC_VDS)
        ohms = bias.chain_ohms(values["ntc"]["r0"], 260.0, temp)
        print(f"{temp:g} C: I1 {ntc * 1e6:.4f} uA, VGS {vgs:.5f} V, I1 R0 {ntc * ohms:.5f} V")
        assert vgs == pytest.approx(ntc * ohms, abs=1e-6)

        ptc = bias.ptc_current(values, table, 260.0, temp)
        drop = ptc * bias.chain_ohms(values["ptc"]["rp"], 260.0, temp)
        wide = bias.gate_voltage(table, values["devices"]["ptc_wide"], ptc, temp, bias.WIDE_PTC_VDS, drop)
        print(f"{temp:g} C: I2 {ptc * 1e6:.4f} uA, I2 RP {drop:.5f} V, VGS of MN22 {wide:.5f} V")
        assert 0 < drop < lut.SOURCE_VOLTS[-1]


def test_table_prediction_outside_the_tables_is_a_table_error(root, tmp_path):
    values = design.load_bias(root / "design/bias.toml")

    # Keep only the 27 C sweeps, so that 0 C is missing
    folder = tmp_path / "lut"
    folder.mkdir()
    for corner in ("tt",):
        lines = (root / f"tests/cases/lut/sg13_hv_nmos_{corner}.csv").read_text().splitlines()
        (folder / f"sg13_hv_nmos_{corner}.csv").write_text(
            "\n".join(line for line in lines if not line[:1].isdigit() or line.startswith("27,")) + "\n")
    with pytest.raises(bias.SizingError, match="table error: .*temp_c = 0 is not in the table") as error:
        bias.table_prediction(values, [{"name": "tt", "process": "tt"}], lut.Tables(folder))
    print(error.value)


# Start-up injectors

def injector_row(corner="tt", temperature=27.0, supply=3.63, loop="ntc", gate=0.05, threshold=0.55, current=1e-15):
    return (corner, temperature, supply, loop, gate, threshold, current)


@pytest.mark.parametrize("gate, passed", [(0.25, True), (0.2501, False)])
def test_injector_margin_at_and_just_past_its_limit(gate, passed):
    worst, findings = bias.injector_verdict([injector_row(gate=gate)])
    print(f"gate {gate} V under a 0.55 V threshold: {findings}")
    assert (not findings) == passed


@pytest.mark.parametrize("current, passed", [(9.99e-12, True), (10e-12, False), (-10e-12, False)])
def test_injector_current_just_under_and_at_its_limit(current, passed):
    worst, findings = bias.injector_verdict([injector_row(current=current)])
    print(f"drain current {current} A: {findings}")
    assert (not findings) == passed


@pytest.mark.parametrize("order", [1, -1])
def test_injector_worst_rows_in_both_orders(order):
    rows = [injector_row(corner="ff_rhigh", gate=0.07, current=3e-12), injector_row(corner="ss_rlow", gate=0.03,
                                                                                      current=-5e-12)][::order]
    worst, findings = bias.injector_verdict(rows)
    least, greatest = worst["ntc"]
    print(f"order {order}: least margin at {least[0]}, greatest current at {greatest[0]}")
    assert least[0] == "ff_rhigh" and greatest[0] == "ss_rlow" and not findings


@pytest.mark.parametrize("field, value", [("gate", math.nan), ("threshold", math.nan), ("current", math.nan)])
def test_injector_value_that_is_not_a_number_fails(field, value):
    rows = [injector_row(), injector_row(corner="ss_rhigh", **{field: value})]
    worst, findings = bias.injector_verdict(rows)
    print(f"{field} {value}: {findings}")
    assert findings and "ss_rhigh" in findings[0]


@pytest.mark.parametrize("rows", [[], [("tt", 27.0, 3.3, "ntc", 0.05, 0.55)]])
def test_injector_rows_missing_or_garbled_fail(rows):
    with pytest.raises(ngspice.SimulationError) as error:
        bias.injector_verdict(rows)
    print(error.value)


@pytest.mark.parametrize("printed", ["", "begin injectors\nv(xref.sg1) = 5.0e-02\nend injectors\n"])
def test_injector_table_with_too_few_values_fails(printed):
    with pytest.raises(ngspice.SimulationError) as error:
        bias.injector_rows(printed, "tt at 27 C")
    print(error.value)


def fake_injectors(monkeypatch, margin_of, current_of):
    """injector_table replaced: each loop's margin from its copy's unit count and the drain current from the
    injector's length."""
    def table(cell, values, folder, corners=None):
        length = values["startup"]["injector"]["l"]
        return [injector_row(loop=loop, gate=0.55 - margin_of(loop, values["startup"][f"{loop}_sense"]["ng"]),
                             current=current_of(length)) for loop in bias.INJECTORS]
    monkeypatch.setattr(bias, "injector_table", table)


def test_startup_search_grows_only_the_short_copy_then_the_injector(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    fake_injectors(monkeypatch, lambda loop, count: 0.15 + 0.1 * count if loop == "ptc" else 0.4,
                   lambda length: 20e-12 / length)
    values = bias.starting_design()
    bias.size_startup(values, tmp_path / "cumbias_ref.spice", tmp_path / "runs")
    chosen = values["startup"]
    print(f"chosen: {chosen}")
    assert chosen["ntc_sense"]["ng"] == 1 and chosen["ptc_sense"]["ng"] == 2
    assert chosen["injector"]["l"] == 4.0


def test_startup_search_with_a_copy_that_never_suffices_fails(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    fake_injectors(monkeypatch, lambda loop, count: 0.1, lambda length: 1e-12)
    with pytest.raises(bias.SizingError, match="NTC injector stays 0.100 V below its threshold") as error:
        bias.size_startup(bias.starting_design(), tmp_path / "cumbias_ref.spice", tmp_path / "runs")
    print(error.value)


def test_startup_search_with_an_injector_that_always_leaks_fails(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    fake_injectors(monkeypatch, lambda loop, count: 0.5, lambda length: 1e-9)
    with pytest.raises(bias.SizingError, match="leak 1.00e-09 A at their longest") as error:
        bias.size_startup(bias.starting_design(), tmp_path / "cumbias_ref.spice", tmp_path / "runs")
    print(error.value)


def test_injector_state_against_a_lone_device(root, tmp_path):
    """The cell's NTC injector at ff_rhigh, 120 C and 3.63 V against one sg13_hv_nmos of its size at the same
    terminal voltages: the drain current within 10 %, and the model's threshold within 0.1 V of the gate voltage at
    which the lone device carries 0.1 uA times W/L."""
    values = design.load_bias(root / "design/bias.toml")
    corner = next(corner for corner in ngspice.corners(root / bias.LIMITS) if corner["name"] == "ff_rhigh")
    cell = root / "cells/cumbias_ref.spice"
    rows = bias.injector_table(cell, values, tmp_path / "cell", [corner])
    row = next(row for row in rows if row[1] == 120.0 and row[2] == 3.63 and row[3] == "ntc")

    # Read the injector's drain voltage in the cell
    drain = run_deck(tmp_path, "\n".join([
        "* cell", *kit.model_lines(corner), *bias.cell_bench(cell, values, 3.63), ".control", "set num_threads=1",
        "option temp=120", "op", "let drain = v(xref.pg1)", "print drain", ".endc", ".end", ""]))["drain"][0]

    # Run the lone device at those voltages, and find its constant-current threshold there
    injector = values["startup"]["injector"]
    target = 1e-7 * injector["w"] / injector["l"]
    lone_folder = tmp_path / "lone"
    lone_folder.mkdir()
    figures = run_deck(lone_folder, "\n".join([
        "* lone injector", *kit.model_lines(corner), f"VD d 0 {drain:.6f}", f"VG g 0 {row[4]:.6f}",
        f"XM d g 0 0 sg13_hv_nmos w={injector['w']:.2f}u l={injector['l']:.2f}u ng=1",
        ".control", "set num_threads=1", "option temp=120", "op", "let lone = @n.xm.nsg13_hv_nmos[ids]", "print lone",
        "dc vg 0.1 1.0 0.001", f"meas dc threshold when i(vd)=-{target:.4e}", "print threshold", ".endc", ".end", ""]))
    lone, threshold = figures["lone"][0], figures["threshold"][0]
    print(f"NTC injector at ff_rhigh, 120 C and 3.63 V: drain {drain:.3f} V, gate {row[4]:.4f} V; cell {row[6]:.3e} A, "
          f"lone device {lone:.3e} A; model threshold {row[5]:.3f} V, constant-current threshold {threshold:.3f} V")
    assert row[6] == pytest.approx(lone, rel=0.1)
    assert row[5] == pytest.approx(threshold, abs=0.1)
