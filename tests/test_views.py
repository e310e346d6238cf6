"""cumbias views"""

import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cumbias import cli, symbols

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet_ok"
RUN = "build/signoff/cumbias"
OUT = "doc/datasheet.md"
COMPILED = "build/model/cumbias_amp.osdi"
EARLIER = "Earlier datasheet, kept by hand for the test.\n"
IDENTITY = {"GIT_AUTHOR_NAME": "views test", "GIT_AUTHOR_EMAIL": "views@test.invalid",
            "GIT_COMMITTER_NAME": "views test", "GIT_COMMITTER_EMAIL": "views@test.invalid"}

# File times in ns, the netlists' first and the built files' after them
BASE = 1_700_000_000 * 10 ** 9
SECOND = 10 ** 9


# Helpers

def git(folder, *arguments):
    result = subprocess.run(["git", "-c", "commit.gpgsign=false", *arguments], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, **IDENTITY))
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def set_time(path, time):
    os.utime(path, ns=(time, time))


def lay_out(folder, cells):
    """Copy the cells, the model's source and the built layouts and LEF into folder, each built file newer."""
    shutil.copytree(cells, folder / "cells")
    shutil.copytree(ROOT / "veriloga", folder / "veriloga")
    for name in ("design/opamp.toml", "signoff/cumbias.limits.toml"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    for kind in ("gds", "lef"):
        shutil.copytree(ROOT / "build" / kind, folder / "build" / kind)
    for cell in symbols.CELLS:
        set_time(folder / "cells" / f"{cell}.spice", BASE)
        set_time(folder / "build" / "gds" / f"{cell}.gds", BASE + 10 * SECOND)
        set_time(folder / "build" / "lef" / f"{cell}.lef", BASE + 20 * SECOND)


def snapshot(folder):
    """Every file under folder outside .git, with its digest and time."""
    return {str(path.relative_to(folder)): (hashlib.sha256(path.read_bytes()).hexdigest(), path.stat().st_mtime_ns)
            for path in sorted(folder.rglob("*")) if path.is_file() and ".git" not in path.relative_to(folder).parts}


def views(capsys, *arguments):
    """Run cumbias views in this process, and return its exit status, stdout lines and stderr lines."""
    # Take the test's own lines out of the capture, and print them again after the command's
    earlier = capsys.readouterr()
    status = cli.main(["views", *arguments])
    captured = capsys.readouterr()
    print(earlier.out, end="")
    print(f"{' '.join(['cumbias', 'views', *arguments])}: exit {status}")
    print(captured.out + captured.err, end="")
    return status, captured.out.splitlines(), captured.err.splitlines()


def refused(capsys, folder, *named):
    """Run cumbias views, and check its one line naming each of named, its exit status 2 and that it wrote nothing."""
    before = snapshot(folder)
    status, out, err = views(capsys)
    after = snapshot(folder)
    changed = sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))
    print(f"files changed: {changed or 'none'}")
    assert status == 2
    assert len(err) == 1 and err[0].startswith("cumbias: ")
    for text in named:
        assert text in err[0], text
    assert not changed
    return err[0]


def check_views(folder, out):
    """Check the symbols against the committed ones, the LEF copies against build/lef and the compiled model."""
    for cell in symbols.CELLS:
        symbol = folder / "symbols" / f"{cell}.sym"
        lef, built = folder / "lef" / f"{cell}.lef", folder / "build" / "lef" / f"{cell}.lef"
        expected = symbols.symbol_text(cell, symbols.ports_of(folder / "cells" / f"{cell}.spice", cell),
                                       f"cells/{cell}.spice")
        print(f"{cell}: symbol {len(symbol.read_text())} characters, LEF {lef.stat().st_size} bytes "
              f"against {built.stat().st_size}")
        assert symbol.read_text() == expected
        assert lef.read_bytes() == built.read_bytes()
        assert f"views: wrote symbols/{cell}.sym" in out
        assert f"views: wrote lef/{cell}.lef" in out
    compiled = folder / COMPILED
    print(f"{COMPILED}: {compiled.stat().st_size} bytes, {compiled.read_bytes()[:4]!r}")
    assert compiled.read_bytes().startswith(b"\x7fELF")
    assert f"views: compiling veriloga/cumbias_amp.va into {COMPILED} with OpenVAF" in out
    assert all(line.startswith("views: ") for line in out)


@pytest.fixture
def project(tmp_path, monkeypatch):
    """The committed cells with their built layouts and LEF, and an earlier datasheet, without a sign-off run."""
    folder = tmp_path / "project"
    lay_out(folder, ROOT / "cells")
    (folder / "doc").mkdir()
    (folder / OUT).write_text(EARLIER)
    monkeypatch.chdir(folder)
    return folder


