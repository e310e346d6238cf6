"""Behavioural model of cumbias_amp"""

import math
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT
from cumbias import accuracy, cli, design, kit, model, ngspice

# Figures of the extracted netlist at tt and 27 C, the model's defaults


def parameter(name):
    """A parameter's default in the model's Verilog-A source."""
    return float(re.search(rf"(?m)^\s*parameter real {name} = (\S+) ", (ROOT / model.SOURCE).read_text())[1])


CHARACTERISED = {"dc_gain_db": parameter("dc_gain_db"), "ugf_mhz": parameter("ugf") / 1e6,
                 "phase_margin_deg": parameter("phase_margin_deg"), "slew_vus": parameter("slew_rate") / 1e6}
QUIESCENT_UA = parameter("supply_current") * 1e6
IREF_UA = parameter("iref") * 1e6

# Figures that stand in for both the model and the transistors where neither runs
STAND_IN = {"dc_gain_db": 77.90163, "ugf_mhz": 25.01897, "phase_margin_deg": 68.2006, "slew_vus": 17.557721}

# Predictions set by hand in a copy of design/opamp.toml: tt at 27 C, and ss_rhigh at 0, 27 and 120 C. The gain at tt
# and 27 C stays the design's, rounded, so that the design's other gains keep their ratios within bounds.
GAIN_DB = round(design.load_opamp(ROOT / model.DESIGN)["prediction"]["tt"]["27"]["dc_gain_db"], 1)
HAND_FITTED = {"dc_gain_db": GAIN_DB, "ugf_mhz": 25.0, "phase_margin_deg": 80.0, "slew_vus": 20.0, "idd_ua": 300.0,
               "iref_ua": 10.0}
HAND_SS = {"0": {"idd_ua": 330.0, "iref_ua": 9.0},
           "27": {"idd_ua": 300.0, "iref_ua": 10.5},
           "120": {"dc_gain_db": GAIN_DB - 4.0, "ugf_mhz": 17.5, "phase_margin_deg": 84.0, "slew_vus": 15.0,
                   "idd_ua": 270.0, "iref_ua": 9.5}}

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


def changed(text, corner, temperature, **figures):
    """design/opamp.toml's text with figures of one row of predictions set, or dropped where the value is None."""
    section = re.search(rf"(?ms)^\[prediction\.{corner}\]\n.*?(?=^\[|\Z)", text)
    assert section, corner
    row = re.search(rf'(?m)^"{temperature}" = {{.*}}$', section[0])
    assert row, f"{corner} {temperature}"
    line = row[0]
    for name, value in figures.items():
        assert len(re.findall(rf"\b{name} = [^,}}]+", line)) == 1, name
        if value is None:
            line = re.sub(rf"\b{name} = [^,}}]+(, )?", "", line)
        else:
            line = re.sub(rf"\b{name} = [^,}}]+", f"{name} = {value}", line)
    block = section[0].replace(row[0], line)
    return text[:section.start()] + block + text[section.end():]


def hand_design(folder):
    """A copy of design/opamp.toml with the hand predictions, written into folder."""
    text = changed((ROOT / model.DESIGN).read_text(), "tt", "27", **HAND_FITTED)
    for temperature, figures in HAND_SS.items():
        text = changed(text, "ss_rhigh", temperature, **figures)
    path = folder / "opamp.toml"
    path.write_text(text)
    return path


def hand_wrapper(folder):
    """The wrapper rendered from the hand predictions."""
    path = folder / "cumbias_amp.spice"
    path.write_text(model.wrapper_text(hand_design(folder), ROOT / model.LIMITS, ROOT / model.SOURCE))
    return path


def garbled(tmp_path):
    text = (ROOT / model.SOURCE).read_text()
    assert text.count("I(VDD, VSS) <+") == 1
    source = tmp_path / "cumbias_amp.va"
    source.write_text(text.replace("I(VDD, VSS) <+", "I(VDD, VSS) <+ <+"))
    return source


# Compiling and loading

