"""Files that commands write, and run folders"""

import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import project
from cumbias import cli, design, netlist, ngspice
from cumbias.blocks import opamp

ROOT = Path(__file__).resolve().parents[1]

# Committed files that a sizer given --out must leave alone
COMMITTED = ("design/*", "cells/*", "benches/*", "spec/*", "symbols/*", "lef/*")


def snapshot(root=ROOT):
    return {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest()
            for pattern in COMMITTED for path in root.glob(pattern) if path.is_file()}


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))



def main(arguments):
    return cli.main([str(argument) for argument in arguments])


def no_run(*arguments, **options):
    raise AssertionError("a run started before the refusal")


# Sizers given --out

@pytest.mark.parametrize("block, cells", [("opamp", ["cumbias_amp.spice", "cumbias_opamp.spice"]),
                                          ("dist", ["cumbias_dist.spice"])])
def test_sizer_given_out_writes_its_netlists_beside_it(capsys, monkeypatch, tmp_path, block, cells):
    monkeypatch.chdir(ROOT)
    before = snapshot()
    out = tmp_path / "sized" / f"{block}.toml"
    assert main(["size", block, "--spec", f"spec/{block}_hv33.toml", "--out", out]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if "wrote" in line]
    print("\n".join(printed))
    assert snapshot() == before
    assert listing(tmp_path / "sized") == sorted([f"{block}.toml", *cells])
    for cell in cells:
        assert (tmp_path / "sized" / cell).read_text() == (ROOT / "cells" / cell).read_text()


