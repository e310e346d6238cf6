"""Command-line refusals and whole writes"""

import errno
import hashlib
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import cumbias
from conftest import project
from cumbias import cli, design, files, gdsfix, layout, library, lut, netlist, ngspice
from cumbias.blocks import bias, opamp

ROOT = Path(__file__).resolve().parents[1]

# Committed files that no refusal may touch
COMMITTED = ("design/*", "cells/*", "benches/*", "lef/*", "spec/*", "signoff/*", "tests/cases/lut/*",
             "src/cumbias/templates/*", "symbols/*", "veriloga/*", "doc/*")


def snapshot():
    found = {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest()
             for pattern in COMMITTED for path in ROOT.glob(pattern) if path.is_file()}
    found.update({str(path.relative_to(ROOT)): "draft" for path in ROOT.glob("*.new")})
    return found


@pytest.fixture(autouse=True)
def unchanged():
    before = snapshot()
    yield
    after = snapshot()
    changed = sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))
    print(f"committed files changed: {changed or 'none'}")
    assert not changed


# Helpers

def refused(capsys, arguments, *named, status=2):
    """Run cumbias in this process, and check its exit status and its one line on stderr naming each of named."""
    arguments = [str(argument) for argument in arguments]
    code = cli.main(arguments)
    err = capsys.readouterr().err
    print(f"cumbias {' '.join(arguments)}: exit {code}, stderr {err.strip()!r}")
    lines = err.splitlines()
    assert code == status
    assert len(lines) == 1 and lines[0].startswith("cumbias: ")
    for text in named:
        assert str(text) in lines[0], text
    return lines[0]


def command(arguments, cwd=ROOT, path=None):
    """Run cumbias as its own process, and return its exit status, stdout and stderr."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    if path is not None:
        environment["PATH"] = str(path)
    result = subprocess.run([sys.executable, "-m", "cumbias", *map(str, arguments)], cwd=cwd, env=environment,
                            capture_output=True, text=True, timeout=600)
    print(f"cumbias {' '.join(map(str, arguments))}: exit {result.returncode}, stderr {result.stderr.strip()!r}")
    return result.returncode, result.stdout, result.stderr


def refused_process(arguments, *named, cwd=ROOT, path=None):
    code, _, err = command(arguments, cwd, path)
    lines = err.splitlines()
    assert code == 2
    assert "Traceback" not in err
    assert len(lines) == 1 and lines[0].startswith("cumbias: ")
    for text in named:
        assert str(text) in lines[0], text
    return lines[0]


def no_run(*arguments, **options):
    raise AssertionError("a run started before the refusal")



def replace(path, old, new, count=1):
    """Replace the first count matches of the pattern old in a file."""
    text, found = re.subn(old, new, path.read_text(), count=count, flags=re.M)
    assert found == count, old
    path.write_text(text)


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))


def empty_path(tmp_path, *tools):
    """A PATH folder holding only the named tools."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in tools:
        (folder / tool).symlink_to(shutil.which(tool))
    return folder


# Temperature window

@pytest.mark.parametrize("window", [["--tc-window", "0:inf"], ["--tc-window", "-inf:120"], ["--tc-window=-inf:120"],
                                    ["--tc-window", "nan:120"]])
def test_window_of_no_finite_end_is_refused(capsys, monkeypatch, tmp_path, window):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(ngspice, "run_all", no_run)
    refused(capsys, ["size", "bias", *window, "--out", tmp_path / "bias.toml"], "--tc-window",
            "the ends must be finite temperatures")
    assert listing(tmp_path) == []


def test_infinite_window_ends_without_traceback(tmp_path):
    refused_process(["size", "bias", "--tc-window", "0:inf", "--out", tmp_path / "bias.toml"], "--tc-window 0:inf")
    assert listing(tmp_path) == []


def test_window_from_below_zero_reads(capsys, monkeypatch, tmp_path):
    # Reach the check of --max-ppm, which follows the window's
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(ngspice, "run_all", no_run)
    refused(capsys, ["size", "bias", "--tc-window", "-40:120", "--max-ppm", "0", "--out", tmp_path / "bias.toml"],
            "--max-ppm")
    assert bias.parse_window("-40:120") == (-40.0, 120.0)


