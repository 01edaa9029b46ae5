# =============================================================================
# layout/floorplan.py   the LNA's elements and where they sit
# =============================================================================

import dataclasses
import re

import gdstk

from .. import devices, netlist as netlists
from . import cap_cmim, input_pair, mos, rppd, spiral as spiral_layout

# ----------------------------------------------------------------- floorplan
# The order of each row; the places follow from the elements' sizes. Rows
# run left to right from in to out. The spirals sit in two rows, the RF
# devices above the lower row, the bias devices and their capacitors under
# the upper row, and the routing channel between the two device rows. The
# RF row hangs from the channel with its tops level, which keeps the straps
# of its devices short.

UPPER_SPIRALS = ("XLG", "XL2", "XL4")
LOWER_SPIRALS = ("XL1", "XLS", "XL3")
RF_ROW = ("XCC1", "pair", "XRF", "XCF", "XCC2", "XRG2", "XM2", "XM3", "XM4", "XC4", "XCC3")
BIAS_ROW = ("XMB", "XMBC", "XMN", "XMNC", "XMP1", "XMP2", "XMP3", "XMP4", "XMP5", "XMRC", "XMR", "XMK", "XRK",
            "XMG3", "XRG3", "XMG4", "XRB", "XR2", "XR1")
CAP_ROW = ("XCK", "XCG2", "XCG3", "XCG4", "XCG_1", "XCG_2", "XCB", "XCDEC_1", "XCDEC_2", "XCDEC_3")
PAIR = ("XM1", "XM1C")

SPIRAL_SPACE = 30000            # nm between IND markers, more than the 30 um between windings
ELEMENT_SPACE = 6000            # nm between device bounding boxes in a row
ROW_SPACE = 6000                # nm between a row and its neighbour or the channel

# beside R2, whose two heads and R1's heavy head each rise on a TopMetal1 strap
# of their own, so R1 stands off far enough for all three
WIDE_SPACE = {"XR2": 14000}

RF_DEVICES = ("XM2", "XM3")


class FloorplanError(ValueError):
    pass


@dataclasses.dataclass
class Element:
    """One drawn piece of the block and the nets on its ports."""

    name: str
    cell: gdstk.Cell
    nets: dict                      # port -> net
    inner: dict = dataclasses.field(default_factory=dict)   # inner node's net -> (metal, point in the cell, nm)
    origin: tuple = (0, 0)          # nm
    turned: bool = False            # rotated by 180 degrees about its origin

    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)

    def placed(self, x, y):
        """A point of the cell in nm, moved to the block."""
        if self.turned:
            x, y = -x, -y
        return x + self.origin[0], y + self.origin[1]

    def placed_box(self, box):
        x0, y0 = self.placed(box[0], box[1])
        x1, y1 = self.placed(box[2], box[3])
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def extent(self):
        return self.placed_box(self.bounds())


# ----------------------------------------------------------------- schematic

_INSTANCE = re.compile(r"^(X\w+)\s+(.*)$")


def instances(sizes, source="design/lna.toml"):
    """Name, nets, model and parameters of every instance of the LNA schematic."""
    found = {}
    for line in netlists.lna_netlist(sizes, source).splitlines():
        match = _INSTANCE.match(line.strip())
        if not match:
            continue
        name, rest = match.groups()
        words = rest.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        found[name] = (plain[:-1], plain[-1], {key: _metres(value) for key, value in parameters.items()})
    if not found:
        raise FloorplanError("the LNA schematic has no instances")
    return found


def _metres(text):
    try:
        return devices.spice_number(text)
    except ValueError as error:
        raise FloorplanError(f"the LNA schematic holds {error}") from None


# ----------------------------------------------------------------- elements

def _mos_cell(name, model, values):
    kind = {kinds: key for key, kinds in mos.KINDS.items()}[model]
    fingers = round(values["ng"])
    finger_width = round(values["w"] / fingers * 1e9) * 1e-9
    return mos.cell(f"lna_{name.lower()}", kind, finger_width, round(values["l"] * 1e9) * 1e-9, fingers,
                    rf=name in RF_DEVICES, device=name[1:] if name in RF_DEVICES else None)


