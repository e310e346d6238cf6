"""iref bench against hand calculations"""

import re
import shutil

import pytest

from conftest import run_deck


def bench_folder(root, tmp_path, case):
    """A run folder with the iref deck and state file, and the case where ../cells finds it."""
    folder = tmp_path / "bench"
    folder.mkdir(parents=True)
    (tmp_path / "cells").mkdir()
    shutil.copy(root / "tests" / "cases" / case / "cumbias_ref.spice", tmp_path / "cells" / "cumbias_ref.spice")
    shutil.copy(root / "benches" / "cumbias_ref_state.spice", folder)
    deck = (root / "benches" / "iref.sp").read_text()
    assert ".include ../cells/cumbias_ref.spice" in deck
    return folder, deck


def run_case(root, tmp_path, case, temperature=None, supply=None):
    """Run the iref deck on a case, at .temp and .param vdd as signoff sets them where given."""
    folder, deck = bench_folder(root, tmp_path, case)
    title, rest = deck.split("\n", 1)
    if temperature is not None:
        rest = f".temp {temperature}\n{rest}"
    if supply is not None:
        assert rest.count(".param vdd=3.3\n") == 1
        rest = rest.replace(".param vdd=3.3\n", f".param vdd={supply}\n")
    figures = run_deck(folder, f"{title}\n{rest}")
    where = "".join(f" at {value} {unit}" for value, unit in ((temperature, "C"), (supply, "V")) if value is not None)
    print(f"iref on {case}{where}: {figures}")
    return figures


def line_by_hand(slope_per_volt):
    """Line figure of I = 10 uA (1 + s u + 0.05 u^2), u = VDD - 3.3 V; the square term cancels over 3.0 V to 3.6 V."""
    def current(supply):
        u = supply - 3.3
        return 10 * (1 + slope_per_volt * u + 0.05 * u * u)
    return abs(current(3.6) - current(3.0)) / (current(3.3) * 0.6) * 100


def test_box_coefficient_of_known_current(root, tmp_path):
    # I(T) = 10 uA (1 + 2e-3 d - 3e-5 d^2), d = T - 27. On the 5 C grid the greatest
    # value is at 60 C (1.03333) and the least at 0 C (0.92413), so the box coefficient
    # is (1.03333 - 0.92413) / 120 * 1e6 = 910.0 ppm/C.
    greatest = 1 + 2e-3 * 33 - 3e-5 * 33 ** 2
    least = 1 + 2e-3 * -27 - 3e-5 * 27 ** 2
    expected = (greatest - least) / 120 * 1e6
    assert abs(expected - 910.0) < 0.1

    figures = run_case(root, tmp_path, "iref_known")
    assert abs(figures["tc_ppm"][0] - expected) < 0.01 * expected

    # sourced current is positive, at the run's 27 C, at 1.0 V and at 2.3 V
    assert [round(value, 3) for value in figures["iref_ua"]] == [10.0, 10.0]


def test_box_coefficient_uses_magnitude_of_nominal(root):
    deck = (root / "benches/iref.sp").read_text()
    assert re.search(r"abs\(i\(vdist\)\) \* 120", deck)


def test_line_against_separate_supply_runs(root, tmp_path):
    # s = 0.02 + 1e-4 (120 - 27) = 0.0293 per volt at 120 C, so 2.93 %/V. A figure from one
    # side of 3.3 V would read 2.93 + 1.5 %/V, and one at 27 C would read 2.0 %/V.
    expected = line_by_hand(0.0293)
    print(f"hand: line_pct_v {expected:.4f} %/V")

    figures = run_case(root, tmp_path / "bench_run", "iref_line_rising", temperature=120)

    # Run each supply apart, one folder each, and take the current at 1.0 V
    currents = {}
    for supply in (3.0, 3.3, 3.6):
        separate = run_case(root, tmp_path / f"vdd{supply}", "iref_line_rising", temperature=120, supply=supply)
        currents[supply] = separate["iref_ua"][0]
    apart = abs(currents[3.6] - currents[3.0]) / (currents[3.3] * 0.6) * 100
    print(f"separate runs: {currents} uA, line {apart:.4f} %/V; bench: line_pct_v {figures['line_pct_v']}")

    assert apart == pytest.approx(expected, rel=1e-3)
    assert figures["line_pct_v"] == [pytest.approx(apart, rel=0.01)]


