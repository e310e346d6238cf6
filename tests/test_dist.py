"""Distribution cell sizer and layout"""

import math
import re

import pytest

from cumbias import design, kit, layout, library
from cumbias.blocks import dist

SPEC = "spec/dist_hv33.toml"


def spec_with(root, tmp_path, old, new):
    text = (root / SPEC).read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


# Specification

def test_committed_spec_reads(root, monkeypatch):
    monkeypatch.chdir(root)
    spec = dist.load_spec(SPEC)
    print(f"targets {spec['targets']}; devices {spec['devices']}")
    assert set(spec["targets"]) == {"dist_copy", "dist_rout"}
    assert spec["devices"]["units"] == 2


@pytest.mark.parametrize("old, new, message", [
    ('dist_rout = {unit = "Mohm", min = 30}\n', "", "lacks the row dist_rout"),
    ('dist_rout = {unit = "Mohm", min = 30}', 'dist_rout = {unit = "ohm", min = 30}', "is in 'Mohm'"),
    ('dist_copy = {unit = "%", max = 1.0}', 'dist_copy = {unit = "%", max = 5.01}', "beyond the row's limit"),
    ('dist_rout = {unit = "Mohm", min = 30}', 'dist_rout = {unit = "Mohm", min = 19.99}', "beyond the row's limit"),
    ("units = 2", "units = 3", "even whole number"),
    ("units = 2", "units = 0", "even whole number"),
    ("copy_v = [1.0, 3.0]", "copy_v = [3.0, 1.0]", "must rise"),
    ("copy_v = [1.0, 3.0]", 'copy_v = "low"', "must be [LOW, HIGH]"),
    ("main = {l = 8.0, gm_id = 6}", "main = {l = 8.0}", "lacks gm_id"),
    ("segments = [2, 16]", "segments = [2, 1]", "must rise"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "nokit"),
])
def test_bad_spec_is_refused(root, tmp_path, monkeypatch, old, new, message):
    monkeypatch.chdir(root)
    path = spec_with(root, tmp_path, old, new)
    with pytest.raises(dist.SpecError, match=re.escape(message)) as error:
        dist.load_spec(path)
    print(error.value)


