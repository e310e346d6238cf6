"""refloop bench against hand calculations and a step response"""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, pole, run_deck, two_pole_figures
from cumbias import kit

# Give the ideal cases a header without the kit's models, since they define their own sg13_hv_nmos.
IDEAL_HEADER = ".option seed=1\n.temp 27\n.param vdd=3.3\n"

# Script's figure and progress
MARGIN = re.compile(r"(?m)^phase_margin_deg = (\S+)$")
UNITY = re.compile(r"(?m)unity at (\S+) MHz with phase (\S+) deg$")

# Step deck, its settling limit as a fraction of the rise, and the agreement of both margins
STEP_DECK = ROOT / "tests" / "cases" / "refloop_step" / "refloop_step.sp"
SETTLED = 0.01
AGREEMENT_DEG = 8


def kit_header():
    return "\n".join([*kit.model_lines({"process": "tt"}), ".option seed=1", ".temp 27", ".param vdd=3.3", ""])


def run_bench(root, folder, netlist, header, left_out=()):
    """Run benches/refloop.py as signoff does, and return its exit code and output."""
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="3.3",
                       SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    for name in left_out:
        del environment[name]
    result = subprocess.run([sys.executable, "benches/refloop.py"], cwd=root, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"refloop on {netlist}, exit code {result.returncode}:\n{output}")
    return result.returncode, output


def run_figures(root, folder, netlist, header):
    """(phase margin, unity crossing in MHz) of a run that must pass."""
    code, output = run_bench(root, folder, netlist, header)
    assert code == 0, output
    margins, unity = MARGIN.findall(output), UNITY.findall(output)
    assert len(margins) == 1 and len(unity) == 1, output
    return float(margins[0]), float(unity[0][0])


def case(root, name):
    return root / "tests" / "cases" / name / "cumbias_ref.spice"


def step_margin(root, folder, cell):
    """(overshoot in percent, zeta, equivalent phase margin) of a current step into g2 of the cell."""
    # Copy the cell and its running voltages beside the deck
    folder.mkdir()
    shutil.copy(cell, folder / "cumbias_ref.spice")
    shutil.copy(root / "benches" / "cumbias_ref_state.spice", folder)

    # Run the step
    print(f"step on {cell}: running ngspice in {folder}", flush=True)
    figures = run_deck(folder, STEP_DECK.read_text())
    missing = [name for name in ("r0_start", "r0_peak", "r0_late", "r0_final") if len(figures.get(name, [])) != 1]
    assert not missing, f"the step deck printed no single {', '.join(missing)}"
    start, peak, late, final = (figures[name][0] for name in ("r0_start", "r0_peak", "r0_late", "r0_final"))
    rise = final - start
    print(f"step on {cell}: r0 from {start:.7f} V to {final:.7f} V, peak {peak:.7f} V, {late:.7f} V at three quarters")

    # Check that r0 rose and settled
    assert rise > 0, f"r0 did not rise after the step, {start} V to {final} V"
    assert abs(final - late) < SETTLED * rise, (
        f"r0 still moves by {100 * abs(final - late) / rise:.2f} % of its rise over the last quarter of the run")

    # Refuse a response without overshoot, since zeta of 1 or more reads only a margin above 76.3 deg
    overshoot = (peak - final) / rise
    assert overshoot > 0, "r0 does not overshoot, so the step cannot tell the margin"

    # Convert to zeta and margin
    zeta = -math.log(overshoot) / math.hypot(math.pi, math.log(overshoot))
    margin = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
    return 100 * overshoot, zeta, margin


def both_margins(root, folder, cell):
    """The step's overshoot, zeta and margin and the bench's margin on one cell at tt and 27 C, run in an existing folder."""
    overshoot, zeta, step = step_margin(root, folder / "step", cell)
    bench, unity = run_figures(root, folder / "bench", cell, kit_header())
    return {"overshoot_pct": overshoot, "zeta": zeta, "step_margin": step, "bench_margin": bench, "unity_mhz": unity}


def summary(figures):
    return (f"step overshoot {figures['overshoot_pct']:.3f} %, zeta {figures['zeta']:.4f}, "
            f"margin {figures['step_margin']:.2f} deg; bench margin {figures['bench_margin']:.2f} deg "
            f"at {figures['unity_mhz']} MHz")


def assert_agree(figures):
    difference = figures["step_margin"] - figures["bench_margin"]
    assert abs(difference) <= AGREEMENT_DEG, (
        f"the step's margin {figures['step_margin']:.2f} deg and the bench's {figures['bench_margin']:.2f} deg "
        f"differ by {abs(difference):.2f} deg, more than {AGREEMENT_DEG} deg")


@pytest.mark.parametrize("name, r0_capacitance, g2_capacitance",
                         [("refloop_two_pole", 1.59155e-9, 159.155e-15), ("refloop_two_pole_swapped", 1.59155e-12, 159.155e-12),
                          ("refloop_pieces", 1.59155e-9, 159.155e-15)],
                         ids=["refloop_two_pole", "refloop_two_pole_swapped", "refloop_pieces"])
