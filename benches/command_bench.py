"""Shared parts of the command benches"""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# ngspice lines that void a run. A node set on a missing net is only a warning to ngspice, but
# it leaves the operating point to chance, so it voids the run too.
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"is not a valid|undefined parameter|unable to open|too (few|many) parameters|"
                    r"nodeset on non-existent node", re.I)


class BenchError(Exception):
    pass


def setting(name):
    """An environment variable that signoff sets for each run."""
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no file {path}")
    return path


def fill(template, source, marks):
    """The template with each @mark@ replaced once by its text."""
    deck = template
    for mark, text in marks.items():
        if deck.count(f"@{mark}@") != 1:
            raise BenchError(f"{source} holds @{mark}@ {deck.count(f'@{mark}@')} times, not once")
        deck = deck.replace(f"@{mark}@", text)
    return deck


def run_ngspice(folder, name, deck, results=()):
    """Run the deck as NAME.sp in the folder beside the kit's start-up file, and keep ngspice's output as NAME.log."""
    # Copy the kit's start-up file
    kit_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    shutil.copy(existing(kit_root / KIT / "libs.tech" / "ngspice" / ".spiceinit"), folder / ".spiceinit")

    # Write the deck, clear old results
    (folder / f"{name}.sp").write_text(deck)
    for result in results:
        (folder / result).unlink(missing_ok=True)

    # Run ngspice
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None

    # Keep the log, judge the run
    log = folder / f"{name}.log"
    log.write_text(result.stdout)
    errors = [line.strip() for line in result.stdout.splitlines() if ERRORS.search(line)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed: {reason}; see {log}")
