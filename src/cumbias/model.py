"""Behavioural model of cumbias_amp"""

import math
import re
import shutil
import subprocess
from pathlib import Path

from . import accuracy, files, kit, ngspice
from .blocks import opamp

SOURCE = "veriloga/cumbias_amp.va"
COMPILED = "build/model/cumbias_amp.osdi"
WRAPPER = "benches/model/cumbias_amp.spice"
CONFIG = "signoff/cumbias.toml"

# Figures compared, with the bench that prints each
FIGURES = {"dc_gain_db": "loop", "ugf_mhz": "loop", "phase_margin_deg": "loop", "slew_vus": "step"}
BENCHES = ("loop", "step")

# Deck lines that place the cell and the reference's state
CELL_INCLUDE = ".include ../cells/cumbias_amp.spice"
STATE_INCLUDE = ".include cumbias_ref_state.spice"
REFERENCE_NODE = "xamp.xref"
STATE_PARAMETER = re.compile(r"\b\w+_run\b")

# One line of signoff sim for each run, such as "loop tt temp=27.0: dc_gain_db=77.902, ugf_mhz=25.019"
SIGNOFF_RUN = re.compile(r"^(\w+) (\w+) temp=(\S+): (.*)$")
ESCAPE = re.compile(r"\x1b\[[0-9;]*m")


class ModelError(ValueError):
    pass


def compile_model(source=SOURCE, compiled=COMPILED, phase="accuracy model"):
    """Compile the Verilog-A model with OpenVAF when the compiled file is missing or older than the source."""
    source, compiled = files.existing(source, "Verilog-A model"), Path(compiled)
    if compiled.is_file() and compiled.stat().st_mtime >= source.stat().st_mtime:
        print(f"{phase}: {compiled} is up to date", flush=True)
        return compiled
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    print(f"{phase}: compiling {source} into {compiled} with OpenVAF", flush=True)

    # Compile into a draft that replaces the old file only on success, and for a generic CPU, since
    # OpenVAF otherwise tunes the code for the build machine's own.
    with files.drafts([compiled], draft=lambda path: path.with_name(path.stem + ".new.osdi")) as drafts:
        draft = drafts[compiled]
        try:
            result = subprocess.run(["openvaf", "--target_cpu", "generic", str(source), "-o", str(draft)],
                                    capture_output=True, text=True)
        except FileNotFoundError:
            raise ModelError("openvaf is not on PATH") from None
        if result.returncode != 0 or not draft.is_file():
            raise ModelError(f"openvaf could not compile {source}: {compile_error(result.stdout + result.stderr)}")
    return compiled


def compile_error(output):
    """OpenVAF's first error and the place it names, without colour codes."""
    lines = [line.strip() for line in ESCAPE.sub("", output).splitlines()]
    first = next((line for line in lines if line.startswith("error")), None)
    if first is None:
        return lines[-1] if lines and lines[-1] else "no message"
    place = next((line[3:].strip() for line in lines if line.startswith("-->")), None)
    return f"{first} at {place}" if place else first


def model_deck(text, bench):
    """A bench deck without the reference's state file and node sets, which name nodes that the model lacks."""
    kept, dropping = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if dropping and word.startswith("+"):
            continue
        dropping = word == STATE_INCLUDE or (word.startswith(".nodeset") and REFERENCE_NODE in word)
        if not dropping:
            kept.append(line)

    # Refuse a deck that the cell's wrapper cannot take, or that still needs the state
    if CELL_INCLUDE not in kept:
        raise ModelError(f"benches/{bench}.sp has no line '{CELL_INCLUDE}'")
    left = [line for line in kept if REFERENCE_NODE in line.lower() or STATE_PARAMETER.search(line)]
    if left:
        raise ModelError(f"benches/{bench}.sp still needs the reference's state: {left[0].strip()}")

    # Pin the temperature after the title
    return "\n".join([kept[0], ".temp 27", *kept[1:]]) + "\n"


