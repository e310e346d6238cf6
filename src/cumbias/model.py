"""Behavioural model of cumbias_amp"""

import math
import re
import shutil
import subprocess
from pathlib import Path

from . import accuracy, design, files, kit, ngspice
from .blocks import opamp

SOURCE = "veriloga/cumbias_amp.va"
COMPILED = "build/model/cumbias_amp.osdi"
WRAPPER = "benches/model/cumbias_amp.spice"
CONFIG = "signoff/cumbias.toml"
DESIGN = "design/opamp.toml"
LIMITS = "signoff/cumbias.limits.toml"

# Figures compared, with the bench that prints each
FIGURES = {"dc_gain_db": "loop", "ugf_mhz": "loop", "phase_margin_deg": "loop", "slew_vus": "step"}
BENCHES = ("loop", "step")

# Points compared, the fitted one first
FITTED = ("tt", 27.0)
POINTS = (FITTED, ("ss_rhigh", 120.0))

# Model parameters that follow the corner and temperature, with the prediction that scales each
FOLLOWED = {"dc_gain": "dc_gain_db", "ugf": "ugf_mhz", "phase_margin": "phase_margin_deg", "slew_rate": "slew_vus",
            "supply_current": "idd_ua", "iref": "iref_ua"}
TEMPERATURES = (0, 27, 120)

# Refuse a ratio outside these bounds, since a prediction that far from tt marks a garbled design file
RATIO_BOUNDS = (0.5, 2.0)
MARGIN_PARAMETER = re.compile(r"(?m)^\s*parameter\s+real\s+phase_margin_deg\s*=\s*([^\s;]+)")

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


def ratio_of(name, value, fitted):
    """A prediction over its value at tt and 27 C, a gain in dB taken as its ratio in V/V."""
    if name in accuracy.GAINS_DB:
        return accuracy.volts_per_volt(value) / accuracy.volts_per_volt(fitted)
    return value / fitted


def prediction_at(prediction, corner, temperature, where):
    """The row of predictions of one corner at one temperature in C."""
    table = prediction.get(corner)
    if not isinstance(table, dict):
        raise ModelError(f"{where}: [prediction.{corner}] is missing")
    for key, row in table.items():
        if key == "gain_change_db":
            continue
        try:
            found = float(key) == temperature
        except ValueError:
            found = False
        if found:
            return row
    raise ModelError(f"{where}: prediction.{corner} has no row at {temperature:g} C")


def characterised_margin(source=SOURCE):
    """The phase margin at tt and 27 C that the Verilog-A model holds, in degrees."""
    text = files.existing(source, "Verilog-A model").read_text()
    match = MARGIN_PARAMETER.search(text)
    try:
        return float(match[1])
    except (TypeError, ValueError):
        raise ModelError(f"{source}: cannot read the parameter phase_margin_deg") from None


def ratios(design_path=DESIGN, limits=LIMITS, source=SOURCE):
    """{corner: {parameter: [ratio at 0, 27 and 120 C]}} of the sizer's predictions to its prediction at tt and
    27 C, for each corner of the limits file."""
    prediction = design.load_opamp(design_path)["prediction"]
    corners = [corner["name"] for corner in ngspice.corners(limits)]
    if FITTED[0] not in corners:
        raise ModelError(f"{limits} has no corner {FITTED[0]}, to which the model is fitted")
    fitted = prediction_at(prediction, *FITTED, design_path)
    for name in FOLLOWED.values():
        if name not in accuracy.GAINS_DB and not fitted[name] > 0:
            raise ModelError(f"{design_path}: prediction.tt.27.{name} must be positive to scale the others, not "
                             f"{fitted[name]!r}")
    margin = characterised_margin(source)

    # Take each figure's ratio, and refuse one past the bounds
    found = {}
    for corner in corners:
        found[corner] = {parameter: [] for parameter in FOLLOWED}
        for temperature in TEMPERATURES:
            row = prediction_at(prediction, corner, temperature, design_path)
            for parameter, name in FOLLOWED.items():
                ratio = ratio_of(name, row[name], fitted[name])
                if not RATIO_BOUNDS[0] <= ratio <= RATIO_BOUNDS[1]:
                    raise ModelError(f"{design_path}: {name} at {corner} and {temperature} C is {ratio:.4f} times its "
                                     f"value at tt and 27 C, outside {RATIO_BOUNDS[0]:g} to {RATIO_BOUNDS[1]:g}")
                found[corner][parameter].append(ratio)

            # Keep the margin below 90 deg, where the model's two-pole fit has no solution
            scaled = margin * found[corner]["phase_margin"][-1]
            if scaled >= 90:
                raise ModelError(f"{design_path}: phase_margin_deg at {corner} and {temperature} C would set the "
                                 f"model's margin to {scaled:.2f} deg, not below 90")
    return found


