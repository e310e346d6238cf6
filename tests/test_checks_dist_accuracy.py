"""Distribution cell prediction checks"""

import re

import pytest

from cumbias import cli, design, netlist, ngspice
from cumbias.blocks import dist

DESIGN = "design/dist.toml"

# Figures that accuracy dist compares, by the printed table each is read from
NODE_FIGURES = ("vin_v", "vc_v")
COPY_FIGURES = ("copy_1v_pct", "copy_3v_pct")
ROUT_FIGURE = "rout_mohm"
FIGURES = (*NODE_FIGURES, *COPY_FIGURES, ROUT_FIGURE)


def printed(simulated, iin_ua, rout_v):
    """ngspice's print of the accuracy deck at one temperature that reads back the given simulated figures."""
    current = iin_ua * 1e-6

    # Print the node voltages in the deck's order in one table
    lines = ["begin node", *(f"v({name}) = {simulated[name]:.12e}" for name in NODE_FIGURES), "end node"]

    # Give each copy voltage its copy error, and the two resistance voltages a current step of dV / Rout
    step_pct = (rout_v[1] - rout_v[0]) / (simulated[ROUT_FIGURE] * 1e6) / current * 100
    copies = [simulated[name] for name in COPY_FIGURES] + [0.0, step_pct]
    for k, copy in enumerate(copies):
        lines += [f"begin copy{k}", f"copy = {copy:.12e}", f"end copy{k}"]
    return "\n".join(lines) + "\n"


# Helpers

def off_by(predicted, error):
    """The simulated value against which predicted reads error, (predicted - simulated) / |simulated|."""
    return predicted / (1 + (error if predicted > 0 else -error))


def known_cell(values, tmp_path):
    """The design's own schematic, which accuracy dist holds it to."""
    (path, text), = netlist.distribution_texts(values, tmp_path).items()
    path.write_text(text)
    return path


def accuracy_with(root, tmp_path, monkeypatch, simulated):
    """Run accuracy dist on the committed design with ngspice replaced by prints of simulated[temperature]."""
    monkeypatch.chdir(root)
    values = design.load_dist(DESIGN)
    rout_v = dist.load_spec(values["prediction"]["spec"])["conditions"]["rout_v"]
    predicted = values["prediction"]["tt"]
    bodies = []

    def run(folder, title, body, corner):
        bodies.append(body)
        temperature = re.search(r"(?m)^\.temp (\S+)$", body)[1]
        return printed(simulated[temperature], predicted[temperature]["iin_ua"], rout_v)

    monkeypatch.setattr(ngspice, "run", run)
    table = dist.accuracy_of(DESIGN, known_cell(values, tmp_path), tmp_path / "runs")
    assert len(bodies) == len(predicted)
    return {tuple(name.rsplit(" ", 1)): (guess, value, error, held) for name, guess, value, error, held in table}


def tt_predictions(root):
    return design.load_dist(root / DESIGN)["prediction"]["tt"]


def by_temperature(row):
    (name, temperature), _ = row
    return float(temperature), name


# Every figure at the 20 % edge, on both sides

@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("error, held", [(0.199, True), (0.201, False), (-0.199, True), (-0.201, False)])
def test_figure_at_the_twenty_percent_edge(root, tmp_path, monkeypatch, figure, error, held):
    # Move one figure off its prediction at every temperature, and leave the others on theirs
    predicted = tt_predictions(root)
    simulated = {temperature: {name: off_by(figures[name], error) if name == figure else figures[name]
                               for name in FIGURES}
                 for temperature, figures in predicted.items()}

    rows = accuracy_with(root, tmp_path, monkeypatch, simulated)
    print(f"{figure} moved by {error * 100:+.1f} %: {len(rows)} rows")
    assert sorted(rows) == sorted((name, temperature) for name in FIGURES for temperature in predicted)
    for (name, temperature), (guess, value, found, found_held) in sorted(rows.items(), key=by_temperature):
        if name == figure:
            print(f"  {name} at {temperature} C: predicted {guess:.4g}, simulated {value:.6g}, "
                  f"error {found * 100:+.3f} %, held {found_held}")
            assert value == pytest.approx(simulated[temperature][name], rel=1e-6)
            assert found == pytest.approx(error, abs=1e-5)
            assert found_held is held
        else:
            assert found == pytest.approx(0.0, abs=1e-6), name
            assert found_held is True, name


# Missing and garbled design files, refused by the command before any run

def refused(capsys, monkeypatch, folder, *named):
    """Run cumbias accuracy dist in folder, and check its one line on stderr, its exit status and that no run
    started."""
    def run(*arguments):
        raise AssertionError("ngspice was run for a design file that must be refused")

    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.chdir(folder)
    code = cli.main(["accuracy", "dist"])
    captured = capsys.readouterr()
    print(f"cumbias accuracy dist: exit {code}, stderr {captured.err.strip()!r}")
    lines = captured.err.splitlines()
    assert code == 2
    assert len(lines) == 1 and lines[0].startswith("cumbias: ")
    for text in named:
        assert text in lines[0], text
    assert not (folder / "build").exists()


def garbled(root, folder, change):
    """A copy of the committed design file in folder's design/, changed by change(text)."""
    text = (root / DESIGN).read_text()
    path = folder / DESIGN
    path.parent.mkdir(parents=True)
    path.write_text(change(text))
    assert path.read_text() != text
    return path


def test_missing_design_file_is_refused(tmp_path, capsys, monkeypatch):
    refused(capsys, monkeypatch, tmp_path, f"{DESIGN}: no such design file")


def test_design_file_cut_short_is_refused(root, tmp_path, capsys, monkeypatch):
    # Cut the file inside the first row of predictions at tt
    garbled(root, tmp_path, lambda text: text[:text.index("{", text.index("[prediction.tt]")) + 8])
    refused(capsys, monkeypatch, tmp_path, DESIGN, "not valid TOML")


def test_figure_given_as_text_is_refused(root, tmp_path, capsys, monkeypatch):
    garbled(root, tmp_path, lambda text: re.sub(r'(\[prediction\.tt\]\n"\d+" = \{\w+ = )([-\d.]+)', r'\1"\2"', text,
                                                count=1))
    refused(capsys, monkeypatch, tmp_path, DESIGN, "must be a number")


def test_design_file_without_its_spec_is_refused(root, tmp_path, capsys, monkeypatch):
    garbled(root, tmp_path, lambda text: re.sub(r'(?m)^spec = .*\n', "", text, count=1))
    refused(capsys, monkeypatch, tmp_path, DESIGN, "spec")