def test_model_compiles_and_loads(tmp_path, compiled):
    # The follower rests at the input, since the first stage rests at mid-supply. VDD carries the
    # quiescent current, IREF's and the load's 1.65 V / 50 kohm = 33.000 uA, which add up to the
    # characterised supply current.
    deck = "\n".join([
        "* model at its operating point", f".lib {ROOT / model.WRAPPER} tt", SOURCES,
        "VINP inp 0 1.65", "XAMP vdd 0 inp out out iref cumbias_amp",
        ".control", "op", "let out_v = v(out)", "let idd_ua = -i(vdd) * 1e6", "let iref_ua = i(viref) * 1e6",
        "print out_v idd_ua iref_ua", ".endc", ".end", ""])
    figures = run_model_deck(tmp_path / "op", compiled, deck)
    assert figures["out_v"] == pytest.approx(1.65, abs=1e-4)
    print(f"idd {figures['idd_ua']:.3f} uA, hand {QUIESCENT_UA + IREF_UA + 33.0:.3f} uA")
    assert figures["idd_ua"] == pytest.approx(QUIESCENT_UA + IREF_UA + 33.0, rel=1e-3)
    assert figures["iref_ua"] == pytest.approx(IREF_UA, rel=1e-3)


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
    deck = model.model_deck((ROOT / "benches" / f"{bench}.sp").read_text(), bench, "ss_rhigh", 120.0)
    dropped = [line for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
               if line not in deck.splitlines()]
    print(f"{bench}: dropped {dropped}")
    assert "xamp.xref" not in deck and "cumbias_ref_state" not in deck
    assert model.CELL_INCLUDE not in deck and ".lib ../cells/cumbias_amp.spice ss_rhigh" in deck.splitlines()
    assert deck.splitlines()[1] == ".temp 120"


def test_raw_deck_fails_on_the_model(tmp_path, compiled):
    # Show why the copies drop the state: ngspice stops on node sets inside a cell that the model lacks
    folder = tmp_path / "raw" / "bench"
    folder.mkdir(parents=True)
    (tmp_path / "raw" / "cells").mkdir()
    shutil.copy(ROOT / model.WRAPPER, tmp_path / "raw" / "cells" / "cumbias_amp.spice")
    shutil.copy(ROOT / "benches" / "cumbias_ref_state.spice", folder)
    init = kit.spiceinit().read_text().rstrip("\n")
    (folder / ".spiceinit").write_text(f"{init}\nosdi '{compiled}'\n")
    text = (ROOT / "benches" / "supply.sp").read_text()
    assert text.count(model.CELL_INCLUDE) == 1
    (folder / "supply.sp").write_text(text.replace(model.CELL_INCLUDE, ".lib ../cells/cumbias_amp.spice tt"))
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
    # Run the project's loop and step decks on the model at tt and 27 C against the characterised figures
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(model, "run_transistors", lambda folder, config, corner, temperature: {
        "loop": {name: CHARACTERISED[name] for name in ("dc_gain_db", "ugf_mhz", "phase_margin_deg")},
        "step": {"slew_vus": CHARACTERISED["slew_vus"]}})
    found = model.accuracy_of(compiled=compiled, folder=tmp_path / "runs", points=(model.FITTED,))
    assert list(found) == [model.FITTED]
    for name, value, transistors, error, held in found[model.FITTED]:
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


def at_point(output, corner, temperature):
    return output.replace("tt temp=27.0", f"{corner} temp={temperature:.1f}")


def test_signoff_output_is_read():
    runs = model.signoff_figures(SIGNOFF_OUTPUT)
    print(f"read: {runs}")
    assert model.figures_from(runs, "the transistors") == {
        "dc_gain_db": 77.902, "ugf_mhz": 25.019, "phase_margin_deg": 68.201, "slew_vus": 17.558}
    hot = model.signoff_figures(at_point(SIGNOFF_OUTPUT, "ss_rhigh", 120.0), "ss_rhigh", 120.0)
    print(f"read at ss_rhigh and 120 C: {hot}")
    assert hot == runs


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


