"""Prediction checks"""

import pytest

from cumbias import accuracy, design, netlist, ngspice
from cumbias.blocks import bias

KNOWN = "tests/cases/bias_known/bias.toml"
TT = ("tt = {ntc_ua = 6.75, ntc_ppm = -1374.3, ptc_ua = 3.40, ptc_ppm = 2601.5, out_0c_ua = 10.02, out_ua = 10.02, "
      "out_120c_ua = 10.02}\n")


# Relative error

@pytest.mark.parametrize("simulated", [0.0, -0.0])
def test_zero_simulated_value_is_refused(simulated):
    with pytest.raises(ValueError, match="the simulated figure is zero") as error:
        accuracy.compare(100.0, simulated)
    print(f"simulated {simulated}: {error.value}")


# 0.25 / 1.25 and 250 / 1250 round to the same double as the 0.20 tolerance
@pytest.mark.parametrize("predicted, simulated, held", [
    (1.5, 1.25, True), (1.0, 1.25, True), (1.51, 1.25, False), (0.99, 1.25, False),
    (-1500.0, -1250.0, True), (-1000.0, -1250.0, True), (-1510.0, -1250.0, False), (-990.0, -1250.0, False),
])
def test_twenty_percent_edge_on_both_sides(predicted, simulated, held):
    error, found = accuracy.compare(predicted, simulated)
    print(f"predicted {predicted}, simulated {simulated}: error {error * 100:+.2f} %, held {found}")
    assert found is held


@pytest.mark.parametrize("predicted, simulated", [(float("nan"), 1.0), (1.0, float("nan"))])
def test_nan_figure_is_never_held(predicted, simulated):
    try:
        error, held = accuracy.compare(predicted, simulated)
    except ValueError as refused:
        print(f"predicted {predicted}, simulated {simulated}: refused, {refused}")
        return
    print(f"predicted {predicted}, simulated {simulated}: error {error}, held {held}")
    assert held is False


# Missing predictions

def design_with(root, tmp_path, old, new):
    text = (root / KNOWN).read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "bias.toml"
    path.write_text(text.replace(old, new))
    return path


def refuse_runs(monkeypatch):
    def run(folder, title, body, corner):
        raise AssertionError("ngspice was run for a design that has no prediction to compare")
    monkeypatch.setattr(ngspice, "run", run)


@pytest.mark.parametrize("old, new", [
    (TT, ""),
    ("[prediction]\nwindow = [0, 120]\n", "[prediction]\n"),
])
def test_design_without_a_tt_prediction_fails_before_any_run(root, tmp_path, monkeypatch, old, new):
    monkeypatch.chdir(root)
    refuse_runs(monkeypatch)
    path = design_with(root, tmp_path, old, new)
    with pytest.raises(design.DesignError) as error:
        bias.accuracy_of(path, root / "cells/cumbias_ref.spice", tmp_path / "runs")
    print(error.value)


