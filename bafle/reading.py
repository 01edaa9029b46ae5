# =============================================================================
# reading.py   layout cells and SPICE values for the extraction
# =============================================================================

import re
from pathlib import Path

import klayout.db as db

from .layout.layers import LAYERS


class ExtractError(ValueError):
    pass


# ----------------------------------------------------------------- layouts

def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractError(f"{path}: cannot read it as GDS ({error})") from None
    if not layout.has_cell(name):
        raise ExtractError(f"{path} has no cell {name}")
    return layout, layout.cell(name)


def region(layout, cell, name):
    """Every shape of one layer under a cell, flat; empty where the layout lacks the layer."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, name):
    """(string, x, y) of every text on one layer under a cell, in database units."""
    index = layout.find_layer(*LAYERS[name])
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, text.x, text.y))
        shapes.next()
    return found


# ----------------------------------------------------------------- SPICE values

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


def spice_number(text):
    """A SPICE value with its scale suffix; a unit after the suffix is refused, since nothing here writes one."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(f"{text!r} is no number")
    suffix = found.group(2)
    return float(found.group(1)) * SCALE[suffix.lower() if suffix else None]
