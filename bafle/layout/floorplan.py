# =============================================================================
# layout/floorplan.py   the LNA's elements and where they sit
# =============================================================================

import dataclasses
import re

import gdstk

from .. import devices, netlist as netlists
from . import cap_cmim, input_pair, mos, rppd, spiral as spiral_layout
from .drawing import down

# ----------------------------------------------------------------- floorplan
# The RF devices form one row from in to out in the order of the signal, with
# a routing channel on either side. The lower spirals hang under the lower
# channel with their leads up, the upper spirals stand on the upper channel
# with their leads down, each under or over the node that it serves. The bias
# devices and their capacitors sit beyond the upper spirals over a third
# channel, which carries only DC and the supplies.

LOWER_SPIRALS = ("XL1", "XLS", "XL3")
UPPER_SPIRALS = ("XLG", "XL2", "XL4")
SPIRALS = LOWER_SPIRALS + UPPER_SPIRALS

# The coupling capacitors whose two plates both lie on one channel's nets sit
# in that channel's spiral row, which keeps the RF row as low as CC2.
LOWER_ROW = ("XCC1", "XL1", "XLS", "XL3", "XC4")
UPPER_ROW = ("XLG", "XL2", "XL4", "XCC3")
RF_ROW = ("pair", "XCF", "XRF", "XR2", "XCC2", "XRG2", "XM2", "XM3", "XM4", "XR1")
BIAS_ROW = ("XMB", "XMBC", "XMN", "XMNC", "XMP1", "XMP2", "XMP3", "XMP4", "XMP5", "XMRC", "XMR", "XMK", "XRK",
            "XMG3", "XRG3", "XMG4", "XRB")
CAP_ROW = ("XCK", "XCG2", "XCG3", "XCG4", "XCG_1", "XCG_2", "XCB", "XCDEC_1", "XCDEC_2", "XCDEC_3")
PAIR = ("XM1", "XM1C")

SPIRAL_SPACE = 30000            # nm between IND markers, more than the 30 um between windings
ELEMENT_SPACE = 6000            # nm between device bounding boxes in a row
ROW_SPACE = 6000                # nm between a row and its neighbour or a channel
ALIGN_PASSES = 4                # rounds of pulling the RF row and the spirals toward each other

# channels from the bottom, and the rows between them
CHANNELS = ("lower", "upper", "bias")

# nets that the RF row takes to the lower channel; its other nets go up
LOWER_NETS = frozenset(("in", "n1", "g1", "s1", "n3", "g2", "d2", "f4", "vss"))

# pins that reach both channels, which joins their trunks through the pin
BOTH_WAYS = {("pair", "g"): "upper"}         # the channel named takes one tap, for the spiral lead it serves

# nets joined inside the RF row, from a drain rail into the next device's
# source rail, which need no trunk
JOINED = ("d2",)

RF_DEVICES = ("XM2", "XM3")

# beside R2, whose two heads each rise on a TopMetal1 strap of their own
WIDE_SPACE = {"XR2": 14000}

# devices that stand right after the one before them, whose drain rail runs into their source rail
FOLLOWERS = ("XM3",)

# RF row devices held against a channel rather than on the row's middle line
EDGE = {"XM2": "upper", "XM3": "upper"}

# elements whose pins rise where they stand, kept clear of the spiral leads
FIXED_PINS = ("XRF", "XR2", "XR1", "XM4", "XRG2")
LEAD_CLEARANCE = 10000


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

    placed = set(UPPER_ROW + LOWER_ROW + RF_ROW + BIAS_ROW + CAP_ROW)
    unplaced = sorted(set(found) - placed)
    if unplaced:
        raise FloorplanError(f"the floorplan has no place for {', '.join(unplaced)}")
    absent = sorted(placed - set(found))
    if absent:
        raise FloorplanError(f"the floorplan places {', '.join(absent)}, which the schematic lacks")
    return found


# ----------------------------------------------------------------- places

def _span(element):
    x0, y0, x1, y1 = element.bounds()
    if element.turned:
        x0, y0, x1, y1 = -x1, -y1, -x0, -y0
    return x0, y0, x1, y1


