"""Behavioural model of cumbias_amp"""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from cumbias import accuracy, cli, kit, model, ngspice

# Figures of the extracted netlist at tt and 27 C, the model's defaults
CHARACTERISED = {"dc_gain_db": 77.90163, "ugf_mhz": 25.01897, "phase_margin_deg": 68.2006, "slew_vus": 17.557721}

# Follower with its load, and IREF held at 1.0 V
SOURCES = """VDD vdd 0 3.3
VIREF iref 0 1.0
CL out 0 5p
RL out 0 50k
.options reltol=1e-4 rshunt=1e12
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "cumbias_amp.osdi"
    model.compile_model(ROOT / model.SOURCE, target)
    print(f"compiled {target}, {target.stat().st_size} bytes")
    return target


def run_model_deck(folder, compiled, deck):
    """Run a deck with the model loaded beside the kit's devices, and return the figures it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.spiceinit().read_text().rstrip("\n")
    (folder / ".spiceinit").write_text(f"{init}\nosdi '{compiled}'\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.root().parent))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "Error" not in output, output[-2000:]
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", output)}
    print(f"{folder.name}: {figures}")
    return figures


def garbled(tmp_path):
    text = (ROOT / model.SOURCE).read_text()
    assert text.count("I(VDD, VSS) <+") == 1
    source = tmp_path / "cumbias_amp.va"
    source.write_text(text.replace("I(VDD, VSS) <+", "I(VDD, VSS) <+ <+"))
    return source


# Compiling and loading

def test_model_compiles_and_loads(tmp_path, compiled):
    # The follower rests at the input, since the first stage rests at mid-supply. VDD carries the
    # quiescent 259.837 uA, IREF's 10.009 uA and the load's 1.65 V / 50 kohm = 33.000 uA, which
    # is the characterised 302.846 uA.
    deck = "\n".join([
        "* model at its operating point", f".include {ROOT / model.WRAPPER}", SOURCES,
        "VINP inp 0 1.65", "XAMP vdd 0 inp out out iref cumbias_amp",
        ".control", "op", "let out_v = v(out)", "let idd_ua = -i(vdd) * 1e6", "let iref_ua = i(viref) * 1e6",
        "print out_v idd_ua iref_ua", ".endc", ".end", ""])
    figures = run_model_deck(tmp_path / "op", compiled, deck)
    assert figures["out_v"] == pytest.approx(1.65, abs=1e-4)
    assert figures["idd_ua"] == pytest.approx(302.846, rel=1e-3)
    assert figures["iref_ua"] == pytest.approx(10.009, rel=1e-3)


def test_garbled_model_fails_to_compile(tmp_path):
    source = garbled(tmp_path)
    target = tmp_path / "build" / "cumbias_amp.osdi"
    with pytest.raises(model.ModelError, match="openvaf could not compile") as error:
        model.compile_model(source, target)
    print(f"garbled model: {error.value}")
    assert "unexpected token" in str(error.value)
    assert not target.exists()
    assert list(target.parent.glob("*")) == []


def test_failed_compile_leaves_the_old_file(tmp_path):
    source = garbled(tmp_path)
    target = tmp_path / "cumbias_amp.osdi"
    target.write_bytes(b"old")
    os.utime(target, (source.stat().st_mtime - 10, source.stat().st_mtime - 10))
    with pytest.raises(model.ModelError) as error:
        model.compile_model(source, target)
    print(f"stale compiled file kept: {error.value}")
    assert target.read_bytes() == b"old"


def test_compile_only_when_older(tmp_path, monkeypatch):
    source = tmp_path / "cumbias_amp.va"
    shutil.copy(ROOT / model.SOURCE, source)
    target = tmp_path / "cumbias_amp.osdi"
    model.compile_model(source, target)
    built = target.stat().st_mtime_ns
    print(f"first compile: {target.stat().st_size} bytes")

    # Refuse any compile of an up-to-date file
    def no_compile(*arguments, **options):
        raise AssertionError("openvaf ran for an up-to-date model")
    monkeypatch.setattr(model.subprocess, "run", no_compile)
    model.compile_model(source, target)
    assert target.stat().st_mtime_ns == built
    monkeypatch.undo()

    # Compile again after the source changes
    os.utime(target, (source.stat().st_mtime - 10, source.stat().st_mtime - 10))
    model.compile_model(source, target)
    print(f"after a source change: compiled at {target.stat().st_mtime:.3f}, source at {source.stat().st_mtime:.3f}")
    assert target.stat().st_mtime >= source.stat().st_mtime


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    real = shutil.which
    monkeypatch.setattr(model.shutil, "which", lambda name: None if name == "openvaf" else real(name))
    with pytest.raises(model.ModelError, match="openvaf is not on PATH") as error:
        model.compile_model(ROOT / model.SOURCE, tmp_path / "cumbias_amp.osdi")
    print(f"no openvaf: {error.value}")


def test_missing_signoff_is_refused(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    real = shutil.which
    monkeypatch.setattr(model.shutil, "which", lambda name: None if name == "signoff" else real(name))
    monkeypatch.setattr(model, "compile_model", lambda *arguments: pytest.fail("compiled before the refusal"))
    code = cli.main(["accuracy", "model"])
    err = capsys.readouterr().err
    print(f"cumbias accuracy model without signoff: exit {code}, {err.strip()!r}")
    assert code == 2
    assert err.strip() == "cumbias: the sign-off command signoff is not on PATH"


# Small signal and slewing

def test_follower_gain_and_crossing(tmp_path, compiled):
    # Hand: A = 1000, a1 + a2 = 120 deg and cos(a1) cos(a2) = 1/A, where a = atan(ugf / pole).
    # cos(a1 - a2) = 2/A - cos(120 deg) = 0.502, so a1 - a2 = 59.868 deg, a1 = 89.934 deg and
    # a2 = 30.066 deg; p1 = 10 MHz / tan(a1) = 11.55 kHz and p2 = 10 MHz / tan(a2) = 17.27 MHz.
    # At 10 Hz, |T| = 1000 / sqrt(1 + (10 / 11.55k)^2), 60.00 dB. At 1 MHz, |T| = 1000 /
    # (sqrt(1 + 86.54^2) sqrt(1 + 0.0579^2)) = 11.53, 21.24 dB. The crossing is 10.0 MHz with
    # 60.0 deg, and the 1 ohm output with 5 pF moves the phase there by 0.02 deg.
    hand = {"gain_10_db": 60.00, "gain_1meg_db": 21.24, "ugf_mhz": 10.0, "phase_margin_deg": 60.0}
    deck = "\n".join([
        "* model follower, loop broken at INN", SOURCES,
        ".model amp_hand cumbias_amp dc_gain_db=60 ugf=10e6 phase_margin_deg=60",
        "VINP inp 0 1.65", "VPROBE fb out dc 0 ac 1", "NAMP vdd 0 inp fb out iref amp_hand",
        ".control", "ac dec 100 1 1g", "let loop_db = db(-v(out) / v(fb))",
        "let loop_deg = cph(-v(out) / v(fb)) * 180 / pi",
        "meas ac gain_10_db find loop_db at=10", "meas ac gain_1meg_db find loop_db at=1e6",
        "meas ac unity_hz when loop_db=0", "meas ac unity_deg find loop_deg at=unity_hz",
        "let ugf_mhz = unity_hz / 1e6", "let phase_margin_deg = 180 + unity_deg",
        "print gain_10_db gain_1meg_db ugf_mhz phase_margin_deg", ".endc", ".end", ""])
    figures = run_model_deck(tmp_path / "loop", compiled, deck)
    print(f"hand: {hand}")
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, rel=0.02), name


@pytest.mark.parametrize("slew_vus", [5.0, CHARACTERISED["slew_vus"]])
def test_slew_limit_in_step(tmp_path, compiled, slew_vus):
    # Hand: both edges' 20 to 80 % slopes are the slew_rate parameter. The first stage leaves its
    # limit only within slew / (2 pi gbw) of the step's end, 30 mV at 5 V/us and 104 mV at
    # 17.56 V/us with the default 26.9 MHz gain-bandwidth, both short of the 80 % point.
    deck = "\n".join([
        "* model follower, 1 V steps", SOURCES,
        f".model amp_slew cumbias_amp slew_rate={slew_vus * 1e6}",
        "VINP inp 0 pwl(0 1.15 100n 1.15 101n 2.15 600n 2.15 601n 1.15)",
        "NAMP vdd 0 inp out out iref amp_slew",
        ".control", "tran 0.2n 1.2u 0 0.2n",
        "meas tran rise_low when v(out)=1.35 rise=1", "meas tran rise_high when v(out)=1.95 rise=1",
        "meas tran fall_high when v(out)=1.95 fall=1 td=600n", "meas tran fall_low when v(out)=1.35 fall=1 td=600n",
        "let rise_vus = 0.6 / (rise_high - rise_low) / 1e6", "let fall_vus = 0.6 / (fall_low - fall_high) / 1e6",
        "print rise_vus fall_vus", ".endc", ".end", ""])
    figures = run_model_deck(tmp_path / "step", compiled, deck)
    print(f"hand: {slew_vus} V/us on each edge")
    assert figures["rise_vus"] == pytest.approx(slew_vus, rel=0.02)
    assert figures["fall_vus"] == pytest.approx(slew_vus, rel=0.02)


def test_swing_limits(tmp_path, compiled):
    # Open loop, 200 mV each way: OUT stops 15.32 mV under VDD and at VSS, as measured on the
    # extracted netlist, within the 2 mV that the first stage's rest current moves the clamp.
    deck = "\n".join([
        "* model open loop", SOURCES, "VINN inn 0 1.65", "VINP inp 0 1.65",
        "NAMP vdd 0 inp inn out iref cumbias_amp_model", ".model cumbias_amp_model cumbias_amp",
        ".control", "dc vinp 1.45 1.85 0.4", "let out_low_v = v(out)[0]", "let out_high_v = v(out)[1]",
        "print out_low_v out_high_v", ".endc", ".end", ""])
    figures = run_model_deck(tmp_path / "swing", compiled, deck)
    assert figures["out_high_v"] == pytest.approx(3.3 - 15.32e-3, abs=2e-3)
    assert figures["out_low_v"] == pytest.approx(0.0, abs=2e-3)


# Bench decks on the model

@pytest.mark.parametrize("bench", model.BENCHES)
def test_model_deck_drops_the_state(bench):
    deck = model.model_deck((ROOT / "benches" / f"{bench}.sp").read_text(), bench)
    dropped = [line for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
               if line not in deck.splitlines()]
    print(f"{bench}: dropped {dropped}")
    assert "xamp.xref" not in deck and "cumbias_ref_state" not in deck
    assert model.CELL_INCLUDE in deck and deck.splitlines()[1] == ".temp 27"


def test_raw_deck_fails_on_the_model(tmp_path, compiled):
    # Show why the copies drop the state: ngspice stops on node sets inside a cell that the model lacks
    folder = tmp_path / "raw" / "bench"
    folder.mkdir(parents=True)
    (tmp_path / "raw" / "cells").mkdir()
    shutil.copy(ROOT / model.WRAPPER, tmp_path / "raw" / "cells" / "cumbias_amp.spice")
    shutil.copy(ROOT / "benches" / "cumbias_ref_state.spice", folder)
    init = kit.spiceinit().read_text().rstrip("\n")
    (folder / ".spiceinit").write_text(f"{init}\nosdi '{compiled}'\n")
    shutil.copy(ROOT / "benches" / "supply.sp", folder)
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.root().parent))
    result = subprocess.run(["ngspice", "-b", "supply.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    print(f"raw supply deck on the model, exit {result.returncode}: "
          + " | ".join(line.strip() for line in output.splitlines() if "rror" in line))
    assert result.returncode != 0 and ".nodeset" in output


def test_deck_that_still_needs_the_state_is_refused():
    text = (ROOT / "benches" / "loop.sp").read_text() + ".ic v(xamp.xref.pg1)={pg1_run}\n"
    with pytest.raises(model.ModelError, match="still needs the reference's state") as error:
        model.model_deck(text, "loop")
    print(f"state left in the deck: {error.value}")


def test_model_reproduces_its_figures_on_the_benches(tmp_path, compiled, monkeypatch):
    # Run the project's loop and step decks on the model against the characterised figures
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(model, "run_transistors", lambda folder, config: {
        "loop": {name: CHARACTERISED[name] for name in ("dc_gain_db", "ugf_mhz", "phase_margin_deg")},
        "step": {"slew_vus": CHARACTERISED["slew_vus"]}})
    rows = model.accuracy_of(compiled=compiled, folder=tmp_path / "runs")
    for name, value, transistors, error, held in rows:
        assert held and abs(error) < 0.01, name


def test_unloaded_model_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(ngspice.SimulationError, match="loop on the model failed") as error:
        model.run_model_bench("loop", tmp_path / "missing.osdi", tmp_path / "run")
    print(f"model not loaded: {error.value}")


# Transistor figures

SIGNOFF_OUTPUT = """loop tt temp=27.0: probe_gain_db=77.902, dc_gain_db=77.902, ugf_mhz=25.019, phase_margin_deg=68.201
step tt temp=27.0: rise_low_s=1.0084e-06, slew_vus=17.558
row dc_gain, met: 77.90163 dB (at least 60) at tt temp=27.0
Not a sign-off. Extracted netlists; runs in build/accuracy/model/transistors/spec
"""


def test_signoff_output_is_read():
    runs = model.signoff_figures(SIGNOFF_OUTPUT)
    print(f"read: {runs}")
    assert model.figures_from(runs, "the transistors") == {
        "dc_gain_db": 77.902, "ugf_mhz": 25.019, "phase_margin_deg": 68.201, "slew_vus": 17.558}


@pytest.mark.parametrize("old, new, message", [
    ("ugf_mhz=25.019, ", "", "the loop bench printed no ugf_mhz on the transistors"),
    ("step tt temp=27.0: rise_low_s=1.0084e-06, slew_vus=17.558\n", "", "the step bench did not run"),
    ("slew_vus=17.558", "slew_vus=nan", "cannot read 'slew_vus=nan'"),
    ("slew_vus=17.558", "failed: measure rise_high_s", "cannot read 'failed: measure rise_high_s'"),
    ("step tt temp=27.0", "step tt temp=120.0", "ran step at tt and 120.0 C"),
    ("step tt temp=27.0", "step ss_rhigh temp=27.0", "ran step at ss_rhigh"),
])
def test_signoff_output_gaps_fail(old, new, message):
    assert SIGNOFF_OUTPUT.count(old) == 1
    with pytest.raises(model.ModelError) as error:
        model.figures_from(model.signoff_figures(SIGNOFF_OUTPUT.replace(old, new)), "the transistors")
    print(f"{new or 'nothing'} for {old.strip()}: {error.value}")
    assert message in str(error.value)


# Miss logic

@pytest.mark.parametrize("inside, past", [("dc_gain_db", "ugf_mhz"), ("ugf_mhz", "dc_gain_db")],
                         ids=["miss last", "miss first"])
@pytest.mark.parametrize("factor_inside, factor_past", [(1.199, 1.201), (0.801, 0.799)], ids=["above", "below"])
def test_miss_just_past_twenty_percent(capsys, inside, past, factor_inside, factor_past):
    names = ("dc_gain_db", "ugf_mhz")
    transistors = {"dc_gain_db": 80.0, "ugf_mhz": 25.0}
    figures = {inside: transistors[inside] * factor_inside, past: transistors[past] * factor_past}
    rows, misses = model.compared(figures, transistors, names)
    model.print_rows(rows, misses)
    printed = capsys.readouterr().out
    print(printed)
    assert misses == [past]
    assert [held for *_, held in rows] == [name == inside for name in names]
    assert re.search(rf"(?m)^{past} .*MISS$", printed) and re.search(rf"(?m)^{inside} .*within 20%$", printed)
    assert printed.rstrip().endswith(f"1 of 2 within {accuracy.TOLERANCE * 100:.0f}%; misses: {past}")
