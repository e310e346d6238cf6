"""Datasheet from a sign-off run"""

import csv
import dataclasses
import hashlib
import io
import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from . import files

RUN = "build/signoff/cumbias"
OUT = "doc/datasheet.md"
LIMITS = "signoff/cumbias.limits.toml"
COMMAND = "signoff run signoff/cumbias.toml"
VERDICTS = ("PASS", "OPEN", "FAIL")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic")

# Ports by cell, as kind and function
PORTS = {
    "cumbias_ref": {
        "VDD": ("supply", "3.3 V"),
        "VSS": ("supply", "ground and substrate"),
        "IOUT_AMP": ("current output", "about 10 uA sourced into the amplifier's bias diode"),
        "IOUT_DIST": ("current output", "about 10 uA sourced into the distribution cell's input"),
    },
    "cumbias_opamp": {
        "VDD": ("supply", "3.3 V"),
        "VSS": ("supply", "ground and substrate"),
        "INP": ("analog input", "non-inverting input, common-mode range includes 1.65 V"),
        "INN": ("analog input", "inverting input, common-mode range includes 1.65 V"),
        "OUT": ("analog output", "drives 5 pF parallel to 50 kohm to VSS"),
        "IBIAS": ("current input", "about 10 uA sunk into the bias diode"),
    },
    "cumbias_amp": {
        "VDD": ("supply", "3.3 V"),
        "VSS": ("supply", "ground and substrate"),
        "INP": ("analog input", "non-inverting input, common-mode range includes 1.65 V"),
        "INN": ("analog input", "inverting input, common-mode range includes 1.65 V"),
        "OUT": ("analog output", "drives 5 pF parallel to 50 kohm to VSS"),
        "IREF": ("current output", "the reference's IOUT_DIST, for the distribution cell"),
    },
    "cumbias_dist": {
        "VDD": ("supply", "3.3 V, not used inside the cell"),
        "VSS": ("supply", "ground and substrate"),
        "IIN": ("current input", "the reference's IOUT_DIST"),
        **{f"OUT{index}": ("current output", "cascoded sink, a 1:1 copy of IIN, from 1.0 V up to VDD")
           for index in range(1, 5)},
    },
}

# Plot data, as each bench writes it into its run folder
LOOP = ("loop", "loop_gain.data", ["frequency", "loop_gain_db", "loop_phase_deg"])
IREF = ("iref", "iref_temp.data", ["temp-sweep", "iout_ua"])
STEP = ("step", "step_response.data", ["time", "v(inp)", "v(out)"])
LOOP_TEMPS = (0, 27, 120)
STEP_TEMP = 27
TYPICAL = "tt"

STRETCH_NOTE = re.compile(r"stretch row (\S+), (met|missed|measured)( on the schematic)?: ")


class DatasheetError(ValueError):
    pass


class StaleRun(DatasheetError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    about: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"

    def margin(self, value):
        """Distance inside the nearer limit, negative outside, zero without a limit."""
        return min([sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None],
                   default=0)

    @property
    def limits(self):
        """The limit in the words that the sign-off report uses."""
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", self.low), ("most", self.high))
                         if bar is not None) or "no limit"

    @property
    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}{unit}"
        elif self.low is not None:
            text = f"at least {self.low:g}{unit}"
        elif self.high is not None:
            text = f"at most {self.high:g}{unit}"
        else:
            return "no limit"
        if self.samples and self.statistic != "worst":
            return f"{text}, {self.statistic} of {self.samples} samples"
        if self.samples:
            return f"{text}, each of {self.samples} samples"
        return text


@dataclasses.dataclass
class Point:
    where: str
    value: float
    netlist: str


@dataclasses.dataclass
class Entry:
    row: Row
    figure: object
    worst: Point
    status: str


# Report

def load_report(run):
    """Read report.json and refuse a run that is not whole or lacks a section."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run {COMMAND} first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not a JSON report ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a JSON object")

    # Sections that the datasheet names
    for key, kind in (("verdict", str), ("figures", dict), ("checks", dict), ("inputs", dict), ("not_run", list)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: lacks the section {key}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise DatasheetError(f"{path}: lacks the spec section with its items and notes")

    # Refuse a partial run
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: the verdict is SIGNOFF {report['verdict']}; the datasheet needs a whole run, "
                             f"ended by SIGNOFF {', '.join(VERDICTS[:-1])} or {VERDICTS[-1]}")
    if report["not_run"]:
        raise DatasheetError(f"{path}: the run left out {', '.join(map(str, report['not_run']))}")
    return report


# Limits

def load_limits(path):
    """Read the specification's corners and rows."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise DatasheetError(f"{path}: lacks named [[corner]] entries")

    rows = []
    for entry in limits.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str):
            raise DatasheetError(f"{path}: a [[spec]] row has no name")
        bars = [entry.get(key) for key in ("min", "max")]
        if not all(bar is None or isinstance(bar, (int, float)) for bar in bars):
            raise DatasheetError(f"{path}: row {name} has a limit that is not a number")
        rows.append(Row(name, entry.get("about", name), entry.get("unit", ""), *bars, entry.get("stretch", False),
                        entry.get("samples", 0), entry.get("statistic", "worst")))
    if not rows:
        raise DatasheetError(f"{path}: lacks [[spec]] rows")
    return corners, rows


