# =============================================================================
# layout/picture.py   floorplan picture of a drawn block
# =============================================================================

import sys
from pathlib import Path

import klayout.db as db

from .. import extract
from ..rules import reading
from .layers import LAYERS

# drawn first to last, so the upper metals lie on top
SHOWN = (
    ("Activ",     "#2e8b57", "devices (Activ)"),
    ("MIM",       "#c8a2c8", "MIM capacitors"),
    ("Metal3",    "#4169e1", "Metal3 straps"),
    ("Metal4",    "#1e90ff", "Metal4 bias trunks"),
    ("TopMetal1", "#ff8c00", "TopMetal1"),
    ("TopMetal2", "#b22222", "TopMetal2"),
    ("IND",       "#808080", "IND marker"),
)
PORT_TEXTS = ("Metal4text", "TopMetal2text", "TopMetal1text", "Metal3text")
DEVICE_TEXTS = ("TEXT",)


class PictureError(ValueError):
    pass


def _read(path, name):
    """The named cell of a GDS file, or its one top cell."""
    try:
        if name is None:
            found = reading.Cell(path)
            return found.layout, found.cell
        return extract.read_cell(path, name)
    except (reading.RuleError, extract.ExtractError) as error:
        raise PictureError(str(error)) from None


def _texts(layout, cell, names, pinned=False):
    """Texts on the named layers, with pinned only those on their metal's pin."""
    found = []
    for name in names:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        texts = db.Texts(cell.begin_shapes_rec(index))
        if pinned:
            pin = layout.find_layer(*LAYERS[name.replace("text", "pin")])
            pins = db.Region() if pin is None else db.Region(cell.begin_shapes_rec(pin))
            texts = texts.interacting(pins)
        found += [(text.string, text.x * layout.dbu, text.y * layout.dbu) for text in texts.each()]
    return found


def draw(gds, png, cell=None, title=None, generator="bafle/layout/picture.py"):
    """The block's main layers, its port names and its device names, as a PNG."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.patches import Patch, Polygon

    layout, top = _read(gds, cell)
    box = top.dbbox()
    if box.empty():
        raise PictureError(f"{top.name} is empty")
    figure, axes = pyplot.subplots(figsize=(8, 8 * max(box.height() / box.width(), 0.4)), dpi=110)
    handles = []
    for layer, colour, caption in SHOWN:
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        filled = layer != "IND"
        for polygon in region.each():
            points = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
            axes.add_patch(Polygon(points, closed=True, facecolor=colour if filled else "none",
                                   edgecolor=colour, linewidth=0.4 if filled else 0.8, alpha=0.55 if filled else 1))
        handles.append(Patch(facecolor=colour if filled else "none", edgecolor=colour, label=caption))

    # port names outside the block's edge, spread apart and pointing at their pins
    ports = sorted(_texts(layout, top, PORT_TEXTS, pinned=True), key=lambda item: (item[1] > box.center().x, item[2]))
    spacing = box.height() / 20
    placed = {True: [], False: []}
    for text, x, y in ports:
        right = x > box.center().x
        y_text = y
        for other in placed[right]:
            y_text = max(y_text, other + spacing)
        placed[right].append(y_text)
        x_text = box.right + box.width() * 0.04 if right else box.left - box.width() * 0.12
        axes.annotate(text, (x, y), xytext=(x_text, y_text), fontsize=9, fontweight="bold",
                      bbox={"boxstyle": "round", "facecolor": "yellow", "alpha": 0.9},
                      arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    for text, x, y in _texts(layout, top, DEVICE_TEXTS):
        axes.annotate(text, (x, y), fontsize=6, color="black")

    axes.set_xlim(box.left - box.width() * 0.14, box.right + box.width() * 0.12)
    axes.set_ylim(box.bottom - 10, box.top + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title or f"{top.name}: {box.width():.0f} um by {box.height():.0f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8)
    figure.text(0.01, 0.005, f"Drawn by {generator} from {Path(gds).name}", fontsize=7)
    figure.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    pyplot.close(figure)
    return png


if __name__ == "__main__":
    # python3 -m bafle.layout.picture GDS PNG
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m bafle.layout.picture GDS PNG")
    try:
        print(f"wrote {draw(sys.argv[1], sys.argv[2])}")
    except PictureError as error:
        sys.exit(f"picture: {error}")