def run_model_bench(bench, compiled, folder, benches="benches", wrapper=WRAPPER):
    """Run a bench deck on the model, laid out as the deck's include expects, and return its figures."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "cells").mkdir(parents=True)
    (folder / "bench").mkdir()
    shutil.copy(wrapper, folder / "cells" / "cumbias_amp.spice")
    deck = model_deck((Path(benches) / f"{bench}.sp").read_text(), bench)
    (folder / "bench" / f"{bench}.sp").write_text(deck)

    # Load the model after the kit's own devices
    init = kit.spiceinit().read_text().rstrip("\n")
    (folder / "bench" / ".spiceinit").write_text(f"{init}\nosdi '{Path(compiled).resolve()}'\n")

    return opamp.figures_of(ngspice.run_deck(folder / "bench", f"{bench}.sp", f"{bench} on the model"))


def signoff_figures(output):
    """{bench: {figure: value}} from the run lines that signoff sim printed, each at tt and 27 C."""
    found = {}
    for line in output.splitlines():
        match = SIGNOFF_RUN.match(line.strip())
        if not match:
            continue
        bench, corner, temp, rest = match.groups()
        try:
            temperature = float(temp)
        except ValueError:
            raise ModelError(f"signoff sim: cannot read the temperature in '{line.strip()}'") from None
        if corner != "tt" or temperature != 27:
            raise ModelError(f"signoff sim ran {bench} at {corner} and {temp} C, not at tt and 27 C")
        if bench in found:
            raise ModelError(f"signoff sim printed two runs of {bench}")
        figures = {}
        for pair in rest.split(","):
            name, equals, value = pair.strip().partition("=")
            try:
                figures[name] = float(value) if equals else math.nan
            except ValueError:
                figures[name] = math.nan
            if not math.isfinite(figures[name]):
                raise ModelError(f"signoff sim: cannot read '{pair.strip()}' in '{line.strip()}'")
        found[bench] = figures
    return found


def run_transistors(folder, config=CONFIG):
    """Run the benches on the extracted netlist through signoff sim at tt and 27 C, and return their figures."""
    folder = Path(folder)
    arguments = ["signoff", "sim", config, *BENCHES, "--corner", "tt", "--at", "temp=27", "-j", str(len(BENCHES)),
                 "--out", str(folder)]
    print("accuracy model: " + " ".join(arguments), flush=True)
    try:
        result = subprocess.run(arguments, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("the sign-off command signoff is not on PATH") from None
    output = result.stdout + result.stderr
    folder.parent.mkdir(parents=True, exist_ok=True)
    folder.with_name(folder.name + ".out").write_text(output)
    if result.returncode != 0:
        last = [line for line in output.splitlines() if line.strip()]
        raise ModelError(f"signoff sim ended with exit {result.returncode}: {last[-1] if last else 'no output'}")

    # Refuse a run on the schematic, which sign-off takes where a layout is missing
    if "Extracted netlists" not in output:
        raise ModelError("signoff sim did not say that it ran the extracted netlist")
    return signoff_figures(output)


def figures_from(runs, side):
    """The compared figures out of each bench's run, refusing any that a bench did not print."""
    found = {}
    for name, bench in FIGURES.items():
        if bench not in runs:
            raise ModelError(f"the {bench} bench did not run on {side}")
        if name not in runs[bench]:
            raise ModelError(f"the {bench} bench printed no {name} on {side}")
        found[name] = runs[bench][name]
    return found


def compared(model, transistors, names=tuple(FIGURES)):
    """Rows of (figure, model, transistors, error, held), and the figures that miss."""
    rows, misses = [], []
    for name in names:
        error, held = accuracy.compare(model[name], transistors[name])
        rows.append((name, model[name], transistors[name], error, held))
        if not held:
            misses.append(name)
    return rows, misses


def print_rows(rows, misses):
    print(f"{'figure':18s} {'model':>10s} {'transistors':>12s} {'error':>7s}  (tt, 27 C, extracted)")
    for name, model, transistors, error, held in rows:
        print(f"{name:18s} {model:10.2f} {transistors:12.2f} {error * 100:6.1f}%  "
              f"{'within 20%' if held else 'MISS'}")
    print(f"accuracy model: {len(rows) - len(misses)} of {len(rows)} within {accuracy.TOLERANCE * 100:.0f}%"
          + (f"; misses: {', '.join(misses)}" if misses else ""), flush=True)


def accuracy_of(source=SOURCE, compiled=COMPILED, folder=None, config=CONFIG):
    """The model's loop and step figures against the extracted transistor netlist's, at tt and 27 C."""
    # Check the tools and files before the first run
    files.existing(source, "Verilog-A model")
    files.existing(WRAPPER, "model wrapper")
    files.existing(config, "sign-off configuration")
    for bench in BENCHES:
        files.existing(Path("benches") / f"{bench}.sp", "bench file")
    kit.root()
    ngspice.require()
    if shutil.which("signoff") is None:
        raise ModelError("the sign-off command signoff is not on PATH")

    # Compile the model where needed
    compiled = compile_model(source, compiled)

    # Run the benches on the model
    folder = folder or ngspice.own_folder("accuracy_model")
    runs = {}
    for bench in BENCHES:
        print(f"accuracy model: {bench} on the model", flush=True)
        runs[bench] = run_model_bench(bench, compiled, Path(folder) / f"model_{bench}")
    model = figures_from(runs, "the model")

    # Run the same benches on the transistors
    transistors = figures_from(run_transistors(Path(folder) / "transistors", config), "the transistors")

    rows, misses = compared(model, transistors)
    print_rows(rows, misses)
    return rows
