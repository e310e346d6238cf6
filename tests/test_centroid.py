"""Common-centroid placement checks"""

import random

import klayout.db as db
import pytest

from cumbias import centroid, cli

# Unit devices on records, in um
PITCH = 0.5
ROW_PITCH = 2.0
WIDTH = 1.0
LENGTH = 0.45
NETS = {"A": "INP", "B": "INN", "D": "VSS"}

# Drawn array, in nm: fingers 1 um apart, rows 8 um apart, each row's Metal3 tracks above it
FINGER = 1000
GATE_LENGTH = 450
GATE_WIDTH = 1000
ROW = 8000
TRACKS = {"INP": 2500, "INN": 3500, "VSS": 4500}
STRAPS = {"VSS": -4000, "INP": -3000, "INN": -2000}
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0)}
LABEL_LAYERS = {"INP": (30, 25), "INN": (67, 25), "VSS": (50, 25)}

ABBA = ("DABBAABBAD", "DBAABBAABD")


def array(*rows, pitch=PITCH):
    """Gate records of rows written as A for INP, B for INN and D for a dummy on VSS, left to right."""
    gates = []
    for number, row in enumerate(rows):
        for index, letter in enumerate(row):
            gates.append(centroid.Gate(NETS[letter], index * pitch, number * ROW_PITCH, WIDTH, LENGTH,
                                       WIDTH * LENGTH))
    return gates


def judged(gates, label):
    judgement = centroid.judge(gates)
    for line in judgement.lines("records"):
        print(f"{label}: {line}")
    return judgement


def broken(judgement, text):
    lines = judgement.lines("records")
    assert not judgement.passed
    assert all(line.startswith("centroid: records: centroid broken: ") for line in lines)
    assert any(text in line for line in lines), lines


# Judgement of common-centroid arrays

def test_abba_with_mirrored_rows_passes():
    judgement = judged(array(*ABBA), "ABBA mirrored")
    assert judgement.passed
    assert judgement.counts == (8, 8) and judgement.rows == 2
    assert judgement.distance == pytest.approx(0.0)


def test_aabb_with_mirrored_rows_passes():
    judgement = judged(array("DAABBAABBD", "DBBAABBAAD"), "AABB mirrored")
    assert judgement.passed
    assert judgement.distance == pytest.approx(0.0)


# In both rows A sits at 0, 1, 4, 5 and B at 2, 3, 6, 7 pitches from the first pair gate: means 2.5 and 4.5
# pitches, with equal y, so the centroids lie 2 pitches = 2 x 0.5 um = 1.000 um apart
def test_aabb_without_mirroring_is_two_pitches_off():
    judgement = judged(array("DAABBAABBD", "DAABBAABBD"), "AABB unmirrored")
    assert judgement.distance == pytest.approx(2 * PITCH)
    broken(judgement, "lie 1.000 um apart, over 0.050 um")


@pytest.mark.parametrize("side, index, where", [("left", 0, "row 1 of 2 at y 0.000 um"),
                                               ("right", -1, "row 2 of 2 at y 2.000 um")])
def test_missing_end_dummy_fails(side, index, where):
    gates = array(*ABBA)
    del gates[index]
    judgement = judged(gates, f"no {side} dummy")
    broken(judgement, f"{where} has no dummy at its {side} end")


def test_dummy_of_another_size_does_not_count():
    gates = array(*ABBA)
    gates[0] = centroid.Gate("VSS", gates[0].x, gates[0].y, WIDTH, 2 * LENGTH, 2 * WIDTH * LENGTH)
    judgement = judged(gates, "long dummy")
    broken(judgement, "row 1 of 2 at y 0.000 um has no dummy at its left end, where one would sit at x 0.000 um")


@pytest.mark.parametrize("dropped, counts", [("B", "INP has 8 gates and INN has 7"),
                                             ("A", "INP has 7 gates and INN has 8")])
def test_unequal_finger_counts_fail(dropped, counts):
    gates = array(*ABBA)
    last = max(index for index, gate in enumerate(gates) if gate.net == NETS[dropped])
    del gates[last]
    judgement = judged(gates, f"one {dropped} less")
    broken(judgement, counts)


