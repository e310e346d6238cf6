"""Resistor layers after Magic"""

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cumbias import gdsfix, kit

CASE = Path(__file__).resolve().parents[1] / "tests" / "cases" / "resistor_pair"
CELL = "resistor_pair"

# Layers of the kit's res_derivations.lvs
DECK_LAYERS = {"gatpoly": (5, 0), "polyres": (128, 0), "extblock": (111, 0), "psd": (14, 0), "nsd": (7, 0),
               "salblock": (28, 0), "activ": (1, 0), "activ_mask": (1, 20), "nsd_block": (7, 21),
               "nbulay": (32, 0), "thickgateox": (44, 0), "pwell_block": (46, 21), "substrate": (40, 0)}
EXCLUDED = ("activ", "activ_mask", "nsd_block", "nbulay", "thickgateox", "pwell_block", "substrate")


def kit_deck_resistors(path):
    """The centres in um of the rppd and rhigh bodies that the kit's LVS derivations find."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layer = {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged() for name, pair in DECK_LAYERS.items()}
    exclude = db.Region()
    for name in EXCLUDED:
        exclude += layer[name]
    marked = (layer["polyres"] & layer["extblock"]).interacting(layer["gatpoly"]) - exclude
    rhigh = marked & layer["psd"] & layer["nsd"] & layer["salblock"]
    rppd = (marked & layer["psd"] & layer["salblock"]) - layer["nsd_block"] - layer["nsd"]
    return {kind: [polygon.bbox().to_dtype(layout.dbu).center() for polygon in bodies.each()]
            for kind, bodies in (("rppd", rppd), ("rhigh", rhigh))}


def signoff_extract(folder, gds):
    """Run signoff extract on a small project around one GDS and return its output and netlist."""
    project = folder / "project"
    for sub in ("signoff", "cells", "build/gds"):
        (project / sub).mkdir(parents=True, exist_ok=True)
    (project / "signoff/res.toml").write_text(
        'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\n'
        f'cells = ["{CELL}"]\nlayout = "build/gds/{{cell}}.gds"\nschematic = "cells/{{cell}}.spice"\n')
    (project / f"cells/{CELL}.spice").write_text((CASE / f"{CELL}.spice").read_text())
    (project / f"build/gds/{CELL}.gds").write_bytes(Path(gds).read_bytes())
    result = subprocess.run(["signoff", "extract", "signoff/res.toml", CELL], cwd=project, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"signoff extract on {Path(gds).name}: exit {result.returncode}: {output.strip()[:300]}")
    netlist = project / f"build/extracted/{CELL}.spice"
    return result.returncode, output, netlist.read_text() if netlist.exists() else None


def layer_shapes(path):
    """Every cell's shapes on every layer, as merged Regions by cell and layer."""
    layout = db.Layout()
    layout.read(str(path))
    shapes = {}
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            if not cell.shapes(index).is_empty():
                info = layout.get_info(index)
                shapes[cell.name, info.layer, info.datatype] = db.Region(cell.shapes(index))
    return shapes


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("magic")
    script = folder / f"{CELL}.tcl"
    script.write_text((CASE / f"{CELL}.tcl").read_text())
    print(f"magic: drawing {CELL} in {folder}")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert f"{CELL}: wrote {CELL}.gds" in output, output[-2000:]
    assert f"{CELL}: magic drc count 0" in output, output[-2000:]
    return folder / f"{CELL}.gds"


@pytest.fixture(scope="module")
def fixed(drawn):
    target = drawn.parent / f"{CELL}.fixed.gds"
    print(f"gdsfix: {drawn.name} to {target.name}")
    assert gdsfix.fix(drawn, target) == 0
    return target


def test_magic_writes_both_kinds_with_the_same_layers(drawn):
    shapes = layer_shapes(drawn)
    kinds = {}
    for (cell, layer, datatype) in shapes:
        kind = gdsfix.resistor_kind(cell)
        if kind:
            kinds.setdefault(kind, set()).add((layer, datatype))
    print(f"raw layers: {kinds}")
    assert set(kinds) == {"rppd", "rhigh"}
    assert kinds["rppd"] == kinds["rhigh"]
    assert {(128, 0), (14, 0), (28, 0)} <= kinds["rppd"]
    assert not {(111, 0), (7, 0)} & kinds["rppd"]


