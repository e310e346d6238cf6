"""startup bench worst-ratio pick and settle time"""

import importlib.util
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

# Give the stand-ins a header without the kit's models, since they are behavioural
IDEAL_HEADER = ".option seed=1\n.temp 27\n.param vdd=3.3\n"

# Load the bench's script as a module
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)


def run_bench(root, folder, case, header=IDEAL_HEADER, left_out=()):
    """Run benches/startup.py on a case as signoff does, and return its exit code and output."""
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    netlist = root / "tests" / "cases" / case / "cumbias_ref.spice"
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="3.3",
                       SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    for name in left_out:
        del environment[name]
    result = subprocess.run([sys.executable, "benches/startup.py"], cwd=root, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"startup on {case}, exit code {result.returncode}:\n{output}")
    return result.returncode, output


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def write_table(path, heading, rows):
    path.write_text("\n".join([heading] + [" ".join(f"{value:.8e}" for value in row) for row in rows]) + "\n")
    return path


# Worst ratio

@pytest.mark.parametrize("low, high, expected", [(0.97, 1.04, 1.04), (0.96, 1.03, 0.96)])
def test_farthest_ratio_is_picked_in_either_order(low, high, expected):
    for first, second in ((low, high), (high, low)):
        values = [1.0] * 13 + [first, second]
        print(f"ratios {first} and {second}: iout_ratio {startup.farthest(values)}")
        assert startup.farthest(values) == pytest.approx(expected)


def test_stuck_loop_reads_far_from_one():
    assert startup.farthest([1.0] * 14 + [1e-4]) == pytest.approx(1e-4)


def test_ratio_that_is_not_a_number_fails():
    with pytest.raises(startup.BenchError, match="offn: r0 of 0.7 over the reference point's 0 is not a number"):
        startup.ratios("offn", (1e-5, 0.7, 0.1), (1e-5, 0.0, 0.1))
    with pytest.raises(startup.BenchError, match="offp: i of nan"):
        startup.ratios("offp", (math.nan, 0.7, 0.1), (1e-5, 0.7, 0.1))


# Tables

def test_table_is_read(tmp_path):
    table = write_table(tmp_path / "run.txt", " time i(vdist) v(xref.r0) v(xref.rp)", [(0, 1e-5, 0.7, 0.1), (1e-6, 2e-5, 0.8, 0.2)])
    assert startup.read_run(table) == ([0, 1e-6], [(1e-5, 0.7, 0.1), (2e-5, 0.8, 0.2)])


@pytest.mark.parametrize("heading, rows, message", [
    (" time i(vdist) v(xref.r0)", [(0, 1e-5, 0.7)], "cannot read the heading"),
    (" time i(vdist) v(xref.r0) v(xref.rp)", [(0, 1e-5, 0.7)], "cannot read '0.00000000e\\+00"),
    (" time i(vdist) v(xref.r0) v(xref.rp)", [], "holds no values"),
], ids=["missing_column", "short_row", "empty"])
def test_garbled_table_fails(tmp_path, heading, rows, message):
    table = write_table(tmp_path / "run.txt", heading, rows)
    with pytest.raises(startup.BenchError, match=message):
        startup.read_run(table)


def test_unreadable_value_and_missing_table_fail(tmp_path):
    table = tmp_path / "run.txt"
    table.write_text(" time i(vdist) v(xref.r0) v(xref.rp)\n 0 1e-5 seven 0.1\n")
    with pytest.raises(startup.BenchError, match="cannot read ' 0 1e-5 seven 0.1'|cannot read '0 1e-5 seven 0.1'"):
        startup.read_run(table)
    with pytest.raises(startup.BenchError, match="ngspice wrote no"):
        startup.read_run(tmp_path / "absent.txt")


# Settle time

def test_settle_time_interpolates_the_last_crossing():
    # 3 % out at 10 us and 0 % at 20 us, so the 1 % level lies two thirds of the way
    times, currents = [0, 10e-6, 20e-6, 30e-6], [0, 1.03, 1.0, 1.0]
    assert startup.settle_time(times, currents, 1.0) == pytest.approx(10e-6 + 10e-6 * 2 / 3)


def test_settle_time_just_inside_and_just_outside_the_band():
    times = [0, 10e-6, 20e-6]
    assert startup.settle_time(times, [0, 1.0099, 1.0], 1.0) == pytest.approx(10e-6 * 0.99 / (1 - 0.0099))
    assert startup.settle_time(times, [0, 1.0, 1.0101], 1.0) is None


def test_nan_counts_as_outside():
    times = [0, 10e-6, 20e-6, 30e-6]
    assert startup.settle_time(times, [1.0, math.nan, 1.0, 1.0], 1.0) == pytest.approx(20e-6)
    assert startup.settle_time(times, [1.0, 1.0, 1.0, math.nan], 1.0) is None


# Whole bench on stand-ins

@pytest.mark.parametrize("case, ptc, ntc, both", [("startup_ptc_slowest", 80, 40, 20), ("startup_ntc_slowest", 40, 80, 20),
                                                   ("startup_both_slowest", 20, 40, 80)])
