"""Netlists from design files"""

import re
from pathlib import Path

import jinja2

from . import design, files

TEMPLATES = Path(__file__).parent / "templates"


class TemplateError(ValueError):
    pass


class StaleNetlist(ValueError):
    pass


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def require(*names):
    """Refuse a missing template, or one that a template imports, before any work."""
    waiting, seen = list(names), set()
    while waiting:
        name = waiting.pop()
        if name in seen:
            continue
        seen.add(name)
        path = TEMPLATES / name
        if not path.is_file():
            raise TemplateError(f"template {name} is missing from {TEMPLATES}")
        waiting += re.findall(r'{%-?\s*(?:import|include|from|extends)\s+"([^"]+)"', path.read_text())


def render(template, values):
    try:
        return environment().get_template(template).render(v=values, **values)
    except jinja2.TemplateNotFound as error:
        raise TemplateError(f"template {error.name} is missing from {TEMPLATES}") from None


def reference_texts(design_path="design/bias.toml", root="."):
    """The reference's schematic and its running-state parameters under root, by path."""
    require("cumbias_ref.spice.j2", "cumbias_ref_state.spice.j2")
    values = design.load_bias(design_path)
    return {Path(root) / "cells" / "cumbias_ref.spice": render("cumbias_ref.spice.j2", values),
            Path(root) / "benches" / "cumbias_ref_state.spice": render("cumbias_ref_state.spice.j2", values)}


def amplifier_texts(values, bias_values, cells="cells"):
    """The amplifier's schematic, and the central block's with the reference in it, in cells, by path."""
    require("cumbias_opamp.spice.j2", "cumbias_ref.spice.j2", "cumbias_amp.spice.j2")
    amplifier = render("cumbias_opamp.spice.j2", values)
    reference = render("cumbias_ref.spice.j2", bias_values)
    return {Path(cells) / "cumbias_opamp.spice": amplifier,
            Path(cells) / "cumbias_amp.spice": render("cumbias_amp.spice.j2", {"reference": reference.rstrip("\n"),
                                                                                "amplifier": amplifier.rstrip("\n")})}


def distribution_texts(values, cells="cells"):
    """The distribution cell's schematic in cells, by path."""
    require("cumbias_dist.spice.j2")
    return {Path(cells) / "cumbias_dist.spice": render("cumbias_dist.spice.j2", values)}


def check_rendered(cell, text, sources):
    """Refuse a netlist that differs from the one that its design files render, since a figure of one design
    would then be held against another's netlist."""
    found = files.existing(cell, "netlist").read_text()
    if found != text:
        raise StaleNetlist(f"{cell} does not equal the netlist rendered from {' and '.join(map(str, sources))}; "
                           "run cumbias netlist, or size the design again")
    return Path(cell)


def write(texts):
    """Write every netlist whole, all of them or none."""
    paths = files.write_all(texts)
    for path in paths:
        print(f"netlist: wrote {path}")
    return paths


def write_reference(design_path="design/bias.toml", root="."):
    """Render the reference's schematic and its running-state parameters under root."""
    return write(reference_texts(design_path, root))


def write_amplifier(design_path="design/opamp.toml", bias_path="design/bias.toml", cells="cells"):
    """Render the amplifier's schematic, and the central block's with the reference in it, into cells."""
    return write(amplifier_texts(design.load_opamp(design_path), design.load_bias(bias_path), cells))