def test_fixed_resistors_extract_under_their_own_names(fixed, tmp_path):
    code, output, netlist = signoff_extract(tmp_path, fixed)
    assert code == 0 and netlist, output
    devices = re.findall(r"(?m)^X\S+ (\S+) (\S+) (\S+) (rppd|rhigh) (.*)$", netlist)
    print(f"extracted devices: {devices}")
    assert sorted(devices) == [("A1", "B1", "VSS", "rppd", "l=5u w=0.5u"), ("A2", "B2", "VSS", "rhigh", "l=5u w=0.5u")]


def test_kit_deck_formulas_tell_the_kinds_apart(drawn, fixed):
    found = kit_deck_resistors(fixed)
    print(f"kit deck on the fixed GDS: {found}")
    assert len(found["rppd"]) == 1 and len(found["rhigh"]) == 1

    # Expect the rppd at x = 0 and the rhigh at x = 3
    assert abs(found["rppd"][0].x) < 0.01 and abs(found["rhigh"][0].x - 3) < 0.01

    found = kit_deck_resistors(drawn)
    print(f"kit deck on the raw GDS: {found}")
    assert found == {"rppd": [], "rhigh": []}


def test_raw_gds_gives_no_resistor(drawn, tmp_path):
    code, output, netlist = signoff_extract(tmp_path, drawn)
    assert code != 0 and netlist is None
    assert "has no EXTBlock (111/0), so it is no device" in output
    assert "rppd: 0 in the layout" in output and "rhigh: 0 in the layout" in output


def test_second_fix_adds_nothing(fixed, capsys):
    again = fixed.parent / f"{CELL}.twice.gds"
    assert gdsfix.fix(fixed, again) == 0
    out = capsys.readouterr().out
    print(f"second run: {out.strip()}")
    assert out.count("nothing missing") == 2 and "0 changed" in out
    first, second = layer_shapes(fixed), layer_shapes(again)
    assert first.keys() == second.keys()
    for key, shapes in first.items():
        assert shapes.count() == second[key].count(), key
        assert (shapes ^ second[key]).is_empty(), key


def test_fix_adds_only_what_each_kind_lacks(drawn, fixed):
    raw, done = layer_shapes(drawn), layer_shapes(fixed)
    added = {key for key in done if key not in raw}
    print(f"layers added: {sorted(added)}")
    kinds = {(gdsfix.resistor_kind(cell), layer, datatype) for cell, layer, datatype in added}
    assert kinds == {("rppd", 111, 0), ("rhigh", 111, 0), ("rhigh", 7, 0)}
    for key, shapes in raw.items():
        assert (shapes ^ done[key]).is_empty(), key


@pytest.mark.parametrize("content, message", [(None, "no such file"), (b"not a layout\n", "cannot read it as a layout")])
def test_bad_input_fails(tmp_path, capsys, content, message):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    if content is not None:
        source.write_bytes(content)
    assert gdsfix.fix(source, target) != 0
    error = capsys.readouterr().err
    print(f"bad input: {error.strip()}")
    assert message in error and not target.exists()


def test_polyres_in_a_cell_of_no_kind_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strip_top")
    strip = layout.create_cell("poly_strip")
    strip.shapes(layout.layer(5, 0)).insert(db.Box(-250, -3000, 250, 3000))
    strip.shapes(layout.layer(128, 0)).insert(db.Box(-250, -2500, 250, 2500))
    top.insert(db.CellInstArray(strip.cell_index(), db.Trans()))
    source, target = tmp_path / "strip.gds", tmp_path / "out.gds"
    layout.write(str(source))

    assert gdsfix.fix(source, target) != 0
    error = capsys.readouterr().err
    print(f"unnamed resistor: {error.strip()}")
    assert "poly_strip" in error and "tells no resistor kind" in error and not target.exists()