def test_slowest_held_run_sets_settle_time(root, tmp_path, case, ptc, ntc, both):
    # Each held run is off by 100^(-t / T) after release, so it comes within 1 % at T
    expected = max(ptc, ntc, both)
    print(f"hand: PTC held {ptc} us, NTC held {ntc} us, both held {both} us, slowest {expected} us")

    code, output = run_bench(root, tmp_path / "run", case)
    assert code == 0, output
    assert figures(output)["settle_us"] == pytest.approx(expected, rel=0.01)
    assert figures(output)["iout_ratio"] == pytest.approx(1, abs=1e-4)


def test_settle_waits_for_the_last_return(root, tmp_path):
    # The PTC-held run is off by e(t) = 0.05 exp(-t / 30 us) - exp(-t / 5 us). It comes within
    # 1 % near 16 us, leaves again near 21 us, peaks at 1.6 % and returns for good near 48 us.
    def error(t):
        return 0.05 * math.exp(-t / 30) - math.exp(-t / 5)

    def crossing(level, low, high):
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if (error(middle) - level) * (error(low) - level) > 0 else (low, middle)
        return low

    peak = math.log(1 / (0.05 * 5 / 30)) / (1 / 5 - 1 / 30)
    first = crossing(-0.01, 0, peak)
    leaves = crossing(0.01, first, peak)
    expected = crossing(0.01, peak, 200)
    print(f"hand: within 1 % at {first:.2f} us, out at {leaves:.2f} us, peak {error(peak) * 100:.2f} % at {peak:.2f} us, "
          f"settled at {expected:.2f} us")
    assert first < leaves < peak < expected and error(peak) > 0.01

    code, output = run_bench(root, tmp_path / "run", "startup_overshoot")
    assert code == 0, output
    assert figures(output)["settle_us"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("case", ["startup_never_settles", "startup_settles_outside"])
def test_run_outside_at_the_end_prints_no_settle_time(root, tmp_path, case):
    # The PTC-held run ends at zero or 1.1 % low, while the other runs settle at 40 us and 20 us
    code, output = run_bench(root, tmp_path / "run", case)
    assert code == 0, output
    assert re.search(r"(?m)^offp is outside 1 % of the reference point at the end", output)
    assert not re.search(r"(?m)^offn is outside|^offb is outside", output)
    assert "iout_ratio" in figures(output), "the bench did not run to its end"
    assert "settle_us" not in figures(output)


def test_fails_without_setting_file_or_simulation(root, tmp_path):
    # Leave out the header's variable
    code, output = run_bench(root, tmp_path / "unset", "startup_ptc_slowest", left_out=["SIGNOFF_HEADER"])
    assert code != 0 and "startup: SIGNOFF_HEADER is not set" in output and "iout_ratio" not in output

    # Name a missing netlist
    code, output = run_bench(root, tmp_path / "absent", "startup_absent")
    assert code != 0 and "startup: no file " in output and "iout_ratio" not in output

    # Drop vdd from the header
    code, output = run_bench(root, tmp_path / "novdd", "startup_ptc_slowest", header=".option seed=1\n.temp 27\n")
    assert code != 0 and re.search(r"startup: ngspice failed: .*vdd", output) and "iout_ratio" not in output


# Solver attempts

def fake_ngspice(monkeypatch, failures):
    """run_ngspice replaced: the first failures raise their messages, and a run after them writes a table."""
    calls = []

    def run(folder, name, deck, results=()):
        calls.append(deck)
        if len(calls) <= len(failures):
            raise startup.BenchError(f"ngspice failed: {failures[len(calls) - 1]}; see {folder}/{name}.log")
        (folder / startup.RESULTS).write_text("time i(vdist) v(xref.r0) v(xref.rp)\n0 1e-5 0.7 0.1\n")
    monkeypatch.setattr(startup, "run_ngspice", run)
    return calls


STALL = 'doAnalyses: TRAN:  Timestep too small; time = 0.000256523, timestep = 6.25e-18: trouble with node "xref.vdd"'


@pytest.mark.parametrize("stalls", [0, 1, 2])
def test_stalled_run_is_run_again_with_the_next_options(tmp_path, monkeypatch, stalls):
    calls = fake_ngspice(monkeypatch, [STALL] * stalls)
    table = startup.run_attempts(tmp_path, lambda options: options, "startup: tt at 27 C: offp")
    print(f"{stalls} stops: options used {calls}")
    assert calls == list(startup.ATTEMPTS[:stalls + 1]) and table == ([0.0], [(1e-5, 0.7, 0.1)])


def test_run_stalled_with_every_option_set_fails(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, [STALL] * len(startup.ATTEMPTS))
    with pytest.raises(startup.BenchError, match="Timestep too small") as error:
        startup.run_attempts(tmp_path, lambda options: options, "startup: tt at 27 C: offp")
    print(f"{len(calls)} runs: {error.value}")
    assert len(calls) == len(startup.ATTEMPTS)


@pytest.mark.parametrize("message", ["Error: unknown subckt: xref vdd 0 amp dist cumbias_ref", "exit code 1"])
def test_other_failure_is_not_run_again(tmp_path, monkeypatch, message):
    calls = fake_ngspice(monkeypatch, [message, message])
    with pytest.raises(startup.BenchError) as error:
        startup.run_attempts(tmp_path, lambda options: options, "startup: tt at 27 C: offp")
    print(f"{len(calls)} run: {error.value}")
    assert len(calls) == 1
