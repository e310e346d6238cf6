"""gm/ID tables"""

import itertools
import math
from pathlib import Path

from . import design, files, kit, ngspice

DEVICES = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (0, 27, 120)
DRAIN_VOLTS = (0.3, 1.65)
GATE_TOP = 3.3
GATE_STEP = 0.025
GATE_POINTS = round(GATE_TOP / GATE_STEP) + 1
WIDTH = 5.0
ENDS_MARGIN = 1e-9
FOLDER = Path("tests/cases/lut")
BUILT = Path("build/lut")
PLOTS = BUILT

# Committed design files, and the amplifier's devices that repeat its NMOS unit
DESIGNS = {"bias": Path("design/bias.toml"), "opamp": Path("design/opamp.toml"), "dist": Path("design/dist.toml")}
OPAMP_UNIT_KINDS = {"diode": "nmos", "tail": "nmos", "sink": "nmos"}

COLUMNS = ("temp_c", "vds_v", "l_um", "vgs_v", "id_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz", "vth_v", "vdsat_v")
KEYS = ("temp_c", "vds_v", "l_um")
LOGARITHMIC = {"id_w_ua_um", "gm_gds", "ft_ghz"}
POSITIVE = {"l_um", "id_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz", "vdsat_v"}
PARAMETERS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")
BISECTIONS = 40


class LutError(ValueError):
    pass


def check_device(device):
    if device not in DEVICES:
        raise LutError(f"device '{device}' has no table; use {' or '.join(DEVICES)}")
    return device


def check_lengths(device, lengths):
    least = design.LEAST_L[DEVICES[device]]
    longest = design.LONGEST_L[DEVICES[device]]
    lengths = sorted(set(float(length) for length in lengths))
    if not lengths:
        raise LutError("no L given")
    for length in lengths:
        if not math.isfinite(length):
            raise LutError(f"L = {length:g} um is not a length")
        if not length >= least:
            raise LutError(f"L = {length:g} um is below the least {least:g} um of {device}")
        if length > longest:
            raise LutError(f"L = {length:g} um is above the longest {longest:g} um of {device}")
    return lengths


def parse_lengths(text):
    try:
        return [float(field) for field in text.split(",") if field.strip()]
    except ValueError:
        raise LutError(f"--l takes lengths in um separated by commas, not '{text}'") from None


def joined(lengths):
    return ",".join(f"{length:g}" for length in lengths)


def command(device, lengths):
    return f"cumbias lut --dev {device} --l {joined(lengths)}"


def path_of(device, corner, folder=FOLDER):
    return Path(folder) / f"{check_device(device)}_{corner}.csv"


def load(device, corner, folder=FOLDER):
    return Table.load(path_of(device, corner, folder))


# Lengths in use

def lengths_by_kind(pairs):
    """The lengths in um of (kind, device) pairs by MOS kind, leaving out the passives."""
    found = {kind: set() for kind in design.LEAST_L}
    for kind, device in pairs:
        if kind in found:
            found[kind].add(round(device["l"], 6))
    return found


def lengths_in_use():
    """The lengths in um by MOS kind that each committed design file uses, and the sizing specification that
    it names."""
    # Import the blocks here, since the amplifier's block imports this module
    from .blocks import dist, opamp

    try:
        # Read the design files
        bias = design.load_bias(DESIGNS["bias"])
        amplifier = design.load_opamp(DESIGNS["opamp"])
        distribution = design.load_dist(DESIGNS["dist"])
        users = {
            str(DESIGNS["bias"]): lengths_by_kind(
                [(kind, bias["devices"][name]) for name, kind in design.UNIT_COUNTS.items()]
                + [(kind, bias[group][name]) for group, devices in design.BIAS.items()
                   for name, (kind, _) in devices.items()]),
            str(DESIGNS["opamp"]): lengths_by_kind(
                [(kind, amplifier["devices"][name]) for name, kind in {**OPAMP_UNIT_KINDS, **design.OPAMP_DEVICES}.items()]),
            str(DESIGNS["dist"]): lengths_by_kind([("nmos", device) for device in distribution["unit"].values()]),
        }

        # Read the specifications that they name
        for name, block, loaded in (("opamp", opamp, amplifier), ("dist", dist, distribution)):
            path = loaded["prediction"].get("spec")
            if path is None:
                raise LutError(f"{DESIGNS[name]}: prediction.spec names no sizing specification")
            found = block.spec_lengths(block.load_spec(path))
            users[path] = {kind: {round(length, 6) for length in found[kind]} for kind in design.LEAST_L}
    except ValueError as error:
        raise LutError(f"{error}; --commit reads it to keep the lengths in use") from None
    return users