# Values

def load_values(path, rows):
    """Read every point of every row from values.csv, refusing a garbled line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run {COMMAND} first")
    known = {row.name: row for row in rows}
    points = {row.name: [] for row in rows}
    try:
        lines = list(csv.reader(io.StringIO(path.read_text())))
    except (csv.Error, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: garbled ({error})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: garbled, the first line is not {','.join(VALUES_HEADER)}")

    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} is garbled, it has {len(fields)} fields, "
                                 f"not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} is garbled, its value {text!r} is not a number")
        if name not in known:
            raise DatasheetError(f"{path}: line {number} names the row {name}, which {LIMITS} lacks")
        if unit != known[name].unit:
            raise DatasheetError(f"{path}: line {number} gives row {name} in {unit!r}, not {known[name].unit!r}")
        if netlist not in NETLISTS or not where:
            raise DatasheetError(f"{path}: line {number} is garbled, with place {where!r} and netlist {netlist!r}")
        points[name].append(Point(where, value, netlist))

    if empty := [name for name, found in points.items() if not found]:
        raise DatasheetError(f"{path}: holds no point of the rows {', '.join(empty)}")
    return points


def worst_of(row, points):
    """The point nearest to the limit or beyond it, the first of equals, as the sign-off command picks it."""
    return min(points, key=lambda point: row.margin(point.value))


# Rows

def entries_of(report, rows, points):
    """Join each row's worst point with the report's figure and status, refusing a disagreement."""
    spec = report["checks"]["spec"]
    items = {item.get("name"): item for item in spec["items"] if isinstance(item, dict)}
    notes = {}
    for note in spec["notes"]:
        if isinstance(note, str) and (match := STRETCH_NOTE.match(note)):
            notes[match.group(1)] = (match.group(2), note)

    entries = []
    for row in rows:
        worst = worst_of(row, points[row.name])
        schematic = any(point.netlist == "schematic" for point in points[row.name])
        key = f"spec.{row.name}" + ".schematic" * schematic
        if key not in report["figures"]:
            raise DatasheetError(f"report.json lacks the figure {key}")

        # Compare floats exactly, since one run writes both files with the shortest exact decimal form.
        figure = report["figures"][key]
        if not isinstance(figure, (int, float)) or isinstance(figure, bool) or figure != worst.value:
            raise DatasheetError(f"report.json gives {key} = {figure!r}, while the worst point of values.csv "
                                 f"is {worst.value!r} at {worst.where}")
        within = row.margin(worst.value) >= 0
        place = ", on the schematic" * schematic

        # Stretch rows, from the notes
        if row.stretch:
            if row.name not in notes:
                raise DatasheetError(f"report.json lacks the note of the stretch row {row.name}")
            word, text = notes[row.name]
            if f"({row.limits})" not in text:
                raise DatasheetError(f"the run judged the stretch row {row.name} against other limits than "
                                     f"{LIMITS}: {text}")
            if word != ("measured" if row.limits == "no limit" else "met" if within else "missed"):
                raise DatasheetError(f"the run calls the stretch row {row.name} {word}, which its worst figure "
                                     f"{worst.value!r} and {LIMITS} contradict")
            entries.append(Entry(row, figure, worst, f"{word} (stretch){place}"))
            continue

        # Binding rows, from the items
        item = items.get(row.name)
        if item is None:
            raise DatasheetError(f"report.json's spec section lacks the item {row.name}")
        if not schematic and f"({row.limits})" not in str(item.get("text", "")):
            raise DatasheetError(f"the run judged the row {row.name} against other limits than {LIMITS}: "
                                 f"{item.get('text')}")
        if item.get("status") == "pass":
            if not within or schematic:
                raise DatasheetError(f"the run passed the row {row.name}, which its worst figure {worst.value!r} "
                                     f"and {LIMITS} contradict")
            status = "met"
        elif "pending" in item:
            status = f"open, pending: {item['pending']}"
        else:
            status = "open, failing"
        entries.append(Entry(row, figure, worst, status + place))
    return entries


def place_of(where, corners):
    """Split a point's place into its corner, with any sample, and its temperature."""
    words = re.match(r"([^\s,]+),?\s*(.*)", where)
    if not words or words.group(1) not in corners:
        return where, "-"
    corner, rest = words.groups()
    temperature = re.search(r"temp=(\S+)", rest)
    rest = re.sub(r"temp=\S+", "", rest).strip(" ,")
    return corner + f", {rest}" * bool(rest), temperature.group(1) if temperature else "-"