def test_two_poles(root, tmp_path, name, r0_capacitance, g2_capacitance):
    # T = gm12 R0 gm11 (200 kohm || 200 kohm) = 1 mS 10 kohm 1 mS 100 kohm = 1000, with the poles
    # of 10 kohm on r0 and of 100 kohm on g2, 10 kHz and 10 MHz in either order.
    hand = two_pole_figures(1000, pole(10e3, r0_capacitance), pole(100e3, g2_capacitance))
    unity, margin = hand["ugf_mhz"], hand["phase_margin_deg"]
    print(f"hand: unity at {unity:.4f} MHz, margin {margin:.3f} deg")
    assert unity == pytest.approx(7.86, abs=0.01)
    assert margin == pytest.approx(51.9, abs=0.1)

    # Voltage injection alone would see the gate's 200 kohm on the probe's side, not on g2, and
    # read T = 2000 with the g2 pole at 5 MHz. Only the first order shows the difference.
    voltage_only = two_pole_figures(2000, pole(10e3, r0_capacitance), pole(200e3, g2_capacitance))
    print(f"hand, voltage injection alone: unity at {voltage_only['ugf_mhz']:.4f} MHz, "
          f"margin {voltage_only['phase_margin_deg']:.3f} deg")

    measured_margin, measured_unity = run_figures(root, tmp_path / "run", case(root, name), IDEAL_HEADER)
    print(f"bench: unity at {measured_unity} MHz, margin {measured_margin} deg")
    assert measured_margin == pytest.approx(margin, rel=0.02)
    assert measured_unity == pytest.approx(unity, rel=0.02)


@pytest.mark.parametrize("name, message", [
    ("refloop_no_device", r"cumbias_ref has no sg13_hv_nmos with gate g2 and drain and source on pg1 and r0"),
    ("refloop_pieces_other_net", r"cumbias_ref has no sg13_hv_nmos with gate g2 and drain and source on pg1 and r0"),
    ("refloop_garbled", r"cumbias_ref has no nets pg1, g2, r0"),
    ("refloop_low_gain", r"the loop gain does not cross 0 dB between 1 Hz and 1e\+10 Hz; it runs from -6\.0 dB"),
], ids=["refloop_no_device", "refloop_pieces_other_net", "refloop_garbled", "refloop_low_gain"])
def test_fails_on_netlist(root, tmp_path, name, message):
    code, output = run_bench(root, tmp_path / "run", case(root, name), IDEAL_HEADER)
    assert code != 0
    assert re.search(message, output)
    assert "phase_margin_deg" not in output


def test_fails_without_setting_file_or_simulation(root, tmp_path):
    netlist = case(root, "refloop_two_pole")

    # Leave out the header's variable
    code, output = run_bench(root, tmp_path / "unset", netlist, IDEAL_HEADER, left_out=["SIGNOFF_HEADER"])
    assert code != 0 and "refloop: SIGNOFF_HEADER is not set" in output and "phase_margin_deg" not in output

    # Name a missing netlist
    code, output = run_bench(root, tmp_path / "absent", netlist.with_name("absent.spice"), IDEAL_HEADER)
    assert code != 0 and "refloop: no file " in output and "phase_margin_deg" not in output

    # Drop vdd from the header
    code, output = run_bench(root, tmp_path / "novdd", netlist, ".option seed=1\n.temp 27\n")
    assert code != 0 and re.search(r"refloop: ngspice failed: .*vdd", output) and "phase_margin_deg" not in output


@pytest.fixture(scope="module")
def committed_margins(tmp_path_factory):
    """Both methods' figures on the committed schematic, shared by the step tests."""
    folder = tmp_path_factory.mktemp("committed")
    return both_margins(ROOT, folder, ROOT / "cells" / "cumbias_ref.spice")


def test_step_against_bench(committed_margins):
    print(f"committed cell: {summary(committed_margins)}")
    assert_agree(committed_margins)


@pytest.fixture(scope="module")
def shrunk_margins(tmp_path_factory):
    """Both methods' figures on a copy of the schematic with CC's plate ten times smaller in area."""
    folder = tmp_path_factory.mktemp("shrunk")
    text = (ROOT / "cells" / "cumbias_ref.spice").read_text()
    shrunk, count = re.subn(r"(?m)^(XCC g2 VSS cap_cmim )w=(\S+)u l=(\S+)u$",
                            lambda found: f"{found[1]}w={float(found[2]) / math.sqrt(10):.2f}u "
                                          f"l={float(found[3]) / math.sqrt(10):.2f}u", text)
    assert count == 1, "cells/cumbias_ref.spice has no line XCC g2 VSS cap_cmim w=...u l=...u"
    cell = folder / "cumbias_ref.spice"
    cell.write_text(shrunk)
    print(f"CC shrunk to {re.search(r'(?m)^XCC .*$', shrunk)[0]}")
    return both_margins(ROOT, folder, cell)


def test_small_capacitor_lowers_both(committed_margins, shrunk_margins):
    print(f"committed cell: {summary(committed_margins)}")
    print(f"CC ten times smaller: {summary(shrunk_margins)}")
    step_change = shrunk_margins["step_margin"] - committed_margins["step_margin"]
    bench_change = shrunk_margins["bench_margin"] - committed_margins["bench_margin"]
    assert step_change < 0 and bench_change < 0, (
        f"a ten times smaller CC moved the step's margin by {step_change:+.1f} deg and the bench's "
        f"by {bench_change:+.1f} deg, where both should fall")


def test_small_capacitor_methods_agree(shrunk_margins):
    print(f"CC ten times smaller: {summary(shrunk_margins)}")
    assert_agree(shrunk_margins)