@pytest.mark.parametrize("corner, temperature", [("tt", 27.0), ("ss_rhigh", 27.0), ("tt", 120.0),
                                                 ("ss_rhigh", 0.0), ("ff_rhigh", 120.0)])
def test_signoff_output_at_another_point_is_refused(corner, temperature):
    output = at_point(SIGNOFF_OUTPUT, corner, temperature)
    with pytest.raises(model.ModelError) as error:
        model.signoff_figures(output, "ss_rhigh", 120.0)
    print(f"{corner} at {temperature:g} C for ss_rhigh at 120 C: {error.value}")
    assert f"at {corner} and {temperature:.1f} C, not at ss_rhigh and 120 C" in str(error.value)


# Miss logic

def gain_db(gain_db, factor):
    """A gain in dB whose ratio in V/V is factor times that of gain_db."""
    return gain_db + 20 * math.log10(factor)


@pytest.mark.parametrize("inside, past", [("dc_gain_db", "ugf_mhz"), ("ugf_mhz", "dc_gain_db")],
                         ids=["miss last", "miss first"])
@pytest.mark.parametrize("factor_inside, factor_past", [(1.199, 1.201), (0.801, 0.799)], ids=["above", "below"])
def test_miss_just_past_twenty_percent(capsys, inside, past, factor_inside, factor_past):
    names = ("dc_gain_db", "ugf_mhz")
    transistors = {"dc_gain_db": 80.0, "ugf_mhz": 25.0}
    scaled = {name: (gain_db(transistors[name], factor) if name == "dc_gain_db" else transistors[name] * factor)
              for name, factor in ((inside, factor_inside), (past, factor_past))}
    rows, misses = model.compared(scaled, transistors, names)
    model.print_rows(rows, "ss_rhigh", 120.0)
    model.print_summary({("ss_rhigh", 120.0): rows})
    printed = capsys.readouterr().out
    print(printed)
    assert misses == [past]
    assert [held for *_, held in rows] == [name == inside for name in names]
    assert re.search(rf"(?m)^{past} .*MISS$", printed) and re.search(rf"(?m)^{inside} .*within 20%$", printed)
    assert "(ss_rhigh, 120 C, extracted)" in printed
    assert printed.rstrip().endswith(f"1 of 2 within {accuracy.TOLERANCE * 100:.0f}%; misses: {past} at ss_rhigh "
                                     "and 120 C")


def test_gain_is_compared_in_volts_per_volt(capsys):
    # Hand: 2 dB is 2.5 % of 80 dB, but 10^(2/20) = 1.259 in V/V, so 25.9 % and a miss
    rows, misses = model.compared({"dc_gain_db": 82.0}, {"dc_gain_db": 80.0}, ("dc_gain_db",))
    model.print_rows(rows)
    printed = capsys.readouterr().out
    print(printed)
    assert misses == ["dc_gain_db"]
    assert rows[0][3] == pytest.approx(0.2589, abs=1e-4)
    assert "1.259e+04 V/V (82.00 dB)" in printed and "1e+04 V/V (80.00 dB)" in printed


# Ratios from the sizer's predictions

def test_ratios_follow_the_design_file():
    # Take each ratio by hand from the design file's rows
    data = tomllib.loads((ROOT / model.DESIGN).read_text())["prediction"]
    found = model.ratios(ROOT / model.DESIGN, ROOT / model.LIMITS, ROOT / model.SOURCE)
    corners = [corner["name"] for corner in tomllib.loads((ROOT / model.LIMITS).read_text())["corner"]]
    assert list(found) == corners == ["tt", "ss_rhigh", "ff_rlow", "ss_rlow", "ff_rhigh"]
    fitted = data["tt"]["27"]
    for corner in corners:
        for index, temperature in enumerate(("0", "27", "120")):
            row = data[corner][temperature]
            hand = {"dc_gain": 10 ** ((row["dc_gain_db"] - fitted["dc_gain_db"]) / 20),
                    "ugf": row["ugf_mhz"] / fitted["ugf_mhz"],
                    "phase_margin": row["phase_margin_deg"] / fitted["phase_margin_deg"],
                    "slew_rate": row["slew_vus"] / fitted["slew_vus"],
                    "supply_current": row["idd_ua"] / fitted["idd_ua"],
                    "iref": row["iref_ua"] / fitted["iref_ua"]}
            for parameter, value in hand.items():
                assert found[corner][parameter][index] == pytest.approx(value, rel=1e-12), (corner, parameter)
    print(f"ss_rhigh: {found['ss_rhigh']}")
    assert all(values[1] == 1 for values in found["tt"].values())


