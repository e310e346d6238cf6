"""Netlists from design files"""

from pathlib import Path

import jinja2

from . import design

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(template, values):
    return environment().get_template(template).render(v=values, **values)


def write_reference(design_path="design/bias.toml", root="."):
    """Render the reference's schematic and its running-state parameters under root."""
    values = design.load_bias(design_path)
    outputs = {Path(root) / "cells" / "cumbias_ref.spice": render("cumbias_ref.spice.j2", values),
               Path(root) / "benches" / "cumbias_ref_state.spice": render("cumbias_ref_state.spice.j2", values)}
    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"netlist: wrote {path}")
    return list(outputs)


def write_amplifier(design_path="design/opamp.toml", bias_path="design/bias.toml", cells="cells"):
    """Render the amplifier's schematic, and the central block's with the reference in it, into cells."""
    values = design.load_opamp(design_path)
    amplifier = render("cumbias_opamp.spice.j2", values)
    reference = render("cumbias_ref.spice.j2", design.load_bias(bias_path))
    outputs = {Path(cells) / "cumbias_opamp.spice": amplifier,
               Path(cells) / "cumbias_amp.spice": render("cumbias_amp.spice.j2",
                                                                   {"reference": reference.rstrip("\n"),
                                                                    "amplifier": amplifier.rstrip("\n")})}
    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"netlist: wrote {path}")
    return list(outputs)