def elements(sizes, spiral_table, source="design/lna.toml"):
    """Every element of the block, keyed by its row name, each drawn by its generator."""
    schematic = instances(sizes, source)
    found = {}
    for name, (nets, model, values) in schematic.items():
        if name in PAIR:
            continue
        if model in mos.KINDS.values():
            cell = _mos_cell(name, model, values)
            ports = dict(zip(("d", "g", "s", "b"), nets))
        elif model == "rppd":
            cell = rppd.cell(round(values["w"] * 1e9) * 1e-9, round(values["l"] * 1e9) * 1e-9, f"lna_{name.lower()}")
            ports = dict(zip(("a", "b", "sub"), nets))
        elif model == "cap_cmim":
            if abs(values["w"] - values["l"]) > 1e-12:
                raise FloorplanError(f"{name} is not square")
            cell = cap_cmim.cell(round(values["w"] * 1e9) * 1e-9, f"lna_{name.lower()}")
            ports = dict(zip(("PLUS", "MINUS"), nets))
        elif model.startswith("ind_"):
            spiral = spiral_table[model[4:]]
            cell = spiral_layout.cell(spiral, f"lna_{name.lower()}")
            ports = dict(zip(("LA", "LB", "sub"), nets))
        else:
            raise FloorplanError(f"{name}: no generator draws {model}")
        found[name] = Element(name, cell, ports)

    # M1 under its cascode M1C, in their guard ring
    missing = [name for name in PAIR if name not in schematic]
    if missing:
        raise FloorplanError(f"the schematic lacks {', '.join(missing)}")
    sizes_of = []
    for name in PAIR:
        _, _, values = schematic[name]
        fingers = round(values["ng"])
        sizes_of.append((round(values["w"] / fingers * 1e9) * 1e-9, round(values["l"] * 1e9) * 1e-9, fingers))
    (m1_nets, _, _), (m1c_nets, _, _) = schematic["XM1"], schematic["XM1C"]
    if m1_nets[0] != m1c_nets[2]:
        raise FloorplanError("M1's drain is not M1C's source, so the pair cannot be drawn as a cascode")
    cell = input_pair.cell("lna_pair", *sizes_of)
    found["pair"] = Element("pair", cell, {"d": m1c_nets[0], "gc": m1c_nets[1], "g": m1_nets[1], "s": m1_nets[2],
                                           "vss": m1_nets[3]},
                            {m1_nets[0]: ("Metal2", input_pair.inner(*sizes_of))})

    placed = set(UPPER_SPIRALS + LOWER_SPIRALS + RF_ROW + BIAS_ROW + CAP_ROW)
    unplaced = sorted(set(found) - placed)
    if unplaced:
        raise FloorplanError(f"the floorplan has no place for {', '.join(unplaced)}")
    absent = sorted(placed - set(found))
    if absent:
        raise FloorplanError(f"the floorplan places {', '.join(absent)}, which the schematic lacks")
    return found


# ----------------------------------------------------------------- places

def _row(items, y, space, top=False):
    """Places the elements left to right from x = 0, bottoms (or tops) level at y."""
    x = gap = 0
    for element in items:
        x0, y0, x1, y1 = element.bounds()
        if element.turned:
            x0, y0, x1, y1 = -x1, -y1, -x0, -y0
        element.origin = (x - x0, (y - y1) if top else (y - y0))
        gap = WIDE_SPACE.get(element.name, space)
        x += x1 - x0 + gap
    return x - gap


def place(found, channel_height):
    """Origins of every element, from the bottom row of spirals up; returns the channel's y span in nm."""
    lower = [found[name] for name in LOWER_SPIRALS]
    upper = [found[name] for name in UPPER_SPIRALS]
    rf, bias, caps = ([found[name] for name in row] for row in (RF_ROW, BIAS_ROW, CAP_ROW))
    for element in lower:
        element.turned = True

    # the lower spirals hang from one line, so that each lead is as short as the tallest allows
    y = max(element.bounds()[3] - element.bounds()[1] for element in lower)
    _row(lower, y, SPIRAL_SPACE, top=True)
    y += ROW_SPACE + max(element.bounds()[3] - element.bounds()[1] for element in rf)
    _row(rf, y, ELEMENT_SPACE, top=True)
    channel_bottom = y + ROW_SPACE
    channel_top = channel_bottom + channel_height
    y = channel_top + ROW_SPACE
    _row(bias, y, ELEMENT_SPACE)
    y = max(element.extent()[3] for element in bias) + ROW_SPACE
    _row(caps, y, ELEMENT_SPACE)
    y = max(element.extent()[3] for element in caps) + ROW_SPACE
    _row(upper, y, SPIRAL_SPACE)
    return channel_bottom, channel_top


def outline(found):
    boxes = [element.extent() for element in found.values()]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