def test_wrapper_has_a_section_for_each_corner(tmp_path):
    text = model.wrapper_text(hand_design(tmp_path), ROOT / model.LIMITS, ROOT / model.SOURCE)
    print("\n".join(text.splitlines()[:20]))
    assert text.splitlines()[0].startswith("* Generated by `cumbias model` and `cumbias views` from ")
    assert re.findall(r"(?m)^\.lib (\w+)$", text) == ["tt", "ss_rhigh", "ff_rlow", "ss_rlow", "ff_rhigh"]
    assert re.findall(r"(?m)^\.endl (\w+)$", text) == ["tt", "ss_rhigh", "ff_rlow", "ss_rlow", "ff_rhigh"]
    section = re.search(r"(?ms)^\.lib ss_rhigh$(.*?)^\.endl ss_rhigh$", text)[1]
    assert ".subckt cumbias_amp VDD VSS INP INN OUT IREF" in section
    assert "+ ugf_ratio_0=" in section and "ugf_ratio_120=0.700000" in section
    assert "iref_ratio_0=0.900000 iref_ratio_27=1.050000 iref_ratio_120=0.950000" in section


def test_committed_wrapper_is_rendered(monkeypatch):
    monkeypatch.chdir(ROOT)
    same = (ROOT / model.WRAPPER).read_text() == model.wrapper_text()
    print(f"{model.WRAPPER} equals the wrapper rendered from {model.DESIGN}: {same}")
    assert same


@pytest.mark.parametrize("figure, value, held", [
    ("slew_vus", 40.0, True), ("slew_vus", 40.02, False), ("slew_vus", 10.0, True), ("slew_vus", 9.98, False),
    ("iref_ua", 20.0, True), ("iref_ua", 20.02, False),
    ("dc_gain_db", round(GAIN_DB + 6.0, 2), True), ("dc_gain_db", round(GAIN_DB + 6.03, 2), False),
    ("dc_gain_db", round(GAIN_DB - 6.01, 2), True), ("dc_gain_db", round(GAIN_DB - 6.03, 2), False)])
def test_ratio_just_past_a_bound_is_refused(tmp_path, figure, value, held):
    # Hand: tt at 27 C holds slew 20 V/us, IREF 10 uA and the design's gain, so 40, 10 and 20 are the bounds' ends,
    # and a gain 6.02 dB up or down is twice or half in V/V. A bound in dB would pass 6.03 dB up as about 1.08.
    path = tmp_path / "opamp.toml"
    path.write_text(changed(hand_design(tmp_path).read_text(), "ff_rlow", "0", **{figure: value}))
    arguments = (path, ROOT / model.LIMITS, ROOT / model.SOURCE)
    if held:
        found = model.ratios(*arguments)
        print(f"{figure} = {value}: ratios {found['ff_rlow']}")
        return
    with pytest.raises(model.ModelError) as error:
        model.ratios(*arguments)
    print(f"{figure} = {value}: {error.value}")
    assert f"{figure} at ff_rlow and 0 C is" in str(error.value) and "outside 0.5 to 2" in str(error.value)


def test_margin_at_ninety_degrees_is_refused(tmp_path):
    # Hand: the hand design's 80 deg at tt and 27 C raised so that the characterised margin times the ratio lands
    # just past 90 deg, past the two-pole fit, though within the ratio bounds
    raised = round(80 * 90.03 / CHARACTERISED["phase_margin_deg"], 2)
    scaled = CHARACTERISED["phase_margin_deg"] * raised / 80
    path = tmp_path / "opamp.toml"
    path.write_text(changed(hand_design(tmp_path).read_text(), "ff_rhigh", "120", phase_margin_deg=raised))
    with pytest.raises(model.ModelError, match=f"would set the model's margin to {scaled:.2f} deg") as error:
        model.ratios(path, ROOT / model.LIMITS, ROOT / model.SOURCE)
    print(f"margin ratio {raised / 80:.4f}, scaled {scaled:.3f} deg: {error.value}")
    assert 90 < scaled < 90.1


