"""gm/ID tables"""

import math
from pathlib import Path

import pytest

from conftest import run_deck
from cumbias import cli, kit, lut

COLUMN_LINE = ",".join(lut.COLUMNS)


def committed(root, device="sg13_hv_nmos", corner="tt"):
    return lut.load(device, corner, root / "tests/cases/lut")


@pytest.mark.parametrize("device", lut.DEVICES)
def test_ft_matches_ac_current_gain(root, tmp_path, device):
    row = next(row for row in committed(root, device).curve(1.0, 27, 1.65) if row["vgs_v"] == 1.0)
    sign = -1 if lut.DEVICES[device] == "pmos" else 1

    # Find where the short-circuit current gain |id/ig| falls to 1
    deck = "\n".join([
        f"* {device} ft", ".lib cornerMOShv.lib mos_tt", ".temp 27",
        f"VD d 0 {sign * 1.65}", f"VG g 0 {sign * 1.0} ac 1",
        f"X1 d g 0 0 {device} w={lut.WIDTH:g}u l=1u ng=1",
        ".control", "set num_threads=1", "ac dec 100 1e6 1e12",
        "let gain = mag(i(vd)) / mag(i(vg))", "meas ac unity when gain=1", "print unity", ".endc", ".end", ""])
    measured = run_deck(tmp_path, deck)["unity"][0] / 1e9
    print(f"{device} at VGS 1 V, L 1 um: table ft {row['ft_ghz']:.4g} GHz, AC {measured:.4g} GHz")
    assert abs(row["ft_ghz"] / measured - 1) < 0.10


