# =============================================================================
# netlist.py   schematic netlists and the spiral model from templates
# =============================================================================

from pathlib import Path

import jinja2

from . import design as designs
from . import spiral as spirals

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def _um(value):
    return f"{value * 1e6:.6g}"


def spiral_netlist(name, spiral, source):
    cell = designs.cell_name(name)
    return _environment().get_template("spiral.spice.j2").render(
        cell=cell, name=name, source=source, w=_um(spiral.width), s=_um(spiral.space), d=_um(spiral.diameter),
        nr_r=spiral.turns)


def inductor_model(stack, stack_name):
    f1, f2 = spirals.SKIN_FIT
    values = {
        "rsh2": stack.sheet("TopMetal2"), "rsh1": stack.sheet("TopMetal1"), "rvia": stack.via_resistance("TopVia2"),
        "thick2": stack.thickness("TopMetal2"), "cplate": stack.permittance("TopMetal2"),
        "cfringe": spirals.fringe_per_length(stack), "cover": stack.between("TopMetal1", "TopMetal2"),
        "smin": spirals.MIN_SPACE, "smargin": spirals.SPACE_MARGIN, "fmargin": spirals.FEED_GAP_MARGIN,
        "margin": spirals.MARGIN, "vsize": spirals.VIA_SIZE, "vspace": spirals.VIA_SPACE,
        "vencl": spirals.VIA_ENCLOSURE, "f1": f1, "f2": f2,
    }
    text = {key: f"{value:.6e}" for key, value in values.items()}
    return _environment().get_template("inductor2.lib.j2").render(
        stack=stack_name, f1_ghz=f"{f1 / 1e9:g}", f2_ghz=f"{f2 / 1e9:g}", **text)