def _level(element, y, top=False, middle=False):
    _, y0, _, y1 = _span(element)
    if middle:
        return element.origin[0], down(y - (y0 + y1) // 2)
    return element.origin[0], down((y - y1) if top else (y - y0))


def _packed(items, targets, space, zones=()):
    """x origins left to right, each element's left edge at its target or as far left as its neighbour allows.

    An element whose pins rise at fixed places keeps out of the zones, where spiral leads come down.
    """
    x = None
    for element in items:
        x0, _, x1, _ = _span(element)
        left = targets.get(element.name, x if x is not None else 0)
        if x is not None:
            left = max(left, x)
        if element.name in FIXED_PINS:
            for start, end in sorted(zones):
                if left < end and left + x1 - x0 > start:
                    before = start - (x1 - x0)
                    left = before if (x is None or before >= x) and left - before < end - left else end
        element.origin = (down(left - x0), element.origin[1])
        x = left + x1 - x0 + (SPIRAL_SPACE if element.name in SPIRALS else
                              WIDE_SPACE.get(element.name, space))


def _centre(element, nets):
    """x of an element's centre where it carries one of nets, else None."""
    if not set(element.nets.values()) & nets:
        return None
    x0, _, x1, _ = element.extent()
    return (x0 + x1) // 2


def _anchor(element):
    """x in the element's own frame, turned as placed, where its nets meet the channel: a spiral's leads' middle."""
    if element.name not in SPIRALS:
        x0, _, x1, _ = _span(element)
        return (x0 + x1) // 2
    from .block import ports
    xs = [(box[0] + box[2]) // 2 for port, (_, box) in ports(element).items() if port in ("LA", "LB")]
    middle = sum(xs) // len(xs)
    return -middle if element.turned else middle


def _lead_zones(items):
    """x spans where the spirals' leads come down, with room for their straps."""
    from .block import ports
    zones = []
    for spiral in items:
        if spiral.name not in SPIRALS:
            continue
        boxes = [spiral.placed_box(box) for port, (_, box) in ports(spiral).items() if port in ("LA", "LB")]
        zones.append((min(box[0] for box in boxes) - LEAD_CLEARANCE, max(box[2] for box in boxes) + LEAD_CLEARANCE))
    return zones


def _closed_up(row, targets):
    """Elements with no target moved right up against their right-hand neighbour, from the right."""
    for element, right in reversed(list(zip(row, row[1:]))):
        if element.name in targets:
            continue
        x0, _, x1, _ = _span(element)
        gap = SPIRAL_SPACE if element.name in SPIRALS else ELEMENT_SPACE
        left = right.origin[0] + _span(right)[0] - gap - (x1 - x0)
        element.origin = (down(max(left - x0, element.origin[0])), element.origin[1])


def _align(rf, lower, upper):
    """x origins of the RF row and the two spiral rows, each spiral under or over its nodes."""
    _packed(rf, {}, ELEMENT_SPACE)
    supplies = {"vss", "vdd"}
    for _ in range(ALIGN_PASSES):
        for row in (lower, upper):
            targets = {}
            for item in row:
                nets = set(item.nets.values()) - supplies
                xs = [x for x in (_centre(element, nets) for element in rf) if x is not None]
                if xs:
                    x0, _, _, _ = _span(item)
                    targets[item.name] = sum(xs) // len(xs) - _anchor(item) + x0
            _packed(row, targets, ELEMENT_SPACE)
            _closed_up(row, targets)
        targets = {}
        for element in rf:
            if element.name in FOLLOWERS:
                continue
            nets = set(element.nets.values()) - supplies
            xs = [item.origin[0] + _anchor(item) for item in lower + upper if set(item.nets.values()) & nets]
            if xs:
                x0, _, x1, _ = _span(element)
                targets[element.name] = sum(xs) // len(xs) - (x1 - x0) // 2
        _packed(rf, targets, ELEMENT_SPACE, _lead_zones(lower + upper))

    # the whole block from x = 0
    shift = down(-min(_span(element)[0] + element.origin[0] for element in rf + lower + upper))
    for element in rf + lower + upper:
        element.origin = (element.origin[0] + shift, element.origin[1])


def _row(items, y, space, top=False):
    """Places the elements left to right from x = 0, bottoms (or tops) level at y."""
    x = gap = 0
    for element in items:
        x0, y0, x1, y1 = _span(element)
        element.origin = (x - x0, (y - y1) if top else (y - y0))
        gap = space
        x += x1 - x0 + gap
    return x - gap


def place(found, heights):
    """Origins of every element from the lower spirals up; returns each channel's y span in nm."""
    lower = [found[name] for name in LOWER_ROW]
    upper = [found[name] for name in UPPER_ROW]
    rf, bias, caps = ([found[name] for name in row] for row in (RF_ROW, BIAS_ROW, CAP_ROW))
    for element in lower:
        element.turned = element.name in SPIRALS
    _align(rf, lower, upper)
    channels = {}

    # the lower spirals hang from one line, so that each lead is as short as the tallest allows
    y = max(_span(element)[3] - _span(element)[1] for element in lower)
    for element in lower:
        element.origin = _level(element, y, top=True)
    bottom = y + ROW_SPACE
    channels["lower"] = (bottom, bottom + heights["lower"])

    # the RF row on its middle line
    band = max(_span(element)[3] - _span(element)[1] for element in rf)
    middle = channels["lower"][1] + ROW_SPACE + band // 2
    for element in rf:
        element.origin = _level(element, middle, middle=True)
        if EDGE.get(element.name) == "upper":
            element.origin = _level(element, middle + band - band // 2, top=True)
        elif EDGE.get(element.name) == "lower":
            element.origin = _level(element, middle - band // 2)
    bottom = middle + band - band // 2 + ROW_SPACE
    channels["upper"] = (bottom, bottom + heights["upper"])
    y = channels["upper"][1] + ROW_SPACE
    for element in upper:
        element.origin = _level(element, y)

    # bias devices and capacitors beyond the upper spirals
    bottom = max(element.extent()[3] for element in upper) + ROW_SPACE
    channels["bias"] = (bottom, bottom + heights["bias"])
    y = channels["bias"][1] + ROW_SPACE
    _row(bias, y, ELEMENT_SPACE)
    y = max(element.extent()[3] for element in bias) + ROW_SPACE
    _row(caps, y, ELEMENT_SPACE)
    return channels


def channel_of(element, port, net):
    """The channels that an element's port reaches, by the row it sits in."""
    if element.name in LOWER_ROW:
        return ("lower",)
    if element.name in UPPER_ROW:
        return ("upper",)
    if element.name in BIAS_ROW + CAP_ROW:
        return ("bias",)
    if (element.name, port) in BOTH_WAYS:
        return ("lower", "upper")
    return ("lower",) if net in LOWER_NETS else ("upper",)


def outline(found):
    boxes = [element.extent() for element in found.values()]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
