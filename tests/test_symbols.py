"""xschem symbols of the cells"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cumbias import cli, symbols

ROOT = Path(__file__).resolve().parents[1]
SYMBOLS = ROOT / "symbols"
CELLS = ROOT / "cells"
XSCHEM_TIMEOUT = 60
CORES = "2-7"


class XschemMissing(RuntimeError):
    pass


# Helpers

def ports(cell):
    return symbols.ports_of(CELLS / f"{cell}.spice", cell)


def pin_places(text):
    """Centre of each pin box of a symbol, by pin name."""
    places = {}
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", text):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        places[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return places


def schematic(symbol, places):
    """A schematic that places the symbol with a labelled port, the pin's name in lower case, on each place.
    The ports are iopin, since xschem counts a net with an input pin and a bare label as undriven."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=X1}}"]
    for index, (name, (x, y)) in enumerate(places.items()):
        lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 {int(x < 0)} {{name=p{index} lab={name.lower()}}}")
    return "\n".join(lines) + "\n"


def xschem(arguments, folder):
    """Run xschem in batch on cores 2-7, with HOME in folder so that no user xschemrc takes part."""
    if shutil.which("xschem") is None:
        raise XschemMissing("xschem is not on the PATH")
    if shutil.which("taskset") is None:
        raise XschemMissing("taskset is not on the PATH")
    command = ["taskset", "-c", CORES, "xschem", *map(str, arguments)]
    print(f"run: {' '.join(command)}")
    result = subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=str(folder)), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    return result.returncode, result.stdout + result.stderr


def instance_nets(symbol, places, cell, folder):
    """Netlist a schematic that places the symbol, and return xschem's exit status, its output, the SPICE
    netlist, and the nets of the symbol's instance line in it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.sch").write_text(schematic(symbol, places))
    status, output = xschem(["-n", "-s", "-q", "-x", "-r", "-o", folder / "netlist", folder / "top.sch"], folder)
    netlist = folder / "netlist" / "top.spice"
    assert netlist.is_file(), f"xschem wrote no netlist, exit {status}:\n{output}"

    # Join continuation lines, then find the one instance of the cell
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = [line.split() for line in text.splitlines()
             if re.match(r"(?i)x\S*\s", line) and line.split()[-1].lower() == cell]
    print(f"netlist: {' '.join(found[0]) if len(found) == 1 else f'{len(found)} instance lines of {cell}'}")
    assert len(found) == 1, f"{len(found)} instance lines of {cell} in {netlist}:\n{text}"
    return status, output, text, found[0][1:-1]


def problems_of(status, output, text, nets, cell):
    """What differs from a clean netlist of the cell's instance with its ports in order."""
    expected = [port.lower() for port in ports(cell)]
    problems = []
    if status != 0:
        problems.append(f"xschem exit {status}")
    problems += [f"xschem: {line.strip()}" for line in output.splitlines()
                 if re.search(r"(?i)\b(error|warning|unable)\b", line)]
    problems += [f"netlist defines {line.strip()}, which would shadow the cell's own"
                 for line in re.findall(r"(?im)^\.subckt\s.*$", text)]
    if nets != expected:
        problems.append(f"nets differ: {' '.join(nets)} against ports {' '.join(expected)}")
    return problems


def bad_symbol(text, cell, fault):
    """The committed symbol with the last port's pin missing, or with the pins of the third and fourth ports
    swapped."""
    names = ports(cell)
    if fault == "missing":
        changed = re.sub(rf"(?m)^B 5 .*\{{name={names[-1]} .*\n", "", text)
    else:
        first, second = names[2], names[3]
        changed = re.sub(rf"\{{name=({first}|{second}) ",
                         lambda match: f"{{name={second if match[1] == first else first} ", text)
    assert changed != text
    return changed


# Committed symbols

@pytest.mark.parametrize("cell", symbols.CELLS)
def test_instance_nets_in_port_order(cell, tmp_path):
    symbol = SYMBOLS / f"{cell}.sym"
    places = pin_places(symbol.read_text())
    print(f"{cell}: ports {' '.join(ports(cell))}, pins {' '.join(places)}")
    problems = problems_of(*instance_nets(symbol, places, cell, tmp_path), cell)
    print(f"{cell}: {'; '.join(problems) or 'nets in port order'}")
    assert not problems


