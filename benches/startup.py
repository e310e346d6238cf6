"""Start-up of the reference"""

import math
import sys
from pathlib import Path

from command_bench import BenchError, existing, fill, run_ngspice, setting

HERE = Path(__file__).resolve().parent
TEMPLATE = HERE / "startup.sp"
STATE = HERE / "cumbias_ref_state.spice"
RESULTS = "startup_run.txt"
COLUMNS = ["i(vdist)", "v(xref.r0)", "v(xref.rp)"]
FIGURES = ("i", "r0", "rp")

# Solver options, tried in turn while ngspice stops on a time step too small. Such a stop is rare on the
# netlist with wire resistance and moves with any change of the options, so a stopped run goes again with
# the next set. Every set keeps Gear at a truncation tolerance of 1 and the sparse solver, since the
# default tolerance of 7 and KLU each stopped more often.
ATTEMPTS = (".options reltol=1e-4 rshunt=1e12 method=gear trtol=1",
            ".options reltol=1e-4 method=gear trtol=1",
            ".options reltol=1e-4 rshunt=1e11 method=gear trtol=1")
STALLED = "timestep too small"

# Band and window of the held-off runs
BAND = 0.01
HELD_STOP = 500e-6

# Runs: supply, clamps and node sets, analysis. The ramps start from the operating point at 0 V,
# where every node is at zero. A held-off run clamps its loop in the zero state by .ic, which
# holds only during the operating point of the transient. Its first time step is 10 ns at most, since
# the injector pulls the released gate node down within nanoseconds, and a first step set by 1 us
# stopped on a time step too small at 0 C in 5 of 10 runs on the schematic.
REFERENCE = ("{vdd}",
             ".nodeset v(xref.pg1)={pg1_run} v(xref.g2)={g2_run} v(xref.r0)={r0_run} v(xref.n1)={n1_run} v(xref.po)={po_run}\n"
             ".nodeset v(xref.pg2)={pg2_run} v(xref.ng2)={ng2_run} v(xref.rp)={rp_run}\n"
             ".nodeset v(xref.sg1)={sg1_run} v(xref.sg2)={sg2_run}",
             "op")
RAMPS = {
    "ramp1": ("pwl(0 0 1u {vdd})", "", "tran 1u 2m 0 5u"),
    "ramp2": ("pwl(0 0 1m {vdd})", "", "tran 1u 2m 0 5u"),
}
HELD = {
    "offp": ("{vdd}",
             ".ic v(xref.pg2)={vdd} v(xref.ng2)=0 v(xref.rp)=0\n"
             ".nodeset v(xref.pg1)={pg1_run} v(xref.g2)={g2_run} v(xref.r0)={r0_run} v(xref.n1)={n1_run} v(xref.po)={po_run}",
             "tran 10n 500u 0 5u"),
    "offn": ("{vdd}",
             ".ic v(xref.pg1)={vdd} v(xref.g2)=0 v(xref.r0)=0\n"
             ".nodeset v(xref.pg2)={pg2_run} v(xref.ng2)={ng2_run} v(xref.rp)={rp_run} v(xref.n1)={n1_run} v(xref.po)={po_run}",
             "tran 10n 500u 0 5u"),
    "offb": ("{vdd}",
             ".ic v(xref.pg1)={vdd} v(xref.g2)=0 v(xref.r0)=0 v(xref.pg2)={vdd} v(xref.ng2)=0 v(xref.rp)=0\n"
             ".nodeset v(xref.n1)=0 v(xref.po)={vdd}",
             "tran 10n 500u 0 5u"),
}


