"""Resistor layer checks"""

import klayout.db as db
import pytest

from cumbias import gdsfix

# Stripes 0.5 um wide with a 5 um PolyRes body and 0.5 um GatPoly heads, in nm
STRIPE = 500
BODY = 2500
HEAD = 3000


def resistor_layout(path, kind, gap=1000, psd_short=0, nsd_overlap=None):
    """Two stripes of one resistor cell, gap nm apart, under pSD and SalBlock. psd_short pulls pSD's top edge
    that far inside the body, and nsd_overlap puts nSD that far onto the first stripe's left edge."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair_top")
    cell = layout.create_cell(f"{kind}_pair")
    right = 2 * STRIPE + gap
    for x in (0, STRIPE + gap):
        cell.shapes(layout.layer(*gdsfix.GATPOLY)).insert(db.Box(x, -HEAD, x + STRIPE, HEAD))
        cell.shapes(layout.layer(*gdsfix.POLYRES)).insert(db.Box(x, -BODY, x + STRIPE, BODY))
    cell.shapes(layout.layer(*gdsfix.PSD)).insert(db.Box(-500, -3500, right + 500, BODY - psd_short))
    cell.shapes(layout.layer(*gdsfix.SALBLOCK)).insert(db.Box(-200, -BODY, right + 200, BODY))
    if nsd_overlap is not None:
        cell.shapes(layout.layer(*gdsfix.NSD)).insert(db.Box(-1000, -BODY, nsd_overlap, BODY))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def fixed_regions(path, kind):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(f"{kind}_pair")
    return {layer: db.Region(cell.shapes(layout.layer(*layer))).merged()
            for layer in (gdsfix.GATPOLY, gdsfix.EXTBLOCK, gdsfix.NSD)}


def fix(tmp_path, kind, **arguments):
    source = resistor_layout(tmp_path / "in.gds", kind, **arguments)
    target = tmp_path / "out.gds"
    return gdsfix.fix(source, target), target


# Enclosure of the added layers

@pytest.mark.parametrize("kind, layers", [("rppd", [gdsfix.EXTBLOCK]), ("rhigh", [gdsfix.EXTBLOCK, gdsfix.NSD])])
def test_added_layers_enclose_the_poly_by_the_rule(tmp_path, kind, layers):
    code, target = fix(tmp_path, kind)
    assert code == 0
    regions = fixed_regions(target, kind)
    poly = regions[gdsfix.GATPOLY]
    for layer in layers:
        at_rule = poly.enclosed_check(regions[layer], 180).count()
        past_rule = poly.enclosed_check(regions[layer], 181).count()
        print(f"{kind} {gdsfix.label(layer)}: edges enclosed by less than 0.180 um: {at_rule}, "
              f"by less than 0.181 um: {past_rule}")
        assert at_rule == 0 and past_rule > 0


# Merging neighbouring covers

# Covers stand 0.18 um off each stripe, so a stripe gap of 0.669 um leaves 0.309 um between covers. At
# 0.310 um the grown covers touch and merge; EXTB.b (0.31 um) holds either way
@pytest.mark.parametrize("gap, covers", [(669, 1), (670, 1), (671, 2)])
def test_covers_merge_below_the_extblock_space(tmp_path, gap, covers):
    code, target = fix(tmp_path, "rppd", gap=gap)
    assert code == 0
    extblock = fixed_regions(target, "rppd")[gdsfix.EXTBLOCK]
    violations = extblock.space_check(310).count()
    print(f"stripe gap {gap / 1000:.3f} um, cover gap {(gap - 360) / 1000:.3f} um: {extblock.count()} EXTBlock "
          f"shape(s), {violations} space under 0.31 um")
    assert extblock.count() == covers
    assert violations == 0


# Layers that Magic must have written

@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_psd_just_short_of_the_body_is_refused(tmp_path, capsys, kind):
    code, target = fix(tmp_path, kind, psd_short=0)
    assert code == 0 and target.exists()
    target.unlink()
    capsys.readouterr()

    code, target = fix(tmp_path, kind, psd_short=1)
    error = capsys.readouterr().err
    print(f"pSD 1 nm short of the {kind} body: exit {code}: {error.strip()}")
    assert code != 0 and not target.exists()
    assert "PolyRes is not wholly under pSD (14/0)" in error


@pytest.mark.parametrize("overlap, refused", [(0, False), (1, True)])
def test_nsd_on_an_rppd_body_is_refused(tmp_path, capsys, overlap, refused):
    code, target = fix(tmp_path, "rppd", nsd_overlap=overlap)
    error = capsys.readouterr().err
    print(f"nSD {overlap} nm onto the rppd body: exit {code}: {error.strip()}")
    assert (code != 0) is refused
    assert target.exists() is not refused
    assert ("which the kit reads as rhigh" in error) is refused