@pytest.mark.parametrize("cell", symbols.CELLS)
def test_xschem_saves_symbol_unchanged(cell, tmp_path):
    symbol = SYMBOLS / f"{cell}.sym"
    saved = tmp_path / f"{cell}.sym"
    status, output = xschem(["-x", "-q", "-r", "--command", f"xschem saveas {saved} symbol", symbol], tmp_path)
    same = saved.is_file() and saved.read_text() == symbol.read_text()
    print(f"{cell}: xschem exit {status}, saved {'unchanged' if same else 'changed or missing'}")
    assert status == 0 and same, output


@pytest.mark.parametrize("cell", symbols.CELLS)
def test_committed_symbol_says_generated(cell):
    lines = (SYMBOLS / f"{cell}.sym").read_text().splitlines()
    print(f"{cell}: {lines[0]} / {lines[1]}")
    assert lines[0].startswith("v {xschem version=")
    assert lines[1] == f"* {cell}, generated by `cumbias symbols` from cells/{cell}.spice; run it again, do not edit this one"


# Faulty symbols fail the comparison

@pytest.mark.parametrize("fault", ["missing", "swapped"])
@pytest.mark.parametrize("cell", symbols.CELLS)
def test_faulty_symbol_fails(cell, fault, tmp_path):
    text = (SYMBOLS / f"{cell}.sym").read_text()
    symbol = tmp_path / "faulty" / f"{cell}.sym"
    symbol.parent.mkdir()
    symbol.write_text(bad_symbol(text, cell, fault))

    # Wire the faulty symbol as the committed one is drawn
    problems = problems_of(*instance_nets(symbol, pin_places(text), cell, tmp_path / "run"), cell)
    print(f"{cell} with a {fault} pin: {'; '.join(problems) or 'nets in port order'}")
    assert any(problem.startswith("nets differ") for problem in problems)


def test_xschem_missing_is_refused(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "taskset").symlink_to(shutil.which("taskset"))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(XschemMissing) as refusal:
        xschem(["-v"], tmp_path)
    print(f"without xschem: {refusal.value}")


# Generator

def copied_cells(folder, skip=None):
    (folder / "cells").mkdir(parents=True)
    for cell in symbols.CELLS:
        if cell != skip:
            shutil.copy(CELLS / f"{cell}.spice", folder / "cells")
    return folder


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file()
                  and path.parent.name != "cells")


def test_generator_writes_committed_symbols(tmp_path, capsys):
    root = copied_cells(tmp_path)
    code = cli.main(["symbols", "--root", str(root)])
    print(capsys.readouterr().out.strip())
    assert code == 0
    for cell in symbols.CELLS:
        same = (root / "symbols" / f"{cell}.sym").read_text() == (SYMBOLS / f"{cell}.sym").read_text()
        print(f"{cell}: {'equal to' if same else 'differs from'} the committed symbol")
        assert same
    assert written(root) == [f"symbols/{cell}.sym" for cell in sorted(symbols.CELLS)]


def refused(capsys, root, *named):
    code = cli.main(["symbols", "--root", str(root)])
    err = capsys.readouterr().err
    print(f"cumbias symbols: exit {code}, stderr {err.strip()!r}, files left {written(root) or 'none'}")
    lines = err.splitlines()
    assert code == 2 and len(lines) == 1 and lines[0].startswith("cumbias: ")
    for text in named:
        assert text in lines[0]
    return lines[0]


def test_missing_netlist_refused(tmp_path, capsys):
    root = copied_cells(tmp_path, skip="cumbias_dist")
    refused(capsys, root, "cells/cumbias_dist.spice", "no such netlist")
    assert written(root) == []


def test_netlist_without_subcircuit_refused(tmp_path, capsys):
    root = copied_cells(tmp_path)
    amplifier = root / "cells" / "cumbias_amp.spice"
    text = re.sub(r"(?ms)^\.subckt cumbias_amp .*?^\.ends cumbias_amp\n", "", amplifier.read_text())
    assert ".subckt cumbias_ref" in text and ".subckt cumbias_amp" not in text
    amplifier.write_text(text)
    refused(capsys, root, "cumbias_amp.spice has no subcircuit cumbias_amp")
    assert written(root) == []


def test_port_without_side_refused(tmp_path, capsys):
    root = copied_cells(tmp_path)
    distribution = root / "cells" / "cumbias_dist.spice"
    distribution.write_text(distribution.read_text().replace(" OUT4\n", " OUT4 TRIM\n", 1))
    refused(capsys, root, "port TRIM of cumbias_dist has no side")
    assert written(root) == []


def test_unwritable_symbol_writes_none(tmp_path, capsys):
    root = copied_cells(tmp_path)
    (root / "symbols" / "cumbias_dist.sym").mkdir(parents=True)
    refused(capsys, root, "symbols/cumbias_dist.sym", "is a folder")
    assert written(root) == []
