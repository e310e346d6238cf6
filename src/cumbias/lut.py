"""gm/ID tables"""

import bisect
import itertools
import math
from pathlib import Path

from . import design, files, kit, ngspice

DEVICES = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (0, 27, 120)
DRAIN_VOLTS = (0.3, 0.6, 1.65)
SOURCE_VOLTS = (0.0, 0.2, 0.4, 0.8, 1.2, 1.6)

# Sweep the gate to 2 V only, where gm/ID has fallen to about 2 /V at every length, so that a table with six
# source voltages and five lengths stays under 2 MB
GATE_TOP = 2.0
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

COLUMNS = ("temp_c", "vds_v", "vsb_v", "l_um", "vgs_v", "id_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz", "vth_v",
           "vdsat_v")
KEYS = ("temp_c", "vds_v", "vsb_v", "l_um")
LOGARITHMIC = {"id_w_ua_um", "gm_gds", "ft_ghz"}
POSITIVE = {"l_um", "id_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz", "vdsat_v"}
PARAMETERS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")
BISECTIONS = 30
VOLT_DIGITS = 3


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


def committed_lengths(path):
    """The lengths of a committed table, read from its l_um column alone, so that a table of an older layout can
    still be replaced."""
    lines = [(number, line) for number, line in enumerate(Path(path).read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    columns = [name.strip() for name in lines[0][1].split(",")] if lines else []
    if "l_um" not in columns:
        raise LutError(f"{path}: column l_um missing")
    found = set()
    for number, line in lines[1:]:
        fields = line.split(",")
        field = fields[columns.index("l_um")].strip() if len(fields) == len(columns) else None
        try:
            found.add(float(field))
        except (TypeError, ValueError):
            raise LutError(f"{path} line {number}: '{field}' in column l_um is not a number") from None
    return sorted(found)


def check_kept(device, lengths, folder):
    """Refuse to drop a length of the committed table that a committed design file or specification uses."""
    users = lengths_in_use()
    path = path_of(device, "tt", folder)
    kept = committed_lengths(path) if path.exists() else []
    if found := first_dropped(device, kept, lengths, users):
        length, user = found
        raise LutError(f"--l {joined(lengths)} drops L = {length:g} um of {device}, which {user} uses")


# Sweep

def instances(lengths):
    """Each instance's name, length, drain and source voltage."""
    return [(f"x{k}", length, drain, source) for k, (drain, source, length)
            in enumerate(itertools.product(DRAIN_VOLTS, SOURCE_VOLTS, lengths))]


def deck_body(device, lengths, temp):
    # Drive a PMOS with negative voltages so that its table reads as an NMOS
    sign = -1 if DEVICES[device] == "pmos" else 1
    lines = [f".temp {temp}", "VG g 0 0"]

    # Lift each source above the bulk, and its gate and drain with it, so that VGS follows the sweep
    for j, source in enumerate(SOURCE_VOLTS):
        lines += [f"VS{j} s{j} 0 {sign * source:g}", f"VGS{j} g{j} g {sign * source:g}"]
        for k, drain in enumerate(DRAIN_VOLTS):
            lines.append(f"VD{k}S{j} d{k}s{j} s{j} {sign * drain:g}")
    for name, length, drain, source in instances(lengths):
        j, k = SOURCE_VOLTS.index(source), DRAIN_VOLTS.index(drain)
        lines.append(f"{name.upper()} d{k}s{j} g{j} s{j} 0 {device} w={WIDTH:g}u l={length:g}u ng=1")

    # Print each instance's operating point over the gate sweep
    vectors = {name: [f"@n.{name}.n{device}[{parameter}]" for parameter in PARAMETERS]
               for name, _, _, _ in instances(lengths)}
    lines += [f".save v(g) {' '.join(saved)}" for saved in vectors.values()]
    lines += [".control", "set num_threads=1", "set width=400", "set numdgt=7",
              f"dc VG 0 {sign * GATE_TOP:g} {sign * GATE_STEP:g}"]
    for name, saved in vectors.items():
        lines += [f"echo begin {name}", f"print v(g) {' '.join(saved)}", f"echo end {name}"]
    lines.append(".endc")
    return "\n".join(lines)


def row_of(temp, length, drain, source, printed):
    _, gate, ids, gm, gds, cgg, cgsol, cgdol, vth, vdss = printed
    ids, gm, gds = abs(ids), abs(gm), abs(gds)
    if ids <= 0 or gds <= 0:
        raise ngspice.SimulationError(f"L = {length:g} um, VGS = {abs(gate):g} V, VSB = {source:g} V: no drain "
                                      "current or conductance")

    # Take the whole gate capacitance, since PSP's cgg leaves out the gate-source and gate-drain overlaps
    total = cgg + cgsol + cgdol
    return (temp, drain, source, length, abs(gate), ids * 1e6 / WIDTH, gm / ids, gm / gds,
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
            for name, length, drain, source in instances(lengths):
                printed = ngspice.table(text, name)
                if len(printed) != GATE_POINTS:
                    raise ngspice.SimulationError(f"{corner}, {temp} C, {name}: {len(printed)} gate points, not {GATE_POINTS}")
                rows += [row_of(temp, length, drain, source, values) for values in printed]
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

# Axes read between their grid points, and the unit each is printed in
BETWEEN = {"vds_v": "V", "vsb_v": "V", "l_um": "um"}


class Table:
    """One device at one corner, read at a table temperature and interpolated along gm/ID, VDS, VSB and L."""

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

        # Index the values of each key, over the table and at each temperature
        self.index = {}
        for found in self.curves:
            for temp in (None, found[0]):
                for position, key in enumerate(KEYS):
                    self.index.setdefault((temp, key), set()).add(found[position])
        self.index = {place: sorted(values) for place, values in self.index.items()}
        self._corners = {}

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
                if name == "vsb_v" and value < 0:
                    raise LutError(f"{path} line {number}: '{field.strip()}' in column vsb_v is negative")
                row[name] = value
            rows.append(row)
        return cls(rows, str(path))

    def values(self, key, temp=None):
        """The values of one key over the table's sweeps, at one temperature where given."""
        return self.index.get((None if temp is None else round(temp, 6), key), [])

    def lengths(self, temp, vds=1.65, vsb=0.0):
        return sorted(length for t, d, b, length in self.curves
                      if (t, d, b) == (round(temp, 6), round(vds, 6), round(vsb, 6)))

    def check(self, temp, vds=1.65, vsb=0.0):
        """Refuse a temperature that the table does not hold, and a VDS or VSB beyond its ends."""
        if round(temp, 6) not in self.values("temp_c"):
            found = ", ".join(f"{known:g}" for known in self.values("temp_c"))
            raise LutError(f"{self.source}: temp_c = {temp:g} is not in the table ({found})")
        for key, value in (("vds_v", vds), ("vsb_v", vsb)):
            self.neighbours(key, value, temp)

    def neighbours(self, key, value, temp):
        """The grid values of one axis around value, with their weights: one where value is on the grid, two
        where it lies between, and a refusal beyond the ends."""
        known = self.values(key, temp)
        if not known:
            raise LutError(f"{self.source}: no sweep at {temp:g} C")
        if not known[0] - 1e-9 <= value <= known[-1] + 1e-9:
            name = "L" if key == "l_um" else key
            raise LutError(f"{self.source}: {name} = {value:g} {BETWEEN[key]} is outside the table's {known[0]:g} "
                           f"to {known[-1]:g} {BETWEEN[key]}")
        exact = [point for point in known if abs(point - value) < 1e-9]
        if exact:
            return [(exact[0], 1.0)]
        upper = next(point for point in known if point > value)
        lower = known[known.index(upper) - 1]
        part = (value - lower) / (upper - lower)
        return [(lower, 1 - part), (upper, part)]

    def corners_of(self, length, temp, vds, vsb):
        """The grid sweeps around one point, as ((L, VDS, VSB), weight)."""
        key = (length, temp, vds, vsb)
        if key not in self._corners:
            self._corners[key] = self._around(length, temp, vds, vsb)
        return self._corners[key]

    def _around(self, length, temp, vds, vsb):
        self.check(temp, vds, vsb)
        found = []
        for (known_length, length_weight) in self.neighbours("l_um", length, temp):
            for (known_vds, vds_weight) in self.neighbours("vds_v", vds, temp):
                for (known_vsb, vsb_weight) in self.neighbours("vsb_v", vsb, temp):
                    found.append(((known_length, known_vds, known_vsb), length_weight * vds_weight * vsb_weight))
        return found

    def curve(self, length, temp=27, vds=1.65, vsb=0.0):
        """Rows of one sweep of the grid in VGS order."""
        found = self.curves.get((round(temp, 6), round(vds, 6), round(vsb, 6), round(length, 6)))
        if found is None:
            self.check(temp, vds, vsb)
            raise LutError(f"{self.source}: no sweep at L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        return found

    def branch(self, length, temp=27, vds=1.65, vsb=0.0):
        """The rows from the gm/ID peak on, where gm/ID falls as VGS rises."""
        key = (round(length, 6), round(temp, 6), round(vds, 6), round(vsb, 6))
        if key not in self._branches:
            self._branches[key] = self._falling(length, temp, vds, vsb)
        return self._branches[key]

    def _falling(self, length, temp, vds, vsb):
        rows = self.curve(length, temp, vds, vsb)
        peak = max(range(len(rows)), key=lambda k: rows[k]["gm_id_per_v"])
        kept = [rows[peak]]
        for row in rows[peak + 1:]:
            if row["gm_id_per_v"] < kept[-1]["gm_id_per_v"]:
                kept.append(row)
        return kept

    def _along(self, length, gm_id, temp, vds, vsb):
        rows = self.branch(length, temp, vds, vsb)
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

    def at(self, length, gm_id, temp=27, vds=1.65, vsb=0.0):
        """All columns at one L, gm/ID, VDS and VSB, for one temperature of the table."""
        return blend_all([(self._along(known_length, gm_id, temp, known_vds, known_vsb), weight)
                          for (known_length, known_vds, known_vsb), weight in self.corners_of(length, temp, vds, vsb)])

    def gate(self, length, vgs, temp=27, vds=1.65, vsb=0.0):
        """All columns at one L, VGS, VDS and VSB, for one temperature of the table."""
        return blend_all([(self._at_gate(known_length, vgs, temp, known_vds, known_vsb), weight)
                          for (known_length, known_vds, known_vsb), weight in self.corners_of(length, temp, vds, vsb)])

    def _at_gate(self, length, vgs, temp, vds, vsb):
        rows = self.curve(length, temp, vds, vsb)
        if not rows[0]["vgs_v"] <= vgs <= rows[-1]["vgs_v"]:
            raise LutError(f"{self.source}: VGS = {vgs:g} V is outside the sweep at L = {length:g} um")
        for lower, upper in zip(rows, rows[1:]):
            if lower["vgs_v"] <= vgs <= upper["vgs_v"]:
                return blend(lower, upper, (vgs - lower["vgs_v"]) / (upper["vgs_v"] - lower["vgs_v"]))

    def density(self, length, id_w, temp=27, vds=1.65, vsb=0.0):
        """All columns at one L, VDS, VSB and current density ID/W in uA/um, found by bisection on gm/ID."""
        if not id_w > 0:
            raise LutError(f"{self.source}: ID/W = {id_w:g} uA/um is not a positive current density")

        # Take the gm/ID range that the neighbouring sweeps share
        sweeps = self.corners_of(length, temp, vds, vsb)
        branches = [self.branch(known_length, temp, known_vds, known_vsb)
                    for (known_length, known_vds, known_vsb), _ in sweeps]
        high = min(rows[0]["gm_id_per_v"] for rows in branches)
        low = max(rows[-1]["gm_id_per_v"] for rows in branches)

        # Check the ends, since ID/W falls as gm/ID rises, on the density alone as at() blends it
        # Allow a rounding margin, because the logarithmic blend returns a row's own density a few ulp short.
        curves = [(self._density_curve(known_length, temp, known_vds, known_vsb), weight)
                  for (known_length, known_vds, known_vsb), weight in sweeps]
        weak, strong = (math.exp(sum(weight * log_density(curve, end) for curve, weight in curves))
                        for end in (high, low))
        margin = ENDS_MARGIN * id_w
        if not weak - margin <= id_w <= strong + margin:
            raise LutError(f"{self.source}: ID/W = {id_w:.4g} uA/um is outside the table at L = {length:g} um "
                           f"({weak:.4g} to {strong:.4g} uA/um)")

        # Halve the gm/ID interval a fixed number of times
        target = math.log(id_w)
        for _ in range(BISECTIONS):
            middle = (high + low) / 2
            if sum(weight * log_density(curve, middle) for curve, weight in curves) > target:
                low = middle
            else:
                high = middle
        return self.at(length, (high + low) / 2, temp, vds, vsb)

    def _density_curve(self, length, temp, vds, vsb):
        """A sweep's branch as gm/ID rising and the logarithm of ID/W beside it, for log_density()."""
        key = ("density", round(length, 6), round(temp, 6), round(vds, 6), round(vsb, 6))
        if key not in self._branches:
            rows = self.branch(length, temp, vds, vsb)[::-1]
            self._branches[key] = ([row["gm_id_per_v"] for row in rows], [math.log(row["id_w_ua_um"]) for row in rows])
        return self._branches[key]


class Tables:
    """The tables of both devices at every process corner, each read once, and the operating points read from them."""

    def __init__(self, folder=FOLDER):
        self.folder = folder
        self.loaded = {}
        self.points = {}

    def table(self, kind, process):
        key = (kind, process)
        if key not in self.loaded:
            self.loaded[key] = load(f"sg13_hv_{kind}", process, self.folder)
        return self.loaded[key]

    def operate(self, kind, size, current_ua, process, temp, vds=1.65, vsb=0.0):
        """gm, gds, gate capacitance, VGS and VDSAT of a device carrying current_ua, read at VDS and VSB to the
        nearest mV, which lets the searches share their reads."""
        vds, vsb = round(vds, VOLT_DIGITS), round(vsb, VOLT_DIGITS)
        key = (kind, size["l"], round(current_ua / size["w"], 9), process, temp, vds, vsb)
        if key not in self.points:
            self.points[key] = self.table(kind, process).density(size["l"], current_ua / size["w"], temp, vds, vsb)
        row = self.points[key]
        gm = row["gm_id_per_v"] * current_ua * 1e-6
        return {"gm": gm, "gds": gm / row["gm_gds"], "cgg": gm / (2 * math.pi * row["ft_ghz"] * 1e9),
                "vgs": row["vgs_v"], "vdsat": row["vdsat_v"]}


def log_density(curve, gm_id):
    """The logarithm of ID/W at gm/ID along a _density_curve(), interpolated as blend() does."""
    values, logs = curve
    k = min(max(bisect.bisect_left(values, gm_id), 1), len(values) - 1)
    if len(values) == 1:
        return logs[0]
    lower, upper = values[k - 1], values[k]
    return logs[k - 1] + (gm_id - lower) / (upper - lower) * (logs[k] - logs[k - 1])


def blend(first, second, weight):
    """Interpolate two rows, by logarithm where a column spans decades."""
    return blend_all([(first, 1 - weight), (second, weight)])


def blend_all(weighted):
    """The weighted mean of (row, weight) pairs, by logarithm where a column spans decades."""
    if len(weighted) == 1:
        return dict(weighted[0][0])
    result = {}
    for name in COLUMNS:
        values = [(row[name], weight) for row, weight in weighted]
        if name in LOGARITHMIC and all(value > 0 for value, _ in values):
            result[name] = math.exp(sum(weight * math.log(value) for value, weight in values))
        else:
            result[name] = sum(weight * value for value, weight in values)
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
