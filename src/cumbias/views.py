"""Committed views of the cells"""

import shutil
from pathlib import Path

from . import datasheet, files, model, symbols

RUN = datasheet.RUN

# Built and committed files of each cell
NETLIST = "cells/{cell}.spice"
GDS = "build/gds/{cell}.gds"
BUILT_LEF = "build/lef/{cell}.lef"
LEF = "lef/{cell}.lef"


class ViewsError(ValueError):
    pass


def say(text):
    print(f"views: {text}", flush=True)


def check_layouts():
    """Refuse a missing layout or LEF, or one older than its source, naming the make target that rebuilds it."""
    for cell in symbols.CELLS:
        netlist, gds, lef = (Path(pattern.format(cell=cell)) for pattern in (NETLIST, GDS, BUILT_LEF))
        if not netlist.is_file():
            raise ViewsError(f"{netlist}: no such netlist; run make cells")

        # Accept equal times, as make does
        for path, source, what in ((gds, netlist, "layout"), (lef, gds, "LEF")):
            if not path.is_file():
                raise ViewsError(f"{path}: no such {what}; run make layouts")
            if path.stat().st_mtime_ns < source.stat().st_mtime_ns:
                raise ViewsError(f"{path} is older than {source}; run make layouts")
    say(f"the layouts and LEF of {', '.join(symbols.CELLS[:-1])} and {symbols.CELLS[-1]} are up to date")


def check_model():
    """Refuse a missing Verilog-A source or a missing OpenVAF."""
    if shutil.which("openvaf") is None:
        raise ViewsError(f"openvaf is not on PATH, so {model.SOURCE} cannot be compiled into {model.COMPILED}; "
                         f"install OpenVAF and run make views")
    if not Path(model.SOURCE).is_file():
        raise ViewsError(f"{model.SOURCE}: no such Verilog-A model; restore it with git checkout {model.SOURCE} "
                         f"and run make views")
    say(f"found openvaf and {model.SOURCE}")


def datasheet_of(run):
    """The datasheet and its plots by path, or nothing when there is no run or the work tree moved on from it."""
    run = Path(run)
    if not (run / "report.json").is_file():
        say(f"no sign-off run in {run}, so {datasheet.OUT} stays as it is")
        return {}
    report = datasheet.load_report(run)

    # Keep the datasheet when the work tree moved on from the run
    try:
        commit = datasheet.commit_of(".", report)
    except datasheet.StaleRun as error:
        say(f"{datasheet.OUT} stays as it is, because {error}")
        return {}

    contents = datasheet.build(run, datasheet.OUT, ".", commit, report)
    say(f"datasheet from the run in {run}, SIGNOFF {report['verdict']}, commit {commit}")
    return contents


def write(run=RUN):
    """Write the symbols, the LEF copies, the model's wrapper and the datasheet whole, all or none, and compile the
    model."""
    # Check the inputs
    check_layouts()
    check_model()

    # Draw the symbols and read the LEF
    contents = dict(symbols.texts())
    for cell in symbols.CELLS:
        built = Path(BUILT_LEF.format(cell=cell))
        try:
            contents[Path(LEF.format(cell=cell))] = built.read_bytes()
        except OSError as error:
            raise ViewsError(f"{built}: cannot read it ({error.strerror or error}); run make layouts") from None
    say(f"drew {len(symbols.CELLS)} symbols from cells/ and read {len(symbols.CELLS)} LEF from build/lef/")

    # Build the datasheet from the run
    contents.update(datasheet_of(run))

    # Render the model's wrapper
    contents[Path(model.WRAPPER)] = model.wrapper_text()
    say(f"rendered {model.WRAPPER} from {model.DESIGN}")

    # Check the targets before the model is compiled
    for path in contents:
        files.check_target(path)

    # Compile the model where it is stale
    model.compile_model(model.SOURCE, model.COMPILED, phase="views")

    # Write every view together
    with files.drafts(contents) as drafts:
        for target, draft in drafts.items():
            content = contents[target]
            draft.write_bytes(content if isinstance(content, bytes) else content.encode())
    for path in contents:
        say(f"wrote {path}")
    return list(contents)