def test_sizer_given_out_and_cells_writes_where_cells_says(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    before = snapshot()
    out, cells = tmp_path / "design" / "opamp.toml", tmp_path / "netlists"
    assert main(["size", "opamp", "--spec", "spec/opamp_hv33.toml", "--out", out, "--cells", cells]) == 0
    print(listing(tmp_path))
    assert snapshot() == before
    assert listing(tmp_path) == ["design", "design/opamp.toml", "netlists", "netlists/cumbias_amp.spice",
                                 "netlists/cumbias_opamp.spice"]


def test_sizer_without_out_writes_the_committed_files(capsys, monkeypatch, tmp_path):
    work = project(tmp_path, "design", "spec", "signoff", "tests/cases/lut")
    monkeypatch.chdir(work)
    assert main(["size", "dist", "--spec", "spec/dist_hv33.toml"]) == 0
    print(listing(work / "cells"))
    assert listing(work / "cells") == ["cumbias_dist.spice"]
    assert (work / "cells/cumbias_dist.spice").read_text() == (ROOT / "cells/cumbias_dist.spice").read_text()


# Accuracy against a cell of another design

def amplifier_with_cc(values, bias, side):
    """The central block's netlist rendered with another Cc."""
    values = dict(values, cc={"w": side, "l": side})
    return netlist.amplifier_texts(values, bias, ".")[Path("cumbias_amp.spice")]


@pytest.mark.parametrize("command, cell, render, named", [
    ("opamp", "cells/cumbias_amp.spice",
     lambda: amplifier_with_cc(design.load_opamp("design/opamp.toml"), design.load_bias("design/bias.toml"), 20.0),
     "cells/cumbias_amp.spice does not equal the netlist rendered from design/opamp.toml and design/bias.toml"),
    ("dist", "cells/cumbias_dist.spice",
     lambda: (ROOT / "cells/cumbias_dist.spice").read_text().replace("w=", "w=1", 1),
     "cells/cumbias_dist.spice does not equal the netlist rendered from design/dist.toml"),
    ("bias", "cells/cumbias_ref.spice",
     lambda: (ROOT / "cells/cumbias_ref.spice").read_text() + "* one more line\n",
     "cells/cumbias_ref.spice does not equal the netlist rendered from design/bias.toml"),
])
def test_accuracy_refuses_a_cell_of_another_design(capsys, monkeypatch, tmp_path, command, cell, render, named):
    work = project(tmp_path, "design", "cells", "benches", "spec", "signoff", "tests/cases/lut")
    monkeypatch.chdir(work)
    monkeypatch.setattr(ngspice, "run", no_run)
    monkeypatch.setattr(ngspice, "run_all", no_run)
    (work / cell).write_text(render())
    before = listing(work)
    assert main(["accuracy", command]) == 2
    err = capsys.readouterr().err.strip()
    print(err)
    assert err.startswith("cumbias: ") and len(err.splitlines()) == 1
    assert named in err
    assert listing(work) == before


@pytest.mark.parametrize("command", ["opamp", "dist", "bias"])
def test_accuracy_takes_the_cell_of_its_own_design(capsys, monkeypatch, tmp_path, command):
    work = project(tmp_path, "design", "cells", "benches", "spec", "signoff", "tests/cases/lut")
    monkeypatch.chdir(work)

    # Stop at the first run, which comes only after the cell was taken
    def first_run(*arguments, **options):
        raise ngspice.SimulationError("stopped at the first run")

    monkeypatch.setattr(ngspice, "run", first_run)
    monkeypatch.setattr(ngspice, "run_all", first_run)
    assert main(["accuracy", command]) == 2
    err = capsys.readouterr().err.strip()
    print(err)
    assert err == "cumbias: stopped at the first run"


# Run folders

def test_run_folders_of_one_process_share_its_own_folder(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setitem(ngspice._own, "folder", None)
    monkeypatch.setitem(ngspice._own, "keep", False)
    first, second = ngspice.own_folder("one"), ngspice.own_folder("two")
    print(f"{first}, {second}")
    assert first.parent == second.parent
    assert first.parent.parent == Path("build/runs")
    assert first.parent.name.startswith(f"{os.getpid()}-")
    first.mkdir()

    # Remove it after a command that ended well
    ngspice.release()
    assert listing(tmp_path / "build/runs") == []


def test_kept_run_folder_stays(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setitem(ngspice._own, "folder", None)
    monkeypatch.setitem(ngspice._own, "keep", False)
    folder = ngspice.own_folder("bench")
    folder.mkdir()
    ngspice.keep_runs()
    ngspice.release()
    print(listing(tmp_path / "build/runs"))
    assert folder.is_dir()


def test_failed_command_keeps_its_runs(capsys, monkeypatch, tmp_path):
    work = project(tmp_path, "signoff")
    monkeypatch.chdir(work)
    monkeypatch.setitem(ngspice._own, "folder", None)
    monkeypatch.setitem(ngspice._own, "keep", False)

    def failing(jobs, phase="ngspice", workers=None):
        Path(jobs[0][1]).mkdir(parents=True)
        raise ngspice.SimulationError(f"{jobs[0][1]}: ngspice failed: exit 1")

    monkeypatch.setattr(ngspice, "run_all", failing)
    assert main(["size", "bias", "--tc-window", "0:120", "--out", tmp_path / "bias.toml"]) == 2
    err = capsys.readouterr().err.strip()
    print(err)
    folder = err.split(": ")[1]
    assert folder.startswith(f"build/runs/{os.getpid()}-") and (work / folder).is_dir()


def test_two_sizers_at_once_write_the_same_design(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    outs = [tmp_path / "first.toml", tmp_path / "second.toml"]

    # Start both in one checkout before either ends
    processes = [subprocess.Popen([sys.executable, "-m", "cumbias", "size", "bias", "--tc-window", "0:120",
                                   "--out", str(out)], cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                  stderr=subprocess.PIPE, text=True) for out in outs]
    for process, out in zip(processes, outs):
        stdout, stderr = process.communicate(timeout=900)
        print(f"{out.name}: exit {process.returncode}, last line {stdout.splitlines()[-1:]}, stderr {stderr.strip()!r}")
        assert process.returncode == 0 and not stderr
    for out in outs:
        assert out.read_text() == (ROOT / "design/bias.toml").read_text()
    left = [path.name for process in processes for path in (ROOT / "build/runs").glob(f"{process.pid}-*")]
    print(f"run folders left: {left}")
    assert left == []


# Failed bench runs

SIGNOFF_SIM = """\
loop tt temp=0: ngspice: Error: unknown subckt: xbad out 0 nosuchthing; see build/bench/spec/loop/tt_temp_0/run.log
loop tt temp=27: ngspice: Error: unknown subckt: xbad out 0 nosuchthing; see build/bench/spec/loop/tt_temp_27/run.log
drift tt: gain_change_db=0.8296
supply tt temp=0: idd_ua=304.05
row dc_gain, not measured: 2 of 2 runs gave no value: at tt temp=0, ngspice: Error: unknown subckt
row supply_current, met on the schematic: 304.05 uA (at most 600) at tt temp=0; 1 values from 304.05 to 304.05
Not a sign-off. Schematic of cumbias_amp; runs in build/bench/spec
"""


def fake_signoff(tmp_path, text, status):
    """A PATH folder whose signoff prints text and exits with status, beside the real ngspice."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "output.txt").write_text(text)
    script = folder / "signoff"
    script.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write(open('{folder / 'output.txt'}').read())\n"
                      f"sys.exit({status})\n")
    script.chmod(0o755)
    (folder / "ngspice").symlink_to(shutil.which("ngspice"))
    return folder


@pytest.mark.parametrize("text, last", [
    (SIGNOFF_SIM, "signoff sim ended with exit 1: loop tt temp=0: ngspice: Error: unknown subckt: xbad out 0 "
                  "nosuchthing; see build/bench/spec/loop/tt_temp_0/run.log"),
    ("drift tt: gain_change_db=0.8296\nrow gain_drift, missed: 0.8296\n\n",
     "signoff sim ended with exit 1: row gain_drift, missed: 0.8296"),
    ("", "signoff sim ended with exit 1: no output"),
])
def test_failed_bench_names_the_failed_run_last(capsys, monkeypatch, tmp_path, text, last):
    monkeypatch.chdir(project(tmp_path / "work", "signoff"))
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path, text, 1)))
    assert main(["bench", "opamp", "--short"]) == 2
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    print(f"last line: {lines[-1]}")
    assert lines == [f"cumbias: {last}"]
    assert text in captured.out


def test_passing_bench_passes_its_output_through(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(project(tmp_path / "work", "signoff"))
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path, "supply tt temp=0: idd_ua=304.05\n", 0)))
    assert main(["bench", "opamp", "--short"]) == 0
    captured = capsys.readouterr()
    print(captured.out)
    assert captured.out.splitlines()[-1] == "supply tt temp=0: idd_ua=304.05" and not captured.err


def test_rendered_check_refuses_a_missing_cell(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        netlist.check_rendered(tmp_path / "absent.spice", "text\n", ["design/opamp.toml"])
    assert opamp.RUN_ERROR.match("loop ss_rhigh temp=120: ngspice: Error: x")
    assert not opamp.RUN_ERROR.match("row dc_gain, not measured: at tt temp=0, ngspice: Error: x")