# Ports

def load_ports(root):
    """Read the port order of each cell from the subcircuit lines of cells/*.spice."""
    found = {}
    paths = sorted((Path(root) / "cells").glob("*.spice"))
    for path in paths:
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if len(words) < 2 or words[0].lower() != ".subckt" or words[1] not in PORTS:
                continue
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            if found.setdefault(words[1], ports) != ports:
                raise DatasheetError(f"{path}: {words[1]} has the ports {' '.join(ports)}, and another netlist "
                                     f"gives it {' '.join(found[words[1]])}")

    for cell, described in PORTS.items():
        if cell not in found:
            raise DatasheetError(f"no subcircuit line of {cell} in {Path(root) / 'cells'}/*.spice")
        if set(found[cell]) != set(described) or len(found[cell]) != len(described):
            raise DatasheetError(f"{cell} has the ports {' '.join(found[cell])}, while the datasheet describes "
                                 f"{' '.join(described)}; describe each port in cumbias/datasheet.py")
    return found


# Plot data

def folder_of(run, bench, where):
    """The run folder of one point, named as the sign-off command names it."""
    return Path(run) / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def load_table(path, columns, bench):
    """Read a file that wrdata wrote with one scale and its vectors' names."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing plot data file, which benches/{bench}.sp writes; run {COMMAND} again")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != columns:
        raise DatasheetError(f"{path}: garbled, the first line does not name {' '.join(columns)}")
    table = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise DatasheetError(f"{path}: line {number} is garbled")
        table.append(values)
    if len(table) < 2:
        raise DatasheetError(f"{path}: holds fewer than two points")
    return [list(column) for column in zip(*table)]


def load_plot_data(run, corners):
    if TYPICAL not in corners:
        raise DatasheetError(f"{LIMITS} has no corner {TYPICAL}")
    bench, name, columns = LOOP
    loop = {temp: load_table(folder_of(run, bench, f"{TYPICAL} temp={temp}") / name, columns, bench)
            for temp in LOOP_TEMPS}
    bench, name, columns = IREF
    iref = {corner: load_table(folder_of(run, bench, corner) / name, columns, bench) for corner in corners}
    bench, name, columns = STEP
    path = folder_of(run, bench, f"{TYPICAL} temp={STEP_TEMP}") / name
    step = load_table(path, columns, bench)
    return loop, iref, (step, edges_of(step, path))


def edges_of(step, path):
    """The times of the input's first rising and, after it, first falling step."""
    time, input_v = step[0], step[1]
    middle = (min(input_v) + max(input_v)) / 2
    rising = next((index for index in range(1, len(time)) if input_v[index - 1] < middle <= input_v[index]), None)
    falling = next((index for index in range(rising or len(time), len(time))
                    if input_v[index - 1] >= middle > input_v[index]), None)
    if rising is None or falling is None:
        raise DatasheetError(f"{path}: the input holds no rising step followed by a falling one")
    return time[rising], time[falling]


# Plots

