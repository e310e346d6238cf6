"""Reference sizing"""

import pytest

from cumbias import accuracy, kit, ngspice
from cumbias.blocks import bias


def test_slope_of_two_point_table():
    # 9.0 uA at 0 C and 10.2 uA at 120 C around 10.0 uA at 27 C: 1.2 / (10 x 120) x 1e6 = 1000 ppm/C
    assert bias.slope_ppm([9.0e-6, 10.2e-6], 10.0e-6, 120) == pytest.approx(1000.0)
    assert bias.slope_ppm([10.2e-6, 9.0e-6], 10.0e-6, 120) == pytest.approx(-1000.0)
    assert bias.box_ppm([10.2e-6, 9.0e-6], 10.0e-6, 120) == pytest.approx(1000.0)
    assert bias.box_ppm([9.0e-6, 10.2e-6], 10.0e-6, 60) == pytest.approx(2000.0)


def test_zero_nominal_is_refused():
    with pytest.raises(ValueError):
        bias.box_ppm([1.0, 2.0], 0.0)


@pytest.mark.parametrize("options", [
    [("a", {"tt": 50.0, "ss": 200.0}), ("b", {"tt": 150.0, "ss": 100.0})],
    [("b", {"ss": 100.0, "tt": 150.0}), ("a", {"ss": 200.0, "tt": 50.0})],
])
def test_least_worst_case_is_chosen_in_either_order(options):
    label, worst = bias.least_worst(options)
    print(f"chose {label} with worst {worst}")
    assert (label, worst) == ("b", 150.0)


def test_no_option_fails():
    with pytest.raises(bias.SizingError):
        bias.least_worst([])


@pytest.mark.parametrize("text", ["120:0", "0:abc", "0", "0:120:5", "0:121", "-80:120", "0:0"])
def test_garbled_window_fails(text):
    with pytest.raises(bias.SizingError):
        bias.parse_window(text)


def test_window_reads():
    assert bias.parse_window("0:120") == (0.0, 120.0)


def test_missing_sweep_table_fails():
    output = "begin sweep0\n0\t0.0\t1e-6\n1\t5.0\t1.1e-6\nend sweep0\nbegin nominal0\ni(vout) = 1.05e-6\nend nominal0\n"
    assert bias.read_sweeps(output, 1, 2) == [([1e-6, 1.1e-6], 1.05e-6)]
    with pytest.raises(ngspice.SimulationError, match="no table sweep1"):
        bias.read_sweeps(output, 2, 2)
    with pytest.raises(ngspice.SimulationError, match="2 points, not 3"):
        bias.read_sweeps(output, 1, 3)
    with pytest.raises(ngspice.SimulationError, match="cannot read"):
        ngspice.table(output.replace("1.1e-6", "1.1e-6x"), "sweep0")


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError):
        bias.size("0:120", kit_name="nokit")


def test_unreachable_coefficient_fails_and_writes_nothing(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    out = tmp_path / "bias.toml"
    with pytest.raises(bias.SizingError, match="no design meets 1 ppm/C"):
        bias.size("0:120", out, max_ppm=1.0, folder=tmp_path / "runs")
    assert not out.exists()


@pytest.mark.parametrize("predicted, simulated, held", [
    (1.19, 1.0, True), (1.21, 1.0, False), (0.81, 1.0, True), (0.79, 1.0, False),
    (-1000.0, 1000.0, False), (-1100.0, -1000.0, True),
])
def test_prediction_tolerance_both_sides(predicted, simulated, held):
    assert accuracy.compare(predicted, simulated)[1] is held


def test_same_length_keeps_the_resistance():
    # rsh 260 ohm/sq and 55 ohm um of heads: 13.60 um at 1 um is 3536 + 55 = 3591 ohm; at 13.45 um
    # the same needs w = (3497 + 55) / 3591 = 0.989 um
    found = bias.same_length(13.60, 13.45, 1.0)
    print(found)
    assert found == {"w": 0.99, "l": 13.45}
    resistance = lambda w, l: 260 * l / w + 55 / w
    assert resistance(found["w"], found["l"]) == pytest.approx(resistance(1.0, 13.60), rel=0.01)
