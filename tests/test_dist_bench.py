"""dist bench against hand calculations"""

import re
import shutil

import pytest

from conftest import run_deck, run_deck_output

CELLS = ("cumbias_ref", "cumbias_dist")
FIGURES = re.compile(r"(?m)^\s*(copy_error_pct|rout_mohm)\s*=")
SWEEP = "dc vout 1.0 3.0 0.5\n"

# (a_k, r_k in ohm) of OUT1 to OUT4 in each case, where output k sinks a_k Iin + V / r_k
KNOWN = [(1.02, 50e6), (0.97, 100e6), (1.0, 200e6), (0.99, 400e6)]
WORST_FIRST = [(1.03, 30e6), (0.98, 60e6), (1.01, 120e6), (0.975, 90e6)]


def bench_folder(root, tmp_path, case, cells=CELLS):
    """A run folder with the dist deck and state file, and the case's cells where ../cells finds them."""
    folder = tmp_path / "bench"
    folder.mkdir()
    (tmp_path / "cells").mkdir()
    for cell in cells:
        shutil.copy(root / "tests" / "cases" / case / f"{cell}.spice", tmp_path / "cells" / f"{cell}.spice")
    shutil.copy(root / "benches" / "cumbias_ref_state.spice", folder)
    deck = (root / "benches" / "dist.sp").read_text()
    for cell in CELLS:
        assert f".include ../cells/{cell}.spice" in deck
    return folder, deck


def run_case(root, tmp_path, case):
    folder, deck = bench_folder(root, tmp_path, case)
    figures = run_deck(folder, deck)
    print(f"dist on {case}: {figures}")
    return figures


def run_failing_case(root, tmp_path, case, cells=CELLS, edit=None):
    """Run the deck, changed by edit where given, and return ngspice's exit code and output."""
    folder, deck = bench_folder(root, tmp_path, case, cells)
    if edit is not None:
        deck = edit(deck)
    code, output = run_deck_output(folder, deck)
    print(f"dist on {case}, exit code {code}:\n" + "\n".join(re.findall(r"(?m)^.*(?:=|Error).*$", output)))
    return code, output


def case_outputs(root, case):
    """(a_k, r_k in ohm) of each output that the case's stand-in drives, by output number."""
    text = (root / "tests" / "cases" / case / "cumbias_dist.spice").read_text()
    gains = {int(k): float(a) for k, a in re.findall(r"(?m)^F(\d) OUT\1 VSS VSENSE (\S+)$", text)}
    resistances = {int(k): float(r) * 1e6 for k, r in re.findall(r"(?m)^R(\d) OUT\1 VSS (\S+)meg$", text)}
    assert sorted(gains) == sorted(resistances), f"{case}: outputs without both parts"
    return {k: (gains[k], resistances[k]) for k in gains}


def copy_errors(outputs, input_current=10e-6):
    """|Iout / Iin - 1| in % at 1.0 V and at 3.0 V of each output sinking a Iin + V / r."""
    return [[abs(a + voltage / (r * input_current) - 1) * 100 for voltage in (1.0, 3.0)] for a, r in outputs]


def figures_by_hand(outputs):
    """Worst copy error in % and least resistance in Mohm."""
    return {"copy_error_pct": max(max(pair) for pair in copy_errors(outputs)),
            "rout_mohm": min(r for _, r in outputs) / 1e6}


def test_figures_of_known_outputs(root, tmp_path):
    # Iin = 10 uA, so Iout / Iin - 1 = a - 1 + V / (r 10 uA):
    #   OUT1  1.02,  50 Mohm: +2.2 % at 1.0 V, +2.6 % at 3.0 V
    #   OUT2  0.97, 100 Mohm: -2.9 % at 1.0 V, -2.7 % at 3.0 V
    #   OUT3  1.00, 200 Mohm: +0.05 %, +0.15 %
    #   OUT4  0.99, 400 Mohm: -0.975 %, -0.925 %
    # so copy_error_pct = 2.9 (OUT2 at 1.0 V) and rout_mohm = 50 (OUT1). Iin / Iout - 1 would read
    # 2.987 %, and a resistance off by a factor of 2 would read 25 or 100 Mohm.
    assert case_outputs(root, "dist_known") == dict(enumerate(KNOWN, 1))
    expected = figures_by_hand(KNOWN)
    print(f"hand: {expected}")
    assert expected == {"copy_error_pct": pytest.approx(2.9), "rout_mohm": pytest.approx(50)}

    figures = run_case(root, tmp_path, "dist_known")
    for name, value in expected.items():
        assert figures[name] == [pytest.approx(value, rel=0.01)], name