def test_limits_just_inside_are_taken(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    path = spec_with(root, tmp_path, 'dist_copy = {unit = "%", max = 1.0}', 'dist_copy = {unit = "%", max = 5.0}')
    path.write_text(path.read_text().replace('min = 30}', 'min = 20}'))
    spec = dist.load_spec(path)
    print(spec["targets"])
    assert spec["targets"]["dist_copy"]["value"] == 5.0 and spec["targets"]["dist_rout"]["value"] == 20.0


@pytest.mark.parametrize("text, message", [(None, "no such spec file"), ("[conditions\n", "not valid TOML")])
def test_missing_or_garbled_spec_is_refused(tmp_path, text, message):
    path = tmp_path / "spec.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(dist.SpecError, match=message) as error:
        dist.load_spec(path)
    print(error.value)


# Targets and the worst point

@pytest.mark.parametrize("value, bound, limit, held", [
    (30.01, "min", 30.0, True), (29.99, "min", 30.0, False), (0.99, "max", 1.0, True), (1.01, "max", 1.0, False)])
def test_target_just_past_each_side(value, bound, limit, held):
    assert dist.meets(value, {"bound": bound, "value": limit}) is held


def figures(copy_1v, copy_3v, rout):
    return {"copy_1v_pct": copy_1v, "copy_3v_pct": copy_3v, "rout_mohm": rout}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_in_either_order(order):
    rows = [("tt", {27: figures(0.01, 0.2, 150.0)}), ("ss", {27: figures(-0.6, 0.1, 90.0)})]
    predictions = dict(rows if order == 0 else rows[::-1])
    copy = dist.worst(predictions, {"figure": "copy_pct", "bound": "max"})
    rout = dist.worst(predictions, {"figure": "rout_mohm", "bound": "min"})
    print(f"copy {copy}, rout {rout}")
    assert copy == (0.6, "ss 27 C") and rout == (90.0, "ss 27 C")


# Resistor window and snapping

class Devices:
    """Stand-in tables: fixed mains, and cascodes whose VGS rises 0.28 V per volt of their source's rise."""

    body = 0.28

    def __init__(self, main_vgs, main_vdsat, cascode_vgs, cascode_vdsat, main_gds=2e-6, cascode_gds=0.5e-6):
        self.main = {"vgs": main_vgs, "vdsat": main_vdsat, "gm": 60e-6, "gds": main_gds}
        self.cascode = {"vgs": cascode_vgs, "vdsat": cascode_vdsat, "gm": 100e-6, "gds": cascode_gds}

    def operate(self, kind, size, current_ua, process, temp, vds=1.65, vsb=0.0):
        if vsb == 0.0:
            return dict(self.main)
        return dict(self.cascode, vgs=self.cascode["vgs"] + self.body * vsb)


UNITS = {"main": {"w": 9.0, "l": 8.0, "ng": 1}, "cascode": {"w": 7.0, "l": 2.0, "ng": 1}}


def point(main_vgs, main_vdsat, cascode_vgs, cascode_vdsat, current_ua=10.0, name="tt", scale=1.0):
    return {"corner": name, "temp": 27, "iin_ua": current_ua, "scale": scale, "process": "tt",
            "tables": Devices(main_vgs, main_vdsat, cascode_vgs, cascode_vdsat), "units": UNITS}


def test_window_at_one_point_by_hand(root, monkeypatch):
    monkeypatch.chdir(root)
    spec = dist.load_spec(SPEC)

    # Low: the mains' drain at 0.27 + 0.1 = 0.37 V, so 0.77 + 0.28 x 0.37 + 0.37 - 0.90 = 0.3436 V over 10 uA is
    # 34.36 kohm. High is the least of the input cascode, its source at 0.90 - 0.18 - 0.05 = 0.67 V, so
    # 0.77 + 0.28 x 0.67 + 0.67 - 0.90 = 0.7276 V; the output at 1.0 V, which allows more; and the input at 2.0 V,
    # 2.0 - 0.90 = 1.1 V, so 72.76 kohm
    low, high = dist.bias_window(spec, point(0.90, 0.27, 0.77, 0.18))
    print(f"window {low / 1e3:.2f} to {high / 1e3:.2f} kohm")
    assert low == pytest.approx(34.36e3, rel=1e-4) and high == pytest.approx(72.76e3, rel=1e-4)


@pytest.mark.parametrize("order", [0, 1])
def test_resistance_is_the_middle_of_the_shared_window(root, monkeypatch, order):
    monkeypatch.chdir(root)
    spec = dist.load_spec(SPEC)
    points = [point(0.90, 0.27, 0.77, 0.18, name="a"), point(0.90, 0.27, 0.77, 0.18, current_ua=8.0, name="b")]
    points = points if order == 0 else points[::-1]
    ohms, (low, low_at), (high, high_at) = dist.choose_resistance(spec, points)
    print(f"{ohms / 1e3:.2f} kohm from {low / 1e3:.2f} ({low_at}) to {high / 1e3:.2f} ({high_at})")

    # The weaker current needs the larger resistance for headroom, the stronger one bounds it above
    assert low_at.startswith("b") and high_at.startswith("a")
    assert ohms == pytest.approx(math.sqrt(34.36e3 * 1.25 * 72.76e3), rel=1e-4)


def test_empty_window_is_refused(root, monkeypatch):
    monkeypatch.chdir(root)
    spec = dist.load_spec(SPEC)
    points = [point(0.90, 0.27, 0.77, 0.18, current_ua=30.0, name="a"), point(0.90, 0.27, 0.77, 0.18, current_ua=5.0, name="b")]
    with pytest.raises(dist.SizingError, match="no resistance holds every point") as error:
        dist.choose_resistance(spec, points)
    print(error.value)


def test_resistor_snaps_to_even_segments(root, monkeypatch):
    monkeypatch.chdir(root)
    spec = dist.load_spec(SPEC)
    resistor = dist.snap_resistor(spec, 45e3, 260.0)
    total = resistor["segments"] * (260.0 * resistor["l"] + kit.RPPD_HEADS_OHM_UM) / resistor["w"]
    print(f"{resistor}: {total / 1e3:.2f} kohm")
    assert resistor["segments"] % 2 == 0 and resistor["l"] <= spec["resistor"]["segment_max_um"]
    assert total == pytest.approx(45e3, rel=1e-3)
    with pytest.raises(dist.SizingError, match="no even count"):
        dist.snap_resistor(spec, 2e6, 260.0)


# Predictions at one point by hand

def test_prediction_at_one_point_by_hand(root, monkeypatch):
    monkeypatch.chdir(root)
    spec = dist.load_spec(SPEC)
    current = 10.0e-6
    resistor = {"w": 1.0, "l": 20.0, "segments": 8}
    at = dict(point(0.90, 0.27, 0.77, 0.18), sheet=260.0, copy_v=[1.0, 3.0])
    figures = dist.predict(resistor, at, spec)
    print(figures)

    # R = 8 (260 x 20 + 55) = 42.04 kohm; vin = 0.90 + 0.4204 = 1.3204 V; vc = 0.90 + 0.4204 - 0.77 - 0.28 vc, so
    # vc = 0.5504 / 1.28 = 0.4300 V; rout = (1 + 200) / 2 uS + 2 Mohm = 102.5 Mohm; copy at 3.0 V = (3.0 - 0.90) /
    # (102.5 M x 10 uA) = 0.2049 %
    assert figures["vin_v"] == pytest.approx(1.3204, abs=1e-4)
    assert figures["vc_v"] == pytest.approx(0.5504 / 1.28, abs=1e-4)
    assert figures["rout_mohm"] == pytest.approx(102.5, rel=1e-6)
    assert figures["copy_3v_pct"] == pytest.approx(2.1 / (102.5e6 * current) * 100, rel=1e-6)
    assert figures["copy_1v_pct"] == pytest.approx(0.1 / (102.5e6 * current) * 100, rel=1e-6)


# Design file

@pytest.mark.parametrize("old, new, message", [
    ("branch = 2", "branch = 0", "units.branch"),
    ("[resistor]", "[resistors]", "unknown sections"),
    ("r = {w = 1.00,", "r = {w = 0.40,", "below the least rppd width"),
    ("main = {w = ", "main = {w = 12", "outside 0.3 to 10.0 um"),
])
def test_bad_design_file_is_refused(root, tmp_path, old, new, message):
    text = (root / "design/dist.toml").read_text()
    assert old in text
    path = tmp_path / "dist.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(design.DesignError, match=message) as error:
        design.load_dist(path)
    print(error.value)


def test_garbled_prediction_is_refused(root, tmp_path):
    text = (root / "design/dist.toml").read_text()
    path = tmp_path / "dist.toml"
    path.write_text(re.sub(r"rout_mohm = [0-9.]+", "rout_mohm = nan", text, count=1))
    with pytest.raises(design.DesignError, match="rout_mohm must be a number") as error:
        design.load_dist(path)
    print(error.value)


# Layout

def unit(name, fingers=2, w=9.13, l=8.0):
    return layout.Device(name, "nmos", w, l, fingers, {"d": name.lower(), "g": "gate", "s": "VSS", "b": "VSS"})


def test_mirrored_rows_put_every_centroid_in_the_middle():
    devices = [unit(f"XM{k}") for k in range(5)]
    rows = dist.mirrored(devices, "VSS")
    names = [[device.name for device in row] for row in rows]
    print(names)
    assert [name[:3] for name in names[0][1:-1]] == ["XM0", "XM1", "XM2", "XM3", "XM4"]
    assert [name[:3] for name in names[1][1:-1]] == ["XM4", "XM3", "XM2", "XM1", "XM0"]
    single = dist.mirrored([unit(f"XC{k}") for k in range(5)], "VSS", rows=1)
    order = [device.name[:3] for device in single[0][1:-1]]
    assert order == order[::-1] and len(order) == 10


@pytest.mark.parametrize("odd", [0, 4])
def test_mirror_of_unequal_devices_is_refused(odd):
    devices = [unit(f"XM{k}", fingers=4 if k == odd else 2) for k in range(5)]
    with pytest.raises(layout.LayoutError, match="two units each") as error:
        dist.mirrored(devices, "VSS")
    print(error.value)


def test_cell_layout_has_every_port(root):
    text = library.generate(root / "cells/cumbias_dist.spice", "cumbias_dist")
    pins = re.findall(r"(?m)^pin (\S+) ", text)
    found = {name: float(y) for name, _, y in re.findall(r"(?m)^place \S+ (\S+) (\S+) (\S+)$", text)}
    print(f"pins {pins}; rows at y {sorted(set(found.values()))}")
    assert pins == dist.PORTS
    assert found["xrb"] == found["xmc0_1"] < 0 < found["xm4_2"]
    assert found["xm0_1"] == 0.0
