"""refloop bench against hand calculations"""

import cmath
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import pole, run_deck, two_pole_figures
from cumbias import kit

# Give the ideal cases a header without the kit's models, since they define their own sg13_hv_nmos.
IDEAL_HEADER = ".option seed=1\n.temp 27\n.param vdd=3.3\n"

# Script's figure and progress
MARGIN = re.compile(r"(?m)^phase_margin_deg = (\S+)$")
UNITY = re.compile(r"(?m)unity at (\S+) MHz with phase (\S+) deg$")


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


@pytest.mark.parametrize("name, r0_capacitance, g2_capacitance",
                         [("refloop_two_pole", 1.59155e-9, 159.155e-15), ("refloop_two_pole_swapped", 1.59155e-12, 159.155e-12)],
                         ids=["refloop_two_pole", "refloop_two_pole_swapped"])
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
    ("refloop_garbled", r"cumbias_ref has no nets pg1, g2, r0"),
    ("refloop_low_gain", r"the loop gain does not cross 0 dB between 1 Hz and 1e\+10 Hz; it runs from -6\.0 dB"),
], ids=["refloop_no_device", "refloop_garbled", "refloop_low_gain"])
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


def test_schematic_against_plain_deck(root, tmp_path):
    schematic = root / "cells" / "cumbias_ref.spice"
    measured_margin, measured_unity = run_figures(root, tmp_path / "bench", schematic, kit_header())

    # Copy with MN12's gate moved
    text = schematic.read_text()
    copy, moved = re.subn(r"(?m)^(XMN12 pg1 )g2( r0 VSS sg13_hv_nmos )", r"\1gate12\2", text)
    copy, opened = re.subn(r"(?m)^(\.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST)$", r"\1 g2 gate12", copy)
    assert moved == opened == 1
    (tmp_path / "plain").mkdir()
    (tmp_path / "plain" / "cumbias_ref_probed.spice").write_text(copy)

    # Probe with ngspice's own measures
    deck = "\n".join([
        "* refloop by hand",
        *kit.model_lines({"process": "tt"}),
        ".include cumbias_ref_probed.spice",
        f".include {root}/benches/cumbias_ref_state.spice",
        ".param vdd=3.3",
        ".options reltol=1e-4 rshunt=1e12",
        "VDD vdd 0 {vdd}",
        "VAMP amp 0 1.0",
        "VDIST dist 0 1.0",
        "XREF vdd 0 amp dist rest probe cumbias_ref",
        "VPROBE probe rest dc 0 ac 1",
        "IPROBE 0 rest dc 0 ac 0",
        ".nodeset v(xref.pg1)={pg1_run} v(rest)={g2_run} v(probe)={g2_run} v(xref.r0)={r0_run}",
        ".nodeset v(xref.pg2)={pg2_run} v(xref.ng2)={ng2_run} v(xref.rp)={rp_run}",
        ".nodeset v(xref.n1)={n1_run} v(xref.po)={po_run}",
        ".control",
        "set num_threads=1",
        "ac dec 100 1 10g",
        "let tv = -v(rest) / v(probe)",
        "set voltage_plot = $curplot",
        "alter vprobe acmag=0",
        "alter iprobe acmag=1",
        "ac dec 100 1 10g",
        "let ti = (1 + i(vprobe)) / (-i(vprobe))",
        "let tv = {$voltage_plot}.tv",
        "let loop_gain = (tv * ti - 1) / (tv + ti + 2)",
        "let loop_gain_db = db(loop_gain)",
        "let loop_phase_deg = cph(loop_gain) * 180 / pi",
        "meas ac unity_hz when loop_gain_db=0",
        "meas ac unity_phase_deg find loop_phase_deg at=unity_hz",
        "let unity_mhz = unity_hz / 1e6",
        "let plain_margin_deg = 180 + unity_phase_deg",
        "print unity_mhz plain_margin_deg",
        ".endc",
        ".end",
        "",
    ])
    figures = run_deck(tmp_path / "plain", deck)
    print(f"plain deck: unity at {figures['unity_mhz']} MHz, margin {figures['plain_margin_deg']} deg; "
          f"bench: unity at {measured_unity} MHz, margin {measured_margin} deg")
    assert measured_margin == pytest.approx(figures["plain_margin_deg"][0], abs=1)
    assert measured_unity == pytest.approx(figures["unity_mhz"][0], rel=0.01)


