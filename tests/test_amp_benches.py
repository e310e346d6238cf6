"""Amplifier benches against hand calculations"""

import cmath
import math
import re
import shutil

import pytest

from conftest import pole, run_deck, run_deck_output, two_pole_figures

TEMPERATURES = list(range(0, 121, 10))


def bench_folder(root, tmp_path, bench, cell):
    """A run folder with the bench's deck and state file, and the cell where ../cells finds it, unless cell is None."""
    folder = tmp_path / "bench"
    folder.mkdir()
    (tmp_path / "cells").mkdir()
    if cell is not None:
        shutil.copy(cell, tmp_path / "cells" / "cumbias_amp.spice")
    shutil.copy(root / "benches" / "cumbias_ref_state.spice", folder)
    deck = (root / "benches" / f"{bench}.sp").read_text()
    assert ".include ../cells/cumbias_amp.spice" in deck
    return folder, deck


def run_case(root, tmp_path, bench, case):
    folder, deck = bench_folder(root, tmp_path, bench, root / "tests" / "cases" / case / "cumbias_amp.spice")
    figures = run_deck(folder, deck)
    print(f"{bench} on {case}: {figures}")
    return figures


def run_failing_case(root, tmp_path, bench, case):
    cell = None if case is None else root / "tests" / "cases" / case / "cumbias_amp.spice"
    folder, deck = bench_folder(root, tmp_path, bench, cell)
    code, output = run_deck_output(folder, deck)
    print(f"{bench} on {case}, exit code {code}:\n" + "\n".join(re.findall(r"(?m)^.*(?:=|Error).*$", output)))
    return output


def drift_table(output):
    """{temperature: loop gain in dB} from the drift bench's printed table."""
    rows = re.findall(r"(?m)^\d+\t(\S+)\t(\S+)\t?$", output)
    return {round(float(temperature)): float(gain) for temperature, gain in rows}


@pytest.mark.parametrize("case", ["amp_two_pole", "amp_two_pole_swapped"])
def test_loop_on_two_poles(root, tmp_path, case):
    # gm R = 1 mS * 100 kohm in each stage, so A = 1e4; the poles are 100 kohm with 1.59155 nF
    # and with 79.5775 fF, 1 kHz and 20 MHz. The 1 ohm output and 100 fF input load by less
    # than 0.01 dB and 0.1 degree, and are left out.
    expected = two_pole_figures(1e4, pole(100e3, 1.59155e-9), pole(100e3, 79.5775e-15))
    print(f"hand: {expected}")
    assert expected["ugf_mhz"] == pytest.approx(9.10, abs=0.01)
    assert expected["phase_margin_deg"] == pytest.approx(65.5, abs=0.1)

    figures = run_case(root, tmp_path, "loop", case)
    for name, value in expected.items():
        assert figures[name] == [pytest.approx(value, rel=0.02)], name


def test_loop_counts_output_loading(root, tmp_path):
    # T = A Z / (Z + 10 kohm), with Z = 50 kohm || (5 pF + 2 pF), found by bisection. Here
    # voltage injection alone reads the crossing 2 % low and the margin 7 degrees high.
    def loop_gain(frequency):
        s = 2j * math.pi * frequency
        gain = 1e4 / ((1 + s * 100e3 * 1.59155e-9) * (1 + s * 100e3 * 79.5775e-15))
        load = 1 / (1 / 50e3 + s * 7e-12)
        return gain * load / (load + 10e3)

    low, high = 1e5, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle)) > 1 else (low, middle)
    expected = {"dc_gain_db": 20 * math.log10(abs(loop_gain(10))), "ugf_mhz": low / 1e6,
                "phase_margin_deg": 180 + math.degrees(cmath.phase(loop_gain(low)))}
    print(f"hand: {expected}")

    figures = run_case(root, tmp_path, "loop", "amp_loaded_output")
    for name, value in expected.items():
        assert figures[name] == [pytest.approx(value, rel=0.02)], name


@pytest.mark.parametrize("case, tc1", [("amp_drift_rising", 2e-3), ("amp_drift_falling", -2e-3)])
def test_drift_greatest_minus_least(root, tmp_path, case, tc1):
    # A(T) = 1 mS * R(T), R(T) = 1 Mohm (1 + tc1 (T - 27)), less the roll-off of the 15.9155 fF pole at 10 Hz
    gains = []
    for temperature in TEMPERATURES:
        resistance = 1e6 * (1 + tc1 * (temperature - 27))
        gains.append(20 * math.log10(1e-3 * resistance) - 10 * math.log10(1 + (10 / pole(resistance, 15.9155e-15)) ** 2))
    expected = max(gains) - min(gains)
    print(f"hand: gain {gains[0]:.4f} dB at 0 C and {gains[-1]:.4f} dB at 120 C, change {expected:.4f} dB")

    figures = run_case(root, tmp_path, "drift", case)
    assert figures["gain_change_db"] == [pytest.approx(expected, rel=0.02)]


@pytest.mark.parametrize("case, rising, falling", [("amp_slew_rise_slow", 20e-6, 30e-6), ("amp_slew_fall_slow", 30e-6, 15e-6)])
def test_step_takes_slower_edge(root, tmp_path, case, rising, falling):
    # slope = I / 1 pF, in V/us
    expected = min(rising, falling) / 1e-12 / 1e6
    print(f"hand: rising {rising / 1e-12 / 1e6:g} V/us, falling {falling / 1e-12 / 1e6:g} V/us, slower {expected:g} V/us")

    figures = run_case(root, tmp_path, "step", case)
    assert figures["slew_vus"] == [pytest.approx(expected, rel=0.02)]


