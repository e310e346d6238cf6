"""startup bench worst-ratio pick and settle time"""

import math
import re
import shutil

import pytest

from conftest import run_deck, run_deck_output

NAMES = [f"{case}_{figure}" for case in ("ramp1", "ramp2", "offp", "offn", "offb") for figure in ("i", "r0", "rp")]


def worst_block(root):
    deck = (root / "benches/startup.sp").read_text()
    block = re.search(r"(?ms)^\* worst ratio.*?(?=^\.endc)", deck)
    assert block, "startup.sp has no worst-ratio block"
    return block[0]


def deck_with(root, ratios):
    lines = ["* worst pick", "V1 a 0 1", "R1 a 0 1k", ".control", "op"]
    lines += [f"let {name} = {value}" for name, value in ratios.items()]
    lines.append("set ramps = ( " + " ".join(f"$&{name}" for name in NAMES[:6] if name in ratios) + " )")
    lines += [worst_block(root), ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("low, high, expected", [(0.97, 1.04, 1.04), (0.96, 1.03, 0.96)])
def test_farthest_ratio_is_picked_in_either_order(root, tmp_path, low, high, expected):
    for first, second in ((low, high), (high, low)):
        ratios = dict.fromkeys(NAMES, 1.0)
        ratios["ramp2_rp"], ratios["offb_i"] = first, second
        figures = run_deck(tmp_path, deck_with(root, ratios))
        print(f"ratios {first} and {second}: iout_ratio {figures['iout_ratio']}")
        assert figures["iout_ratio"] == [pytest.approx(expected)]


def test_stuck_loop_reads_far_from_one(root, tmp_path):
    ratios = dict.fromkeys(NAMES, 1.0)
    ratios["offp_rp"] = 1e-4
    assert run_deck(tmp_path, deck_with(root, ratios))["iout_ratio"] == [pytest.approx(1e-4)]


def test_missing_ratio_fails(root, tmp_path):
    ratios = dict.fromkeys(NAMES, 1.0)
    del ratios["offn_r0"]
    with pytest.raises(AssertionError, match="offn_r0"):
        run_deck(tmp_path, deck_with(root, ratios))


def bench_folder(root, tmp_path, case):
    """A run folder with the startup deck and state file, and the case where ../cells finds it."""
    folder = tmp_path / "bench"
    folder.mkdir()
    (tmp_path / "cells").mkdir()
    shutil.copy(root / "tests" / "cases" / case / "cumbias_ref.spice", tmp_path / "cells" / "cumbias_ref.spice")
    shutil.copy(root / "benches" / "cumbias_ref_state.spice", folder)
    deck = (root / "benches" / "startup.sp").read_text()
    assert ".include ../cells/cumbias_ref.spice" in deck
    return folder, deck


def run_case(root, tmp_path, case):
    folder, deck = bench_folder(root, tmp_path, case)
    figures = run_deck(folder, deck)
    print(f"startup on {case}: {figures}")
    return figures


def run_failing_case(root, tmp_path, case):
    folder, deck = bench_folder(root, tmp_path, case)
    code, output = run_deck_output(folder, deck)
    print(f"startup on {case}, exit code {code}:\n" + "\n".join(re.findall(r"(?m)^.*(?:=|Error|outside).*$", output)))
    return output


@pytest.mark.parametrize("case, ptc, ntc, both", [("startup_ptc_slowest", 80, 40, 20), ("startup_ntc_slowest", 40, 80, 20),
                                                   ("startup_both_slowest", 20, 40, 80)])
def test_slowest_held_run_sets_settle_time(root, tmp_path, case, ptc, ntc, both):
    # Each held run is off by 100^(-t / T) after release, so it comes within 1 % at T
    expected = max(ptc, ntc, both)
    print(f"hand: PTC held {ptc} us, NTC held {ntc} us, both held {both} us, slowest {expected} us")

    figures = run_case(root, tmp_path, case)
    assert figures["settle_us"] == [pytest.approx(expected, rel=0.01)]
    assert figures["iout_ratio"] == [pytest.approx(1, abs=1e-4)]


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

    figures = run_case(root, tmp_path, "startup_overshoot")
    assert figures["settle_us"] == [pytest.approx(expected, rel=0.01)]


@pytest.mark.parametrize("case", ["startup_never_settles", "startup_settles_outside"])
def test_run_outside_at_the_end_prints_no_settle_time(root, tmp_path, case):
    # The PTC-held run ends at zero or 1.1 % low, while the other runs settle at 40 us and 20 us
    output = run_failing_case(root, tmp_path, case)
    assert re.search(r"(?m)^offp is outside 1 % of the reference point at the end", output)
    assert not re.search(r"(?m)^offn is outside|^offb is outside", output)
    assert re.search(r"(?m)^iout_ratio\s+=", output), "the bench did not run to its end"
    assert not re.search(r"(?m)^\s*settle_us\s*=", output)