def wrapper_text(design_path=DESIGN, limits=LIMITS, source=SOURCE):
    """The model's wrapper, one .lib section per corner with the subcircuit and its ratios."""
    lines = [f"* Generated by `cumbias model` and `cumbias views` from {design_path}, a section for each corner of "
             f"{limits}; size the design again rather than edit this file",
             f"* cumbias_amp as its Verilog-A model, loaded by osdi from {COMPILED}",
             f"* Pick a corner with .lib {WRAPPER} CORNER"]
    for corner, table in ratios(design_path, limits, source).items():
        lines += ["", f".lib {corner}",
                  ".subckt cumbias_amp VDD VSS INP INN OUT IREF",
                  "NAMP VDD VSS INP INN OUT IREF cumbias_amp_model",
                  ".ends cumbias_amp",
                  "",
                  f"* Ratios of the sizer's predictions at {corner} to those at tt and 27 C, at "
                  f"{', '.join(map(str, TEMPERATURES[:-1]))} and {TEMPERATURES[-1]} C",
                  ".model cumbias_amp_model cumbias_amp"]
        for parameter, values in table.items():
            lines.append("+ " + " ".join(f"{parameter}_ratio_{temperature}={value:.6f}"
                                         for temperature, value in zip(TEMPERATURES, values)))
        lines.append(f".endl {corner}")
    return "\n".join(lines) + "\n"


def write_wrapper(root="."):
    """Render the model's wrapper from design/opamp.toml into its place under root."""
    target = Path(root) / WRAPPER
    files.write_all({target: wrapper_text()})
    print(f"model: wrote {target}", flush=True)
    return target


def check_wrapper(wrapper=WRAPPER):
    """Refuse a wrapper that differs from the one that the design file renders, since its ratios would belong to
    another design."""
    if files.existing(wrapper, "model wrapper").read_text() != wrapper_text():
        raise ModelError(f"{wrapper} does not equal the wrapper rendered from {DESIGN}; run cumbias model")
    return Path(wrapper)


def model_deck(text, bench, corner="tt", temperature=27.0):
    """A bench deck without the reference's state file and node sets, which name nodes that the model lacks, with
    the wrapper's corner and the temperature set."""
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

    # Take the wrapper's corner in place of the cell
    library = ".lib " + CELL_INCLUDE.split()[1] + f" {corner}"
    kept = [library if line == CELL_INCLUDE else line for line in kept]

    # Pin the temperature after the title
    return "\n".join([kept[0], f".temp {temperature:g}", *kept[1:]]) + "\n"


