"""cumbias command line"""

import sys

from . import kit

# Options whose value may start with a minus
SIGNED = ("--tc-window", "--max-ppm", "--temp")


class UsageError(ValueError):
    pass


class MissingTool(ValueError):
    pass


def joined(argv):
    """Join each signed option to a value that starts with a minus, since argparse reads -55:120 as an option."""
    words = []
    for word in argv:
        if words and words[-1] in SIGNED and word.startswith("-") and not word.startswith("--"):
            words[-1] = f"{words[-1]}={word}"
        else:
            words.append(word)
    return words


def one_line(error):
    return "; ".join(line.strip() for line in str(error).splitlines() if line.strip())


def main(argv=None):
    """Run one command, and turn Ctrl-C at any point after the start into one line and exit status 130."""
    try:
        return reported(sys.argv[1:] if argv is None else argv)
    except KeyboardInterrupt:
        print("cumbias: interrupted", file=sys.stderr)
        return 130


def guarded(argv):
    """Run one command in this process's run folder, which stays when the command fails, for the reader of its
    message."""
    from . import ngspice

    try:
        arguments = parser_of().parse_args(joined(argv))
        status = run(arguments)
        ngspice.release()
        return status
    except BaseException:
        ngspice.release(keep=True)
        raise


def reported(argv):
    """Run one command, and print a refusal or a failed run as one line with exit status 2."""
    # Import here rather than at the top, so that Ctrl-C while the modules load is caught too
    from . import ngspice

    try:
        return guarded(argv)
    except (ValueError, ngspice.SimulationError) as error:
        print(f"cumbias: {one_line(error)}", file=sys.stderr)
        return 2
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"cumbias: {where}{one_line(error.strerror or error)}", file=sys.stderr)
        return 2


