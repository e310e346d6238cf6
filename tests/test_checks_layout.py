"""Layout generator checks"""

import re

import pytest

from cumbias import layout, library
from cumbias.blocks import bias

CASES = "tests/cases/check_layout"
ORDERS = ["widest_first.spice", "widest_last.spice"]


def placed(root, tmp_path, name, nmos_length=None):
    """Each instance's place in the script drawn from one case, with XN1's length changed if given."""
    text = (root / CASES / name).read_text()
    if nmos_length is not None:
        text = text.replace("l=6.78u", f"l={nmos_length}u")
    path = tmp_path / "cell.spice"
    path.write_text(text)
    script = library.generate(path, "cumbias_ref")
    return {name: (float(x), float(y)) for name, x, y in re.findall(r"(?m)^place \S+ (\S+) (\S+) (\S+)$", script)}


def device(name, w, l, fingers, kind="pmos"):
    return layout.Device(name, kind, w, l, fingers, {"d": name.lower(), "g": name.lower(), "s": "VDD", "b": "VDD"})


def width(item):
    return sum(2 * member.half_width for member in item)


# Rows placed side by side

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_row_width_is_the_same_in_either_order(order):
    items = [[device("XA", 4.0, 2.0, 4)], [device("XB", 4.0, 1.0, 1)], [device("XC", 4.0, 4.0, 2)]]
    row = [items[k] for k in order]
    right = layout.place_row(row, 1.0, 0.0)
    widths = [width(item) for item in row]
    print(f"widths {', '.join(f'{value:.2f}' for value in widths)} um: right edge {right:.3f} um")
    assert right == pytest.approx(1.0 + sum(widths) + 2 * layout.DEVICE_GAP, abs=0.01)

    # Each item starts DEVICE_GAP past the last, in the given order
    left = 1.0
    for item in row:
        assert item[0].x - item[0].half_width == pytest.approx(left, abs=layout.GRID)
        left = item[-1].x + item[-1].half_width + layout.DEVICE_GAP


# Balancing the rows

def case_devices(root, tmp_path, name, nmos_length):
    """The devices of one case by name, in netlist order, with XN1's length changed."""
    path = tmp_path / "cell.spice"
    path.write_text((root / CASES / name).read_text().replace("l=6.78u", f"l={nmos_length}u"))
    return {device.name: device for device in layout.read_netlist(path, "cumbias_ref")}


def drawn_area(plan):
    return layout.area_of(layout.draw("cumbias_ref", plan, bias.PORTS, bias.APART)[2])


# So small a cell has three choices, XPA or XPB or neither moved down to the rppd chain's row, and each is drawn
@pytest.mark.parametrize("name", ORDERS)
@pytest.mark.parametrize("nmos_length", ["6.77", "9.10"])
def test_bottom_row_takes_the_choice_of_least_area(root, tmp_path, name, nmos_length):
    devices = case_devices(root, tmp_path, name, nmos_length)
    chosen = drawn_area(bias.floorplan(list(devices.values())))
    areas = {}
    for moved in ((), ("XPA",), ("XPB",)):
        pmos = [[[device]] for device in devices.values() if device.kind == "pmos" and device.name not in moved]
        bottom = [[[devices["XR"]]], *[[[devices[moved_name]]] for moved_name in moved]]
        areas[moved] = drawn_area(bias.rows_of(bottom, [[[devices["XN1"]]]], pmos, []))
    print(f"{name}, XN1 L {nmos_length} um: chosen {chosen:.1f} um2, choices "
          f"{', '.join(f'{moved or None} {area:.1f}' for moved, area in areas.items())} um2")
    assert chosen == pytest.approx(min(areas.values()))


# The PMOS row's centre sits ROW_GAP above the NMOS row's top, by the tallest device of each row:
# XN1 and XPA reach 2.59 um from their centres, XPB 3.09 um
@pytest.mark.parametrize("name", ORDERS)
def test_rows_are_spaced_by_their_tallest_devices(root, tmp_path, name):
    devices = case_devices(root, tmp_path, name, "6.77")
    pmos = [[[device]] for device in devices.values() if device.kind == "pmos"]
    drawn_area(bias.rows_of([[[devices["XR"]]]], [[[devices["XN1"]]]], pmos, []))
    print(f"{name}: NMOS row at y {devices['XN1'].y}, PMOS row at y {devices['XPA'].y}, {devices['XPB'].y} um")
    assert devices["XN1"].y == 0.0
    assert devices["XPA"].y == devices["XPB"].y == pytest.approx(2.59 + layout.ROW_GAP + 3.09)


def test_cell_without_a_bottom_row_is_drawn_or_refused(root):
    try:
        script = library.generate(root / CASES / "no_resistor.spice", "cumbias_ref")
    except layout.LayoutError as error:
        print(f"refused: {error}")
        return
    print(f"drew {script.count('place $cell')} instances")
    assert "place $cell" in script


# Left-edge packing

@pytest.mark.parametrize("spans", [
    {"b": (0.0, 5.0), "a": (0.0, 3.0), "c": (3.8, 6.0)},
    {"c": (3.8, 6.0), "a": (0.0, 3.0), "b": (0.0, 5.0)},
])
def test_nets_of_one_left_edge_take_tracks_by_name(spans):
    # a and b start together, so a takes track 0 by name, and c fits after a, 0.8 um clear of it
    tracks = layout.pack(spans)
    print(f"{list(spans)}: {tracks}")
    assert tracks == {"a": 0, "b": 1, "c": 0}


@pytest.mark.parametrize("spans", [
    {"a": (0.0, 3.0), "b": (3.79, 6.0)},
    {"b": (3.79, 6.0), "a": (0.0, 3.0)},
])
def test_nets_closer_than_the_gap_take_two_tracks(spans):
    tracks = layout.pack(spans)
    print(f"{list(spans)}: {tracks}")
    assert tracks == {"a": 0, "b": 1}