def drop_corner(text):
    return re.sub(r"(?ms)^\[prediction\.ff_rlow\]\n.*?(?=^\[|\Z)", "", text)


def drop_row(text):
    return re.sub(r'(?ms)(^\[prediction\.ss_rlow\]\n.*?)^"0" = .*?\n', r"\1", text)


@pytest.mark.parametrize("change, message", [
    (drop_corner, "design/opamp.toml: [prediction.ff_rlow] is missing"),
    (drop_row, "design/opamp.toml: prediction.ss_rlow has no row at 0 C"),
    (lambda text: changed(text, "ss_rhigh", "120", ugf_mhz=None), "prediction.ss_rhigh.120 lacks figures"),
    (lambda text: changed(text, "ff_rhigh", "27", slew_vus='"fast"'),
     "prediction.ff_rhigh.27.slew_vus must be a number, not 'fast'"),
    (lambda text: changed(text, "tt", "27", idd_ua="nan"), "prediction.tt.27.idd_ua must be a number, not nan"),
    (lambda text: changed(text, "tt", "27", ugf_mhz="0.0"), "prediction.tt.27.ugf_mhz must be positive"),
    (lambda text: text[:len(text) // 2], "design/opamp.toml: not valid TOML"),
], ids=["corner", "temperature", "figure", "word", "nan", "zero", "truncated"])
def test_bad_design_file_is_refused(tmp_path, monkeypatch, capsys, change, message):
    # Lay out a project whose design file lacks a prediction
    for name in (model.DESIGN, model.LIMITS, model.SOURCE):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    design = tmp_path / model.DESIGN
    design.write_text(change(design.read_text()))
    assert design.read_text() != (ROOT / model.DESIGN).read_text()
    monkeypatch.chdir(tmp_path)

    code = cli.main(["model", "--root", "out"])
    captured = capsys.readouterr()
    print(f"cumbias model: exit {code}, {captured.err.strip()!r}")
    assert code == 2 and captured.out == ""
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("cumbias: ")
    assert message in captured.err
    assert not (tmp_path / "out").exists() and not (tmp_path / model.WRAPPER).exists()


def test_model_command_writes_the_wrapper(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code = cli.main(["model", "--root", str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 0 and captured.err == ""
    written = tmp_path / model.WRAPPER
    assert captured.out == f"model: wrote {written}\n"
    assert written.read_text() == (ROOT / model.WRAPPER).read_text()


# Views

def views_project(folder):
    """The cells, built layouts and LEF, each built file newer, with the model's source and design file."""
    for name in ("cells", "veriloga", "build/gds", "build/lef"):
        shutil.copytree(ROOT / name, folder / name)
    for name in (model.DESIGN, model.LIMITS):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    for path in (folder / "cells").glob("*.spice"):
        os.utime(path, ns=(1_700_000_000 * 10 ** 9,) * 2)
    for kind, seconds in (("gds", 10), ("lef", 20)):
        for path in (folder / "build" / kind).glob(f"*.{kind}"):
            os.utime(path, ns=((1_700_000_000 + seconds) * 10 ** 9,) * 2)


def test_views_writes_the_wrapper(tmp_path, monkeypatch, capsys):
    views_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    code = cli.main(["views"])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 0 and captured.err == ""
    assert f"views: rendered {model.WRAPPER} from {model.DESIGN}" in captured.out
    assert f"views: wrote {model.WRAPPER}" in captured.out
    assert (tmp_path / model.WRAPPER).read_text() == (ROOT / model.WRAPPER).read_text()


def test_views_with_a_bad_design_writes_nothing(tmp_path, monkeypatch, capsys):
    views_project(tmp_path)
    design = tmp_path / model.DESIGN
    design.write_text(drop_corner(design.read_text()))
    monkeypatch.chdir(tmp_path)
    before = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*"))
    code = cli.main(["views"])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    after = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*"))
    assert code == 2
    assert captured.err.strip() == "cumbias: design/opamp.toml: [prediction.ff_rlow] is missing"
    assert after == before and not (tmp_path / "symbols").exists() and not (tmp_path / model.WRAPPER).exists()


# Temperature and corner on the model

def test_ratios_follow_temperature(tmp_path, compiled):
    # Hand: ss_rhigh's IREF ratios are 9.0, 10.5 and 9.5 over 10 uA, so 0.90, 1.05 and 0.95 at 0, 27 and 120 C,
    # and its supply ratios 330, 300 and 270 over 300 uA, so 1.10, 1.00 and 0.90. At 13.5 C each lies halfway
    # from 0 to 27 C, 0.975 and 1.05, and at 73.5 C halfway from 27 to 120 C, 1.00 and 0.95. Below 0 C and above
    # 120 C the end ratio holds, the lower end for IREF and the upper for the supply.
    hand = {-20.0: (0.90, 1.10), 0.0: (0.90, 1.10), 13.5: (0.975, 1.05), 27.0: (1.05, 1.00), 73.5: (1.00, 0.95),
            120.0: (0.95, 0.90), 150.0: (0.95, 0.90)}
    wrapper = hand_wrapper(tmp_path)
    measures = []
    for index, temperature in enumerate(hand):
        measures += [f"meas dc iref_{index} find i(viref) at={temperature}",
                     f"meas dc idd_{index} find i(vdd) at={temperature}",
                     f"let iref_ua_{index} = iref_{index} * 1e6",
                     f"let quiescent_ua_{index} = (-idd_{index} - iref_{index}) * 1e6",
                     f"print iref_ua_{index} quiescent_ua_{index}"]
    deck = "\n".join([
        "* model over temperature at ss_rhigh", f".lib {wrapper} ss_rhigh",
        "VDD vdd 0 3.3", "VIREF iref 0 1.0", "VINP inp 0 1.65", ".options reltol=1e-4 rshunt=1e12",
        "XAMP vdd 0 inp out out iref cumbias_amp",
        ".control", "set num_threads=1", "dc temp -20 150 0.5", *measures, ".endc", ".end", ""])
    figures = run_model_deck(tmp_path / "temperature", compiled, deck)
    for index, (temperature, (iref, supply)) in enumerate(hand.items()):
        print(f"{temperature:6.1f} C: IREF {figures[f'iref_ua_{index}']:.4f} uA, hand {IREF_UA * iref:.4f}; "
              f"quiescent {figures[f'quiescent_ua_{index}']:.3f} uA, hand {QUIESCENT_UA * supply:.3f}")
        assert figures[f"iref_ua_{index}"] == pytest.approx(IREF_UA * iref, rel=1e-4), temperature
        assert figures[f"quiescent_ua_{index}"] == pytest.approx(QUIESCENT_UA * supply, abs=0.01), temperature


def test_model_at_ss_rhigh_and_120(tmp_path, compiled, monkeypatch):
    # Hand: the ratios at ss_rhigh and 120 C are 76 dB less 80 dB, so -4 dB, 17.5 / 25 = 0.70 for the crossing,
    # 84 / 80 = 1.05 for the margin and 15 / 20 = 0.75 for the slew rate. The characterised figures become
    # 77.90 - 4 = 73.90 dB, 25.019 x 0.70 = 17.513 MHz, 68.201 x 1.05 = 71.611 deg and 17.558 x 0.75 = 13.168 V/us.
    hand = {"dc_gain_db": CHARACTERISED["dc_gain_db"] - 4.0, "ugf_mhz": CHARACTERISED["ugf_mhz"] * 0.70,
            "phase_margin_deg": CHARACTERISED["phase_margin_deg"] * 1.05, "slew_vus": CHARACTERISED["slew_vus"] * 0.75}
    monkeypatch.chdir(ROOT)
    wrapper = hand_wrapper(tmp_path)
    found = {}
    for bench in model.BENCHES:
        found.update(model.run_model_bench(bench, compiled, tmp_path / bench, wrapper=wrapper, corner="ss_rhigh",
                                           temperature=120.0))
    print(f"model at ss_rhigh and 120 C: {found}")
    print(f"hand: {hand}")
    assert found["dc_gain_db"] == pytest.approx(hand["dc_gain_db"], abs=0.05)
    for name in ("ugf_mhz", "phase_margin_deg", "slew_vus"):
        assert found[name] == pytest.approx(hand[name], rel=0.005), name


# Both points against the transistors

class Finished:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


def fake_signoff(calls, corner_printed=None):
    """signoff sim as subprocess.run, printing the characterised figures at the asked point, with the crossing at
    ss_rhigh 30 % above the model's."""
    def run(arguments, **options):
        corner = arguments[arguments.index("--corner") + 1]
        temperature = float(arguments[arguments.index("--at") + 1].removeprefix("temp="))
        calls.append(arguments)
        output = at_point(SIGNOFF_OUTPUT, corner_printed or corner, temperature)
        if corner == "ss_rhigh":
            output = output.replace("ugf_mhz=25.019", "ugf_mhz=32.525")
        return Finished(output)
    return run


def test_accuracy_reports_both_points(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    calls = []
    monkeypatch.setattr(model, "compile_model", lambda *arguments: "compiled.osdi")
    monkeypatch.setattr(model, "run_model_bench", lambda bench, compiled, folder, corner, temperature: {
        "loop": {name: STAND_IN[name] for name in ("dc_gain_db", "ugf_mhz", "phase_margin_deg")},
        "step": {"slew_vus": STAND_IN["slew_vus"]}}[bench])
    monkeypatch.setattr(model.subprocess, "run", fake_signoff(calls))
    code = cli.main(["accuracy", "model"])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 0 and captured.err == ""

    # Check both points ran and printed, and the miss is listed
    assert [call[call.index("--corner") + 1:call.index("--at") + 2] for call in calls] == [
        ["tt", "--at", "temp=27"], ["ss_rhigh", "--at", "temp=120"]]
    assert "(tt, 27 C, extracted)" in captured.out and "(ss_rhigh, 120 C, extracted)" in captured.out
    assert len(re.findall(r"(?m)^ugf_mhz .*MISS$", captured.out)) == 1
    assert len(re.findall(r"(?m)^\w+ .*within 20%$", captured.out)) == 7
    assert accuracy.shown("dc_gain_db", STAND_IN["dc_gain_db"]) == "7854 V/V (77.90 dB)"
    assert len(re.findall(r"(?m)^dc_gain_db +7854 V/V \(77\.90 dB\) +7854 V/V \(77\.90 dB\) ", captured.out)) == 2
    assert captured.out.rstrip().endswith("accuracy model: 7 of 8 within 20%; misses: ugf_mhz at ss_rhigh and 120 C")


def test_accuracy_refuses_transistors_at_another_point(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    calls = []
    monkeypatch.setattr(model, "compile_model", lambda *arguments: "compiled.osdi")
    monkeypatch.setattr(model, "run_model_bench", lambda bench, compiled, folder, corner, temperature: {
        "loop": {name: STAND_IN[name] for name in ("dc_gain_db", "ugf_mhz", "phase_margin_deg")},
        "step": {"slew_vus": STAND_IN["slew_vus"]}}[bench])
    monkeypatch.setattr(model.subprocess, "run", fake_signoff(calls, corner_printed="tt"))
    code = cli.main(["accuracy", "model"])
    captured = capsys.readouterr()
    print(f"signoff sim printing tt when asked for ss_rhigh: exit {code}, {captured.err.strip()!r}")
    assert code == 2 and len(calls) == 2
    assert captured.err.strip() == "cumbias: signoff sim ran loop at tt and 120.0 C, not at ss_rhigh and 120 C"
    assert not re.search(r"(?m)^accuracy model: \d+ of \d+ within", captured.out)