def read_run(path):
    """(times, [(current, r0, rp)]) from ngspice's wrdata table; an operating point has one row and no times."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    heading = lines[0].split() if lines else []
    if heading[1:] != COLUMNS:
        raise BenchError(f"{path}: cannot read the heading '{lines[0].strip() if lines else ''}'")
    times, rows = [], []
    for line in lines[1:]:
        try:
            scale, *values = (float(word) for word in line.split())
        except ValueError:
            raise BenchError(f"{path}: cannot read '{line.strip()}'") from None
        if len(values) != len(COLUMNS):
            raise BenchError(f"{path}: cannot read '{line.strip()}'")
        times.append(scale)
        rows.append(tuple(values))
    if not rows:
        raise BenchError(f"{path} holds no values")
    return times, rows


def ratios(name, row, reference):
    """{NAME_i, NAME_r0, NAME_rp: the row over the reference point}, refusing what is not a number."""
    result = {}
    for figure, value, base in zip(FIGURES, row, reference):
        ratio = value / base if base else math.nan
        if not math.isfinite(ratio):
            raise BenchError(f"{name}: {figure} of {value:g} over the reference point's {base:g} is not a number")
        result[f"{name}_{figure}"] = ratio
    return result


def run_attempts(folder, deck_of, label):
    """Run deck_of(options) with each set of ATTEMPTS in turn while ngspice stops on a time step too small, and
    return the table of the first run that ends; any other failure, or a stop on the last set, is raised."""
    for attempt, options in enumerate(ATTEMPTS, 1):
        try:
            run_ngspice(folder, "startup", deck_of(options), results=[RESULTS])
            return read_run(folder / RESULTS)
        except BenchError as error:
            if STALLED not in str(error).lower() or attempt == len(ATTEMPTS):
                raise
            print(f"{label} stopped on a time step too small; running it again with '{ATTEMPTS[attempt]}'",
                  flush=True)


def farthest(values):
    """The ratio farthest from 1, the least where two lie equally far."""
    least, greatest = min(values), max(values)
    return greatest if greatest - 1 > 1 - least else least


def settle_time(times, currents, reference):
    """The time after which the current stays within the band of the reference, or None when it ends outside.

    A NaN counts as outside, and a run that leaves the band again counts from its return.
    """
    errors = [abs(current / reference - 1) for current in currents]
    outside = [not (error <= BAND) for error in errors]
    if outside[-1]:
        return None
    if not any(outside):
        return 0.0
    k = max(index for index, flag in enumerate(outside) if flag)
    if not math.isfinite(errors[k]):
        return times[k + 1]
    return times[k] + (times[k + 1] - times[k]) * (errors[k] - BAND) / (errors[k] - errors[k + 1])


def main():
    # Read the run's settings
    header = existing(setting("SIGNOFF_HEADER"))
    netlist = existing(setting("SIGNOFF_NETLIST"))
    folder = Path(setting("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"no folder {folder}")
    label = f"startup: {setting('SIGNOFF_CORNER')} at {setting('SIGNOFF_TEMP')} C"
    template = existing(TEMPLATE).read_text()
    existing(STATE)

    def run(name, supply, holds, analysis):
        """Run one circuit in its own folder, and return its table."""
        print(f"{label}: running {name}", flush=True)
        run_folder = folder / name
        run_folder.mkdir(exist_ok=True)
        marks = {"header": f'"{header}"', "netlist": f'"{netlist}"', "state": f'"{STATE}"',
                 "supply": supply, "holds": holds, "analysis": analysis}
        return run_attempts(run_folder, lambda options: fill(template, TEMPLATE, dict(marks, options=options)),
                            f"{label}: {name}")

    # Find the reference point
    _, (reference,) = run("reference", *REFERENCE)
    print(f"{label}: reference point {reference[0] * 1e6:.4f} uA, r0 {reference[1]:.4f} V, rp {reference[2]:.4f} V", flush=True)
    found = {}

    # Ramp the supply, read at the end
    for name, circuit in RAMPS.items():
        _, rows = run(name, *circuit)
        found.update(ratios(name, rows[-1], reference))

    # Release each held loop, read at the end of its window
    settles, unsettled = {}, []
    for name, circuit in HELD.items():
        times, rows = run(name, *circuit)
        if not math.isclose(times[-1], HELD_STOP, rel_tol=1e-6):
            raise BenchError(f"{name} ended at {times[-1]:g} s, not at {HELD_STOP:g} s")
        found.update(ratios(name, rows[-1], reference))
        settle = settle_time(times, [row[0] for row in rows], reference[0])
        if settle is None:
            print(f"{name} is outside 1 % of the reference point at the end of the transient", flush=True)
            unsettled.append(name)
        else:
            settles[name] = settle

    # Print the ratios and figures
    for name, value in found.items():
        print(f"{label}: {name} {value:.6f}", flush=True)
    if not unsettled:
        slowest = max(settles, key=settles.get)
        print(f"{label}: slowest held-off run {slowest}", flush=True)
        print(f"settle_us = {settles[slowest] * 1e6:.6g}", flush=True)
    print(f"iout_ratio = {farthest(list(found.values())):.7g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"startup: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
