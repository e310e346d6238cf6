"""Shared test helpers"""

import math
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


def project(folder, *parts):
    """A copy of parts of the repository in folder, for commands that read their inputs from their folder."""
    for part in parts:
        source, copy = ROOT / part, Path(folder) / part
        if source.is_dir():
            shutil.copytree(source, copy)
        else:
            copy.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, copy)
    return Path(folder)


def two_pole_figures(gain, first_pole, second_pole):
    """DC gain at 10 Hz, unity crossing in MHz and phase margin of A / ((1 + jf/p1)(1 + jf/p2))."""
    # |T|^2 = 1 is a quadratic in f^2: f^4 / (p1 p2)^2 + f^2 (1/p1^2 + 1/p2^2) + 1 - A^2 = 0
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first_pole)) - math.degrees(math.atan(crossing / second_pole))
    dc_gain = 20 * math.log10(gain) - 10 * math.log10((1 + (10 / first_pole) ** 2) * (1 + (10 / second_pole) ** 2))
    return {"dc_gain_db": dc_gain, "ugf_mhz": crossing / 1e6, "phase_margin_deg": margin}


def pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


@pytest.fixture
def root():
    return ROOT


# Figures printed by each test, kept out of the console
FIGURES = ROOT / "build" / "test" / "figures.txt"


def pytest_sessionstart(session):
    FIGURES.parent.mkdir(parents=True, exist_ok=True)
    FIGURES.write_text("")


def pytest_runtest_logreport(report):
    """Keep what each test printed, passed or failed, so that a passing run still shows its numbers."""
    if report.when == "call" and report.capstdout:
        with FIGURES.open("a") as figures:
            figures.write(f"{report.nodeid} {report.outcome.upper()}\n{report.capstdout.rstrip()}\n\n")