def test_gm_id_matches_slope_of_a_fresh_sweep(root, tmp_path):
    lut.generate("sg13_hv_nmos", [1], folder=tmp_path, runs=tmp_path / "runs")
    rows = lut.load("sg13_hv_nmos", "tt", tmp_path).curve(1.0, 27, 1.65)
    k = next(k for k, row in enumerate(rows) if row["vgs_v"] == 0.8)

    # Difference the logarithm of ID over the rows either side
    slope = (math.log(rows[k + 1]["id_w_ua_um"]) - math.log(rows[k - 1]["id_w_ua_um"])) / (2 * lut.GATE_STEP)
    print(f"gm/ID at VGS 0.8 V: table {rows[k]['gm_id_per_v']:.4g} /V, slope of ln ID {slope:.4g} /V")
    assert abs(rows[k]["gm_id_per_v"] / slope - 1) < 0.02

    # Check the fresh sweep against the committed table
    kept = committed(root).curve(1.0, 27, 1.65)
    assert len(kept) == len(rows) == lut.GATE_POINTS
    for fresh, old in zip(rows, kept):
        for name in lut.COLUMNS:
            assert fresh[name] == pytest.approx(old[name], rel=1e-3, abs=1e-12), (name, fresh["vgs_v"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_interpolation_between_two_rows(tmp_path, order):
    rows = ["27,1.65,0,1,0.8,1,20,100,0.1,0.6,0.1", "27,1.65,0,1,0.9,4,10,50,0.4,0.6,0.2"]
    path = tmp_path / "two.csv"
    path.write_text("\n".join(["# two rows", COLUMN_LINE, rows[order[0]], rows[order[1]], ""]))
    point = lut.Table.load(path).at(1.0, 15.0, 27, 1.65)
    print(f"rows in order {order}: {point}")
    assert point["gm_id_per_v"] == pytest.approx(15.0)
    assert point["vgs_v"] == pytest.approx(0.85)
    assert point["id_w_ua_um"] == pytest.approx(2.0)
    assert point["gm_gds"] == pytest.approx(math.sqrt(100 * 50))
    assert point["vdsat_v"] == pytest.approx(0.15)


def test_interpolation_between_lengths_lies_between(root):
    table = committed(root)
    short, middle, long = (table.at(length, 10.0)["id_w_ua_um"] for length in (1.0, 1.5, 2.0))
    print(f"ID/W at gm/ID 10 /V: L 1 um {short:.4g}, L 1.5 um {middle:.4g}, L 2 um {long:.4g} uA/um")
    assert long < middle < short


def drop_last_column(lines):
    return [line.rsplit(",", 1)[0] for line in lines]


def garble_one_number(lines):
    fields = lines[5].split(",")
    fields[lut.COLUMNS.index("id_w_ua_um")] = "1.2.3e"
    return lines[:5] + [",".join(fields)] + lines[6:]


@pytest.mark.parametrize("change, message", [
    (drop_last_column, "column vdsat_v missing"),
    (garble_one_number, "line 7: '1.2.3e' in column id_w_ua_um is not a number"),
])
def test_broken_table_fails_to_load(root, tmp_path, change, message):
    lines = (root / "tests/cases/lut/sg13_hv_nmos_tt.csv").read_text().splitlines()[:20]
    path = tmp_path / "broken.csv"
    path.write_text("\n".join(lines[:1] + change(lines[1:])) + "\n")
    with pytest.raises(lut.LutError, match=message) as error:
        lut.Table.load(path)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("length, gm_id, message", [
    (8.5, 10.0, "L = 8.5 um is outside the table's 0.45 to 8 um"),
    (0.3, 10.0, "L = 0.3 um is outside"),
    (1.0, 40.0, "gm/ID = 40 /V is outside"),
])
def test_point_outside_the_table_is_refused(root, length, gm_id, message):
    with pytest.raises(lut.LutError, match=message) as error:
        committed(root).at(length, gm_id)
    print(f"refused: {error.value}")


def test_unknown_kit_and_device_are_refused(tmp_path, capsys):
    with pytest.raises(kit.KitError, match="kit 'nokit' is not installed"):
        lut.generate("sg13_hv_nmos", [1], kit_name="nokit", folder=tmp_path, runs=tmp_path / "runs")
    with pytest.raises(lut.LutError, match="device 'sg13_hv_nfet' has no table"):
        lut.generate("sg13_hv_nfet", [1], folder=tmp_path, runs=tmp_path / "runs")
    assert cli.main(["lut", "--dev", "sg13_hv_nmos", "--l", "1", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_gm_gds_matches_difference_over_vds(root, tmp_path):
    row = next(row for row in committed(root).curve(1.0, 27, 1.65) if row["vgs_v"] == 1.0)

    # Difference ID over VDS 20 mV either side of 1.65 V
    deck = "\n".join([
        "* gds", ".lib cornerMOShv.lib mos_tt", ".temp 27", "VD d 0 1.63", "VG g 0 1.0",
        f"X1 d g 0 0 sg13_hv_nmos w={lut.WIDTH:g}u l=1u ng=1",
        ".control", "set num_threads=1", "op", "let low = -i(vd)", "alter vd dc=1.67", "op",
        "let gds = (-i(vd) - op1.low) / 0.04", "let idrain = -i(vd)", "print gds idrain", ".endc", ".end", ""])
    figures = run_deck(tmp_path, deck)
    gm = row["gm_id_per_v"] * figures["idrain"][0]
    ratio = gm / figures["gds"][0]
    print(f"gm/gds at VGS 1 V, VDS 1.65 V, L 1 um: table {row['gm_gds']:.4g}, difference {ratio:.4g}")
    assert abs(row["gm_gds"] / ratio - 1) < 0.10


# Source above the bulk

def operating_point(tmp_path, device, vgs, vds, vsb, length=1.0):
    """ID/W, gm/ID and VTH of one device at VGS, VDS and VSB from an ngspice operating point."""
    sign = -1 if lut.DEVICES[device] == "pmos" else 1
    deck = "\n".join([
        f"* {device} at VSB {vsb} V", ".lib cornerMOShv.lib mos_tt", ".temp 27",
        f"VS s 0 {sign * vsb}", f"VG g s {sign * vgs}", f"VD d s {sign * vds}",
        f"X1 d g s 0 {device} w={lut.WIDTH:g}u l={length:g}u ng=1",
        ".control", "set num_threads=1", "op",
        f"let idrain = abs(@n.x1.n{device}[ids])", f"let gm = abs(@n.x1.n{device}[gm])",
        f"let vth = abs(@n.x1.n{device}[vth])", "print idrain gm vth", ".endc", ".end", ""])
    figures = run_deck(tmp_path, deck)
    current = figures["idrain"][0]
    return {"id_w_ua_um": current * 1e6 / lut.WIDTH, "gm_id_per_v": figures["gm"][0] / current,
            "vth_v": figures["vth"][0]}


@pytest.mark.parametrize("device", lut.DEVICES)
def test_table_at_vsb_of_1v2_matches_an_operating_point(root, tmp_path, device):
    row = next(row for row in committed(root, device).curve(1.0, 27, 1.65, 1.2) if row["vgs_v"] == 1.0)
    found = operating_point(tmp_path, device, 1.0, 1.65, 1.2)
    print(f"{device} at VGS 1 V, VDS 1.65 V, VSB 1.2 V: table ID/W {row['id_w_ua_um']:.5g} uA/um, gm/ID "
          f"{row['gm_id_per_v']:.5g} /V, VTH {row['vth_v']:.4g} V; operating point {found['id_w_ua_um']:.5g}, "
          f"{found['gm_id_per_v']:.5g}, {found['vth_v']:.4g}")
    for name in ("id_w_ua_um", "gm_id_per_v", "vth_v"):
        assert row[name] == pytest.approx(found[name], rel=1e-3)

    # Check that the body effect is in it, well beyond the tolerance
    level = next(row for row in committed(root, device).curve(1.0, 27, 1.65, 0.0) if row["vgs_v"] == 1.0)
    print(f"VTH at VSB 0 V: {level['vth_v']:.4g} V")
    assert row["vth_v"] > level["vth_v"] + 0.1


def test_vgs_between_source_voltages_lies_near_an_operating_point(root, tmp_path):
    table = committed(root)
    density = 1.0
    point = table.density(2.0, density, 27, 1.0, 1.0)

    # Find the VGS that carries that density at VSB 1.0 V by the table, then simulate there
    found = operating_point(tmp_path, "sg13_hv_nmos", point["vgs_v"], 1.0, 1.0, length=2.0)
    print(f"L 2 um, VDS 1 V, VSB 1 V: table VGS {point['vgs_v']:.4f} V for {density} uA/um, operating point there "
          f"{found['id_w_ua_um']:.4g} uA/um")
    assert found["id_w_ua_um"] == pytest.approx(density, rel=0.05)


@pytest.mark.parametrize("vds, vsb, message", [
    (1.66, 0.0, "vds_v = 1.66 V is outside the table's 0.3 to 1.65 V"),
    (0.29, 0.0, "vds_v = 0.29 V is outside the table's 0.3 to 1.65 V"),
    (1.0, 1.61, "vsb_v = 1.61 V is outside the table's 0 to 1.6 V"),
    (1.0, -0.01, "vsb_v = -0.01 V is outside the table's 0 to 1.6 V"),
])
def test_point_beyond_the_vds_or_vsb_grid_is_a_table_error(root, vds, vsb, message):
    with pytest.raises(lut.LutError, match=message) as error:
        committed(root).at(1.0, 10.0, 27, vds, vsb)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("vds, vsb", [(1.65, 0.0), (0.3, 0.0), (1.0, 1.6), (1.0, 0.0)])
def test_point_on_the_grid_ends_is_read(root, vds, vsb):
    row = committed(root).at(1.0, 10.0, 27, vds, vsb)
    print(f"VDS {vds} V, VSB {vsb} V: VGS {row['vgs_v']:.4f} V")
    assert row["gm_id_per_v"] == pytest.approx(10.0)


@pytest.mark.parametrize("name", sorted(path.name for path in (Path(__file__).parent / "cases/lut").glob("*.csv")))
def test_committed_table_stays_under_two_megabytes(root, name):
    size = (root / "tests/cases/lut" / name).stat().st_size
    print(f"{name}: {size / 1e6:.2f} MB")
    assert size < 2e6