def png_of(figure):
    """PNG bytes without the software's version, so that a new matplotlib leaves the file alone."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    return buffer.getvalue()


def draw(loop, iref, step):
    """Draw the loop gain, the reference current and the step response."""
    try:
        from matplotlib.figure import Figure
    except ImportError as error:
        raise DatasheetError(f"the plots need matplotlib, which does not load here ({error})") from None
    pictures = {}

    # Loop gain and phase
    figure = Figure(figsize=(8, 6), layout="constrained")
    gain, phase = figure.subplots(2, 1, sharex=True)
    for temp, (frequency, gain_db, phase_deg) in loop.items():
        gain.semilogx(frequency, gain_db, label=f"{temp} C")
        phase.semilogx(frequency, phase_deg, label=f"{temp} C")
    gain.axhline(0, color="black", linewidth=0.8)
    gain.set(ylabel="Loop gain (dB)")
    phase.set(xlabel="Frequency (Hz)", ylabel="Loop phase (deg)")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    figure.suptitle(f"cumbias_amp as a follower, loop gain at {TYPICAL}")
    pictures["loop_gain"] = png_of(figure)

    # Reference current
    figure = Figure(figsize=(8, 5), layout="constrained")
    axis = figure.subplots()
    for corner, (temperature, current) in iref.items():
        axis.plot(temperature, current, marker=".", label=corner)
    axis.set(xlabel="Temperature (C)", ylabel="IOUT_DIST (uA)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.suptitle("cumbias_ref output current at 1.0 V")
    pictures["iref_temp"] = png_of(figure)

    # Step response, each edge
    figure = Figure(figsize=(8, 4.5), layout="constrained")
    (time, input_v, output_v), edges = step
    for axis, edge, title in zip(figure.subplots(1, 2, sharey=True), edges, ("Rising edge", "Falling edge")):
        axis.plot([moment * 1e6 for moment in time], input_v, label="INP")
        axis.plot([moment * 1e6 for moment in time], output_v, label="OUT")
        axis.set(xlabel="Time (us)", title=title, xlim=((edge - 0.05e-6) * 1e6, (edge + 0.25e-6) * 1e6))
        axis.grid(True, alpha=0.3)
        axis.legend()
    figure.axes[0].set(ylabel="Voltage (V)")
    figure.suptitle(f"cumbias_amp as a follower, 1 V steps at {TYPICAL} and {STEP_TEMP} C")
    pictures["step_response"] = png_of(figure)
    return pictures


# Provenance

def git(root, *arguments):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed in {root}: {result.stderr.strip()}")
    return result.stdout


def commit_of(root, report, out=OUT):
    """The commit that made the run: HEAD, with a clean work tree that holds every tracked file the run read."""
    root = Path(root)
    if shutil.which("git") is None:
        raise DatasheetError("git is not on the PATH, so the run's commit cannot be named")
    head = git(root, "rev-parse", "--short", "HEAD").strip()

    # Refuse uncommitted changes
    # Leave out the datasheet and its plots, which the run did not read, so that an earlier datasheet can be replaced.
    own = []
    for path in (Path(out), Path(out).parent / Path(out).stem):
        inside = os.path.relpath(path.resolve(), root.resolve())
        if not inside.startswith(".."):
            own.append(f":(exclude){inside}")
    status = git(root, "status", "--porcelain", "--untracked-files=no", "--", ".", *own)
    changed = [line[3:] for line in status.splitlines()]
    if changed:
        raise StaleRun(f"the work tree has uncommitted changes to tracked files ({', '.join(changed)}); "
                             f"commit them, run {COMMAND} again, and then the datasheet")

    # Compare the tracked files that the run read
    # Build products are untracked and left out, since the rebuilt check holds them to the committed files.
    tracked = set(git(root, "ls-files", "-z").split("\0"))
    for name, digest in report["inputs"].items():
        path = os.path.normpath(name)
        if path not in tracked:
            continue
        if hashlib.sha256((root / path).read_bytes()).hexdigest() != digest:
            raise StaleRun(f"the run read another {path} than commit {head} holds; run {COMMAND} again")
    return head


# Datasheet

def wiring_of(report):
    """[(cell, wiring)] from the extraction check's items, such as '1228 fF and 2000 resistors of wiring'."""
    check = report["checks"].get("pex")
    items = check.get("items") if isinstance(check, dict) else None
    if not isinstance(items, list) or not items:
        raise DatasheetError("the report lacks the items of the extraction check pex")
    wiring = []
    for item in items:
        text = item.get("text") if isinstance(item, dict) else None
        if not isinstance(item.get("name") if isinstance(item, dict) else None, str) or not isinstance(text, str) \
                or " of wiring" not in text:
            raise DatasheetError(f"cannot read the extraction item {json.dumps(item)}")
        wiring.append((item["name"], text.split(" of wiring")[0]))
    return wiring


def cell_text(text):
    return str(text).replace("|", r"\|")