def parser_of():
    import argparse

    class Parser(argparse.ArgumentParser):
        def error(self, message):
            raise UsageError(f"{message}; see {self.prog} --help")

    parser = Parser(prog="cumbias", description="Sizes 3.3 V amplifiers and their bias on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("netlist", help="render cells/*.spice from design/*.toml")
    render.add_argument("--root", default=".", help="folder that receives cells/ and benches/")
    commands.add_parser("branches", help="run each reference branch alone at the five corners")
    point = commands.add_parser("op", help="print the reference's running node voltages and its injectors' state")
    point.add_argument("--corner", default="tt")
    point.add_argument("--temp", type=float, default=27.0)
    point.add_argument("--injectors", action="store_true",
                       help="check both start-up injectors at every corner, at 0, 27 and 120 C and at 2.97 and 3.63 V")
    draw = commands.add_parser("layout", help="write build/layout/CELL.tcl for Magic")
    draw.add_argument("cell", choices=["bias", "opamp", "amp", "dist", "cumbias_ref", "cumbias_opamp", "cumbias_amp",
                                       "cumbias_dist"])
    drawn = commands.add_parser("symbols", help="write symbols/CELL.sym for xschem from cells/CELL.spice")
    drawn.add_argument("--root", default=".", help="folder that holds cells/ and receives symbols/")
    fix = commands.add_parser("gdsfix", help="add the resistor layers that Magic leaves out of a GDS")
    fix.add_argument("source")
    fix.add_argument("target")
    guard = commands.add_parser("rings", help="check that each MOS gate sits in a closed, contacted and "
                                              "strapped guard ring")
    guard.add_argument("gds", nargs="+", help="layouts to check")
    pair = commands.add_parser("centroid", help="check the common-centroid placement of the input pair and the "
                                                "matched mirrors")
    pair.add_argument("gds", help="layout to check")
    pair.add_argument("--pair", nargs=2, metavar=("FIRST", "SECOND"),
                      help="the pair's two gate nets, by default those of the cell's block, or INP INN")
    pair.add_argument("--gate", action="append", metavar="NET",
                      help="a matched mirror's gate net, once for each mirror, by default those of the cell's blocks")
    table = commands.add_parser("lut", help="sweep a device into gm/ID tables, or draw their charts")
    table.add_argument("--dev", help="sg13_hv_nmos or sg13_hv_pmos")
    table.add_argument("--l", help="lengths in um, separated by commas")
    table.add_argument("--kit", default=kit.KIT, help="process kit")
    table.add_argument("--plot", action="store_true", help="draw the gm/ID charts into build/lut/")
    table.add_argument("--commit", action="store_true", help="write the committed tables in tests/cases/lut/ "
                                                             "rather than build/lut/")
    sizer = commands.add_parser("size", help="size a block from its specification")
    sizer.add_argument("block", choices=["bias", "opamp", "dist"])
    sizer.add_argument("--tc-window", help="bias: LOW:HIGH in C, the window of the box coefficient")
    sizer.add_argument("--max-ppm", type=float, help="bias: box coefficient to meet, by default the iref_tc limit")
    sizer.add_argument("--spec", help="opamp, dist: the sizing specification, such as spec/opamp_hv33.toml")
    sizer.add_argument("--out", help="design file to write, by default design/BLOCK.toml")
    sizer.add_argument("--cells", help="opamp, dist: folder that receives the rendered netlists, by default cells/, "
                                       "or the design file's folder when --out is given")
    sizer.add_argument("--kit", default=kit.KIT)
    sizer.add_argument("-v", "--verbose", action="store_true", help="opamp: print why each count of current fails")
    check = commands.add_parser("accuracy", help="compare a block's predictions with ngspice on the schematic")
    check.add_argument("block", choices=["bias", "opamp", "dist", "model"])
    runner = commands.add_parser("bench", help="run a block's benches on the schematic through signoff sim")
    runner.add_argument("block", choices=["opamp"])
    runner.add_argument("--short", action="store_true", help="the form that CI runs, without the long sweeps")
    sheet = commands.add_parser("datasheet", help="write the datasheet and its plots from a sign-off run")
    sheet.add_argument("--run", default="build/signoff/cumbias", help="folder of a finished sign-off run")
    sheet.add_argument("--out", default="doc/datasheet.md", help="datasheet to write; its plots go beside it")
    wrap = commands.add_parser("model", help="render benches/model/cumbias_amp.spice from design/opamp.toml")
    wrap.add_argument("--root", default=".", help="folder that receives benches/model/")
    views = commands.add_parser("views", help="write the symbols, LEF and datasheet, and compile the model")
    views.add_argument("--run", default="build/signoff/cumbias", help="folder of the last sign-off run")
    timed = commands.add_parser("times", help="print each bench's runs and time in a sign-off run")
    timed.add_argument("--run", default="build/signoff/cumbias", help="folder of a sign-off run")
    return parser


def run(arguments):
    from pathlib import Path

    from . import design, netlist
    from .blocks import bias, dist, opamp

    if arguments.command == "netlist":
        root = Path(arguments.root)
        netlist.write({**netlist.reference_texts(root=root),
                       **netlist.amplifier_texts(design.load_opamp("design/opamp.toml"),
                                                 design.load_bias("design/bias.toml"), root / "cells"),
                       **netlist.distribution_texts(design.load_dist("design/dist.toml"), root / "cells")})
    elif arguments.command == "branches":
        bias.branches()
    elif arguments.command == "op" and arguments.injectors:
        return bias.injectors()
    elif arguments.command == "op":
        bias.operating_point(corner_name=arguments.corner, temperature=arguments.temp)
    elif arguments.command == "layout":
        from . import library
        library.write(arguments.cell)
    elif arguments.command == "symbols":
        from . import symbols
        symbols.write(arguments.root)
    elif arguments.command == "gdsfix":
        try:
            from . import gdsfix
        except ImportError as error:
            raise MissingTool(f"gdsfix needs KLayout's Python module klayout.db, which does not load here "
                              f"({error})") from None
        return gdsfix.fix(arguments.source, arguments.target)
    elif arguments.command == "rings":
        try:
            from . import rings
        except ImportError as error:
            raise MissingTool(f"rings needs KLayout's Python module klayout.db, which does not load here "
                              f"({error})") from None
        return rings.check_files(arguments.gds)
    elif arguments.command == "centroid":
        try:
            from . import centroid
        except ImportError as error:
            raise MissingTool(f"centroid needs KLayout's Python module klayout.db, which does not load here "
                              f"({error})") from None
        return centroid.check(arguments.gds, arguments.pair and tuple(arguments.pair), arguments.gate)
    elif arguments.command == "size" and arguments.block == "bias":
        if arguments.tc_window is None or arguments.spec is not None:
            raise bias.SizingError("size bias takes --tc-window LOW:HIGH and no --spec")
        bias.size(arguments.tc_window, arguments.out or "design/bias.toml", arguments.max_ppm, kit_name=arguments.kit)
    elif arguments.command == "size":
        block = arguments.block
        if arguments.spec is None or arguments.tc_window is not None or arguments.max_ppm is not None:
            raise opamp.SizingError(f"size {block} takes --spec FILE and neither --tc-window nor --max-ppm")
        sizer = {"opamp": opamp, "dist": dist}[block]
        out = arguments.out or f"design/{block}.toml"

        # Keep the netlists of a design file written elsewhere beside it, out of the committed cells/
        cells = arguments.cells or (str(Path(out).parent) if arguments.out else "cells")
        options = {"verbose": arguments.verbose} if block == "opamp" else {}
        sizer.size(arguments.spec, out, cells, kit_name=arguments.kit, **options)
    elif arguments.command == "accuracy" and arguments.block == "bias":
        bias.accuracy_of()
    elif arguments.command == "accuracy" and arguments.block == "dist":
        dist.accuracy_of()
    elif arguments.command == "times":
        from . import bench_times
        bench_times.report(arguments.run)
    elif arguments.command == "accuracy" and arguments.block == "model":
        from . import model
        model.accuracy_of()
    elif arguments.command == "accuracy":
        opamp.accuracy_of()
    elif arguments.command == "bench":
        opamp.bench(short=arguments.short)
    elif arguments.command == "datasheet":
        from . import datasheet
        datasheet.generate(arguments.run, arguments.out)
    elif arguments.command == "lut":
        from . import lut
        kit.check(arguments.kit)
        if arguments.l is not None:
            if arguments.dev is None:
                raise lut.LutError("--l needs --dev")
            lut.generate(arguments.dev, lut.parse_lengths(arguments.l), arguments.kit, commit=arguments.commit)
        elif not arguments.plot:
            raise lut.LutError("give --dev and --l to sweep, or --plot to draw")
        elif arguments.commit:
            raise lut.LutError("--commit needs --dev and --l, since --plot draws from the committed tables")
        if arguments.plot:
            lut.plot([lut.check_device(arguments.dev)] if arguments.dev else lut.DEVICES)
    elif arguments.command == "model":
        from . import model
        model.write_wrapper(arguments.root)
    elif arguments.command == "views":
        from . import views
        views.write(arguments.run)
    return 0
