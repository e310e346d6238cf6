"""Input pair placement checks"""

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