def first_dropped(device, kept, lengths, users):
    """The first length of kept, in rising order, that lengths lacks and that a file of users uses for the
    device's kind, with the first such file, or None."""
    kind = DEVICES[device]
    given = {round(length, 6) for length in lengths}
    for length in sorted(kept):
        if round(length, 6) in given:
            continue
        for path, used in users.items():
            if round(length, 6) in used[kind]:
                return length, path
    return None


def check_kept(device, lengths, folder):
    """Refuse to drop a length of the committed table that a committed design file or specification uses."""
    users = lengths_in_use()
    path = path_of(device, "tt", folder)
    kept = Table.load(path).lengths(27, 1.65) if path.exists() else []
    if found := first_dropped(device, kept, lengths, users):
        length, user = found
        raise LutError(f"--l {joined(lengths)} drops L = {length:g} um of {device}, which {user} uses")


# Sweep

def instances(lengths):
    return [(f"x{k}", length, volts) for k, (volts, length) in enumerate(itertools.product(DRAIN_VOLTS, lengths))]


def deck_body(device, lengths, temp):
    # Drive a PMOS with negative gate and drain so that its table reads as an NMOS
    sign = -1 if DEVICES[device] == "pmos" else 1
    lines = [f".temp {temp}", "VG g 0 0"]
    for k, volts in enumerate(DRAIN_VOLTS):
        lines.append(f"VD{k} d{k} 0 {sign * volts:g}")
    for name, length, volts in instances(lengths):
        lines.append(f"{name.upper()} d{DRAIN_VOLTS.index(volts)} g 0 0 {device} w={WIDTH:g}u l={length:g}u ng=1")

    # Print each instance's operating point over the gate sweep
    vectors = {name: [f"@n.{name}.n{device}[{parameter}]" for parameter in PARAMETERS] for name, _, _ in instances(lengths)}
    lines += [f".save v(g) {' '.join(saved)}" for saved in vectors.values()]
    lines += [".control", "set num_threads=1", "set width=400", "set numdgt=7",
              f"dc VG 0 {sign * GATE_TOP:g} {sign * GATE_STEP:g}"]
    for name, saved in vectors.items():
        lines += [f"echo begin {name}", f"print v(g) {' '.join(saved)}", f"echo end {name}"]
    lines.append(".endc")
    return "\n".join(lines)


def row_of(temp, length, volts, printed):
    _, gate, ids, gm, gds, cgg, cgsol, cgdol, vth, vdss = printed
    ids, gm, gds = abs(ids), abs(gm), abs(gds)
    if ids <= 0 or gds <= 0:
        raise ngspice.SimulationError(f"L = {length:g} um, VGS = {abs(gate):g} V: no drain current or conductance")

    # Take the whole gate capacitance, since PSP's cgg leaves out the gate-source and gate-drain overlaps
    total = cgg + cgsol + cgdol
    return (temp, volts, length, abs(gate), ids * 1e6 / WIDTH, gm / ids, gm / gds,
            gm / (2 * math.pi * total) / 1e9, abs(vth), abs(vdss))


def job(device, lengths, corner, temp, runs):
    return ((corner, temp), Path(runs) / f"{device}_{corner}_{temp}c", f"{device} gm/ID sweep at {corner}, {temp} C",
            deck_body(device, lengths, temp), {"process": corner})


