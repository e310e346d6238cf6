"""Resistor layers for Magic's GDS"""

import sys
from pathlib import Path

import klayout.db as db

from . import files, kit

GATPOLY, NSD, PSD, SALBLOCK, EXTBLOCK, POLYRES = (kit.LAYERS[name] for name in ("GatPoly", "nSD", "pSD", "SalBlock",
                                                                                  "EXTBlock", "PolyRes"))
NAMES = {NSD: "nSD", PSD: "pSD", SALBLOCK: "SalBlock", EXTBLOCK: "EXTBlock", POLYRES: "PolyRes"}

def read_single(path, error):
    """A layout and its one top cell, or error naming the file."""
    path = files.existing(path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: cannot read it as a layout: {problem}") from None
    tops = layout.top_cells()
    if not tops:
        raise error(f"{path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise error(f"{path}: holds {len(tops)} top cells ({names}); a check reads a layout with one")
    return layout, tops[0]


# Layers that the kit's LVS deck wants on each kind and Magic does not write
MISSING = {"rppd": (EXTBLOCK,), "rhigh": (EXTBLOCK, NSD)}

# Layers that Magic writes and the deck wants on both kinds
WRITTEN = (PSD, SALBLOCK)

# EXTBlock and nSD enclose the resistor poly by Rppd.d and Rhi.e
ENCLOSURE_UM = 0.18

# Close gaps under twice this between covers, as Magic's own EXTBlock rule does
MERGE_UM = 0.155


class FixError(Exception):
    pass


def label(layer):
    return f"{NAMES[layer]} ({layer[0]}/{layer[1]})"


def resistor_kind(name):
    for kind in MISSING:
        if name == kind or name.startswith(kind + "_"):
            return kind
    return None


def region(cell, layout, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def read(source):
    if not Path(source).exists():
        raise FixError(f"{source}: no such file")
    if not Path(source).is_file():
        raise FixError(f"{source}: not a file")
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise FixError(f"{source}: cannot read it as a layout: {error}") from None
    if layout.cells() == 0:
        raise FixError(f"{source}: holds no cell")
    return layout


def cover(cell, layout):
    bodies = region(cell, layout, POLYRES)
    heads = region(cell, layout, GATPOLY).interacting(bodies)
    grow, merge = (round(value / layout.dbu) for value in (ENCLOSURE_UM, MERGE_UM))
    return (bodies + heads).merged().sized(grow).sized(merge).sized(-merge)


def problems_of(cell, layout, kind):
    """Reasons why the added layers would still give no device of this kind."""
    bodies = region(cell, layout, POLYRES).merged()
    problems = []
    for layer in WRITTEN:
        if not (bodies - region(cell, layout, layer)).is_empty():
            problems.append(f"cell {cell.name}: PolyRes is not wholly under {label(layer)}")
    if kind == "rppd" and not (bodies & region(cell, layout, NSD)).is_empty():
        problems.append(f"cell {cell.name}: nSD (7/0) lies on the PolyRes of an rppd, which the kit reads as rhigh")
    return problems


def add_layers(cell, layout, kind):
    """Add what the kind lacks and return the names of the layers added."""
    area = cover(cell, layout)
    added = []
    for layer in MISSING[kind]:
        missing = area - region(cell, layout, layer)
        if missing.is_empty():
            continue
        cell.shapes(layout.layer(*layer)).insert(missing)
        added.append(label(layer))
    return added


def fix(source, target):
    """Add the missing layers to source and write target: 0 when written, 2 with one line on stderr when not."""
    try:
        return write_fixed(source, target)
    except (FixError, files.FileError) as error:
        print(f"cumbias: {error}", file=sys.stderr)
        return 2


def write_fixed(source, target):
    # Check the target's folder and format before reading
    target = files.check_target(target)
    options = db.SaveLayoutOptions()
    try:
        options.set_format_from_filename(str(target))
    except RuntimeError:
        raise FixError(f"{target}: cannot tell a layout format from the name; end it in .gds or .oas") from None
    layout = read(source)

    # Find the resistor subcells and check them
    resistors, problems = [], []
    for cell in layout.each_cell():
        if region(cell, layout, POLYRES).is_empty():
            continue
        kind = resistor_kind(cell.name)
        if kind is None:
            problems.append(f"cell {cell.name} holds PolyRes (128/0) but its name tells no resistor kind "
                            f"(rppd_ or rhigh_); keep each resistor in its own gencell and do not flatten")
            continue
        problems.extend(problems_of(cell, layout, kind))
        resistors.append((cell, kind))
    if problems:
        raise FixError(f"{source}: {len(problems)} problem(s), wrote nothing: {'; '.join(problems)}")

    # Add the missing layers
    changed = 0
    for cell, kind in resistors:
        added = add_layers(cell, layout, kind)
        if added:
            changed += 1
            print(f"gdsfix: {cell.name}: {kind}, added {' and '.join(added)}")
        else:
            print(f"gdsfix: {cell.name}: {kind}, nothing missing")

    # Write the fixed layout beside the target, in the target's format, and rename it
    with files.drafts([target]) as drafts:
        try:
            layout.write(str(drafts[target]), options)
        except RuntimeError as error:
            raise FixError(f"cannot write {target}: {error}") from None
    print(f"gdsfix: wrote {target}, {len(resistors)} resistor cell(s), {changed} changed")
    return 0