def test_unequal_gate_area_fails():
    gates = array(*ABBA)
    index = next(index for index, gate in enumerate(gates) if gate.net == "INN")
    gate = gates[index]
    gates[index] = centroid.Gate(gate.net, gate.x, gate.y, WIDTH, LENGTH + 0.01, WIDTH * (LENGTH + 0.01))
    judgement = judged(gates, "one long INN gate")
    broken(judgement, "total gate area of INP is 3.600000 um2 and of INN 3.610000 um2")


# Stretching the first row's right end, its last A and the dummy beyond it, outward by 8 d moves the centroid of
# the eight A gates by d and leaves the pitch and the dummy in place
@pytest.mark.parametrize("offset, passes", [(0.049, True), (0.051, False)])
def test_centroid_limit(offset, passes):
    gates = array(*ABBA)
    for index in (8, 9):
        gate = gates[index]
        gates[index] = centroid.Gate(gate.net, gate.x + 8 * offset, gate.y, WIDTH, LENGTH, WIDTH * LENGTH)
    judgement = judged(gates, f"A centroid moved {offset} um")
    assert judgement.distance == pytest.approx(offset)
    if passes:
        assert judgement.passed
    else:
        broken(judgement, "lie 0.051 um apart, over 0.050 um")


def test_no_pair_gate_fails():
    judgement = judged(array("DDDD"), "dummies only")
    broken(judgement, "no gate on INP")
    broken(judgement, "no gate on INN")


def test_shorted_label_fails():
    gates = [centroid.Gate("INP,VSS" if gate.net == "VSS" else gate.net, gate.x, gate.y, gate.width,
                           gate.length, gate.area) for gate in array(*ABBA)]
    judgement = judged(gates, "INP shorted to VSS")
    broken(judgement, "one net carries the labels INP and VSS")


# Extraction from a drawn layout

def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))