@pytest.fixture
def committed(tmp_path, monkeypatch):
    """The datasheet case as a committed project with an earlier datasheet, and its run in the ignored build."""
    folder = tmp_path / "project"
    lay_out(folder, CASE / "cells")
    shutil.copytree(CASE / "signoff", folder / "signoff", dirs_exist_ok=True)
    shutil.copytree(CASE / "run", folder / RUN)
    (folder / "doc" / "datasheet").mkdir(parents=True)
    (folder / OUT).write_text(EARLIER)
    (folder / "doc" / "datasheet" / "loop_gain.png").write_bytes(b"earlier plot")
    (folder / ".gitignore").write_text("build/\n")
    git(folder, "init", "-q")
    git(folder, "add", "-A")
    git(folder, "commit", "-q", "-m", "views case")
    print(f"project at {folder}, commit {git(folder, 'rev-parse', '--short', 'HEAD')}")
    monkeypatch.chdir(folder)
    return folder


# Refusals

def test_missing_gds_is_refused(project, capsys):
    (project / "build" / "gds" / "cumbias_opamp.gds").unlink()
    refused(capsys, project, "build/gds/cumbias_opamp.gds: no such layout", "make layouts")


def test_missing_lef_is_refused(project, capsys):
    (project / "build" / "lef" / "cumbias_dist.lef").unlink()
    refused(capsys, project, "build/lef/cumbias_dist.lef: no such LEF", "make layouts")


def test_missing_netlist_is_refused(project, capsys):
    (project / "cells" / "cumbias_ref.spice").unlink()
    refused(capsys, project, "cells/cumbias_ref.spice: no such netlist", "make cells")


def test_gds_older_than_netlist_is_refused(project, capsys):
    set_time(project / "build" / "gds" / "cumbias_amp.gds", BASE - SECOND)
    print("build/gds/cumbias_amp.gds 1 s before cells/cumbias_amp.spice")
    refused(capsys, project, "build/gds/cumbias_amp.gds is older than cells/cumbias_amp.spice; run make layouts")


def test_lef_older_than_gds_is_refused(project, capsys):
    set_time(project / "build" / "lef" / "cumbias_ref.lef", BASE + 9 * SECOND)
    print("build/lef/cumbias_ref.lef 1 s before build/gds/cumbias_ref.gds")
    refused(capsys, project, "build/lef/cumbias_ref.lef is older than build/gds/cumbias_ref.gds; run make layouts")


def test_missing_openvaf_is_refused(project, capsys, monkeypatch):
    folder = project.parent / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))
    refused(capsys, project, "openvaf is not on PATH", "veriloga/cumbias_amp.va", COMPILED, "make views")


def test_missing_verilog_a_is_refused(project, capsys):
    (project / "veriloga" / "cumbias_amp.va").unlink()
    refused(capsys, project, "veriloga/cumbias_amp.va: no such Verilog-A model", "make views")


def test_unwritable_target_is_refused(project, capsys):
    (project / "lef").write_text("a file where the folder belongs\n")
    refused(capsys, project, "lef/cumbias_ref.lef: lef is a file, not a folder")
    assert not (project / "symbols").exists() and not (project / COMPILED).exists()


# Time orders

@pytest.mark.parametrize("offset", [0, 1])
def test_gds_not_older_than_netlist_is_taken(project, capsys, offset):
    for cell in symbols.CELLS:
        set_time(project / "build" / "gds" / f"{cell}.gds", BASE + offset * SECOND)
    print(f"each GDS {offset} s after its netlist")
    status, out, err = views(capsys)
    assert status == 0 and not err
    check_views(project, out)


@pytest.mark.parametrize("offset", [0, 1])
def test_lef_not_older_than_gds_is_taken(project, capsys, offset):
    for cell in symbols.CELLS:
        set_time(project / "build" / "lef" / f"{cell}.lef", BASE + (10 + offset) * SECOND)
    print(f"each LEF {offset} s after its GDS")
    status, out, err = views(capsys)
    assert status == 0 and not err
    check_views(project, out)


# Runs

def test_without_run_keeps_the_datasheet(project, capsys):
    status, out, err = views(capsys)
    assert status == 0 and not err
    assert "views: the layouts and LEF of cumbias_ref, cumbias_opamp, cumbias_amp and cumbias_dist are up to date" in out
    assert f"views: no sign-off run in {RUN}, so {OUT} stays as it is" in out
    print(f"{OUT}: {(project / OUT).read_text()!r}")
    assert (project / OUT).read_text() == EARLIER
    assert not (project / "doc" / "datasheet").exists()
    check_views(project, out)