@pytest.mark.parametrize("case, outputs, worst", [("dist_worst_first", WORST_FIRST, 1),
                                                  ("dist_worst_last", WORST_FIRST[::-1], 4)])
def test_worst_output_is_picked_in_either_order(root, tmp_path, case, outputs, worst):
    # The output with 1.03 and 30 Mohm reads +3.33 % at 1.0 V and +4.0 % at 3.0 V; the others
    # read at most 2.39 % and hold 60 Mohm or more. A bench that read 1.0 V alone would give 3.33 %.
    assert case_outputs(root, case) == dict(enumerate(outputs, 1))
    errors = copy_errors(outputs)
    assert max(range(4), key=lambda k: max(errors[k])) + 1 == worst
    assert min(range(4), key=lambda k: outputs[k][1]) + 1 == worst
    expected = figures_by_hand(outputs)
    print(f"hand: worst on OUT{worst}, {expected}")
    assert expected == {"copy_error_pct": pytest.approx(4.0), "rout_mohm": pytest.approx(30)}

    figures = run_case(root, tmp_path, case)
    for name, value in expected.items():
        assert figures[name] == [pytest.approx(value, rel=0.01)], name


@pytest.mark.parametrize("case, output", [("dist_falling", "OUT3"), ("dist_dead", "OUT2")])
def test_output_that_does_not_rise_fails(root, tmp_path, case, output):
    # OUT3 of dist_falling sinks Iin - V / 200 Mohm, 7.5 nA less at 3.0 V than at 1.5 V. OUT2 of
    # dist_dead sinks nothing, and only the 1 Tohm shunt's 1.5 pA rises there.
    code, text = run_failing_case(root, tmp_path, case)
    assert re.search(r"(?m)^high4\s+=", text), "the bench did not measure every output"
    assert re.search(rf"(?m)^Error: the current into {output} does not rise from 1\.5 V to 3\.0 V$", text)
    assert code != 0
    assert not FIGURES.search(text)


def test_input_without_current_fails(root, tmp_path):
    code, text = run_failing_case(root, tmp_path, "dist_no_input")
    assert re.search(r"(?m)^input_low\s+=\s+0\.0", text), "the bench did not measure the input"
    assert re.search(r"(?m)^Error: no current flows into IIN$", text)
    assert code != 0
    assert not FIGURES.search(text)


def test_measure_that_finds_nothing_fails(root, tmp_path):
    # A sweep that stops at 2.5 V leaves the 3.0 V measures empty
    def stop_short(deck):
        assert deck.count(SWEEP) == 1
        return deck.replace(SWEEP, "dc vout 1.0 2.5 0.5\n")

    code, text = run_failing_case(root, tmp_path, "dist_known", edit=stop_short)
    assert re.search(r"(?m)^Error: measure\s+high1\b", text)
    assert re.search(r"(?m)^Error: a measure of the dist bench found no number$", text)
    assert code != 0
    assert not FIGURES.search(text)


@pytest.mark.parametrize("missing", CELLS)
def test_missing_cell_fails(root, tmp_path, missing):
    cells = [cell for cell in CELLS if cell != missing]
    code, text = run_failing_case(root, tmp_path, "dist_known", cells)
    assert re.search(rf"(?m)^Error: Could not find include file \.\./cells/{missing}\.spice", text)
    assert code != 0
    assert not FIGURES.search(text)