def markdown(run, commit, report, entries, corners, ports, plots):
    release = " --release" * bool(report.get("release"))
    lines = [
        "# cumbias datasheet",
        "",
        f"This file is generated by `cumbias datasheet` or `cumbias views` from the sign-off run in `{run}`. Do not "
        f"edit it by hand: run the sign-off again and then `cumbias views`.",
        "",
        "| Run | |",
        "|---|---|",
        f"| Command | `{COMMAND}{release}` |",
        f"| Commit | {commit} |",
        f"| Verdict | SIGNOFF {report['verdict']} |",
        "",
        "Every figure and plot below comes from that run, on the netlists extracted from the layouts unless a row "
        "says otherwise.",
        "",
        "## Ports",
        "",
        "The ports stand in the order of each cell's subcircuit line in `cells/`.",
    ]

    # Ports
    for cell, names in ports.items():
        lines += ["", f"| Port of {cell} | Kind | Function |", "|---|---|---|"]
        lines += [f"| {name} | {PORTS[cell][name][0]} | {cell_text(PORTS[cell][name][1])} |" for name in names]

    # Specification
    lines += [
        "",
        "## Specification",
        "",
        f"The limits come from `{LIMITS}`. The worst figure of a row is the one nearest to its limit, or farthest "
        "beyond it, over every corner, temperature and sample, exactly as the sign-off run gives it. A binding row "
        "is met, or open when it fails, whether `signoff/pending` lists it or not. A stretch row gates nothing: it "
        "is met, missed, or measured when it has no limit. A dash for the temperature means that the bench ran at "
        "its corner's own temperature, or swept the temperature itself as the description says.",
        "",
        "| Row | Description | Limit | Worst | Unit | Corner | Temp (C) | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        corner, temperature = place_of(entry.worst.where, corners)
        cells = [entry.row.name, entry.row.about, entry.row.limit_text, repr(entry.figure), entry.row.unit, corner,
                 temperature, entry.status]
        lines.append("| " + " | ".join(cell_text(cell) for cell in cells) + " |")

    # Checks
    lines += ["", "## Sign-off checks", "", "| Check | Status | Items passed |", "|---|---|---|"]
    for name, check in report["checks"].items():
        items = check.get("items", []) if isinstance(check, dict) else []
        passed = sum(isinstance(item, dict) and item.get("status") == "pass" for item in items)
        status = check.get("status", "unknown") if isinstance(check, dict) else "unknown"
        lines.append(f"| {cell_text(name)} | {cell_text(status)} | {passed} of {len(items)} |")

    # Extraction
    lines += ["", "## Extraction", "", "Sign-off extracted each cell from its layout with Magic, and the extraction check "
              "of the run read this wiring in each netlist.", "", "| Cell | Wiring |", "|---|---|"]
    for cell, wiring in wiring_of(report):
        lines.append(f"| {cell_text(cell)} | {cell_text(wiring)} |")

    # Plots
    captions = {
        "loop_gain": ("Loop gain", f"The loop gain and phase of cumbias_amp as a follower at {TYPICAL}, at "
                      f"{', '.join(map(str, LOOP_TEMPS[:-1]))} and {LOOP_TEMPS[-1]} C, from the loop bench."),
        "iref_temp": ("Reference current", "The current out of IOUT_DIST of cumbias_ref at 1.0 V from 0 to 120 C, "
                      "at each corner, from the iref bench's temperature sweep."),
        "step_response": ("Step response", f"The follower's answer to 1 V steps at {TYPICAL} and {STEP_TEMP} C, "
                          "each edge on its own axes, from the step bench."),
    }
    lines += ["", "## Plots"]
    for name, link in plots.items():
        title, caption = captions[name]
        lines += ["", f"### {title}", "", caption, "", f"![{title}]({link})"]
    return "\n".join(lines) + "\n"


def build(run=RUN, out=OUT, root=".", commit=None, report=None):
    """Give the datasheet's text and its plots' bytes by path, refusing any missing or garbled input."""
    run, out, root = Path(run), Path(out), Path(root)
    report = report or load_report(run)
    corners, rows = load_limits(root / LIMITS)
    points = load_values(run / "spec" / "values.csv", rows)
    entries = entries_of(report, rows, points)
    ports = load_ports(root)
    pictures = draw(*load_plot_data(run, corners))

    # Place the plots beside the datasheet
    folder = out.parent / out.stem
    contents = {folder / f"{name}.png": picture for name, picture in pictures.items()}
    links = {name: f"{out.stem}/{name}.png" for name in pictures}
    contents[out] = markdown(run, commit, report, entries, corners, ports, links)
    return contents


def write(contents):
    """Write the datasheet and its plots whole, all of them or none."""
    with files.drafts(contents) as drafts:
        for target, draft in drafts.items():
            content = contents[target]
            draft.write_bytes(content if isinstance(content, bytes) else content.encode())
    return list(contents)


def generate(run=RUN, out=OUT, root="."):
    report = load_report(run)
    print(f"datasheet: read {Path(run) / 'report.json'}, SIGNOFF {report['verdict']}", flush=True)
    commit = commit_of(root, report, out)
    print(f"datasheet: commit {commit}, no uncommitted change to a tracked file", flush=True)
    contents = build(run, out, root, commit, report)
    written = write(contents)
    print(f"datasheet: wrote {out} and {len(written) - 1} plots in {Path(out).parent / Path(out).stem}", flush=True)
    return written
