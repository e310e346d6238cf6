"""ngspice runner"""

import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import design, kit

# Keep in step with the benches
OPTIONS = ".options reltol=1e-4"

# Run folders of every process, each made on first use
RUNS = Path("build/runs")
_own = {"folder": None, "keep": False}


class SimulationError(RuntimeError):
    pass


def require():
    """Refuse a command that runs ngspice before any work, when ngspice is not on PATH."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")


def own_folder(name):
    """A folder for one step's runs inside this process's own run folder, so that two commands started at once
    never share a file."""
    if _own["folder"] is None:
        RUNS.mkdir(parents=True, exist_ok=True)
        _own["folder"] = Path(tempfile.mkdtemp(prefix=f"{os.getpid()}-", dir=RUNS))
    return _own["folder"] / name


def keep_runs():
    """Keep this process's run folder after the command ends, since it holds what the command reports."""
    _own["keep"] = True


def release(keep=False):
    """End this process's run folder after a command, and remove it unless kept; the next command makes another."""
    folder, kept = _own["folder"], keep or _own["keep"]
    _own.update(folder=None, keep=False)
    if folder is not None and not kept:
        shutil.rmtree(folder, ignore_errors=True)


def cores():
    """The cores that this process may run on."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def corners(limits="signoff/cumbias.limits.toml"):
    """The corners of the limits file, in its order."""
    data = design.read_toml(limits, SimulationError, "limits file")
    found = data.get("corner", [])
    if not found:
        raise SimulationError(f"{limits} names no corner")
    for corner in found:
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
            raise SimulationError(f"{limits}: every [[corner]] needs a name")
    return found


def run(folder, title, body, corner):
    """Run one deck in its own folder and return what ngspice printed."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    deck = "\n".join([f"* {title}", *kit.model_lines(corner), OPTIONS, body, ".end", ""])
    (folder / "deck.sp").write_text(deck)
    return run_deck(folder, "deck.sp", "ngspice")


def run_deck(folder, deck, what):
    """Run ngspice on a deck in its folder, keep what it printed in run.out, and return it; what names the run
    in the failure."""
    folder = Path(folder)
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.root().parent))
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|.*fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{folder}: {what} failed: {errors[0].strip() if errors else 'exit ' + str(result.returncode)}")
    return output


def run_all(jobs, phase="ngspice", workers=None):
    """Run (name, folder, title, body, corner) jobs in parallel, one thread each, and report each as it ends."""
    results, total = {}, len(jobs)
    pool = ThreadPoolExecutor(workers or cores())
    try:
        futures = {name: pool.submit(run, folder, title, body, corner) for name, folder, title, body, corner in jobs}
        for count, (name, future) in enumerate(futures.items(), 1):
            results[name] = future.result()
            label = " ".join(str(part) for part in name) if isinstance(name, tuple) else str(name)
            print(f"{phase} {count}/{total} {label}", flush=True)
    finally:
        # Drop the queued runs on a failure or Ctrl-C, so that only the running ones are waited for
        pool.shutdown(wait=True, cancel_futures=True)
    return results


def table(output, name):
    """Read the rows that a deck printed between 'begin NAME' and 'end NAME'."""
    block = re.search(rf"(?ms)^begin {name}\s*$(.*?)^end {name}\s*$", output)
    if not block:
        raise SimulationError(f"no table {name} in the ngspice output")
    rows = []
    for line in block[1].splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            fields = ["0", fields[2]]
        if not fields or not fields[0][0].isdigit():
            continue
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError:
            raise SimulationError(f"table {name}: cannot read '{line.strip()}'") from None
    if not rows:
        raise SimulationError(f"table {name} is empty")
    return rows