def run_model_bench(bench, compiled, folder, benches="benches", wrapper=WRAPPER, corner="tt", temperature=27.0):
    """Run a bench deck on the model at a corner of its wrapper and a temperature, laid out as the deck's include
    expects, and return its figures."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "cells").mkdir(parents=True)
    (folder / "bench").mkdir()
    shutil.copy(wrapper, folder / "cells" / "cumbias_amp.spice")
    deck = model_deck((Path(benches) / f"{bench}.sp").read_text(), bench, corner, temperature)
    (folder / "bench" / f"{bench}.sp").write_text(deck)

    # Load the model after the kit's own devices
    init = kit.spiceinit().read_text().rstrip("\n")
    (folder / "bench" / ".spiceinit").write_text(f"{init}\nosdi '{Path(compiled).resolve()}'\n")

    return opamp.figures_of(ngspice.run_deck(folder / "bench", f"{bench}.sp", f"{bench} on the model"))


def signoff_figures(output, corner="tt", temperature=27.0):
    """{bench: {figure: value}} from the run lines that signoff sim printed, each at the corner and temperature."""
    found = {}
    for line in output.splitlines():
        match = SIGNOFF_RUN.match(line.strip())
        if not match:
            continue
        bench, ran, temp, rest = match.groups()
        try:
            ran_at = float(temp)
        except ValueError:
            raise ModelError(f"signoff sim: cannot read the temperature in '{line.strip()}'") from None
        if ran != corner or ran_at != temperature:
            raise ModelError(f"signoff sim ran {bench} at {ran} and {temp} C, not at {corner} and {temperature:g} C")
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


def run_transistors(folder, config=CONFIG, corner="tt", temperature=27.0):
    """Run the benches on the extracted netlist through signoff sim at a corner and temperature, and return their
    figures."""
    folder = Path(folder)
    arguments = ["signoff", "sim", config, *BENCHES, "--corner", corner, "--at", f"temp={temperature:g}",
                 "-j", str(len(BENCHES)), "--out", str(folder)]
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
    return signoff_figures(output, corner, temperature)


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
    """Rows of (figure, model, transistors, error, held), and the figures that miss, a gain compared in V/V."""
    rows, misses = [], []
    for name in names:
        error, held = accuracy.compare_figure(name, model[name], transistors[name])
        rows.append((name, model[name], transistors[name], error, held))
        if not held:
            misses.append(name)
    return rows, misses


def point_name(corner, temperature):
    return f"{corner} and {temperature:g} C"


def print_rows(rows, corner="tt", temperature=27.0):
    print(f"{'figure':18s} {'model':>24s} {'transistors':>24s} {'error':>7s}  ({corner}, {temperature:g} C, extracted)")
    for name, model, transistors, error, held in rows:
        print(f"{name:18s} {accuracy.shown(name, model):>24s} {accuracy.shown(name, transistors):>24s} "
              f"{error * 100:6.1f}%  {'within 20%' if held else 'MISS'}", flush=True)


def print_summary(points):
    """One line for all points, naming each miss with its point; points is {(corner, temperature): rows}."""
    total = sum(len(rows) for rows in points.values())
    misses = [f"{name} at {point_name(*point)}" for point, rows in points.items()
              for name, *_, held in rows if not held]
    print(f"accuracy model: {total - len(misses)} of {total} within {accuracy.TOLERANCE * 100:.0f}%"
          + (f"; misses: {', '.join(misses)}" if misses else ""), flush=True)
    return misses


def accuracy_of(source=SOURCE, compiled=COMPILED, folder=None, config=CONFIG, points=None):
    """The model's loop and step figures against the extracted transistor netlist's, at tt and 27 C, where the
    model is fitted, and at ss_rhigh and 120 C, where it follows the sizer's ratios. Returns {point: rows}."""
    points = POINTS if points is None else points

    # Check the tools and files before the first run
    files.existing(source, "Verilog-A model")
    check_wrapper()
    files.existing(config, "sign-off configuration")
    for bench in BENCHES:
        files.existing(Path("benches") / f"{bench}.sp", "bench file")
    kit.root()
    ngspice.require()
    if shutil.which("signoff") is None:
        raise ModelError("the sign-off command signoff is not on PATH")

    # Compile the model where needed
    compiled = compile_model(source, compiled)

    folder = Path(folder or ngspice.own_folder("accuracy_model"))
    found = {}
    for corner, temperature in points:
        place = f"{corner}_{temperature:g}"

        # Run the benches on the model
        runs = {}
        for bench in BENCHES:
            print(f"accuracy model: {bench} on the model at {point_name(corner, temperature)}", flush=True)
            runs[bench] = run_model_bench(bench, compiled, folder / f"model_{bench}_{place}", corner=corner,
                                          temperature=temperature)
        model = figures_from(runs, "the model")

        # Run the same benches on the transistors
        transistors = figures_from(run_transistors(folder / f"transistors_{place}", config, corner, temperature),
                                   "the transistors")

        found[(corner, temperature)], _ = compared(model, transistors)

    # Print every point, then the misses of all
    for (corner, temperature), rows in found.items():
        print_rows(rows, corner, temperature)
    print_summary(found)
    return found