def test_falling_line_reads_as_rising(root, tmp_path):
    # s = +0.02 or -0.02 per volt at 27 C, so 2.0 %/V either way
    expected = line_by_hand(0.02)
    print(f"hand: line_pct_v {expected:.4f} %/V")

    lines = {}
    for case, rises in (("iref_line_rising", True), ("iref_line_falling", False)):
        # Check the case's direction at 3.6 V in a run of its own
        high = run_case(root, tmp_path / f"{case}_high", case, supply=3.6)["iref_ua"][0]
        assert (high > 10.0) == rises

        lines[case] = run_case(root, tmp_path / case, case)["line_pct_v"]
    print(f"line_pct_v rising {lines['iref_line_rising']}, falling {lines['iref_line_falling']}")
    assert lines["iref_line_rising"] == [pytest.approx(expected, rel=1e-4)]
    assert lines["iref_line_falling"] == [pytest.approx(lines["iref_line_rising"][0], rel=1e-6)]


def test_supply_back_at_nominal_after_line_sweep(root, tmp_path):
    # Only at 3.3 V is the current 10 uA at every temperature. At 3.6 V it would read
    # 10.105 uA at 27 C and a box coefficient of 0.0036 / 1.0105 / 120 * 1e6 = 29.7 ppm/C.
    figures = run_case(root, tmp_path, "iref_line_rising")
    assert figures["iref_ua"] == [pytest.approx(10.0, rel=1e-6), pytest.approx(10.0, rel=1e-6)]
    assert abs(figures["tc_ppm"][0]) < 0.1


# Box coefficient with the greatest and least current in either order
SHAPES = {
    "iref_cold_greatest": lambda t: 1 - 1e-3 * (t - 27),
    "iref_hot_greatest": lambda t: 1 + 1e-3 * (t - 27),
    "iref_peak_middle": lambda t: 1 - 5e-5 * ((t - 45) ** 2 - 324),
    "iref_dip_middle": lambda t: 1 + 5e-5 * ((t - 45) ** 2 - 324),
}


def box_by_hand(shape):
    """Box coefficient in ppm/C of 10 uA times shape(T) on the bench's 5 C grid, over its value at 27 C."""
    values = [shape(temperature) for temperature in range(0, 121, 5)]
    return (max(values) - min(values)) / (shape(27) * 120) * 1e6


def swept_current(folder):
    """{temperature: current in uA} from the iref_temp.data that the bench writes."""
    rows = (folder / "iref_temp.data").read_text().split("\n")[1:]
    return {round(float(row.split()[0])): float(row.split()[1]) for row in rows if row.strip()}


# Cold and hot ends read 0.12 apart on 1.0 at 27 C, so 1000 ppm/C. Peak and dip lie at
# 45 C, 5e-5 * 75^2 = 0.28125 from the value at 120 C, so 2343.75 ppm/C. Taking 0 C as
# the far end would read 843.75 ppm/C instead.
@pytest.mark.parametrize("case, greatest_at, least_at, expected", [
    ("iref_cold_greatest", 0, 120, 1000.0), ("iref_hot_greatest", 120, 0, 1000.0),
    ("iref_peak_middle", 45, 120, 2343.75), ("iref_dip_middle", 120, 45, 2343.75),
])
def test_box_coefficient_in_either_order(root, tmp_path, case, greatest_at, least_at, expected):
    assert box_by_hand(SHAPES[case]) == pytest.approx(expected, rel=1e-9)
    print(f"hand: {case} greatest at {greatest_at} C, least at {least_at} C, tc_ppm {expected:.2f}")

    figures = run_case(root, tmp_path, case)

    # Check where the swept current is greatest and least
    swept = swept_current(tmp_path / "bench")
    greatest, least = max(swept, key=swept.get), min(swept, key=swept.get)
    print(f"swept: {len(swept)} points, greatest {swept[greatest]:.4f} uA at {greatest} C, "
          f"least {swept[least]:.4f} uA at {least} C")
    assert sorted(swept) == list(range(0, 121, 5))
    assert (greatest, least) == (greatest_at, least_at)

    assert figures["iref_ua"][0] == pytest.approx(10.0, rel=1e-6)
    assert figures["tc_ppm"] == [pytest.approx(expected, rel=1e-3)]