def test_symbols_match_the_committed_ones(project, capsys):
    status, out, err = views(capsys)
    assert status == 0 and not err
    for cell in symbols.CELLS:
        same = (project / "symbols" / f"{cell}.sym").read_text() == (ROOT / "symbols" / f"{cell}.sym").read_text()
        print(f"symbols/{cell}.sym same as the committed one: {same}")
        assert same


def test_second_run_finds_the_model_up_to_date(project, capsys):
    views(capsys)
    status, out, err = views(capsys)
    assert status == 0 and not err
    assert f"views: {COMPILED} is up to date" in out


def test_matching_run_writes_the_datasheet(committed, capsys):
    head = git(committed, "rev-parse", "--short", "HEAD")
    status, out, err = views(capsys)
    assert status == 0 and not err
    assert f"views: datasheet from the run in {RUN}, SIGNOFF OPEN, commit {head}" in out
    text = (committed / OUT).read_text()
    print("\n".join(text.splitlines()[:10]))
    assert text.startswith("# cumbias datasheet\n")
    assert f"from the sign-off run in `{RUN}`" in text
    assert f"| Commit | {head} |" in text and "| Verdict | SIGNOFF OPEN |" in text
    for name in ("loop_gain", "iref_temp", "step_response"):
        path = committed / "doc" / "datasheet" / f"{name}.png"
        print(f"{path.name}: {path.stat().st_size} bytes")
        assert path.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")
        assert f"views: wrote doc/datasheet/{name}.png" in out
    assert f"views: wrote {OUT}" in out
    check_views(committed, out)


def change_limits(folder):
    path = folder / "signoff" / "cumbias.limits.toml"
    path.write_text(path.read_text() + "\n")
    return "because the work tree has uncommitted changes to tracked files (signoff/cumbias.limits.toml)"


def commit_cell(folder):
    path = folder / "cells" / "cumbias_ref.spice"
    path.write_text(path.read_text() + "* changed after the run\n")
    git(folder, "commit", "-q", "-a", "-m", "change after the run")
    for kind, seconds in (("gds", 10), ("lef", 20)):
        set_time(folder / "build" / kind / f"cumbias_ref.{kind}", path.stat().st_mtime_ns + seconds * SECOND)
    head = git(folder, "rev-parse", "--short", "HEAD")
    return f"because the run read another cells/cumbias_ref.spice than commit {head} holds"


@pytest.mark.parametrize("change", [change_limits, commit_cell])
def test_run_of_another_tree_keeps_the_datasheet(committed, capsys, change):
    reason = change(committed)
    status, out, err = views(capsys)
    assert status == 0 and not err
    kept = [line for line in out if line.startswith(f"views: {OUT} stays as it is")]
    assert len(kept) == 1 and reason in kept[0]
    print(f"{OUT}: {(committed / OUT).read_text()!r}")
    assert (committed / OUT).read_text() == EARLIER
    assert (committed / "doc" / "datasheet" / "loop_gain.png").read_bytes() == b"earlier plot"
    assert sorted(path.name for path in (committed / "doc" / "datasheet").iterdir()) == ["loop_gain.png"]
    check_views(committed, out)


def garble(report_path):
    report_path.write_text(report_path.read_text()[:200])
    return "report.json: not a JSON report"


def drop_figure(report_path):
    report = json.loads(report_path.read_text())
    del report["figures"]["spec.slew_rate"]
    report_path.write_text(json.dumps(report))
    return "lacks the figure spec.slew_rate"


def drop_section(report_path):
    report = json.loads(report_path.read_text())
    del report["checks"]
    report_path.write_text(json.dumps(report))
    return "lacks the section checks"


@pytest.mark.parametrize("change", [garble, drop_figure, drop_section])
def test_bad_report_is_refused(committed, capsys, change):
    message = change(committed / RUN / "report.json")
    refused(capsys, committed, message)
    assert not (committed / "symbols").exists() and not (committed / "lef").exists()
    assert not (committed / COMPILED).exists()


def test_garbled_values_are_refused(committed, capsys):
    path = committed / RUN / "spec" / "values.csv"
    path.write_text(path.read_text().replace("77.9016", "77.9O16", 1))
    refused(capsys, committed, "values.csv: line", "is not a number")


def test_run_outside_git_is_refused(committed, capsys):
    shutil.rmtree(committed / ".git")
    refused(capsys, committed, "git rev-parse")


# Make target

def test_make_views_runs_the_command():
    text = (ROOT / "Makefile").read_text()
    rule = re.search(r"(?m)^views:(.*)\n((?:\t.*\n)+)", text)
    assert rule is not None
    print(f"views:{rule[1]}\n{rule[2]}", end="")
    assert rule[2] == "\t$(CUMBIAS) views\n"
    assert "layouts" in rule[1].split() and "build/model/cumbias_amp.osdi" in rule[1].split()