def draw(path, rows, labels=("INP", "INN", "VSS")):
    """Draw rows of single-gate NMOS, each gate contacted up to its net's Metal3 track above the row, and the
    rows' tracks joined by a Metal4 strap per net. INP is labelled on Metal3, INN on Metal5 over its strap,
    VSS on its Metal4 strap."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    count = len(rows[0])
    right = (count - 1) * FINGER + GATE_LENGTH
    for number, row in enumerate(rows):
        bottom = number * ROW
        box(top, layout, "Activ", -500, bottom, right + 500, bottom + GATE_WIDTH)

        # Source and drain contacts, on no labelled net
        for index in range(count + 1):
            middle = index * FINGER - (FINGER - GATE_LENGTH) // 2
            box(top, layout, "Cont", middle - 80, bottom + 420, middle + 80, bottom + 580)
            box(top, layout, "Metal1", middle - 150, bottom + 350, middle + 150, bottom + 650)

        # Gates and their stacks up to the tracks
        for index, letter in enumerate(row):
            x = index * FINGER
            track = bottom + TRACKS[NETS[letter]]
            box(top, layout, "GatPoly", x, bottom - 300, x + GATE_LENGTH, bottom + 1700)
            for layer in ("Cont", "Via1"):
                box(top, layout, layer, x + 145, bottom + 1420, x + 305, bottom + 1580)
            box(top, layout, "Metal1", x + 50, bottom + 1350, x + 400, bottom + 1650)
            box(top, layout, "Metal2", x + 75, bottom + 1350, x + 375, track + 150)
            box(top, layout, "Via2", x + 145, track - 80, x + 305, track + 80)

        # Tracks and their vias to the straps
        for net, height in TRACKS.items():
            track = bottom + height
            box(top, layout, "Metal3", -4200, track - 150, right + 200, track + 150)
            box(top, layout, "Via3", STRAPS[net] + 70, track - 80, STRAPS[net] + 230, track + 80)

    # Straps, and INN's Metal5 pad
    for net, x in STRAPS.items():
        box(top, layout, "Metal4", x, 2000, x + 300, (len(rows) - 1) * ROW + 5000)
    pad = STRAPS["INN"]
    box(top, layout, "Via4", pad + 70, 5920, pad + 230, 6080)
    box(top, layout, "Metal5", pad - 100, 5800, pad + 400, 6200)

    # Labels
    places = {"INP": (right, TRACKS["INP"]), "INN": (pad + 150, 6000), "VSS": (STRAPS["VSS"] + 150, 3000)}
    for net in labels:
        top.shapes(layout.layer(*LABEL_LAYERS[net])).insert(db.Text(net, db.Trans(*places[net])))
    layout.write(str(path))
    return path


def expected(rows):
    return sorted((NETS[letter], round((index * FINGER + GATE_LENGTH / 2) / 1000, 3),
                   round((number * ROW + GATE_WIDTH / 2) / 1000, 3))
                  for number, row in enumerate(rows) for index, letter in enumerate(row))


def command(capsys, *arguments):
    code = cli.main(["centroid", *map(str, arguments)])
    output = capsys.readouterr()
    print(f"cumbias centroid {' '.join(map(str, arguments))}: exit {code}")
    print(output.out + output.err, end="")
    return code, output.out, output.err


DRAWN = ("DABBAD", "DBAABD")


def test_drawn_gates_read_back(tmp_path):
    cell, gates = centroid.gates_of(draw(tmp_path / "pair.gds", DRAWN))
    for gate in gates:
        print(f"{cell}: {gate.net or '(unnamed)'} at ({gate.x:.3f}, {gate.y:.3f}) um, W {gate.width:.3f} um, "
              f"L {gate.length:.3f} um, {gate.area:.4f} um2")
    assert cell == "pair"
    assert sorted((gate.net, round(gate.x, 3), round(gate.y, 3)) for gate in gates) == expected(DRAWN)
    assert {(round(gate.width, 3), round(gate.length, 3), round(gate.area, 6)) for gate in gates} == {(1.0, 0.45, 0.45)}


def test_command_passes_on_drawn_pair(tmp_path, capsys):
    code, out, _ = command(capsys, draw(tmp_path / "pair.gds", DRAWN))
    assert code == 0
    assert out == ("centroid: pair: INP 4 gates, INN 4 gates in 2 rows, each row with end dummies, "
                   "centroids 0.000 um apart\n")


def test_command_takes_the_pair_in_either_order(tmp_path, capsys):
    code, out, _ = command(capsys, draw(tmp_path / "pair.gds", DRAWN), "--pair", "INN", "INP")
    assert code == 0 and out.startswith("centroid: pair: INN 4 gates, INP 4 gates in 2 rows")


def test_command_fails_on_drawn_unmirrored_pair(tmp_path, capsys):
    code, out, _ = command(capsys, draw(tmp_path / "pair.gds", ("DAABBD", "DAABBD")))
    assert code == 1
    assert "centroid: pair: centroid broken: centroids of INP (1.725, 4.500) um and INN (3.725, 4.500) um " \
           "lie 2.000 um apart, over 0.050 um" in out


def test_command_fails_without_inp_label(tmp_path, capsys):
    code, out, _ = command(capsys, draw(tmp_path / "pair.gds", DRAWN, labels=("INN", "VSS")))
    assert code == 1
    assert out == "centroid: pair: centroid broken: no gate on INP\n"


def test_command_fails_on_empty_cell(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("blank")
    layout.write(str(tmp_path / "blank.gds"))
    code, out, _ = command(capsys, tmp_path / "blank.gds")
    assert code == 1
    assert out == "centroid: blank: centroid broken: no gate on INP\ncentroid: blank: centroid broken: no gate on INN\n"


# Refusals

def test_missing_gds_is_refused(tmp_path, capsys):
    code, out, err = command(capsys, tmp_path / "absent.gds")
    assert code == 2 and out == ""
    assert err == f"cumbias: {tmp_path / 'absent.gds'}: no such file\n"


def test_garbled_gds_is_refused(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, out, err = command(capsys, path)
    assert code == 2 and out == ""
    assert err.startswith(f"cumbias: {path}: cannot read it as a layout: ")


def test_one_net_twice_is_refused(tmp_path, capsys):
    code, out, err = command(capsys, draw(tmp_path / "pair.gds", DRAWN), "--pair", "INP", "INP")
    assert code == 2 and out == ""
    assert err == "cumbias: --pair takes two different nets, not INP and INP\n"


# Matched mirrors: units told apart by the diffusion nets beside their gates

MIRROR = {"A": ("n1", ("VSS", "n1")), "B": ("n1", ("VSS", "m4")), "C": ("n1", ("VSS", "m9")),
          "D": ("VSS", ("VSS",))}
TWO = ("DABBAD", "DBAABD")
THREE = ("DABCCBAD", "DCBAABCD")


def mirror(*rows, pitch=PITCH, length=LENGTH):
    """Gate records of rows written as A, B and C for three devices on gate n1 and D for a dummy on VSS."""
    gates = []
    for number, row in enumerate(rows):
        for index, letter in enumerate(row):
            net, sides = MIRROR[letter]
            gates.append(centroid.Gate(net, index * pitch, number * ROW_PITCH, WIDTH, length, WIDTH * length, sides))
    return gates


def group_judged(gates, label, net="n1"):
    judgement = centroid.judge_group(gates, net)
    for line in judgement.lines("records"):
        print(f"{label}: {line}")
    return judgement


def group_broken(judgement, text, net="n1"):
    lines = judgement.lines("records")
    assert not judgement.passed
    assert all(line.startswith(f"centroid: records: centroid broken: gate {net}: ") for line in lines)
    assert any(text in line for line in lines), lines


def moved(gates, indices, dx):
    """The records with the gates at indices moved dx um along x."""
    return [centroid.Gate(gate.net, gate.x + dx, gate.y, gate.width, gate.length, gate.area, gate.sides)
            if index in indices else gate for index, gate in enumerate(gates)]


def test_two_devices_abba_over_baab_pass():
    judgement = group_judged(mirror(*TWO), "ABBA over BAAB")
    assert judgement.passed
    assert judgement.names == ("n1", "m4") and judgement.counts == (4, 4) and judgement.rows == 2
    assert judgement.lines("records") == ["centroid: records: gate n1: n1 4 gates, m4 4 gates in 2 rows, each row "
                                          "with end dummies, centroids 0.000 um apart"]


def test_three_devices_abccba_over_cbaabc_pass():
    judgement = group_judged(mirror(*THREE), "ABCCBA over CBAABC")
    assert judgement.passed
    assert judgement.names == ("n1", "m4", "m9") and judgement.counts == (4, 4, 4)
    assert judgement.lines("records")[0].endswith("centroids 0.000 um apart at most")


def test_one_row_interdigitated_is_broken():
    judgement = group_judged(mirror("DABABD"), "ABAB in one row")
    assert judgement.distance == pytest.approx(PITCH)
    group_broken(judgement, "centroids of n1 (1.000, 0.000) um and m4 (1.500, 0.000) um lie 0.500 um apart")


# Moving the first row's last A, and the dummy beyond it, outward by 4 d moves the centroid of the four A gates by d
@pytest.mark.parametrize("offset, passes", [(0.05, True), (0.051, False)])
def test_group_centroid_limit(offset, passes):
    gates = moved(mirror(*TWO), {4, 5}, 4 * offset)
    judgement = group_judged(gates, f"n1 centroid moved {offset} um")
    assert judgement.distance == pytest.approx(offset)
    if passes:
        assert judgement.passed
    else:
        group_broken(judgement, "lie 0.051 um apart, over 0.050 um")


# Of three devices the farthest two are judged, whichever of them is listed first and whichever moved
@pytest.mark.parametrize("rows, far, near", [(THREE, "C", "B"), (THREE, "B", "C"),
                                             (("DCBAABCD", "DABCCBAD"), "C", "B"),
                                             (("DCBAABCD", "DABCCBAD"), "B", "C")])
def test_group_judges_its_farthest_two(rows, far, near):
    gates = mirror(*rows)
    last = {letter: max(index for index, gate in enumerate(gates) if gate.sides == MIRROR[letter][1])
            for letter in "ABC"}
    gates = moved(moved(gates, {last[far]}, 4 * 0.06), {last[near]}, 4 * 0.02)
    judgement = group_judged(gates, f"{far} 0.06 um and {near} 0.02 um out")
    far_net, near_net = (MIRROR[far][1][1], MIRROR[near][1][1])
    print(f"worst {judgement.distance:.3f} um")
    assert judgement.distance == pytest.approx(0.06)
    assert any(f"{far_net} (" in line and "over 0.050 um" in line for line in judgement.lines("records"))
    assert not any(f"{near_net} (" in line for line in judgement.lines("records"))


@pytest.mark.parametrize("dropped, counts", [("B", "n1 has 4 gates and m4 has 3"), ("A", "n1 has 3 gates and m4 has 4")])
def test_group_of_unequal_counts_fails(dropped, counts):
    gates = mirror(*TWO)
    del gates[max(index for index, gate in enumerate(gates) if gate.sides == MIRROR[dropped][1])]
    group_broken(group_judged(gates, f"one {dropped} less"), counts)


@pytest.mark.parametrize("longer, areas", [("A", "of n1 is 1.810000 um2 and of m4 1.800000 um2"),
                                           ("B", "of n1 is 1.800000 um2 and of m4 1.810000 um2")])
def test_group_of_unequal_areas_fails(longer, areas):
    gates = mirror(*TWO)
    index = next(index for index, gate in enumerate(gates) if gate.sides == MIRROR[longer][1])
    gate = gates[index]
    gates[index] = centroid.Gate(gate.net, gate.x, gate.y, WIDTH, LENGTH + 0.01, WIDTH * (LENGTH + 0.01), gate.sides)
    group_broken(group_judged(gates, f"one long {longer} gate"), f"total gate area {areas}")


@pytest.mark.parametrize("side, index, where", [("left", 0, "row 1 of 2 at y 0.000 um"),
                                               ("right", -1, "row 2 of 2 at y 2.000 um")])
def test_group_without_end_dummy_fails(side, index, where):
    gates = mirror(*TWO)
    del gates[index]
    group_broken(group_judged(gates, f"no {side} dummy"), f"{where} has no dummy at its {side} end")


def test_missing_group_fails():
    judgement = group_judged(mirror(*TWO), "no gate on po", net="po")
    group_broken(judgement, "no gate on po", net="po")


def test_group_of_one_device_fails():
    gates = [gate for gate in mirror(*TWO) if gate.sides != MIRROR["B"][1]]
    group_broken(group_judged(gates, "n1 alone"), "so there are no two devices to match")


def test_group_with_shorted_label_fails():
    gates = [centroid.Gate("n1,VSS" if gate.net == "VSS" else gate.net, gate.x, gate.y, gate.width, gate.length,
                           gate.area, gate.sides) for gate in mirror(*TWO)]
    group_broken(group_judged(gates, "n1 shorted to VSS"), "one net carries the labels n1 and VSS")


# Drawn mirror: each unit in its own Activ, its drain to the left and its source to the right, both taken down in
# Metal2 to the row's tracks below it, and its gate up to the row's tracks above it
UNIT_PITCH = 2000
MIRROR_ROW = 12000
DRAWN_MIRROR = {"A": ("n1", "n1", "VSS"), "B": ("n1", "m4", "VSS"), "D": ("VSS", "VSS", "VSS")}
BELOW = {"n1": -2500, "m4": -3500, "VSS": -4500}
ABOVE = {"n1": 2500, "VSS": 3500}
MIRROR_STRAPS = {"VSS": -4000, "n1": -3000, "m4": -2000}


def draw_mirror(path, rows, cell="mirror", labels=("n1", "m4", "VSS")):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    right = (len(rows[0]) - 1) * UNIT_PITCH + 1500
    for number, row in enumerate(rows):
        bottom = number * MIRROR_ROW
        for index, letter in enumerate(row):
            gate_net, drain, source = DRAWN_MIRROR[letter]
            x = index * UNIT_PITCH
            box(top, layout, "Activ", x - 600, bottom, x + GATE_LENGTH + 600, bottom + GATE_WIDTH)
            box(top, layout, "GatPoly", x, bottom - 300, x + GATE_LENGTH, bottom + 1700)

            # Gate up to its track
            for layer in ("Cont", "Via1"):
                box(top, layout, layer, x + 145, bottom + 1420, x + 305, bottom + 1580)
            box(top, layout, "Metal1", x + 50, bottom + 1350, x + 400, bottom + 1650)
            box(top, layout, "Metal2", x + 75, bottom + 1350, x + 375, bottom + ABOVE[gate_net] + 150)
            box(top, layout, "Via2", x + 145, bottom + ABOVE[gate_net] - 80, x + 305, bottom + ABOVE[gate_net] + 80)

            # Drain and source down to theirs
            for middle, net in ((x - 300, drain), (x + GATE_LENGTH + 300, source)):
                for layer in ("Cont", "Via1"):
                    box(top, layout, layer, middle - 80, bottom + 420, middle + 80, bottom + 580)
                box(top, layout, "Metal1", middle - 150, bottom + 350, middle + 150, bottom + 650)
                box(top, layout, "Metal2", middle - 150, bottom + BELOW[net] - 150, middle + 150, bottom + 650)
                box(top, layout, "Via2", middle - 80, bottom + BELOW[net] - 80, middle + 80, bottom + BELOW[net] + 80)

        # Tracks and their vias to the straps
        for net, height in [*BELOW.items(), *ABOVE.items()]:
            track = bottom + height
            box(top, layout, "Metal3", -4200, track - 150, right + 200, track + 150)
            box(top, layout, "Via3", MIRROR_STRAPS[net] + 70, track - 80, MIRROR_STRAPS[net] + 230, track + 80)

    # Straps and labels
    for net, x in MIRROR_STRAPS.items():
        box(top, layout, "Metal4", x, -5000, x + 300, (len(rows) - 1) * MIRROR_ROW + 4000)
    for net in labels:
        top.shapes(layout.layer(*LAYERS["Metal3"][:1], 25)).insert(db.Text(net, db.Trans(right, BELOW[net])))
    layout.write(str(path))
    return path


def test_drawn_mirror_gates_read_their_sides(tmp_path):
    cell, gates = centroid.gates_of(draw_mirror(tmp_path / "mirror.gds", ("DABBAD", "DBAABD")))
    found = sorted({(gate.net, gate.sides) for gate in gates})
    print(f"{cell}: {found}")
    assert found == [("VSS", ("VSS",)), ("n1", ("VSS", "m4")), ("n1", ("VSS", "n1"))]


def test_command_passes_on_drawn_mirror(tmp_path, capsys):
    code, out, _ = command(capsys, draw_mirror(tmp_path / "mirror.gds", ("DABBAD", "DBAABD")), "--gate", "n1")
    assert code == 0
    assert out == ("centroid: mirror: gate n1: n1 4 gates, m4 4 gates in 2 rows, each row with end dummies, "
                   "centroids 0.000 um apart\n")


def test_command_fails_on_drawn_mirror_in_one_order(tmp_path, capsys):
    code, out, _ = command(capsys, draw_mirror(tmp_path / "mirror.gds", ("DAABBD", "DAABBD")), "--gate", "n1")
    assert code == 1
    assert "centroid: mirror: centroid broken: gate n1: centroids of n1 (3.225, 6.500) um and m4 (7.225, 6.500) um " \
           "lie 4.000 um apart, over 0.050 um" in out


# A cell of a block is judged on every gate that the block matches, so a reference with one mirror fails on the other
def test_command_fails_on_missing_group_of_a_known_cell(tmp_path, capsys):
    code, out, _ = command(capsys, draw_mirror(tmp_path / "ref.gds", ("DABBAD", "DBAABD"), cell="cumbias_ref"))
    assert code == 1
    assert out == ("centroid: cumbias_ref: gate n1: n1 4 gates, m4 4 gates in 2 rows, each row with end dummies, "
                   "centroids 0.000 um apart\n"
                   "centroid: cumbias_ref: centroid broken: gate po: no gate on po\n")


def test_command_fails_on_unlabelled_mirror(tmp_path, capsys):
    code, out, _ = command(capsys, draw_mirror(tmp_path / "mirror.gds", ("DABBAD", "DBAABD"), labels=("m4", "VSS")),
                           "--gate", "n1")
    assert code == 1
    assert out == "centroid: mirror: centroid broken: gate n1: no gate on n1\n"


def test_cell_with_nothing_to_judge_is_refused(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("cumbias_dist")
    layout.write(str(tmp_path / "dist.gds"))
    code, out, err = command(capsys, tmp_path / "dist.gds")
    assert code == 2 and out == ""
    assert err == (f"cumbias: {tmp_path / 'dist.gds'}: cumbias_dist draws no input pair and no matched gate; "
                   f"name them with --pair or --gate\n")


def test_garbled_gds_is_refused_for_a_mirror(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(11).randbytes(4096))
    code, out, err = command(capsys, path, "--gate", "n1")
    assert code == 2 and out == ""
    assert err.startswith(f"cumbias: {path}: cannot read it as a layout: ")