def generate(device, lengths, kit_name=kit.KIT, commit=False, folder=None, runs=None):
    """Sweep the device at every corner and temperature and write one table per corner, into the committed
    tables with commit and into build/lut otherwise, unless folder is given."""
    kit.check(kit_name)
    check_device(device)
    lengths = check_lengths(device, lengths)
    if folder is None:
        folder = FOLDER if commit else BUILT
    folder = Path(folder)
    paths = {corner: path_of(device, corner, folder) for corner in CORNERS}
    for path in paths.values():
        files.check_target(path)
    if commit:
        check_kept(device, lengths, folder)
    kit.root()
    ngspice.require()
    runs = ngspice.own_folder("lut") if runs is None else runs
    jobs = [job(device, lengths, corner, temp, runs) for corner in CORNERS for temp in TEMPERATURES]
    outputs = ngspice.run_all(jobs, f"lut: {device}")

    # Collect each instance's rows
    tables = {}
    for corner in CORNERS:
        rows = []
        for temp in TEMPERATURES:
            text = outputs[(corner, temp)]
            for name, length, volts in instances(lengths):
                printed = ngspice.table(text, name)
                if len(printed) != GATE_POINTS:
                    raise ngspice.SimulationError(f"{corner}, {temp} C, {name}: {len(printed)} gate points, not {GATE_POINTS}")
                rows += [row_of(temp, length, volts, values) for values in printed]
        tables[paths[corner]] = sorted(rows)

    # Write the three tables beside their targets, and rename them only when all are written
    with files.drafts(tables) as drafts:
        for path, rows in tables.items():
            write(drafts[path], command(device, lengths), rows)
    for path, rows in tables.items():
        print(f"lut: wrote {path} ({len(rows)} rows)", flush=True)
    if commit:
        print(f"lut: the committed tables of {device} in {folder} are replaced", flush=True)
    else:
        print(f"lut: the tables of {device} are in {folder}; without --commit the ones in {FOLDER} stay as they were",
              flush=True)
    return list(tables)