# Coefficient limit

@pytest.mark.parametrize("limit", ["nan", "-5", "0", "inf", "-inf"])
def test_bad_coefficient_limit_is_refused_before_the_sweep(capsys, monkeypatch, tmp_path, limit):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(ngspice, "run_all", no_run)
    refused(capsys, ["size", "bias", "--tc-window", "0:120", "--max-ppm", limit, "--out", tmp_path / "bias.toml"],
            "--max-ppm", "above 0 ppm/C")
    assert listing(tmp_path) == []


@pytest.mark.parametrize("row, message", [
    ('[[spec]]\nname = "iref_tc"\nunit = "ppm/C"\n', "no iref_tc row with a max"),
    ('[[spec]]\nname = "iref_tc"\nmax = nan\n', "iref_tc max nan"),
    ('[[spec]]\nname = "dc_gain"\nmin = 60\n', "no iref_tc row"),
])
def test_limits_file_without_a_coefficient_is_refused(tmp_path, row, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(row)
    with pytest.raises(bias.SizingError, match=message) as error:
        bias.coefficient_limit(None, limits)
    print(f"refused: {error.value}")
    assert str(limits) in str(error.value)


# Output paths

@pytest.mark.parametrize("kind", ["under a file", "a folder"])
def test_bad_bias_out_is_refused_before_the_sweep(capsys, monkeypatch, tmp_path, kind):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(ngspice, "run_all", no_run)
    (tmp_path / "notes").write_text("old\n")
    (tmp_path / "design").mkdir()
    out, message = ((tmp_path / "notes" / "bias.toml", "is a file, not a folder") if kind == "under a file"
                    else (tmp_path / "design", "is a folder, not a file"))
    refused(capsys, ["size", "bias", "--tc-window", "0:120", "--out", out], out, message)
    assert listing(tmp_path) == ["design", "notes"]
    assert (tmp_path / "notes").read_text() == "old\n"


@pytest.mark.parametrize("option, message", [("--out", "is a folder, not a file"), ("--cells", "is a file, not a folder")])
def test_bad_opamp_outputs_are_refused_before_the_search(capsys, monkeypatch, tmp_path, option, message):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(opamp, "search", no_run)
    (tmp_path / "notes").write_text("old\n")
    (tmp_path / "design").mkdir()
    paths = {"--out": tmp_path / "opamp.toml", "--cells": tmp_path / "cells"}
    paths[option] = tmp_path / "design" if option == "--out" else tmp_path / "notes"
    refused(capsys, ["size", "opamp", "--spec", "spec/opamp_hv33.toml", "--out", paths["--out"],
                     "--cells", paths["--cells"]], paths[option], message)
    assert listing(tmp_path) == ["design", "notes"]


# Tools

NGSPICE_COMMANDS = [
    ["size", "bias", "--tc-window", "0:120", "--out", "{tmp}/bias.toml"],
    ["branches"],
    ["op"],
    ["accuracy", "bias"],
    ["accuracy", "opamp"],
    ["lut", "--dev", "sg13_hv_nmos", "--l", "1"],
]


@pytest.mark.parametrize("arguments", NGSPICE_COMMANDS, ids=lambda arguments: " ".join(arguments[:2]))
def test_missing_ngspice_is_refused_before_any_run(capsys, monkeypatch, tmp_path, arguments):
    work = project(tmp_path / "work", "design", "cells", "benches", "signoff")
    monkeypatch.chdir(work)
    monkeypatch.setenv("PATH", str(empty_path(tmp_path)))
    monkeypatch.setattr(ngspice, "run_all", no_run)
    monkeypatch.setattr(ngspice, "run", no_run)
    before = listing(work)
    refused(capsys, [argument.format(tmp=tmp_path) for argument in arguments], "ngspice is not on PATH")
    assert listing(work) == before
    assert not (tmp_path / "bias.toml").exists()


def test_missing_ngspice_ends_without_traceback(tmp_path):
    refused_process(["size", "bias", "--tc-window", "0:120", "--out", tmp_path / "bias.toml"], "ngspice is not on PATH",
                    path=empty_path(tmp_path))
    assert listing(tmp_path) == ["bin"]


def test_run_without_ngspice_fails_with_a_message(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(empty_path(tmp_path)))
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH") as error:
        ngspice.run(tmp_path / "run", "no ngspice", "V1 a 0 1\nR1 a 0 1k", {"process": "tt"})
    print(f"refused: {error.value}")


def test_bench_without_ngspice_is_refused(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(empty_path(tmp_path, "signoff")))
    monkeypatch.setattr(opamp.subprocess, "run", no_run)
    refused(capsys, ["bench", "opamp", "--short"], "ngspice is not on PATH")


def test_bench_without_signoff_is_refused(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(empty_path(tmp_path, "ngspice")))
    monkeypatch.setattr(opamp.subprocess, "run", no_run)
    refused(capsys, ["bench", "opamp", "--short"], "signoff is not on PATH")


def test_gdsfix_without_klayout_is_refused(capsys, monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    monkeypatch.delitem(sys.modules, "cumbias.gdsfix")
    monkeypatch.delattr(cumbias, "gdsfix")
    source, target = small_layout(tmp_path), tmp_path / "out.gds"
    refused(capsys, ["gdsfix", source, target], "gdsfix needs KLayout's Python module klayout.db")
    assert not target.exists()


def test_layout_runs_without_magic_or_netgen(capsys, monkeypatch, tmp_path):
    work = project(tmp_path / "work", "cells")
    monkeypatch.chdir(work)
    monkeypatch.setenv("PATH", str(empty_path(tmp_path)))
    assert cli.main(["layout", "bias"]) == 0
    print(capsys.readouterr().out.strip())
    script = work / "build/layout/cumbias_ref.tcl"
    assert script.read_text() == library.generate(ROOT / "cells/cumbias_ref.spice")


# Templates

def templates_without(tmp_path, name):
    folder = tmp_path / "templates"
    shutil.copytree(netlist.TEMPLATES, folder)
    (folder / name).unlink()
    return folder


@pytest.mark.parametrize("name", ["cumbias_ref.spice.j2", "branch_sweep.sp.j2", "blocks.j2"])
def test_size_bias_without_a_template_is_refused_before_the_sweep(capsys, monkeypatch, tmp_path, name):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(netlist, "TEMPLATES", templates_without(tmp_path, name))
    monkeypatch.setattr(ngspice, "run_all", no_run)
    refused(capsys, ["size", "bias", "--tc-window", "0:120", "--out", tmp_path / "bias.toml"], f"template {name}")
    assert not (tmp_path / "bias.toml").exists()


@pytest.mark.parametrize("arguments, name", [
    (["netlist", "--root", "{tmp}/out"], "blocks.j2"),
    (["netlist", "--root", "{tmp}/out"], "cumbias_amp.spice.j2"),
    (["size", "opamp", "--spec", "spec/opamp_hv33.toml", "--out", "{tmp}/out/opamp.toml", "--cells", "{tmp}/out"],
     "cumbias_amp.spice.j2"),
    (["branches"], "chain_sweep.sp.j2"),
    (["accuracy", "opamp"], "cumbias_opamp.spice.j2"),
])
def test_command_without_a_template_is_refused_before_any_work(capsys, monkeypatch, tmp_path, arguments, name):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(netlist, "TEMPLATES", templates_without(tmp_path, name))
    for module, function in ((ngspice, "run_all"), (ngspice, "run"), (opamp, "search")):
        monkeypatch.setattr(module, function, no_run)
    refused(capsys, [argument.format(tmp=tmp_path) for argument in arguments], f"template {name}")
    assert not (tmp_path / "out").exists()


# Layout netlists

@pytest.mark.parametrize("old, new, message", [
    (r" ng=\d+$", "", "has no ng="),
    (r" ng=\d+$", " ng=two", "ng=two is not a whole number"),
    (r" w=[\d.]+u", " w=abc", "w=abc is not a positive length"),
    (r" l=[\d.]+u", " l=nanu", "l=nanu is not a positive length"),
])
def test_layout_of_a_bad_device_line_is_refused(capsys, monkeypatch, tmp_path, old, new, message):
    work = project(tmp_path, "cells")
    replace(work / "cells/cumbias_ref.spice", old, new)
    script = work / "build/layout/cumbias_ref.tcl"
    script.parent.mkdir(parents=True)
    script.write_text("old\n")
    monkeypatch.chdir(work)
    refused(capsys, ["layout", "bias"], "cells/cumbias_ref.spice", message)
    assert script.read_text() == "old\n"
    assert listing(script.parent) == ["cumbias_ref.tcl"]


def test_layout_without_its_netlist_is_refused(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    refused(capsys, ["layout", "bias"], "cells/cumbias_ref.spice: no such netlist")
    assert listing(tmp_path) == []


# Resistors at and past the least size

RESISTORS = [("bias.toml", "r0", "ntc.r0"), ("bias.toml", "rp", "ptc.rp"), ("opamp.toml", "rz", "compensation.rz"),
             ("dist.toml", "r", "resistor.r")]


@pytest.mark.parametrize("file, name, where", RESISTORS)
@pytest.mark.parametrize("key, side", [("w", "width"), ("l", "length")])
@pytest.mark.parametrize("value, held", [("0.49", False), ("0.50", True)])
def test_rppd_at_and_past_the_least_size(capsys, monkeypatch, tmp_path, file, name, where, key, side, value, held):
    work = project(tmp_path, "design")
    replace(work / "design" / file, rf"^({name} = {{.*\b{key} = )[\d.]+", rf"\g<1>{value}")
    monkeypatch.chdir(work)
    if held:
        assert cli.main(["netlist"]) == 0
        print(f"{where}.{key} = {value}: accepted, {capsys.readouterr().out.count('netlist: wrote')} netlists written")
        assert listing(work / "cells") == ["cumbias_amp.spice", "cumbias_dist.spice", "cumbias_opamp.spice",
                                           "cumbias_ref.spice"]
        return
    refused(capsys, ["netlist"], f"design/{file}: {where}.{key} = 0.49 um is below the least rppd {side} of 0.5 um")
    assert listing(work) == ["design", "design/bias.toml", "design/dist.toml", "design/opamp.toml"]


# Predictions

BIAS_PREDICTIONS = [
    (r"^window = .*$", 'window = "abc"', "prediction.window must be [LOW, HIGH] in C, not 'abc'"),
    (r"^window = .*$", "window = [120, 0]", "prediction.window = [120, 0]: the low end must lie below the high end"),
    (r"^window = .*$", "window = [0, 121]", "whole number of 5 C steps"),
    (r"^ntc_weight = .*\n", "", "[prediction] lacks ntc_weight"),
    (r"^(tt = {.*?)ntc_ppm = [-\d.]+, ", r"\1", "prediction.tt lacks ntc_ppm"),
    (r"^(tt = {.*?)out_ua = [\d.]+", r"\1out_ua = 0", "prediction.tt.out_ua must be a positive number"),
    (r"^tt = .*$", 'tt = "abc"', "prediction.tt must be a table"),
]


@pytest.mark.parametrize("arguments", [["netlist"], ["accuracy", "bias"]])
@pytest.mark.parametrize("old, new, message", BIAS_PREDICTIONS)
def test_garbled_bias_prediction_is_refused_on_load(capsys, monkeypatch, tmp_path, arguments, old, new, message):
    work = project(tmp_path, "design", "cells", "signoff")
    replace(work / "design/bias.toml", old, new)
    monkeypatch.chdir(work)
    monkeypatch.setattr(ngspice, "run", no_run)
    before = listing(work)
    refused(capsys, arguments, "design/bias.toml", message)
    assert listing(work) == before


def test_spec_naming_a_garbled_bias_is_refused(capsys, monkeypatch, tmp_path):
    work = project(tmp_path, "design", "spec", "signoff")
    replace(work / "design/bias.toml", r"^window = .*$", 'window = "abc"')
    monkeypatch.chdir(work)
    monkeypatch.setattr(opamp, "search", no_run)
    refused(capsys, ["size", "opamp", "--spec", "spec/opamp_hv33.toml", "--out", "out/opamp.toml", "--cells", "out"],
            "spec/opamp_hv33.toml: bias = 'design/bias.toml'", "prediction.window")
    assert not (work / "out").exists()


OPAMP_PREDICTIONS = [
    (r'^"27" = ', '"warm" = ', "prediction.tt.warm is no temperature in C"),
    (r"^gain_change_db = .*\n", "", "prediction.tt must hold gain_change_db"),
    (r'^spec = ".*"$', "spec = 3", "prediction.spec must name the sizing specification"),
    (r"iref_ua = [\d.]+", "iref_ua = nan", "prediction.tt.0.iref_ua must be a number"),
    (r"\Z", "\n[prediction.extra]\ngain_change_db = 0.1\n", "prediction.extra must hold gain_change_db"),
]


@pytest.mark.parametrize("arguments", [["netlist"], ["accuracy", "opamp"]])
@pytest.mark.parametrize("old, new, message", OPAMP_PREDICTIONS)
def test_garbled_opamp_prediction_is_refused_on_load(capsys, monkeypatch, tmp_path, arguments, old, new, message):
    work = project(tmp_path, "design", "cells", "benches", "signoff")
    replace(work / "design/opamp.toml", old, new)
    monkeypatch.chdir(work)
    monkeypatch.setattr(ngspice, "run", no_run)
    before = listing(work)
    refused(capsys, arguments, "design/opamp.toml", message)
    assert listing(work) == before


# gdsfix

def small_layout(tmp_path, name="small.gds"):
    drawn = db.Layout()
    top = drawn.create_cell("small_top")
    top.shapes(drawn.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / name
    drawn.write(str(path))
    return path


def strip_layout(tmp_path):
    """A PolyRes strip in a cell whose name tells no resistor kind."""
    drawn = db.Layout()
    drawn.dbu = 0.001
    top = drawn.create_cell("strip_top")
    strip = drawn.create_cell("poly_strip")
    strip.shapes(drawn.layer(5, 0)).insert(db.Box(-250, -3000, 250, 3000))
    strip.shapes(drawn.layer(128, 0)).insert(db.Box(-250, -2500, 250, 2500))
    top.insert(db.CellInstArray(strip.cell_index(), db.Trans()))
    path = tmp_path / "strip.gds"
    drawn.write(str(path))
    return path


@pytest.mark.parametrize("case, message", [
    ("missing source", "no such file"),
    ("garbled source", "cannot read it as a layout"),
    ("resistor of no kind", "1 problem(s), wrote nothing: cell poly_strip holds PolyRes"),
    ("target is a folder", "is a folder, not a file"),
    ("target under a file", "is a file, not a folder"),
    ("target of no format", "cannot tell a layout format"),
])
def test_gdsfix_refusals_exit_2(capsys, tmp_path, case, message):
    source, target = small_layout(tmp_path), tmp_path / "out.gds"
    if case == "missing source":
        source = tmp_path / "absent.gds"
    elif case == "garbled source":
        source = tmp_path / "garbled.gds"
        source.write_bytes(b"not a layout\n")
    elif case == "resistor of no kind":
        source = strip_layout(tmp_path)
    elif case == "target is a folder":
        target.mkdir()
    elif case == "target under a file":
        target = source / "out.gds"
    elif case == "target of no format":
        target = tmp_path / "out.xyz"
    before = listing(tmp_path)
    refused(capsys, ["gdsfix", source, target], message)
    assert listing(tmp_path) == before


def test_gdsfix_refusal_ends_with_exit_2(tmp_path):
    refused_process(["gdsfix", tmp_path / "absent.gds", tmp_path / "out.gds"], "absent.gds: no such file")
    assert listing(tmp_path) == []


def test_gdsfix_failed_write_leaves_no_target(capsys, monkeypatch, tmp_path):
    source, target = small_layout(tmp_path), tmp_path / "out.gds"

    def partial(self, path, *options):
        Path(path).write_bytes(b"\x00\x06\x00\x02")
        raise RuntimeError(f"No space left on device in Layout.write: {path}")

    monkeypatch.setattr(gdsfix.db.Layout, "write", partial)
    refused(capsys, ["gdsfix", source, target], f"cannot write {target}")
    assert listing(tmp_path) == ["small.gds"]


def test_gdsfix_failed_write_keeps_the_old_target(capsys, monkeypatch, tmp_path):
    source, target = small_layout(tmp_path), tmp_path / "out.gds"
    target.write_bytes(b"old")
    monkeypatch.setattr(gdsfix.db.Layout, "write", lambda self, path, *options: no_run())
    with pytest.raises(AssertionError):
        cli.main(["gdsfix", str(source), str(target)])
    print(f"after a crash in the write: {listing(tmp_path)}")
    assert target.read_bytes() == b"old"
    assert listing(tmp_path) == ["out.gds", "small.gds"]


# Ctrl-C

def test_ctrl_c_during_size_bias(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(project(tmp_path / "work", "signoff"))

    def interrupted(*arguments, **options):
        raise KeyboardInterrupt

    monkeypatch.setattr(ngspice, "run_all", interrupted)
    refused(capsys, ["size", "bias", "--tc-window", "0:120", "--out", tmp_path / "out" / "bias.toml"], "interrupted",
            status=130)
    assert not (tmp_path / "out").exists()


def test_ctrl_c_at_the_terminal_during_size_bias(tmp_path):
    work = project(tmp_path / "work", "signoff")
    out = tmp_path / "bias.toml"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    # Give the child the terminal's default Ctrl-C, since a shell that runs the tests in the background
    # passes SIGINT ignored, and Python then installs no handler for it
    process = subprocess.Popen([sys.executable, "-m", "cumbias", "size", "bias", "--tc-window", "0:120", "--out", str(out)],
                               cwd=work, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True, preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))

    # Press Ctrl-C once the first grid run has ended, as the terminal does, to the whole process group
    for line in process.stdout:
        if line.startswith("size bias: grid"):
            break
    os.killpg(process.pid, signal.SIGINT)
    _, err = process.communicate(timeout=600)
    print(f"after Ctrl-C: exit {process.returncode}, stderr {err.strip()!r}")
    assert process.returncode == 130
    assert err.splitlines() == ["cumbias: interrupted"]
    assert not out.exists() and not files.draft_of(out).exists()


def old_table(corner):
    """A committed table of one row at L = 1 um, so that a sweep at L = 1 um drops no length."""
    return f"# old {corner}\n{','.join(lut.COLUMNS)}\n27,1.65,0,1,0.5,1,20,50,1,0.6,0.1\n"


def old_tables(work):
    folder = work / "tests/cases/lut"
    folder.mkdir(parents=True)
    for corner in lut.CORNERS:
        (folder / f"sg13_hv_nmos_{corner}.csv").write_text(old_table(corner))
    return folder


def failing_after_first(monkeypatch, failure):
    """Let lut write its first table, and fail on the next."""
    real, written = lut.write, []

    def write(path, header, rows):
        if written:
            raise failure(path)
        real(path, header, rows)
        written.append(path)

    monkeypatch.setattr(lut, "write", write)
    return written


def test_ctrl_c_while_lut_writes_keeps_the_old_tables(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(project(tmp_path, "design", "spec", "signoff"))
    folder = old_tables(tmp_path)
    written = failing_after_first(monkeypatch, lambda path: KeyboardInterrupt())
    refused(capsys, ["lut", "--dev", "sg13_hv_nmos", "--l", "1", "--commit"], "interrupted", status=130)
    print(f"one draft written before Ctrl-C: {[path.name for path in written]}")
    assert len(written) == 1
    assert listing(folder) == [f"sg13_hv_nmos_{corner}.csv" for corner in sorted(lut.CORNERS)]
    for corner in lut.CORNERS:
        assert (folder / f"sg13_hv_nmos_{corner}.csv").read_text() == old_table(corner)


def test_ctrl_c_during_layout_keeps_the_old_script(capsys, monkeypatch, tmp_path):
    work = project(tmp_path, "cells")
    script = work / "build/layout/cumbias_ref.tcl"
    script.parent.mkdir(parents=True)
    script.write_text("old\n")
    monkeypatch.chdir(work)

    def interrupted(*arguments, **options):
        raise KeyboardInterrupt

    monkeypatch.setattr(layout, "pack", interrupted)
    refused(capsys, ["layout", "bias"], "interrupted", status=130)
    assert script.read_text() == "old\n"
    assert listing(script.parent) == ["cumbias_ref.tcl"]


def test_ctrl_c_while_a_design_file_is_checked_keeps_the_old_one(tmp_path):
    out = tmp_path / "bias.toml"
    out.write_text("old\n")

    def interrupted(path):
        print(f"draft {path.name} holds {len(path.read_text())} characters")
        raise KeyboardInterrupt

    with pytest.raises(KeyboardInterrupt):
        design.write_checked(out, (ROOT / "design/bias.toml").read_text(), interrupted)
    assert out.read_text() == "old\n"
    assert listing(tmp_path) == ["bias.toml"]


# Whole writes

def test_lut_failure_after_the_first_table_keeps_the_old_tables(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(project(tmp_path, "design", "spec", "signoff"))
    folder = old_tables(tmp_path)
    written = failing_after_first(monkeypatch, lambda path: OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(path)))
    refused(capsys, ["lut", "--dev", "sg13_hv_nmos", "--l", "1", "--commit"],
            "cannot write tests/cases/lut/sg13_hv_nmos_tt.csv", "No space left on device")
    assert len(written) == 1
    assert listing(folder) == [f"sg13_hv_nmos_{corner}.csv" for corner in sorted(lut.CORNERS)]
    for corner in lut.CORNERS:
        assert (folder / f"sg13_hv_nmos_{corner}.csv").read_text() == old_table(corner)

    # Write all three when nothing fails
    monkeypatch.undo()
    monkeypatch.chdir(tmp_path)
    assert cli.main(["lut", "--dev", "sg13_hv_nmos", "--l", "1", "--commit"]) == 0
    print(capsys.readouterr().out.strip().splitlines()[-3:])
    assert listing(folder) == [f"sg13_hv_nmos_{corner}.csv" for corner in sorted(lut.CORNERS)]
    for corner in lut.CORNERS:
        assert lut.load("sg13_hv_nmos", corner, folder).lengths(27, 1.65) == [1.0]


def test_size_opamp_failure_while_writing_keeps_design_and_cells(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(opamp, "schematic_check", lambda *arguments: None)
    out, cells = tmp_path / "opamp.toml", tmp_path / "cells"
    cells.mkdir()
    outputs = [out, cells / "cumbias_opamp.spice", cells / "cumbias_amp.spice"]
    for path in outputs:
        path.write_text("old\n")

    # Fail on the second draft, the amplifier's netlist
    real, drafts = Path.write_text, []

    def write_text(self, text, *arguments, **options):
        if self.name.endswith(".new"):
            drafts.append(self.name.replace(f".{os.getpid()}.new", ".new"))
            if len(drafts) == 2:
                raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(self))
        return real(self, text, *arguments, **options)

    monkeypatch.setattr(Path, "write_text", write_text)
    refused(capsys, ["size", "opamp", "--spec", "spec/opamp_hv33.toml", "--out", out, "--cells", cells],
            f"cannot write {out}", "No space left on device")
    print(f"drafts written: {drafts}")
    assert drafts == ["opamp.toml.new", "cumbias_opamp.spice.new"]
    assert all(path.read_text() == "old\n" for path in outputs)
    assert listing(tmp_path) == ["cells", "cells/cumbias_amp.spice", "cells/cumbias_opamp.spice", "opamp.toml"]


def test_netlist_writes_no_reference_when_the_amplifier_is_refused(capsys, monkeypatch, tmp_path):
    work = project(tmp_path, "design")
    replace(work / "design/opamp.toml", r"^tail = \d+", "tail = 0")
    monkeypatch.chdir(work)
    refused(capsys, ["netlist"], "design/opamp.toml: units.tail must be a whole number of at least 1")
    assert listing(work) == ["design", "design/bias.toml", "design/dist.toml", "design/opamp.toml"]


def test_write_all_keeps_every_target_when_one_fails(monkeypatch, tmp_path):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    first.write_text("old first\n")
    second.write_text("old second\n")
    real = Path.write_text

    def write_text(self, text, *arguments, **options):
        if self.name == f"second.txt.{os.getpid()}.new":
            real(self, text[:3])
            raise OSError(errno.EIO, os.strerror(errno.EIO), str(self))
        return real(self, text, *arguments, **options)

    monkeypatch.setattr(Path, "write_text", write_text)
    with pytest.raises(files.FileError, match="cannot write") as error:
        files.write_all({first: "new first\n", second: "new second\n"})
    print(f"refused: {error.value}")
    assert first.read_text() == "old first\n" and second.read_text() == "old second\n"
    assert listing(tmp_path) == ["first.txt", "second.txt"]


# Amplifier

@pytest.mark.parametrize("case, message", [
    ("missing spec", "absent.toml: no such spec file"),
    ("spec is a folder", "is a folder, not a spec file"),
    ("missing bias design", "bias = 'design/absent.toml': design/absent.toml: no such design file"),
])
def test_size_opamp_refusals(capsys, monkeypatch, tmp_path, case, message):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(opamp, "search", no_run)
    spec = {"missing spec": tmp_path / "absent.toml", "spec is a folder": tmp_path}.get(case, tmp_path / "spec.toml")
    if case == "missing bias design":
        spec.write_text((ROOT / "spec/opamp_hv33.toml").read_text().replace('bias = "design/bias.toml"',
                                                                            'bias = "design/absent.toml"'))
    before = listing(tmp_path)
    refused(capsys, ["size", "opamp", "--spec", spec, "--out", tmp_path / "opamp.toml", "--cells", tmp_path / "cells"],
            message)
    assert listing(tmp_path) == before


@pytest.mark.parametrize("parts, message", [
    ((), "design/opamp.toml: no such design file"),
    (("design", "signoff"), "cells/cumbias_amp.spice: no such netlist"),
    (("design", "signoff", "cells"), "benches/cumbias_ref_state.spice: no such bench file"),
])
def test_accuracy_opamp_refusals(capsys, monkeypatch, tmp_path, parts, message):
    work = project(tmp_path, *parts)
    monkeypatch.chdir(work)
    monkeypatch.setattr(ngspice, "run", no_run)
    before = listing(work)
    refused(capsys, ["accuracy", "opamp"], message)
    assert listing(work) == before


# Arguments

@pytest.mark.parametrize("arguments, named", [
    (["nothing"], "invalid choice: 'nothing'"),
    (["layout", "nothing"], "argument cell: invalid choice"),
    (["size"], "the following arguments are required: block"),
    (["size", "bias", "--tc-window", "0:120", "--max-ppm", "abc"], "argument --max-ppm: invalid float value: 'abc'"),
    (["size", "bias", "--tc-window"], "argument --tc-window: expected one argument"),
    (["op", "--temp", "nan"], "--temp nan"),
    (["op", "--temp", "200"], "--temp 200"),
    (["op", "--corner", "nocorner"], "--corner nocorner: the limits file has no such corner; use tt, ss_rhigh"),
    (["lut", "--dev", "sg13_hv_nmos", "--l", "inf", "--commit"], "L = inf um is not a length"),
])
def test_bad_arguments_are_refused_on_one_line(capsys, monkeypatch, tmp_path, arguments, named):
    monkeypatch.chdir(project(tmp_path, "design", "cells", "signoff"))
    monkeypatch.setattr(ngspice, "run", no_run)
    monkeypatch.setattr(ngspice, "run_all", no_run)
    refused(capsys, arguments, named)
