"""Ctrl-C at each stage of a command"""

import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = "spec/opamp_hv33.toml"

# Run cumbias in a child that sends itself SIGINT at one stage, as Ctrl-C at the terminal would
DRIVER = """
import builtins, os, signal, sys
from pathlib import Path

stage, arguments = sys.argv[1], sys.argv[2:]


def interrupt():
    print(f"driver: SIGINT at {stage}", file=sys.stderr, flush=True)
    os.kill(os.getpid(), signal.SIGINT)


# Send it while the command loads jinja2, which it needs for every netlist
if stage == "import":
    real_import = builtins.__import__

    def hooked(name, *parts, **options):
        if name == "jinja2" and "jinja2" not in sys.modules:
            interrupt()
        return real_import(name, *parts, **options)

    builtins.__import__ = hooked

from cumbias import cli

# Send it while the spec is read, during the search, while the drafts are written, after the first of the
# three files is replaced, and after the last
if stage != "import":
    from cumbias.blocks import opamp

    def after(function, count=1):
        calls = []

        def wrapped(*parts, **options):
            result = function(*parts, **options)
            calls.append(1)
            if len(calls) == count:
                interrupt()
            return result
        return wrapped

    if stage == "spec":
        opamp.load_spec = after(opamp.load_spec)
    elif stage == "search":
        opamp.check_static = after(opamp.check_static, 3)
    elif stage == "drafts":
        real_write = Path.write_text
        Path.write_text = lambda self, *parts, **options: (
            real_write(self, *parts, **options), self.name.endswith(".new") and interrupt())[0]
    elif stage in ("replaced first", "replaced all"):
        real_replace = Path.replace
        replaced = []

        # Count the design file and its netlists alone, not the cell that the search checks on the schematic
        def replace(self, target):
            result = real_replace(self, target)
            if "build/runs" not in str(target):
                replaced.append(target)
                if len(replaced) == (1 if stage == "replaced first" else 3):
                    interrupt()
            return result
        Path.replace = replace

sys.exit(cli.main(arguments))
"""


def interrupted(stage, arguments, cwd):
    """Run the command with SIGINT at one stage, and return its exit status and stderr lines."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))

    # Give the child the default Ctrl-C, since a shell that runs the tests in the background passes it ignored
    result = subprocess.run([sys.executable, "-c", DRIVER, stage, *map(str, arguments)], cwd=cwd, env=environment,
                            capture_output=True, text=True, timeout=600,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    lines = result.stderr.splitlines()
    print(f"SIGINT at {stage}: exit {result.returncode}, stderr {lines}")
    return result.returncode, lines


def outputs_of(tmp_path):
    out, cells = tmp_path / "opamp.toml", tmp_path / "cells"
    cells.mkdir()
    targets = [out, cells / "cumbias_opamp.spice", cells / "cumbias_amp.spice"]
    for target in targets:
        target.write_text("old\n")
    return out, cells, targets


@pytest.mark.parametrize("stage, replaced", [
    ("spec", False), ("search", False), ("drafts", False), ("replaced first", True), ("replaced all", True),
])
def test_ctrl_c_in_size_opamp_replaces_all_or_none(tmp_path, stage, replaced):
    out, cells, targets = outputs_of(tmp_path)
    status, lines = interrupted(stage, ["size", "opamp", "--spec", SPEC, "--out", out, "--cells", cells], ROOT)
    assert status == 130
    assert lines == [f"driver: SIGINT at {stage}", "cumbias: interrupted"]

    # Find every file old, or every file new and equal to the committed design and its netlists
    committed = [ROOT / "design/opamp.toml", ROOT / "cells/cumbias_opamp.spice", ROOT / "cells/cumbias_amp.spice"]
    found = [target.read_text() for target in targets]
    print(f"replaced: {[text != 'old' + chr(10) for text in found]}")
    if replaced:
        assert found == [path.read_text() for path in committed]
    else:
        assert found == ["old\n"] * 3
    assert sorted(path.name for path in tmp_path.rglob("*.new")) == []


def test_ctrl_c_while_lut_loads_its_modules(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(ROOT / "signoff", work / "signoff")
    status, lines = interrupted("import", ["lut", "--dev", "sg13_hv_nmos", "--l", "1"], work)
    assert status == 130
    assert lines == ["driver: SIGINT at import", "cumbias: interrupted"]
    assert sorted(path.name for path in work.rglob("*.csv")) == []