def write(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by {header}", ",".join(COLUMNS)]
    lines += [",".join(f"{value:.5g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Reader

class Table:
    """One device at one corner, interpolated along gm/ID and L."""

    def __init__(self, rows, source="table"):
        self.source = source
        self.curves = {}
        self._branches = {}
        for row in rows:
            self.curves.setdefault(tuple(round(row[key], 6) for key in KEYS), []).append(row)
        if not self.curves:
            raise LutError(f"{source}: no rows")
        for curve in self.curves.values():
            curve.sort(key=lambda row: row["vgs_v"])

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            lines = path.read_text().splitlines()
        except FileNotFoundError:
            raise LutError(f"{path}: no such table; run cumbias lut") from None
        body = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
        if not body:
            raise LutError(f"{path}: no column line")

        # Check the column line, then every number
        columns = [name.strip() for name in body[0][1].split(",")]
        if missing := [name for name in COLUMNS if name not in columns]:
            raise LutError(f"{path}: column {', '.join(missing)} missing")
        rows = []
        for number, line in body[1:]:
            fields = line.split(",")
            if len(fields) != len(columns):
                raise LutError(f"{path} line {number}: {len(fields)} fields, not {len(columns)}")
            row = {}
            for name, field in zip(columns, fields):
                try:
                    value = float(field)
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise LutError(f"{path} line {number}: '{field.strip()}' in column {name} is not a number")
                if name in POSITIVE and not value > 0:
                    raise LutError(f"{path} line {number}: '{field.strip()}' in column {name} is not positive")
                row[name] = value
            rows.append(row)
        return cls(rows, str(path))

    def values(self, key):
        return sorted({found[KEYS.index(key)] for found in self.curves})

    def lengths(self, temp, vds):
        return sorted(length for t, v, length in self.curves if t == round(temp, 6) and v == round(vds, 6))

    def check(self, temp, vds):
        for key, value in (("temp_c", temp), ("vds_v", vds)):
            if round(value, 6) not in self.values(key):
                found = ", ".join(f"{known:g}" for known in self.values(key))
                raise LutError(f"{self.source}: {key} = {value:g} is not in the table ({found})")

    def curve(self, length, temp=27, vds=1.65):
        """Rows of one sweep in VGS order."""
        self.check(temp, vds)
        found = self.curves.get((round(temp, 6), round(vds, 6), round(length, 6)))
        if found is None:
            raise LutError(f"{self.source}: no sweep at L = {length:g} um")
        return found

    def branch(self, length, temp=27, vds=1.65):
        """The rows from the gm/ID peak on, where gm/ID falls as VGS rises."""
        key = (round(length, 6), round(temp, 6), round(vds, 6))
        if key not in self._branches:
            self._branches[key] = self._falling(length, temp, vds)
        return self._branches[key]

    def _falling(self, length, temp, vds):
        rows = self.curve(length, temp, vds)
        peak = max(range(len(rows)), key=lambda k: rows[k]["gm_id_per_v"])
        kept = [rows[peak]]
        for row in rows[peak + 1:]:
            if row["gm_id_per_v"] < kept[-1]["gm_id_per_v"]:
                kept.append(row)
        return kept

    def _along(self, length, gm_id, temp, vds):
        rows = self.branch(length, temp, vds)
        high, low = rows[0]["gm_id_per_v"], rows[-1]["gm_id_per_v"]
        if not low <= gm_id <= high:
            raise LutError(f"{self.source}: gm/ID = {gm_id:g} /V is outside the table at L = {length:g} um "
                           f"({low:.4g} to {high:.4g} /V)")
        if len(rows) == 1:
            return dict(rows[0])
        for upper, lower in zip(rows, rows[1:]):
            if lower["gm_id_per_v"] <= gm_id <= upper["gm_id_per_v"]:
                weight = (upper["gm_id_per_v"] - gm_id) / (upper["gm_id_per_v"] - lower["gm_id_per_v"])
                return blend(upper, lower, weight)

    def at(self, length, gm_id, temp=27, vds=1.65):
        """All columns at one L and gm/ID, for one temperature and VDS of the table."""
        return self._between_lengths(length, temp, vds, lambda known: self._along(known, gm_id, temp, vds))

    def gate(self, length, vgs, temp=27, vds=1.65):
        """All columns at one L and VGS, for one temperature and VDS of the table."""
        return self._between_lengths(length, temp, vds, lambda known: self._at_gate(known, vgs, temp, vds))

    def _between_lengths(self, length, temp, vds, row_at):
        """row_at(L) at a table length, or blended between the two neighbouring lengths."""
        self.check(temp, vds)
        known = self.lengths(temp, vds)
        if not known[0] <= length <= known[-1]:
            raise LutError(f"{self.source}: L = {length:g} um is outside the table's {known[0]:g} to {known[-1]:g} um")
        if round(length, 6) in known:
            return row_at(length)
        upper = next(known_length for known_length in known if known_length > length)
        lower = known[known.index(upper) - 1]
        return blend(row_at(lower), row_at(upper), (length - lower) / (upper - lower))

    def _at_gate(self, length, vgs, temp, vds):
        rows = self.curve(length, temp, vds)
        if not rows[0]["vgs_v"] <= vgs <= rows[-1]["vgs_v"]:
            raise LutError(f"{self.source}: VGS = {vgs:g} V is outside the sweep at L = {length:g} um")
        for lower, upper in zip(rows, rows[1:]):
            if lower["vgs_v"] <= vgs <= upper["vgs_v"]:
                return blend(lower, upper, (vgs - lower["vgs_v"]) / (upper["vgs_v"] - lower["vgs_v"]))

    def density(self, length, id_w, temp=27, vds=1.65):
        """All columns at one L and current density ID/W in uA/um, found by bisection on gm/ID."""
        if not id_w > 0:
            raise LutError(f"{self.source}: ID/W = {id_w:g} uA/um is not a positive current density")
        self.check(temp, vds)
        known = self.lengths(temp, vds)
        if not known[0] <= length <= known[-1]:
            raise LutError(f"{self.source}: L = {length:g} um is outside the table's {known[0]:g} to {known[-1]:g} um")

        # Take the gm/ID range that the neighbouring lengths share
        neighbours = [known_length for known_length in known if abs(known_length - length) < 1e-9]
        if not neighbours:
            upper = next(known_length for known_length in known if known_length > length)
            neighbours = [known[known.index(upper) - 1], upper]
        branches = [self.branch(neighbour, temp, vds) for neighbour in neighbours]
        high = min(rows[0]["gm_id_per_v"] for rows in branches)
        low = max(rows[-1]["gm_id_per_v"] for rows in branches)

        # Check the ends, since ID/W falls as gm/ID rises
        # Allow a rounding margin, because the logarithmic blend returns a row's own density a few ulp short.
        weak, strong = self.at(length, high, temp, vds), self.at(length, low, temp, vds)
        margin = ENDS_MARGIN * id_w
        if not weak["id_w_ua_um"] - margin <= id_w <= strong["id_w_ua_um"] + margin:
            raise LutError(f"{self.source}: ID/W = {id_w:.4g} uA/um is outside the table at L = {length:g} um "
                           f"({weak['id_w_ua_um']:.4g} to {strong['id_w_ua_um']:.4g} uA/um)")

        # Halve the gm/ID interval a fixed number of times
        for _ in range(BISECTIONS):
            middle = (high + low) / 2
            if self.at(length, middle, temp, vds)["id_w_ua_um"] > id_w:
                low = middle
            else:
                high = middle
        return self.at(length, (high + low) / 2, temp, vds)


def blend(first, second, weight):
    """Interpolate two rows, by logarithm where a column spans decades."""
    result = {}
    for name in COLUMNS:
        a, b = first[name], second[name]
        if name in LOGARITHMIC and a > 0 and b > 0:
            result[name] = math.exp((1 - weight) * math.log(a) + weight * math.log(b))
        else:
            result[name] = (1 - weight) * a + weight * b
    return result


# Charts

def plot(devices=tuple(DEVICES), corner="tt", temp=27, vds=1.65, folder=FOLDER, target=PLOTS):
    """Draw ID/W, gm/gds, ft and VGS against gm/ID, one curve per L."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError as error:
        raise LutError(f"--plot needs matplotlib, which does not load here ({error})") from None

    charts = (("id_w_ua_um", "ID/W (uA/um)", "log"), ("gm_gds", "gm/gds", "log"),
              ("ft_ghz", "ft (GHz)", "log"), ("vgs_v", "VGS (V)", "linear"))
    paths = []
    for device in devices:
        table = load(device, corner, folder)
        figure, axes = pyplot.subplots(2, 2, figsize=(10, 8), layout="constrained")
        for axis, (column, label, scale) in zip(axes.flat, charts):
            for length in table.lengths(temp, vds):
                rows = table.branch(length, temp, vds)
                axis.plot([row["gm_id_per_v"] for row in rows], [row[column] for row in rows], label=f"L = {length:g} um")
            axis.set(xlabel="gm/ID (1/V)", ylabel=label, yscale=scale)
            axis.grid(True, which="both", alpha=0.3)
            axis.legend()
        figure.suptitle(f"{device}, {corner}, {temp:g} C, VDS = {vds:g} V, W = {WIDTH:g} um")
        path = Path(target) / f"{device}_{corner}_{temp:g}c_{vds:g}v.png"
        with files.drafts([path]) as drafts:
            figure.savefig(drafts[path], dpi=100, format="png")
        pyplot.close(figure)
        print(f"lut: drew {path}", flush=True)
        paths.append(path)
    return paths