def test_splits_every_finger(root, tmp_path):
    # Run MN12 as one device
    extracted = case(root, "refloop_extracted")
    whole_margin, whole_unity = run_figures(root, tmp_path / "whole", extracted, kit_header())

    # Cut MN12 (X43, r0 g2 pg1) into two 2 um fingers, the second with drain and source the
    # other way round and its parameters on a continuation line
    text = extracted.read_text()
    finger = "ad=0.68p pd=4.34u as=0.68p ps=4.34u w=2u l=2u pre_layout=0"
    fingers, count = re.subn(r"(?m)^X43 r0 g2 pg1 VSS sg13_hv_nmos .*$",
                             f"X43 r0 g2 pg1 VSS sg13_hv_nmos {finger}\nX52 pg1 g2 r0 VSS sg13_hv_nmos\n+ {finger}", text)
    assert count == 1
    (tmp_path / "fingers.spice").write_text(fingers)

    code, output = run_bench(root, tmp_path / "fingers", tmp_path / "fingers.spice", kit_header())
    assert code == 0 and "MN12's gate moved to the probe in X43, X52" in output
    split_margin, split_unity = float(MARGIN.findall(output)[0]), float(UNITY.findall(output)[0][0])
    print(f"one device: unity at {whole_unity} MHz, margin {whole_margin} deg; "
          f"two fingers: unity at {split_unity} MHz, margin {split_margin} deg")
    assert split_margin == pytest.approx(whole_margin, abs=0.5)
    assert split_unity == pytest.approx(whole_unity, rel=0.01)


def test_continuous_phase(root, tmp_path):
    # T = 1000 / (1 + jf/1 MHz)^3 crosses 1 where 1 + (f/1 MHz)^2 = 100, at f = sqrt(99) MHz,
    # with phase -3 atan(sqrt(99)) = -252.78 degrees. The phase wrapped into -180 to 180
    # degrees would read +107.22 and a margin of 287.22.
    unity = math.sqrt(99)
    margin = 180 - 3 * math.degrees(math.atan(unity))
    print(f"hand: unity at {unity:.4f} MHz, margin {margin:.3f} deg, wrapped {margin + 360:.3f} deg")
    assert margin == pytest.approx(-72.78, abs=0.01)

    measured_margin, measured_unity = run_figures(root, tmp_path / "run", case(root, "refloop_three_pole"), IDEAL_HEADER)
    print(f"bench: unity at {measured_unity} MHz, margin {measured_margin} deg")
    assert measured_margin == pytest.approx(margin, rel=0.02)
    assert measured_unity == pytest.approx(unity, rel=0.02)


def test_first_crossing(root, tmp_path):
    # T = gm12 (R0 + Z) gm11 Rg2 / (1 + jf/10 kHz), with gm12 = gm11 = 1 mS, R0 = 1 kohm,
    # Rg2 = 200 kohm || 200 kohm and Z the tank of 400 kohm, 63.662 uH and 39.7887 fF. The
    # crossings are bisected on a scan of |T| in 200 steps a decade from 1 Hz to 10 GHz.
    def loop_gain(frequency):
        s = 2j * math.pi * frequency
        tank = 1 / (1 / 400e3 + 1 / (s * 63.662e-6) + s * 39.7887e-15)
        return 1e-3 * (1e3 + tank) * 1e-3 * 100e3 / (1 + s / (2 * math.pi * 10e3))

    # Bisect each crossing
    grid = [10 ** (step / 200) for step in range(2001)]
    crossings = []
    for low, high in zip(grid, grid[1:]):
        if (abs(loop_gain(low)) >= 1) != (abs(loop_gain(high)) >= 1):
            falling = abs(loop_gain(low)) >= 1
            for _ in range(100):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if (abs(loop_gain(middle)) >= 1) == falling else (low, middle)
            # The tank's phase stays within 90 degrees and the pole's within -90, so the phase needs no unwrapping here
            crossings.append((low / 1e6, 180 + math.degrees(cmath.phase(loop_gain(low)))))
    print("hand: " + ", ".join(f"unity at {unity:.4f} MHz, margin {margin:.3f} deg" for unity, margin in crossings))
    assert len(crossings) == 3
    (unity, margin), later = crossings[0], crossings[1:]
    assert all(abs(other - margin) > 20 for _, other in later)

    measured_margin, measured_unity = run_figures(root, tmp_path / "run", case(root, "refloop_second_crossing"), IDEAL_HEADER)
    print(f"bench: unity at {measured_unity} MHz, margin {measured_margin} deg")
    assert measured_margin == pytest.approx(margin, rel=0.02)
    assert measured_unity == pytest.approx(unity, rel=0.02)