def test_step_fall_measures_start_at_falling_edge(root):
    deck = (root / "benches" / "step.sp").read_text()
    points = re.search(r"(?m)^VINP inp 0 pwl\(([^)]*)\)", deck)[1].split()
    times, levels = points[0::2], [float(level) for level in points[1::2]]
    falling = next(times[k] for k in range(1, len(levels)) if levels[k] == 2.15 and levels[k + 1] < levels[k])
    starts = re.findall(r"(?m)^meas tran fall_\w+ .* td=(\S+)$", deck)
    print(f"input falls from {falling}, fall measures start at {starts}")
    assert starts == [falling, falling]


def test_loop_fails_without_unity_crossing(root, tmp_path):
    # gain 0.5, so the loop gain stays near -6 dB
    output = run_failing_case(root, tmp_path, "loop", "amp_low_gain")
    assert re.search(r"(?m)^probe_gain_db\s+=\s+-6\.0", output), "the bench did not get as far as the crossing"
    assert re.search(r"(?m)^Error: measure\s+probe_unity_hz\b", output)
    assert not re.search(r"(?m)^\s*(dc_gain_db|ugf_mhz|phase_margin_deg)\s*=", output)


def test_step_fails_short_of_80_percent(root, tmp_path):
    # output clamped near 1.82 V, under the 1.95 V level
    output = run_failing_case(root, tmp_path, "step", "amp_short_swing")
    # 20 % level 10 ns after the 0.1 us step, at 20 V/us
    assert re.search(r"(?m)^rise_low_s\s+=\s+1\.10\d*e-07", output), "the bench did not get as far as the 80 % level"
    assert re.search(r"(?m)^Error: measure\s+rise_high_s\b", output)
    assert not re.search(r"(?m)^\s*slew_vus\s*=", output)


def test_supply_current(root, tmp_path):
    # 3.3 V / 33 kohm, and 10 uA out of each of the reference's outputs
    expected = 3.3 / 33e3 * 1e6 + 20
    print(f"hand: {expected:g} uA")

    figures = run_case(root, tmp_path, "supply", "amp_supply")
    assert figures["idd_ua"] == [pytest.approx(expected, rel=1e-3)]


def test_psrr_at_1k(root, tmp_path):
    # out = (A inp + 0.5 vdd) / (1 + A) with A = 1e4, so out / vdd = 0.5 / 10001
    expected = -20 * math.log10(0.5 / (1 + 1e4))
    print(f"hand: {expected:.4f} dB")

    figures = run_case(root, tmp_path, "psrr", "amp_psrr")
    assert figures["psrr_1k_db"] == [pytest.approx(expected, rel=1e-3)]


def test_offset(root, tmp_path):
    # out = A (inp + 2 mV) / (1 + A) with A = 1e5 and inp = 1.65 V
    gain = 1e5
    expected = (gain * (1.65 + 2e-3) / (1 + gain) - 1.65) * 1e3
    print(f"hand: {expected:.5f} mV")

    figures = run_case(root, tmp_path, "offset", "amp_offset")
    assert figures["vos_mv"] == [pytest.approx(expected, rel=1e-3)]


# Cells without the node or source that a bench measures; None stands for no cell file at all
@pytest.mark.parametrize("bench, figure, case", [
    ("psrr", "psrr_1k_db", None), ("psrr", "psrr_1k_db", "amp_no_output_port"),
    ("psrr", "psrr_1k_db", "amp_undriven_output"),
    ("supply", "idd_ua", None), ("supply", "idd_ua", "amp_no_supply_port"), ("supply", "idd_ua", "amp_off_supply"),
    ("offset", "vos_mv", None), ("offset", "vos_mv", "amp_no_output_port"),
])
def test_bench_without_its_input_prints_an_error(root, tmp_path, bench, figure, case):
    output = run_failing_case(root, tmp_path, bench, case)
    errors = re.findall(r"(?m)^.*(?:Error|Too many).*$", output)
    print(f"{bench} on {case or 'no cell file'}: {len(errors)} error lines, first {errors[:1]}")
    assert re.search(r"(?m)^\s*Error\b", output)
    assert not re.search(rf"(?m)^\s*{figure}\s*=", output)


def test_drift_against_separate_loop_runs(root, tmp_path):
    cell = root / "cells" / "cumbias_amp.spice"
    (tmp_path / "drift").mkdir()
    folder, deck = bench_folder(root, tmp_path / "drift", "drift", cell)
    code, output = run_deck_output(folder, deck)
    assert code == 0 and "Error" not in output, output[-2000:]
    table = drift_table(output)
    print(f"drift on {cell}: {table}")
    assert sorted(table) == TEMPERATURES

    # Set the temperature by .temp, as signoff does, one run folder each
    separate = {}
    for temperature in (0, 120):
        (tmp_path / f"loop{temperature}").mkdir()
        folder, deck = bench_folder(root, tmp_path / f"loop{temperature}", "loop", cell)
        title, rest = deck.split("\n", 1)
        separate[temperature] = run_deck(folder, f"{title}\n.temp {temperature}\n{rest}")["dc_gain_db"][0]
        print(f"loop at {temperature} C: dc_gain_db {separate[temperature]}, drift {table[temperature]}")
        assert separate[temperature] == pytest.approx(table[temperature], abs=0.05)

    # A cell whose gain hardly moves could not show that the temperature reached its devices.
    assert abs(separate[0] - separate[120]) > 0.1
