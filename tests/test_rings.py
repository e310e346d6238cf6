"""Guard-ring checks"""

import random
from pathlib import Path

import klayout.db as db
import pytest

from cumbias import cli, rings

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "build" / "gds" / "cumbias_ref.gds"

# Device and ring sizes in nm: a 2 x 1 um channel strip under a 0.5 um gate, in a 0.4 um ring 5 x 4 um across
STRIP = db.Box(-1000, -500, 1000, 500)
POLY = db.Box(-250, -900, 250, 900)
OUTER = db.Box(-2500, -2000, 2500, 2000)
WIDTH = 400
CONT = 160
PITCH = 340
STRAP = 300
PSD_OVER = 100
WELL_OVER = 500

# Step between two devices whose rings share one side
SHARED_STEP = OUTER.width() - WIDTH


def sides(outer, width, gap=0):
    """Four boxes of a ring, with a gap of that many nm cut out of the middle of the right side."""
    inner = outer.enlarged(-width, -width)
    boxes = [db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             db.Box(outer.left, inner.bottom, inner.left, inner.top)]
    right = db.Box(inner.right, inner.bottom, outer.right, inner.top)
    if gap:
        middle = right.center().y
        boxes += [db.Box(right.left, right.bottom, right.right, middle - gap // 2),
                  db.Box(right.left, middle - gap // 2 + gap, right.right, right.top)]
    else:
        boxes.append(right)
    return boxes


def contacts(boxes):
    """Cont squares along the middle of each ring box, at the pitch."""
    squares = []
    for box in boxes:
        along = box.width() >= box.height()
        start, stop = (box.left, box.right) if along else (box.bottom, box.top)
        middle = box.center().y if along else box.center().x
        for low in range(start + PITCH // 2, stop - CONT - PITCH // 2 + 1, PITCH):
            if along:
                squares.append(db.Box(low, middle - CONT // 2, low + CONT, middle + CONT // 2))
            else:
                squares.append(db.Box(middle - CONT // 2, low, middle + CONT // 2, low + CONT))
    return squares


def device_cell(layout, name, kind="nmos", ring="p", activ_gap=0, metal_gap=0, cont=True, has_ring=True, strip=True):
    """One MOS with its guard ring in a subcell. ring is "p" for Activ under pSD, "n" for Activ alone; without
    strip the poly crosses no Activ."""
    cell = layout.create_cell(name)

    def draw(layer, boxes):
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(box)

    # Draw the device
    if strip:
        draw(rings.ACTIV, [STRIP])
    draw(rings.GATPOLY, [POLY])
    if kind == "pmos":
        draw(rings.PSD, [STRIP.enlarged(200, 200)])
        draw(rings.NWELL, [OUTER.enlarged(WELL_OVER, WELL_OVER)])

    # Draw the ring
    if has_ring:
        draw_ring(layout, cell, OUTER, ring, activ_gap, metal_gap, cont)
    return cell


def draw_ring(layout, cell, outer, ring="p", activ_gap=0, metal_gap=0, cont=True):
    """One guard ring of WIDTH inside outer, with its pSD, Cont and Metal1 strap."""
    def draw(layer, boxes):
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(box)

    activ = sides(outer, WIDTH, activ_gap)
    draw(rings.ACTIV, activ)
    if ring == "p":
        draw(rings.PSD, sides(outer.enlarged(PSD_OVER, PSD_OVER), WIDTH + 2 * PSD_OVER))
    if cont:
        draw(rings.CONT, contacts(activ))
    edge = (WIDTH - STRAP) // 2
    draw(rings.METAL1, sides(outer.enlarged(-edge, -edge), STRAP, metal_gap))


def write(path, cells, steps=None):
    """Place each subcell once in a top cell at its step in x, and write the GDS."""
    layout = cells[0].layout()
    top = layout.create_cell("ring_top")
    for cell, step in zip(cells, steps or [0] * len(cells)):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(step, 0)))
    layout.write(str(path))
    return path


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def one_device(tmp_path, **arguments):
    layout = new_layout()
    return write(tmp_path / "device.gds", [device_cell(layout, "sg13_hv_test", **arguments)])


def run(capsys, *paths):
    """Run cumbias rings in this process and return its exit status and stdout lines."""
    arguments = ["rings", *(str(path) for path in paths)]

    # Keep the test's own earlier lines out of the command's output
    earlier = capsys.readouterr().out
    code = cli.main(arguments)
    captured = capsys.readouterr()
    print(earlier, end="")
    print(f"cumbias {' '.join(arguments)}: exit {code}")
    for line in captured.out.splitlines() + captured.err.splitlines():
        print(f"  {line}")
    return code, captured.out.splitlines(), captured.err.splitlines()


def passes(capsys, path, gates):
    code, out, err = run(capsys, path)
    assert code == 0 and not err
    counted = "1 MOS gate, in" if gates == 1 else f"{gates} MOS gates, each in"
    assert out == [f"rings: ring_top: {counted} a closed p+ or n+ ring, contacted and strapped in Metal1"]


def fails(capsys, path, *named, count=1):
    """Check the exit status and that each finding names the gate kind and every text in named."""
    code, out, err = run(capsys, path)
    assert code == 1 and not err
    assert len(out) == count
    for line in out:
        assert line.startswith("rings: ring_top: guard ring missing: ")
        assert " um: " in line
        for text in named:
            assert text in line, text
    return out


# Good rings

def test_nmos_in_p_ring_passes(tmp_path, capsys):
    passes(capsys, one_device(tmp_path), 1)


def test_pmos_in_n_ring_passes(tmp_path, capsys):
    passes(capsys, one_device(tmp_path, kind="pmos", ring="n"), 1)


def test_devices_sharing_overlapping_rings_pass(tmp_path, capsys):
    layout = new_layout()
    cell = device_cell(layout, "sg13_hv_test")
    path = write(tmp_path / "group.gds", [cell, cell], [0, SHARED_STEP])

    # Check that the merged tap is one polygon with a hole per device
    check = db.Layout()
    check.read(str(path))
    tap = rings.flat(check, check.top_cell(), rings.ACTIV) - rings.flat(check, check.top_cell(), rings.GATPOLY)
    tap = tap.interacting(rings.flat(check, check.top_cell(), rings.PSD))
    holes = [polygon.holes() for polygon in tap.each()]
    print(f"merged p+ tap: {tap.count()} polygon(s), holes per polygon {holes}")
    assert holes == [2]

    passes(capsys, path, 2)


# Rings that fail

def test_missing_ring_fails(tmp_path, capsys):
    fails(capsys, one_device(tmp_path, has_ring=False), "NMOS gate at (0.000, 0.000) um", "no ring")


def test_gap_in_activ_fails(tmp_path, capsys):
    fails(capsys, one_device(tmp_path, activ_gap=600), "NMOS gate at (0.000, 0.000) um", "open ring", "p+ tap")


def test_gap_in_metal1_fails(tmp_path, capsys):
    out = fails(capsys, one_device(tmp_path, metal_gap=600), "NMOS gate", "not strapped", "Metal1")
    assert "not contacted" not in out[0]


def test_ring_without_cont_fails(tmp_path, capsys):
    out = fails(capsys, one_device(tmp_path, cont=False), "NMOS gate", "not contacted", "Cont")
    assert "not strapped" not in out[0]


def test_n_ring_around_nmos_fails(tmp_path, capsys):
    fails(capsys, one_device(tmp_path, ring="n"), "NMOS gate", "wrong kind", "n+ diffusion outside NWell",
          "not p+ tap")


def test_p_ring_around_pmos_fails(tmp_path, capsys):
    fails(capsys, one_device(tmp_path, kind="pmos", ring="p"), "PMOS gate", "wrong kind", "p+ diffusion in NWell",
          "not n+ tap")


def test_bare_device_beside_a_good_one_fails_alone(tmp_path, capsys):
    layout = new_layout()
    good = device_cell(layout, "sg13_hv_good")
    bare = device_cell(layout, "sg13_hv_bare", has_ring=False)
    step = SHARED_STEP / 1000
    fails(capsys, write(tmp_path / "group.gds", [good, bare], [0, 3 * SHARED_STEP]),
          f"NMOS gate at ({3 * step:.3f}, 0.000) um", "no ring")


def test_layout_without_gates_fails(tmp_path, capsys):
    layout = new_layout()
    cell = device_cell(layout, "rppd_test", strip=False)
    code, out, err = run(capsys, write(tmp_path / "resistor.gds", [cell]))
    assert code == 1 and not err
    assert len(out) == 1 and out[0].startswith("rings: ring_top: no MOS gate found")



# Two rings around one gate, in either order

# Step from the inner ring's outer edge to the outer ring's, leaving 0.6 um between their taps
NESTED_STEP = 1000

FLAWS = {"good": {}, "open": {"activ_gap": 600}, "uncontacted": {"cont": False}, "unstrapped": {"metal_gap": 600}}


def nested_device(tmp_path, inner, outer):
    """One NMOS inside two p+ rings, the inner drawn first, each with the flaw that FLAWS names."""
    layout = new_layout()
    cell = device_cell(layout, "sg13_hv_test", has_ring=False)
    draw_ring(layout, cell, OUTER, **FLAWS[inner])
    draw_ring(layout, cell, OUTER.enlarged(NESTED_STEP, NESTED_STEP), **FLAWS[outer])
    return write(tmp_path / "nested.gds", [cell])


@pytest.mark.parametrize("inner, outer", [("good", "open"), ("open", "good"), ("good", "uncontacted"),
                                          ("uncontacted", "good"), ("good", "unstrapped"), ("unstrapped", "good")])
def test_good_ring_inside_or_outside_a_bad_one_passes(tmp_path, capsys, inner, outer):
    print(f"inner ring {inner}, outer ring {outer}")
    passes(capsys, nested_device(tmp_path, inner, outer), 1)


@pytest.mark.parametrize("inner, outer", [("uncontacted", "unstrapped"), ("unstrapped", "uncontacted")])
def test_two_rings_each_lacking_one_thing_fail(tmp_path, capsys, inner, outer):
    print(f"inner ring {inner}, outer ring {outer}")
    fails(capsys, nested_device(tmp_path, inner, outer), "NMOS gate at (0.000, 0.000) um")


# A gap of one database unit

@pytest.mark.parametrize("flaw, named", [({"activ_gap": 1}, "open ring"), ({"metal_gap": 1}, "not strapped")],
                         ids=["activ", "metal1"])
@pytest.mark.parametrize("gapped_first", [True, False], ids=["gapped_first", "closed_first"])
def test_one_unit_gap_fails_beside_the_closed_ring(tmp_path, capsys, flaw, named, gapped_first):
    layout = new_layout()
    closed = device_cell(layout, "sg13_hv_closed")
    gapped = device_cell(layout, "sg13_hv_gapped", **flaw)
    cells = [gapped, closed] if gapped_first else [closed, gapped]
    path = write(tmp_path / "pair.gds", cells, [0, 3 * SHARED_STEP])

    # Check that the gapped ring's layer has one hole fewer than the closed one's
    layer = rings.ACTIV if "activ_gap" in flaw else rings.METAL1
    holes = {cell.name: [polygon.holes() for polygon in rings.flat(layout, cell, layer).each()]
             for cell in (closed, gapped)}
    print(f"{flaw}: holes per polygon {holes}")
    assert sum(holes["sg13_hv_closed"]) == sum(holes["sg13_hv_gapped"]) + 1

    place = 0 if gapped_first else 3 * SHARED_STEP / 1000
    fails(capsys, path, f"NMOS gate at ({place:.3f}, 0.000) um", named)


# Refusals

def test_missing_file_is_refused(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    code, out, err = run(capsys, path)
    assert code == 2 and not out
    assert err == [f"cumbias: {path}: no such file"]


def test_garbled_file_is_refused(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, out, err = run(capsys, path)
    assert code == 2 and not out
    assert len(err) == 1 and err[0].startswith(f"cumbias: {path}: cannot read it as a layout")


def test_refusal_comes_before_any_verdict(tmp_path, capsys):
    code, out, err = run(capsys, one_device(tmp_path), tmp_path / "absent.gds")
    assert code == 2 and not out
    assert len(err) == 1 and "absent.gds: no such file" in err[0]


def test_two_top_cells_are_refused(tmp_path, capsys):
    layout = new_layout()
    device_cell(layout, "sg13_hv_one")
    device_cell(layout, "sg13_hv_two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, out, err = run(capsys, path)
    assert code == 2 and not out
    assert len(err) == 1 and "holds 2 top cells" in err[0]


# The real reference

@pytest.fixture
def reference():
    print(f"reference layout: {REFERENCE}")
    assert REFERENCE.is_file(), f"{REFERENCE} is absent; make layouts draws it, and make test builds it first"
    return REFERENCE


def test_reference_passes(reference, capsys):
    code, out, err = run(capsys, reference)
    assert code == 0 and not err
    assert len(out) == 1
    assert out[0].startswith("rings: cumbias_ref: ")
    assert out[0].endswith(" MOS gates, each in a closed p+ or n+ ring, contacted and strapped in Metal1")


def test_reference_without_metal1_fails_at_every_gate(reference, tmp_path, capsys):
    # Strip Metal1 from a copy so that the rule must find every gate of the real layout
    layout = db.Layout()
    layout.read(str(reference))
    layout.clear_layer(layout.find_layer(*rings.METAL1))
    path = tmp_path / "cumbias_ref.gds"
    layout.write(str(path))

    code, out, err = run(capsys, path)
    gates = (rings.flat(layout, layout.top_cell(), rings.ACTIV) & rings.flat(layout, layout.top_cell(), rings.GATPOLY))
    assert code == 1 and not err
    assert len(out) == gates.merged().count() > 0
    for line in out:
        assert line.startswith("rings: cumbias_ref: guard ring missing: ")
        assert "not contacted" in line and "not strapped" in line
