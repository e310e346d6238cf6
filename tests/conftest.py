"""Shared test helpers"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from cumbias import kit  # noqa: E402


def run_deck(folder, deck):
    """Run a deck with ngspice in its own folder and return the figures it printed."""
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.root().parent))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "Error" not in output, output[-2000:]
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", output):
        figures.setdefault(name, []).append(float(value))
    return figures


def run_deck_output(folder, deck):
    """Run a deck as run_deck does, and return ngspice's exit code and output without judging them."""
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.root().parent))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture
def root():
    return ROOT
