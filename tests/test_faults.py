"""Planted faults"""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from cumbias import design

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff/cumbias.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_applies_to_the_committed_tree(fault):
    patch = ROOT / fault["patch"]
    text = patch.read_text()
    result = subprocess.run(["patch", "--dry-run", "-p1", "-f", "-i", str(patch)], cwd=ROOT, capture_output=True,
                            text=True)
    print(f"{fault['name']}: {result.stdout.strip()} {result.stderr.strip()}")
    assert text.startswith("Deliberate test bug")
    assert result.returncode == 0


def test_halved_cc_halves_the_committed_area_and_is_predicted_to_fail():
    values = design.load_opamp(ROOT / "design/opamp.toml")
    patch = (ROOT / "tests/faults/cc_halved.patch").read_text()
    old = re.search(r"(?m)^-cc = \{w = ([\d.]+), l = ([\d.]+)\}$", patch)
    new = re.search(r"(?m)^\+cc = \{w = ([\d.]+), l = ([\d.]+)\}$", patch)
    committed = values["cc"]["w"] * values["cc"]["l"]
    halved = float(new[1]) * float(new[2])
    margins = [figures["half_cc_pm_deg"] for corner, points in values["prediction"].items() if corner != "spec"
               for key, figures in points.items() if key != "gain_change_db"]
    print(f"Cc {values['cc']['w']:g} x {values['cc']['l']:g} um = {committed:.1f} um2, patched {halved:.1f} um2; "
          f"predicted margins with Cc halved {min(margins):.1f} to {max(margins):.1f} deg")
    assert (float(old[1]), float(old[2])) == (values["cc"]["w"], values["cc"]["l"])
    assert halved == pytest.approx(committed / 2, rel=2e-3)
    assert min(margins) < 55