def test_design_without_any_prediction_fails_before_any_run(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    refuse_runs(monkeypatch)
    text = (root / KNOWN).read_text()
    path = tmp_path / "bias.toml"
    path.write_text(text[:text.index("# Prediction of this design")])
    with pytest.raises(design.DesignError, match="holds no prediction at tt") as error:
        bias.accuracy_of(path, root / "cells/cumbias_ref.spice", tmp_path / "runs")
    print(error.value)


def test_tt_prediction_without_a_slope_fails_before_any_run(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    refuse_runs(monkeypatch)
    path = design_with(root, tmp_path, "tt = {ntc_ua = 6.75, ntc_ppm = -1374.3, ptc_ua = 3.40, ptc_ppm = 2601.5, out_0c",
                       "tt = {ntc_ua = 6.75, ptc_ua = 3.40, ptc_ppm = 2601.5, out_0c")
    with pytest.raises(design.DesignError) as error:
        bias.accuracy_of(path, root / "cells/cumbias_ref.spice", tmp_path / "runs")
    print(error.value)


# Branch slopes of the whole cell against the prediction

def printed_sweep(name, slopes_ppm, points=25):
    """ngspice's print of a current that rises linearly from 0 to 120 C with the given slope around 10 uA."""
    rows = "".join(f"{k}\t{5.0 * k:e}\t{10e-6 * (1 + slopes_ppm * 1e-6 * (5.0 * k - 27)):.9e}\n" for k in range(points))
    return f"begin {name}\nIndex   temp-sweep   {name}\n{'-' * 40}\n{rows}end {name}\n"


def known_cell(root, tmp_path):
    """The known design's own schematic, which the accuracy command holds it to."""
    cell = tmp_path / "cumbias_ref.spice"
    cell.write_text(netlist.render("cumbias_ref.spice.j2", design.load_bias(root / KNOWN)))
    return cell


def accuracy_with(root, tmp_path, monkeypatch, ntc_ppm, ptc_ppm, points=25):
    monkeypatch.chdir(root)
    bodies = []

    def run(folder, title, body, corner):
        bodies.append(body)
        return printed_sweep("ntc", ntc_ppm, points) + printed_sweep("ptc", ptc_ppm, points)

    monkeypatch.setattr(ngspice, "run", run)
    rows = bias.accuracy_of(root / KNOWN, known_cell(root, tmp_path), tmp_path / "runs")
    assert "dc temp 0 120 5" in bodies[0]
    return {branch: (simulated, error, held) for branch, _, simulated, error, held in rows}


# The known design predicts -1374.3 ppm/C for the NTC branch and 2601.5 ppm/C for the PTC branch
@pytest.mark.parametrize("ntc_factor, ptc_factor, ntc_held, ptc_held", [
    (1.19, 1.21, True, False), (1.21, 1.19, False, True), (0.81, 0.79, True, False), (0.79, 0.81, False, True),
])
def test_branch_slopes_at_the_twenty_percent_edge(root, tmp_path, monkeypatch, ntc_factor, ptc_factor,
                                                  ntc_held, ptc_held):
    rows = accuracy_with(root, tmp_path, monkeypatch, -1374.3 / ntc_factor, 2601.5 / ptc_factor)
    print(f"ntc simulated {rows['ntc'][0]:.1f}, error {rows['ntc'][1] * 100:+.2f} %; "
          f"ptc simulated {rows['ptc'][0]:.1f}, error {rows['ptc'][1] * 100:+.2f} %")
    assert rows["ntc"][0] == pytest.approx(-1374.3 / ntc_factor, rel=1e-4)
    assert (rows["ntc"][2], rows["ptc"][2]) == (ntc_held, ptc_held)


@pytest.mark.parametrize("points", [24, 26])
def test_cell_sweep_of_the_wrong_length_fails(root, tmp_path, monkeypatch, points):
    with pytest.raises(ngspice.SimulationError, match=f"{points} points, not 25") as error:
        accuracy_with(root, tmp_path, monkeypatch, -1374.3, 2601.5, points)
    print(error.value)


# Gains in V/V

# 77.90 dB is 7852 V/V; 20 % up is +1.584 dB and 20 % down is -1.938 dB
@pytest.mark.parametrize("offset_db, held", [
    (6.02, False), (15.5, False), (1.58, True), (1.59, False), (-1.93, True), (-1.94, False), (-6.02, False),
])
def test_gain_is_compared_in_volts_per_volt(offset_db, held):
    error, found = accuracy.compare_figure("dc_gain_db", 77.90 + offset_db, 77.90)
    print(f"77.90 dB against {77.90 + offset_db:.2f} dB: error {error * 100:+.1f} % in V/V, held {found}; "
          f"in dB it would read {offset_db / 77.90 * 100:+.1f} %")
    assert found is held


@pytest.mark.parametrize("predicted, simulated, held", [(0.35, 0.83, False), (0.83, 0.35, False), (0.90, 0.83, True)])
def test_gain_change_is_compared_as_a_difference_in_db(predicted, simulated, held):
    error, found = accuracy.compare_figure("gain_change_db", predicted, simulated)
    ratios = (10 ** (predicted / 20), 10 ** (simulated / 20))
    print(f"{predicted} against {simulated} dB: error {error * 100:+.1f} %, held {found}; the ratios "
          f"{ratios[0]:.3f} and {ratios[1]:.3f} differ by {abs(ratios[0] / ratios[1] - 1) * 100:.1f} %")
    assert found is held


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_gain_that_is_not_a_number_is_refused(value):
    with pytest.raises(ValueError, match="not a number"):
        accuracy.compare_figure("dc_gain_db", value, 77.9)
    with pytest.raises(ValueError, match="not a number"):
        accuracy.compare_figure("dc_gain_db", 77.9, value)


def test_shown_gain_gives_volts_per_volt_and_db():
    print(accuracy.shown("dc_gain_db", 77.9), accuracy.shown("ugf_mhz", 25.0))
    assert accuracy.shown("dc_gain_db", 77.9) == "7852 V/V (77.90 dB)"
    assert accuracy.shown("ugf_mhz", 25.0) == "25.00"
