# =============================================================================
# layout/block.py   the LNA as one cell: elements, channel, ports
# =============================================================================

import dataclasses
import datetime
import itertools
import math
import tempfile
from pathlib import Path

import gdstk

from .. import design as designs
from ..files import Outputs
from . import spiral as spiral_layout
from .drawing import down as _down, rule as _rule, up as _up
from .floorplan import BOTH_WAYS, CHANNELS, FOLLOWERS, JOINED, RF_ROW, channel_of, elements, outline, place
from .layers import LAYERS, RULES

CELL = "lna"
PORTS = ("in", "out", "vdd", "vss", "ibias")
RF_NETS = ("in", "out", "n1", "g1", "s1", "o1", "nf", "n2", "n3", "g2", "d2", "o2", "n4", "f4", "gcold")
SUPPLY_NETS = ("vdd", "vss")

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# ----------------------------------------------------------------- cuts
# Each cut's size and spaces, and its enclosure (side, end) by the metal below
# and above, with each metal's least width and area. Arrays keep the end
# enclosure along their long axis and the side enclosure across it, and take
# the larger space one way once they exceed the kit's count both ways.


@dataclasses.dataclass(frozen=True)
class Cut:
    size: int
    space: int
    array_space: int
    array_count: int        # rows and columns beyond which array_space holds, 0 for none
    below: tuple            # enclosure (side, end) by the metal below
    above: tuple
    least: tuple            # least width of the metal below and above
    area: tuple             # least area below and above, nm^2


def _area(name):
    return round(RULES[name] * 1e6)


def _cut_n():
    return Cut(_rule("Vn_a"), _rule("Vn_b"), _rule("Vn_b1"), RULES["Vn_b1_nr"], (_rule("Mn_c"), _rule("Vn_c1")),
               (_rule("Mn_c"), _rule("Mn_c1")), (_rule("Mn_a"), _rule("Mn_a")), (_area("Mn_d"), _area("Mn_d")))


CUTS = {
    "Via1":    Cut(_rule("V1_a"), _rule("V1_b"), _rule("V1_b1"), RULES["V1_b1_nr"], (_rule("V1_c"), _rule("V1_c1")),
                   (_rule("Mn_c"), _rule("Mn_c1")), (_rule("M1_a"), _rule("Mn_a")), (_area("M1_d"), _area("Mn_d"))),
    "Via2":    _cut_n(),
    "Via3":    _cut_n(),
    "Via4":    _cut_n(),
    "TopVia1": Cut(_rule("TV1_a"), _rule("TV1_b"), _rule("TV1_b"), 0, (_rule("TV1_c"),) * 2, (_rule("TV1_d"),) * 2,
                   (_rule("Mn_a"), _rule("TM1_a")), (0, 0)),
    "TopVia2": Cut(_rule("TV2_a"), _rule("TV2_b"), _rule("TV2_b"), 0, (_rule("TV2_c"),) * 2, (_rule("TV2_d"),) * 2,
                   (_rule("TM1_a"), _rule("TM2_a")), (0, 0)),
}
LEAST_CUTS = 2

# Metal spaces as the wide-metal rules give them for lines wider than their
# threshold over a run above 1 um, which every strap and trunk here may be
SPACE = {"Metal1": _rule("M1_e"), "Metal2": _rule("Mn_e"), "Metal3": _rule("Mn_e"), "Metal4": _rule("Mn_e"),
         "Metal5": _rule("Mn_e"), "TopMetal1": _rule("TM1_b"), "TopMetal2": _rule("TM2_b")}
SHORT_SPACE = {"Metal1": _rule("M1_b"), "Metal2": _rule("Mn_b"), "Metal3": _rule("Mn_b"), "Metal4": _rule("Mn_b"),
               "Metal5": _rule("Mn_b")}
VIA_SPACE = {name: max(cut.space, cut.array_space) for name, cut in CUTS.items()}
WIDE_TM2 = (_rule("TM2_bR_w"), _rule("TM2_bR"))

# ----------------------------------------------------------------- trunks and straps
# Trunk metal and width by class. The heavy supply taps carry the branch
# currents on trunks of their own, which meet the supply's other trunk only at
# the port, so their IR drop never reaches the bias devices.

TRUNK = {"rf": ("TopMetal2", 2000), "dc": ("Metal4", 600), "supply": ("TopMetal2", 4500),
         "heavy": ("TopMetal2", 10000)}
HEAVY = "heavy"
FEED_TRUNKS = {"n2": 4500, "n4": 4500}      # loads' feeds, widened on a track of their own
HEAVY_TAPS = {("XR1", "a"), ("XR2", "a"), ("XM2", "s"), ("XLS", "LB"), ("XM4", "b")}

# The loads' low heads carry the branch currents to the spirals. The strap of
# the heavy head covers both heads, so the low head is padded out on Metal1 to
# Metal5 away from the resistor and rises beside it.
LOAD_TAPS = {("XR1", "b"), ("XR2", "b")}
LOAD_REACH = 9000

# M1's source, held to half the other RF pins' budget, also carries TopMetal1
# along its rail wherever the other nets' TopMetal1 leaves room
FOOTED_TAPS = {("pair", "s")}

# supply trunks from the channel's RF side up, each heavy trunk beside its supply's other and nearest its taps
SUPPLY_ORDER = ("vss/heavy", "vss", "vdd", "vdd/heavy")

DC_STRAP = ("Metal3", 400)
SPARE_STRAP = "Metal5"              # for a Metal3 strap that finds no room, Metal5 being free in the channel
LAST_STRAP = ("TopMetal1", 2000)     # over the stacked rails of a wide RF row, where neither finds a gap
SUPPLY_STRAP = ("Metal3", 1000)      # bias devices' supply taps, whose drop the bias currents see
RF_STRAP = ("TopMetal1", 4000)       # MOS taps, plates and leads of RF and heavy nets
RF_TAP_PITCH = 20000                 # rail or gate bar length served by one tap
HEAVY_TAP_PITCH = 30000              # on a heavy tap's rail, which leaves the RF pins more room
TAP_PITCH = {("pair", "g"): 40000, ("pair", "d"): 40000, ("XM3", "d"): 40000}   # rails with room in their budget
RIM_STRAP = ("Metal5", 620)
RF_RIM_STRAP = ("Metal5", 3000)
PLATE_STRAP = ("TopMetal1", 2000)

TRUNK_GAP = 1000                # beyond the metal's space between two trunks that share a track
PACKING_PASSES = 6
FEED_WIDTH = 4500               # spiral leads outside IND, under TM2.bR's 5 um width
RAIL_REACH = 5000               # MOS rails run this far past the device's box for their straps
EDGE_BAND = 7000                # channel margin that holds the stacks where spiral leads turn into straps

# ground grid under the channel: tie lines on Activ and Metal1, LU.b's 20 um apart at most
GRID_PITCH = 18000
GRID_MARGIN = 1500
GRID_RAIL = 1000
TIE_WIDTH = 500
TIE_IMPLANT = 300
TIE_END = 200
CONTACT_PITCH = 1000
GRID_TOWER = 2000               # width of the stack from the grid's left rail to the vss trunk


class BlockError(ValueError):
    pass


def trunk_net(key):
    return key.split("/")[0]


def net_class(net):
    if net.endswith(f"/{HEAVY}"):
        return HEAVY
    if net in SUPPLY_NETS:
        return "supply"
    return "rf" if net in RF_NETS else "dc"


# ----------------------------------------------------------------- shapes

def _count(room, size, space):
    return max(0, (room + space) // (size + space))


def _line(room, size, space):
    """Offsets of as many cuts as fit in room."""
    return [k * (size + space) for k in range(_count(room, size, space))]


def fit(cut, box, bounded=("below", "above")):
    """Lower left corners of the cuts of an array centred in box, the enclosures of the bounded metals kept."""
    x0, y0, x1, y1 = box
    width, height = x1 - x0, y1 - y0
    enclosures = [getattr(cut, side) for side in bounded] or [(0, 0)]
    side, end = max(e[0] for e in enclosures), max(e[1] for e in enclosures)
    along_x = width >= height
    margin_x, margin_y = (end, side) if along_x else (side, end)
    step_x = step_y = cut.space
    columns = _count(width - 2 * margin_x, cut.size, step_x)
    rows = _count(height - 2 * margin_y, cut.size, step_y)
    if cut.array_count and columns > cut.array_count and rows > cut.array_count:
        if along_x:
            step_y = cut.array_space
        else:
            step_x = cut.array_space
    xs = _line(width - 2 * margin_x, cut.size, step_x)
    ys = _line(height - 2 * margin_y, cut.size, step_y)
    if not xs or not ys:
        return []
    left = _down(x0 + (width - xs[-1] - cut.size) // 2)
    bottom = _down(y0 + (height - ys[-1] - cut.size) // 2)
    return [(left + i, bottom + j) for i in xs for j in ys]


def _grown(box, width, height):
    """box grown about its centre to at least width by height, on the grid."""
    x0, y0, x1, y1 = box
    if x1 - x0 < width:
        x0 = _down((x0 + x1 - width) // 2)
        x1 = x0 + _up(width)
    if y1 - y0 < height:
        y0 = _down((y0 + y1 - height) // 2)
        y1 = y0 + _up(height)
    return x0, y0, x1, y1


class Shapes:
    """Boxes in nm by layer, and labels."""

    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise BlockError(f"unknown layer {layer!r}")
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 <= x0 or y1 <= y0:
            raise BlockError(f"empty {layer} box at ({x0}, {y0})")
        self.boxes.append((layer, _down(x0), _down(y0), _up(x1), _up(y1)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    def array(self, name, box, along=None, bounded=("below", "above"), least=LEAST_CUTS):
        """An array of one cut in box, with the pads of both metals; box grows along an axis to hold least cuts."""
        cut = CUTS[name]
        lower, upper = METALS[VIAS.index(name)], METALS[VIAS.index(name) + 1]
        end = max(cut.below[1], cut.above[1])
        side = max(cut.below[0], cut.above[0])
        x0, y0, x1, y1 = box
        if along is None:
            along = "x" if x1 - x0 >= y1 - y0 else "y"
        box = _grown(box, *((cut.size + 2 * end, cut.size + 2 * side) if along == "x" else
                            (cut.size + 2 * side, cut.size + 2 * end)))
        corners = fit(cut, box, bounded)
        while len(corners) < least:
            x0, y0, x1, y1 = box
            box = _grown(box, x1 - x0 + (cut.size + cut.space if along == "x" else 0),
                         y1 - y0 + (cut.size + cut.space if along == "y" else 0))
            corners = fit(cut, box, bounded)
        for x, y in corners:
            self.box(name, x, y, x + cut.size, y + cut.size)
        left, bottom = min(x for x, _ in corners), min(y for _, y in corners)
        right, top = max(x for x, _ in corners) + cut.size, max(y for _, y in corners) + cut.size
        along_x = box[2] - box[0] >= box[3] - box[1]
        for metal, (rim_side, rim_end), least_width, area in ((lower, cut.below, cut.least[0], cut.area[0]),
                                                              (upper, cut.above, cut.least[1], cut.area[1])):
            rim_x, rim_y = (rim_end, rim_side) if along_x else (rim_side, rim_end)
            pad = _grown((left - rim_x, bottom - rim_y, right + rim_x, top + rim_y), least_width, least_width)
            width, height = pad[2] - pad[0], pad[3] - pad[1]
            if width * height < area:
                pad = _grown(pad, -(-area // height) if along_x else width,
                             height if along_x else -(-area // width))
            self.box(metal, *pad)
        return box

    def tower(self, box, start, stop, along=None, free=(), least=LEAST_CUTS):
        """Arrays from one metal to another through box, either way up; free metals are not held to box."""
        first, last = sorted((METALS.index(start), METALS.index(stop)))
        for index in range(first, last):
            bounded = [side for side, metal in (("below", METALS[index]), ("above", METALS[index + 1]))
                       if metal not in free]
            self.array(VIAS[index], box, along, bounded, least)

    def via(self, name, x, y, across=None, along=None):
        """An array centred on (x, y) across by along nm, with the pads of both metals."""
        cut = CUTS[name]
        self.array(name, (x - (across or cut.size) // 2, y - (along or cut.size) // 2,
                          x - (across or cut.size) // 2 + (across or cut.size),
                          y - (along or cut.size) // 2 + (along or cut.size)))

    def stack(self, x, y, start, stop, across=None, along=None, direction="x"):
        """Arrays from one metal to another centred on (x, y), either way up."""
        width, height = across or 0, along or 0
        self.tower((x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height),
                   start, stop, direction)


# ----------------------------------------------------------------- ports of the elements

def _layer_of(number, datatype):
    for name, pair in LAYERS.items():
        if pair == (number, datatype):
            return name
    return None


def ports(element):
    """Each port's metal and pin box in the element's own nm, from its labels and pin shapes."""
    found = {}
    pins = [(_layer_of(p.layer, p.datatype), p.bounding_box()) for p in element.cell.polygons if p.datatype == 2]
    for label in element.cell.labels:
        layer = _layer_of(label.layer, label.texttype)
        if layer is None or not layer.endswith("text") or layer == "INDtext":
            continue
        metal = layer[:-4]
        x, y = label.origin
        under = [box for name, box in pins if name == f"{metal}pin"
                 and box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
        if len(under) != 1:
            raise BlockError(f"{element.name}: port {label.text} lies on {len(under)} pin shapes")
        (x0, y0), (x1, y1) = under[0]
        found[label.text] = (metal, (round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    missing = sorted(set(element.nets) - set(found))
    if missing:
        raise BlockError(f"{element.name}: no pin for port {', '.join(missing)}")
    return found


def _metal_box(element, metal):
    boxes = [p.bounding_box() for p in element.cell.polygons if _layer_of(p.layer, p.datatype) == metal]
    (x0, y0), (x1, y1) = boxes[0]
    for (a0, b0), (a1, b1) in boxes[1:]:
        x0, y0, x1, y1 = min(x0, a0), min(y0, b0), max(x1, a1), max(y1, b1)
    return round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)


# ----------------------------------------------------------------- accesses

@dataclasses.dataclass
class Access:
    """One port's way to its trunk: where it may rise and on which metal."""

    element: str
    port: str
    net: str
    metal: str              # the port's own metal
    pin: tuple              # placed pin box, nm
    low: int                # range of the strap's centre
    high: int
    strap: str              # metal from the pin to the trunk
    width: int              # of the strap
    facing: int             # +1 where the channel lies above the pin, -1 below
    rail: tuple = None      # the drawn pin box, where a MOS rail may be run further out
    x: int = None
    trunk: str = None       # the trunk's key, the net unless the tap is a heavy one
    target: int = None      # where the strap would rather stand
    band: tuple = None      # y span of a tap's Metal5 on a MOS rail or gate bar
    grow: int = 0           # Metal5 of a rail's tap grown up (+1) or down (-1) for a second row of TopVia1
    rank: int = 0           # of a tap among its pin's, each pin's first taps placed before any second one

    def __post_init__(self):
        if self.trunk is None:
            self.trunk = self.net


def _is_mos(element):
    return element.name.startswith("XM") or element.name == "pair"


def tapped(element, port, net):
    """True for a MOS pin that carries RF or a branch current, whose rail or bar, if long, is stacked and tapped along."""
    return _is_mos(element) and port != "b" and (net_class(net) == "rf" or (element.name, port) in HEAVY_TAPS)


def bar_band(element, box):
    """The y span of the Metal2 row on a gate bar: at the bar's edge away from the device's own Metal2."""
    cut = CUTS["Via1"]
    rim = _rule("V1_c")
    rows = ((box[3] - rim - cut.size - cut.above[0], box[3] - rim + cut.above[0]),
            (box[1] + rim - cut.above[0], box[1] + rim + cut.size + cut.above[0]))
    metal2 = [item for item in _element_metal2(element) if item[1] < box[2] and item[3] > box[0]
              and (item[2] >= box[3] or item[4] <= box[1])]

    def clearance(row):
        gaps = [max(b0 - row[1], row[0] - b1) for _, _, b0, _, b1 in metal2]
        return min(gaps) if gaps else 0
    return max(rows, key=clearance)


def _outward(row, bar):
    """The Metal3 to Metal5 band over a gate bar: its Metal2 row run out BAR_STACK away from the device."""
    if row[1] >= bar[3] - _rule("V1_c"):
        return row[0], row[0] + BAR_STACK
    return row[1] - BAR_STACK, row[1]


def _row_of(access):
    """The Metal2 row of a tapped gate bar, at the band's edge on the bar."""
    height = CUTS["Via1"].size + 2 * CUTS["Via1"].above[0]
    y0, y1 = access.band
    return (y0, y0 + height) if y0 >= access.rail[1] else (y1 - height, y1)


def _segments(access):
    """Taps along a stacked pin, one for each part of its length; each may stand anywhere on the pin."""
    x0, _, x1, _ = access.rail
    half = access.width // 2
    pitch = TAP_PITCH.get((access.element, access.port),
                          RF_TAP_PITCH if net_class(access.net) == "rf" else HEAVY_TAP_PITCH)
    count = max(1, math.ceil((x1 - x0) / pitch))
    step = (x1 - x0) / count
    low, high = _up(x0 + half), _down(x1 - half)
    middle = (count - 1) / 2
    return [dataclasses.replace(access, low=low, high=high, target=_down(x0 + round((index + 0.5) * step)),
                                rank=round(abs(index - middle))) for index in range(count)]


def port_channels(found):
    """The channels that each (element, port) reaches."""
    return {(name, port): channel_of(element, port, net) for name, element in found.items()
            for port, net in element.nets.items()}


def accesses(found, channel, name=None):
    """The accesses of every port that reaches the channel called name, or of every port with name None."""
    result = []
    bottom, top = channel
    reaching = port_channels(found)
    for element in found.values():
        own = ports(element)
        x0, y0, x1, y1 = element.extent()
        if y0 < top and y1 > bottom:
            raise BlockError(f"{element.name} overlaps the routing channel")
        facing = 1 if y1 <= bottom else -1
        for port, net in element.nets.items():
            if name is not None and name not in reaching[element.name, port]:
                continue
            metal, box = own[port]
            pin = rail = element.placed_box(box)
            heavy = (element.name, port) in HEAVY_TAPS
            load = (element.name, port) in LOAD_TAPS
            trunk = f"{net}/{HEAVY}" if heavy else net
            target = None
            stacked = tapped(element, port, net) and rail[2] - rail[0] >= RF_STRAP[1]
            band = None
            if metal in ("Metal1", "Metal2"):
                if port in ("s", "d") and metal == "Metal2" and element.name.startswith("XM"):
                    pin = (x0 - RAIL_REACH, pin[1], pin[2], pin[3]) if port == "s" else \
                          (pin[0], pin[1], x1 + RAIL_REACH, pin[3])
                elif metal == "Metal1" and (port == "sub" or net in SUPPLY_NETS and port != "a"):
                    pin = (x0 - RAIL_REACH, pin[1], max(pin[2], x1 + RAIL_REACH) if _is_mos(element) else pin[2], pin[3])
                current = port in ("s", "d") if _is_mos(element) else port in ("a", "b")
                strap, width = RF_STRAP if stacked or heavy or load else \
                    SUPPLY_STRAP if net in SUPPLY_NETS and current else DC_STRAP
                reach = max(width // 2, _pad_length("Via1" if metal == "Metal1" else "Via2", 0) // 2)
                low, high = pin[0] + reach, pin[2] - reach
                if pin[2] - pin[0] < pin[3] - pin[1]:
                    low = high = _down((pin[0] + pin[2]) // 2)
                if load:
                    target = low
                    outward = 1 if pin[0] + pin[2] > x0 + x1 else -1
                    low, high = sorted((low, low + outward * LOAD_REACH))
                if stacked:
                    band = (rail[1], rail[3]) if metal == "Metal2" else _outward(bar_band(element, rail), rail)
            elif metal == "TopMetal1":
                strap, width = RF_STRAP if net_class(net) in ("rf", HEAVY) else PLATE_STRAP
                width = min(width, pin[2] - pin[0])
                low, high = pin[0] + width // 2, pin[2] - width // 2
            elif metal == "Metal5":
                pin = element.placed_box(_metal_box(element, "Metal5"))
                strap, width = RF_RIM_STRAP if net_class(net) in ("rf", HEAVY) else RIM_STRAP
                low, high = pin[0] + width // 2, pin[2] - width // 2
            elif metal == "TopMetal2":
                width = min(FEED_WIDTH, pin[2] - pin[0])
                outer_left = pin[0] + pin[2] < 2 * element.origin[0]
                low = high = (pin[0] + width // 2) if outer_left else (pin[2] - width + width // 2)
                strap = "TopMetal1"
            else:
                raise BlockError(f"{element.name}: port {port} on {metal} has no way to the channel")
            if high < low:
                raise BlockError(f"{element.name}: port {port} is too narrow for a strap")
            access = Access(element.name, port, net, metal, pin, low, high, strap, width, facing, rail,
                            trunk=trunk, target=target, band=band)
            if band is not None and BOTH_WAYS.get((element.name, port)) == name:
                result.append(access)
            else:
                result += _segments(access) if band is not None else [access]
    return result


# ----------------------------------------------------------------- stacked pins
# A tapped pin carries every metal up to Metal5 along its whole length,
# joined by arrays, so that its taps need only TopVia1 and a TopMetal1 strap.

TAP_TOP = "Metal5"
JOINT_TOP = "Metal4"             # Metal5 stays free in the gap for a spiral's substrate strap
BAR_STACK = 1460                # height of the stack over a gate bar, two rows of TopVia1


def _element_metal2(element):
    boxes = []
    number, datatype = LAYERS["Metal2"]
    for polygon in element.cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(("Metal2", *element.placed_box((round(x0 * 1000), round(y0 * 1000),
                                                         round(x1 * 1000), round(y1 * 1000)))))
    return boxes


def _free_runs(x0, x1, y0, y1, drawn, space, least):
    """Parts of x0 to x1 that keep space from every drawn box crossing the band y0 to y1."""
    blocked = sorted((a0 - space, a1 + space) for _, a0, b0, a1, b1 in drawn if b0 < y1 + space and b1 > y0 - space)
    runs, start = [], x0
    for a, b in blocked:
        if a > start:
            runs.append((start, min(a, x1)))
        start = max(start, b)
    if start < x1:
        runs.append((start, x1))
    return [(_up(a), _down(b)) for a, b in runs if _down(b) - _up(a) >= least]


def stacked_pins(found_accesses, found):
    """The stacks over every tapped pin, keyed by net."""
    done, stacks = set(), {}
    for access in found_accesses:
        key = (access.element, access.port)
        if access.band is None or key in done:
            continue
        done.add(key)
        out = stacks.setdefault(access.trunk, Shapes())
        x0, _, x1, _ = access.rail
        y0, y1 = access.band
        if access.metal == "Metal2":
            out.tower((x0, y0, x1, y1), "Metal2", TAP_TOP, least=1)
            continue

        # gate bar: a Metal2 row between the device's own Metal2, the metals above along the whole bar
        row0, row1 = _row_of(access)
        least = _pad_length("Via1", row1 - row0)
        for a, b in _free_runs(x0, x1, row0, row1, _element_metal2(found[access.element]), _rule("Mn_b"), least):
            out.array("Via1", (a, row0, b, row1), "x", ("above",), 1)
            out.array("Via2", (a, row0, b, row1), "x", least=1)
            out.box("Metal3", a, y0, b, y1)
        out.box("Metal3", x0, y0, x1, y1)
        out.tower((x0, y0, x1, y1), "Metal3", TAP_TOP, "x", least=1)
    return stacks


def joints(found_accesses, found):
    """Metal2 to JOINT_TOP from each follower's predecessor's drain rail into the follower's source rail.

    The bridge keeps the gate bars' space at both ends. A net that only the joint carries (JOINED)
    has no trunk, so a joint that cannot be drawn is refused rather than left open.
    """
    result = {}
    rails = {(access.element, access.port): access.rail for access in found_accesses}
    for name in FOLLOWERS:
        right = found[name]
        left = found[RF_ROW[RF_ROW.index(name) - 1]]
        net = left.nets["d"]
        if right.nets["s"] != net or net_class(net) != "rf":
            raise BlockError(f"{right.name} follows {left.name}, but {left.name}'s drain is not its source")
        drain, source = rails[left.name, "d"], rails[right.name, "s"]
        margin = _rule("Mn_e") + _rule("Mn_c1") + _rule("V1_a")
        x0 = max(drain[2], left.extent()[2]) + margin
        x1 = min(source[0], right.extent()[0]) - margin
        if x1 - x0 < _rule("Mn_a") or abs(drain[1] - source[1]) > drain[3] - drain[1] + source[3] - source[1]:
            raise BlockError(f"no room for the joint from {left.name}'s drain into {right.name}'s source ({net})")
        out = result.setdefault(net, Shapes())
        y0, y1 = min(drain[1], source[1]), max(drain[3], source[3])
        out.box("Metal2", drain[2] - 100, drain[1], x1, drain[3])
        out.box("Metal2", x0, source[1], source[0] + 100, source[3])
        out.tower((x0, y0, x1, y1), "Metal2", JOINT_TOP, "y", least=1)
        out.labels.append((f"{JOINT_TOP}text", net, _down((x0 + x1) // 2), _down((y0 + y1) // 2)))
    missing = sorted(set(JOINED) - set(result))
    if missing:
        raise BlockError(f"no joint carries {', '.join(missing)}, which has no trunk")
    return result


def feet(out, found_accesses, routes):
    """TopMetal1 on TopVia1 along the stacked rail of every footed pin, clear of other nets' TopMetal1.

    The foot's metals run on into its own taps', so that no notch is left beside them.
    """
    cut = CUTS["TopVia1"]
    rim = cut.above[0] - cut.below[0]
    for access in found_accesses:
        if (access.element, access.port) not in FOOTED_TAPS or access.rank:
            continue
        x0, _, x1, _ = access.rail
        y0, y1 = access.band
        trial = Shapes()
        trial.array("TopVia1", (x0, y0, x1, y1), "x", ("below",), 1)
        _, _, top0, _, top1 = next(box for box in trial.boxes if box[0] == "TopMetal1")
        _, _, low0, _, low1 = next(box for box in trial.boxes if box[0] == TAP_TOP)
        others = [box for net, shapes in routes.items() if net != access.trunk
                  for box in shapes.boxes if box[0] == "TopMetal1"]
        own = [box for box in routes[access.trunk].boxes if box[0] == "TopVia1"]
        for a, b in _free_runs(x0 + rim, x1 - rim, top0, top1, others, SPACE["TopMetal1"] + rim, _rule("TM1_a")):
            out.box("TopMetal1", a, top0, b, top1)
            out.box(TAP_TOP, a, low0, b, low1)
            for c, d in _free_runs(a, b, y0, y1, own, cut.space, cut.size + 2 * cut.below[1]):
                out.array("TopVia1", (c, y0, d, y1), "x", ("below",), 1)


def _row_length(name, count=LEAST_CUTS):
    """Length of a pad that holds a row of count cuts."""
    cut = CUTS[name]
    return count * cut.size + (count - 1) * cut.space + 2 * max(cut.below[1], cut.above[1])


def _pad_length(name, height=0):
    """Least length of a pad of a row of LEAST_CUTS cuts that meets its area at height."""
    cut = CUTS[name]
    row = CUTS["Via1"].size + 2 * CUTS["Via1"].above[0]
    return max(_row_length(name), _up(-(-max(cut.area) // (height or row))))


# ----------------------------------------------------------------- routes

def _run_out(out, access, x, half):
    """The pin's own metal run out to a strap that stands beyond the drawn pin."""
    x0, y0, x1, y1 = access.pin
    r0, r1 = access.rail[0], access.rail[2]
    if x - half < r0:
        out.box(access.metal, x - half, y0, r0 + 100, y1)
    elif x + half > r1:
        out.box(access.metal, r1 - 100, y0, x + half, y1)


def route(out, access, x, trunks, channel):
    """The shapes of one access with its strap at x: pin stack, strap, trunk stack."""
    bottom, top = channel
    trunk_layer, trunk_y, trunk_width = trunks[access.trunk]
    trunk_y += bottom
    far = trunk_y + access.facing * (trunk_width // 2)
    x0, y0, x1, y1 = access.pin
    half = access.width // 2
    if access.metal == "TopMetal2":
        edge = bottom if access.facing > 0 else top
        inner = edge + access.facing * access.width
        start = y1 if access.facing > 0 else y0
        out.box("TopMetal2", x - half, start, x - half + access.width, inner)
        out.array("TopVia2", (x - half, min(edge, inner), x - half + access.width, max(edge, inner)))
        out.box("TopMetal1", x - half, edge, x - half + access.width, far)
    elif access.metal in ("TopMetal1", "Metal5"):
        start = y1 if access.facing > 0 else y0
        out.box(access.strap, x - half, start, x - half + access.width, far)
    elif access.band is not None:
        band0, band1 = access.band
        if access.grow:
            reach = BAR_STACK - (band1 - band0)
            band0, band1 = (band0, band1 + reach) if access.grow > 0 else (band0 - reach, band1)
            out.box(TAP_TOP, x - half, band0, x - half + access.width, band1)
        inset = CUTS["TopVia1"].above[0] - CUTS["TopVia1"].below[0]
        out.array("TopVia1", (x - half + inset, band0, x - half + access.width - inset, band1), "x", ("below",), 1)
        out.box("TopMetal1", x - half, (band0 + band1) // 2, x - half + access.width, far)
    elif (access.element, access.port) in LOAD_TAPS:
        right = x - half + access.width
        out.tower((min(x0, x - half), y0, max(x1, right), y1), "Metal1", TAP_TOP)
        out.tower((x - half, y0, right, y1), TAP_TOP, access.strap, "y")
        out.box(access.strap, x - half, (y0 + y1) // 2, right, far)
    else:
        tall = y1 - y0 > x1 - x0
        y = (y0 + y1) // 2
        if access.metal == "Metal1":
            row = CUTS["Via1"].size + 2 * CUTS["Via1"].above[0]
            reach = _pad_length("Via1", row) // 2
            box = (x - row // 2, y0, x - row // 2 + row, y1) if tall else \
                  (x - reach, y - row // 2, x + reach, y - row // 2 + row)
            _run_out(out, access, x, reach)
            out.tower(box, "Metal1", "Metal3", "y" if tall else "x")
        else:
            reach = _pad_length("Via2", y1 - y0) // 2
            box = (x - reach, y0, x + reach, y1)
            _run_out(out, access, x, reach)
            out.tower(box, "Metal2", "Metal3", "x")
        if access.strap != "Metal3":
            out.tower(box, "Metal3", access.strap, "y" if tall else "x", free=(access.strap,))
        out.box(access.strap, x - half, y, x - half + access.width, far)
    along = "y" if trunk_width >= _row_length("TopVia2") and trunk_width > access.width else "x"
    out.tower((x - half, trunk_y - trunk_width // 2, x - half + access.width, trunk_y - trunk_width // 2 + trunk_width),
              access.strap, trunk_layer, along)


def _space(layer, box, other):
    """The space two shapes need: a via's, the metal's, or the short one where neither runs 1 um beside the other."""
    if layer not in SPACE:
        return VIA_SPACE.get(layer, 0)
    if layer == "TopMetal2":
        wide, space = WIDE_TM2
        if max(min(box[3] - box[1], box[4] - box[2]), min(other[3] - other[1], other[4] - other[2])) > wide:
            return space
        return SPACE[layer]
    if layer in SHORT_SPACE and min(max(box[3] - box[1], box[4] - box[2]),
                                    max(other[3] - other[1], other[4] - other[2])) <= _rule("Mn_e_cr") * 1000:
        return SHORT_SPACE[layer]
    return SPACE[layer]


def _touching(box, other):
    return box[1] <= other[3] and other[1] <= box[3] and box[2] <= other[4] and other[2] <= box[4]


STRAP_METALS = ("Metal3", "Metal4", "Metal5")


def _narrow(box):
    return min(box[3] - box[1], box[4] - box[2]) <= _rule("Mn_e_w")


def _conflicts(boxes, placed, bucket, net=None):
    for box in boxes:
        layer, x0, y0, x1, y1 = box
        reach = max(SPACE.get(layer, VIA_SPACE.get(layer, 0)), WIDE_TM2[1] if layer == "TopMetal2" else 0)
        keys = range((x0 - reach) // bucket, (x1 + reach) // bucket + 1)

        # a cut that lies exactly on one of its own net's is that array's
        if layer not in SPACE and any(other == box and owner == net for key in keys
                                      for other, owner in placed.get((layer, key), ())):
            continue
        for key in keys:
            for other, owner in placed.get((layer, key), ()):
                _, a0, b0, a1, b1 = other
                if owner == net and layer in SPACE and _touching(box, other):
                    continue
                # merged with their own nets' shapes, short pads beside wide metal run long
                space = _space(layer, box, other)
                if layer in STRAP_METALS and not (_narrow(box) and _narrow(other)):
                    space = SPACE[layer]
                if x0 < a1 + space and a0 < x1 + space and y0 < b1 + space and b0 < y1 + space:
                    return True
    return False


BUCKET = 5000
STEP = 100                      # strap positions on a common grid, so that one net's towers can coincide


def _place(placed, boxes, net):
    for box in boxes:
        for key in range(box[1] // BUCKET, box[3] // BUCKET + 1):
            placed.setdefault((box[0], key), []).append((box, net))


def obstacles(found):
    """The Metal2 of every MOS and of the input pair, placed, which a pad or a rail's run must keep clear of."""
    return [box for element in found.values() if _is_mos(element) for box in _element_metal2(element)]


def _blocked(boxes, access, drawn):
    """True where a Metal2 shape of the access comes nearer than the rules allow to a drawn one other than its own pin."""
    for box in boxes:
        if box[0] != "Metal2":
            continue
        _, x0, y0, x1, y1 = box
        for other in drawn:
            _, a0, b0, a1, b1 = other
            if access.rail is not None and access.metal == "Metal2" and (a0, b0, a1, b1) == tuple(access.rail):
                continue
            space = _space("Metal2", box, other)
            if x0 < a1 + space and a0 < x1 + space and y0 < b1 + space and b0 < y1 + space:
                return True
    return False


def strap_targets(found_accesses):
    """Where each net's straps would rather stand: at its fixed leads, or else amid its pins."""
    found = {}
    for net in {access.trunk for access in found_accesses}:
        mine = [access for access in found_accesses if access.trunk == net]
        fixed = [access.low for access in mine if access.low == access.high]
        centres = sorted((access.low + access.high) // 2 for access in mine)
        found[net] = sum(fixed) // len(fixed) if fixed else centres[(len(centres) - 1) // 2]
    return found


def allocate(found_accesses, trunks, channel, drawn=(), fixed=None):
    """A strap position for every access, the most constrained first, each as far left as it will go."""
    placed = {}
    for net, shapes in (fixed or {}).items():
        _place(placed, shapes.boxes, net)
    targets = strap_targets(found_accesses)
    order = sorted(found_accesses, key=lambda a: (a.high - a.low if a.band is None else (a.rank + 1) * RF_TAP_PITCH,
                                                  a.low, a.element, a.port))
    for access in order:
        near = [box for box in drawn if box[1] < access.high + 2000 + access.width and
                box[3] > access.low - 2000 - access.width]
        target = targets[access.trunk] if access.target is None else access.target
        candidates = sorted(range(-(-access.low // STEP) * STEP, access.high + 1, STEP) if access.high > access.low
                            else [access.low], key=lambda x: (abs(x - target), x))
        grows = (1, -1, 0) if access.band is not None and access.metal == "Metal2" else (0,)
        straps = [(access.strap, access.width)]
        if access.strap == DC_STRAP[0]:
            straps += [(SPARE_STRAP, access.width), LAST_STRAP]
        for (access.strap, access.width), x, access.grow in itertools.product(straps, candidates, grows):
            trial = Shapes()
            route(trial, access, x, trunks, channel)
            if not _conflicts(trial.boxes, placed, BUCKET, access.trunk) and not _blocked(trial.boxes, access, near):
                break
        else:
            if access.band is None:
                raise BlockError(f"{access.element}: no room for the strap of port {access.port} ({access.net})")
            continue
        access.x = x
        _place(placed, trial.boxes, access.trunk)

    # a tap that found no room is left out while its pin keeps another
    kept = [access for access in found_accesses if access.x is not None]
    missing = {(access.element, access.port, access.net) for access in found_accesses} - \
        {(access.element, access.port, access.net) for access in kept}
    if missing:
        element, port, net = min(missing)
        raise BlockError(f"{element}: no room for the strap of port {port} ({net})")
    return kept


# ----------------------------------------------------------------- drawing

CLASSES = ("rf", "dc", "supply", HEAVY)


def _row_space(layer, width, other):
    if layer == "TopMetal2" and max(width, other) > WIDE_TM2[0]:
        return WIDE_TM2[1]
    return SPACE[layer]


# Each channel's classes of trunk from its bottom up, the margin at its bottom and top,
# whether its supplies carry only substrate ties beside their heavy trunks, and the
# heavy trunks' width (20 um in the lower channel gained 0.07 dB of S21 at tt for
# 7.7 fF more routing on the RF nodes, so it stays at 10 um). The
# RF trunks lie nearest the RF row, and the margins that hold the stacks where
# spiral leads turn into straps face the spirals.
STYLE = {"lower": (("rf below", "supply", "dc", "rf", "rf above"), (EDGE_BAND, 3000), True, 10000),
         "upper": (("rf below", "rf", "dc", "supply", "rf above"), (3000, EDGE_BAND), True, 10000),
         "bias":  (("rf", "rf below", "rf above", "dc", "supply"), (EDGE_BAND, EDGE_BAND), False, 10000)}
QUIET_SUPPLY = 2000


def _kind(net, sides):
    """A trunk's group in the track order: its class, and for RF the side of the channel that holds all its pins."""
    kind = net_class(net)
    if kind == HEAVY:
        return "supply"
    if kind == "rf" and sides.get(net) in ("below", "above"):
        return f"rf {sides[net]}"
    return kind


def tracks(nets, spans=None, style=STYLE["bias"], sides=None):
    """Centre y, layer and width of each net's trunk above the channel's bottom, and the channel's height.

    With spans, nets of one class whose trunks lie apart share a track, packed from the left.
    """
    order, (y, margin), quiet, heavy = style
    found = {}
    previous = None
    ordered = sorted(nets, key=lambda net: (CLASSES.index(net_class(net)) if net_class(net) != HEAVY
                                            else CLASSES.index("supply"), net))
    for kind in order:
        members = [net for net in ordered if _kind(net, sides or {}) == kind]
        if kind == "supply":
            members.sort(key=lambda net: SUPPLY_ORDER.index(net) if net in SUPPLY_ORDER else len(SUPPLY_ORDER))
        rows = []
        for net in sorted(members, key=lambda net: (spans[net][0], SUPPLY_ORDER.index(net) if net in SUPPLY_ORDER
                                                    else 0, net)) if spans else members:
            for row in rows if spans else ():
                layer = TRUNK[net_class(net)][0]
                if net_class(row[-1]) == net_class(net) and \
                        spans[row[-1]][1] + SPACE[layer] + TRUNK_GAP <= spans[net][0]:
                    row.append(net)
                    break
            else:
                rows.append([net])
        for row in rows:
            layer, width = TRUNK[net_class(row[0])]
            if all(net_class(net) == HEAVY for net in row):
                width = heavy
            if all(net in FEED_TRUNKS for net in row):
                width = max(FEED_TRUNKS[net] for net in row)
            if quiet and all(net_class(net) == "supply" for net in row):
                width = QUIET_SUPPLY
            if previous is not None:
                y += _row_space(layer, width, previous[1]) if previous[0] == layer else 1000
            for net in row:
                found[net] = (layer, y + width // 2, width)
            y += width
            previous = (layer, width)
    return found, y + margin


def trunk_spans(found_accesses, edges, channel=None, places=None):
    """Left and right end of each trunk, the ports' trunks taken to the block's edges, the others to their risers."""
    straps = {}
    for access in found_accesses:
        straps.setdefault(access.trunk, []).append((access.x, access.width))
    spans = {}
    for net, items in straps.items():
        left = min(x - max(width, 2000) for x, width in items)
        right = max(x + max(width, 2000) for x, width in items)
        if (channel, net) in PORT_TRUNKS or (channel is None and trunk_net(net) in PORTS):
            left, right = (left, edges[1]) if net == "out" else (edges[0], right)
        elif places and trunk_net(net) in places:
            left = min(left, places[trunk_net(net)][0])
        spans[net] = (left, right)
    return spans


def _apart(trunks, spans):
    """True where no two trunks on one track come nearer than their metal's space."""
    rows = {}
    for net, (layer, y, _) in trunks.items():
        rows.setdefault((layer, y), []).append(spans[net])
    for (layer, _), items in rows.items():
        items.sort()
        for (_, right), (left, _) in zip(items, items[1:]):
            if right + SPACE[layer] > left:
                return False
    return True


def channel_nets(found, channel=None):
    """Every trunk of a channel, or of the whole block, RF trunks first, then bias, then the supplies."""
    nets = set()
    for (name, port), reached in port_channels(found).items():
        if channel is not None and channel not in reached:
            continue
        net = found[name].nets[port]
        if net not in JOINED:
            nets.add(f"{net}/{HEAVY}" if (name, port) in HEAVY_TAPS else net)
    return sorted(nets, key=lambda net: (CLASSES.index(net_class(net)), net))


# ----------------------------------------------------------------- risers
# A net whose trunks lie in more than one channel is joined by a TopMetal1
# riser at the block's left edge, beyond every element, where it crosses only
# other nets' trunks on TopMetal2 and Metal4.

RISER = "TopMetal1"
RISER_WIDTH = {"supply": 10000, "rf": 4000, "dc": 4000}   # room for two TopVia2 across
RISER_START = 6000              # from the block's left edge, clear of the ground grid's tower
RISER_SPACE = 2000
# The trunk that carries each port to the edge. The supplies' ports sit on the
# heavy trunks, so the branch currents reach them without passing a riser.
PORT_TRUNKS = {("lower", "in"): "in", ("upper", "out"): "out", ("lower", f"vss/{HEAVY}"): "vss",
               ("upper", f"vdd/{HEAVY}"): "vdd", ("bias", "ibias"): "ibias"}


def pin_sides(found, channel):
    """Where each net's pins lie about a channel: below, above, or both, by the rows of its elements."""
    from .floorplan import LOWER_ROW, RF_ROW, UPPER_ROW
    below = {"lower": LOWER_ROW, "upper": RF_ROW, "bias": UPPER_ROW}[channel]
    sides = {}
    for (name, port), channels in port_channels(found).items():
        if channel not in channels:
            continue
        net = found[name].nets[port]
        side = "below" if name in below else "above"
        sides[net] = side if sides.get(net, side) == side else "both"
    return sides


def riser_nets(found):
    """Nets whose trunks lie in channels that no pin of theirs joins, supplies first."""
    reached = {}
    joined = {}
    for (name, port), channels in port_channels(found).items():
        net = found[name].nets[port]
        reached.setdefault(net, set()).update(channels)
        if (name, port) in BOTH_WAYS:
            joined.setdefault(net, []).append(set(channels))
    nets = []
    for net, channels in reached.items():
        groups = [{channel} for channel in channels]
        for pair in joined.get(net, ()):
            merged = [group for group in groups if group & pair]
            groups = [group for group in groups if not group & pair] + [set().union(pair, *merged)]
        if len(groups) > 1:
            nets.append(net)
    return sorted(nets, key=lambda net: (net not in SUPPLY_NETS, net))


def riser_places(nets, left):
    """Left and right x of each riser, from the block's left edge."""
    places, x = {}, left + RISER_START
    for net in nets:
        width = RISER_WIDTH[net_class(net)]
        places[net] = (x, x + width)
        x += width + RISER_SPACE
    return places, x - left


def risers(out, places, trunks_of):
    """Each riser from its lowest trunk to its highest, and a tower into each trunk."""
    for net, (x0, x1) in places.items():
        own = [(layer, y, width) for channel in trunks_of.values() for key, (layer, y, width) in channel.items()
               if trunk_net(key) == net]
        bottom = min(y - width // 2 for _, y, width in own)
        top = max(y - width // 2 + width for _, y, width in own)
        out.box(RISER, x0, bottom, x1, top)
        for layer, y, width in own:
            box = (x0, y - width // 2, x1, y - width // 2 + width)
            if layer != RISER:
                out.tower(box, layer, RISER, "x")


def draw(sizes, spiral_table, source="design/lna.toml"):
    found = elements(sizes, spiral_table, source)
    nets = {name: channel_nets(found, name) for name in CHANNELS}
    lifted = riser_nets(found)
    sides = {name: pin_sides(found, name) for name in CHANNELS}

    # one track a net first; then nets whose trunks lie apart share one, until the straps settle
    spans = {name: None for name in CHANNELS}
    for _ in range(PACKING_PASSES):
        trunks, heights = {}, {}
        for name in CHANNELS:
            trunks[name], heights[name] = tracks(nets[name], spans[name], STYLE[name], sides[name])
        channels = place(found, heights)
        x0, _, x1, _ = outline(found)
        _, zone = riser_places(lifted, 0)
        x0, x1 = x0 - zone - 10000, x1 + 10000
        places, _ = riser_places(lifted, x0)
        found_accesses = {name: accesses(found, channels[name], name) for name in CHANNELS}
        every = [access for name in CHANNELS for access in found_accesses[name]]
        found_accesses = {name: [access for access in items if access.net not in JOINED]
                          for name, items in found_accesses.items()}
        stacks = stacked_pins(every, found)
        for net, shapes in joints(every, found).items():
            stacks.setdefault(net, Shapes()).boxes += shapes.boxes
            stacks[net].labels += shapes.labels
        fixed = {net: Shapes() for net in stacks}
        for net, shapes in stacks.items():
            fixed[net].boxes += shapes.boxes
        settled = {}
        for name in CHANNELS:
            found_accesses[name] = allocate(found_accesses[name], trunks[name], channels[name], obstacles(found),
                                            fixed)
            for access in found_accesses[name]:
                trial = fixed.setdefault(access.trunk, Shapes())
                route(trial, access, access.x, trunks[name], channels[name])
            settled[name] = trunk_spans(found_accesses[name], (x0, x1), name, places)
        if all(spans[name] is not None and _apart(trunks[name], settled[name]) for name in CHANNELS):
            break
        spans = settled
    else:
        raise BlockError(f"the trunks still overlap after {PACKING_PASSES} passes of packing")

    out = Shapes()
    for shapes in stacks.values():
        out.boxes += shapes.boxes
        out.labels += shapes.labels
    routes = {}
    for name in CHANNELS:
        for access in found_accesses[name]:
            route(routes.setdefault(access.trunk, Shapes()), access, access.x, trunks[name], channels[name])
    for shapes in routes.values():
        out.boxes += shapes.boxes
    feet(out, [access for name in CHANNELS for access in found_accesses[name]], routes)

    # trunks, each port's taken to the block's edge in its own channel
    placed_trunks = {}
    for name in CHANNELS:
        bottom = channels[name][0]
        placed_trunks[name] = {net: (layer, y + bottom, width) for net, (layer, y, width) in trunks[name].items()}
        for net, (left, right) in settled[name].items():
            layer, y, width = placed_trunks[name][net]
            out.box(layer, left, y - width // 2, right, y - width // 2 + width)
            port = PORT_TRUNKS.get((name, net))
            if port:
                end = right - 2000 if port == "out" else left
                out.box(f"{layer}pin", end, y - width // 2, end + 2000, y - width // 2 + width)
                out.labels.append((f"{layer}text", port, end + 1000, y))
            elif net_class(net) != HEAVY:
                out.labels.append((f"{layer}text", net, _down((left + right) // 2), y))
    risers(out, places, placed_trunks)
    missing = sorted(set(PORTS) - {PORT_TRUNKS[name, net] for name in CHANNELS for net in settled[name]
                                   if (name, net) in PORT_TRUNKS})
    if missing:
        raise BlockError(f"the block has no net for port {', '.join(missing)}")

    channel = channels["bias"]
    ground_grid(out, x0 + 1000, x1 - 1000, channel)
    layer, y, width = placed_trunks["bias"]["vss"]
    out.tower((x0 + 1000, y - width // 2, x0 + 1000 + GRID_TOWER, y - width // 2 + width), "Metal1", layer, "y")
    return found, out, channels


def ground_grid(out, left, right, channel):
    """Substrate tie lines across the channel under Metal1, joined at both ends, no farther apart than GRID_PITCH."""
    bottom, top = channel[0] + GRID_MARGIN, channel[1] - GRID_MARGIN
    count = max(2, math.ceil((top - bottom) / GRID_PITCH) + 1)
    step = _down((top - bottom) // (count - 1))
    lines = [bottom + k * step for k in range(count)]
    half = TIE_WIDTH // 2
    cut, space = _rule("Cnt_a"), CONTACT_PITCH - _rule("Cnt_a")
    for y in lines:
        out.box("Activ", left, y - half, right, y + half)
        out.box("pSD", left - TIE_IMPLANT, y - half - TIE_IMPLANT, right + TIE_IMPLANT, y + half + TIE_IMPLANT)
        out.box("Metal1", left, y - half, right, y + half)
        start = left + _rule("Cnt_c") + TIE_END
        for x in range(start, right - _rule("Cnt_c") - cut - TIE_END + 1, cut + space):
            out.box("Cont", x, y - cut // 2, x + cut, y - cut // 2 + cut)
    for x in (left, right - GRID_RAIL):
        out.box("Metal1", x, lines[0] - half, x + GRID_RAIL, lines[-1] + half)
    return lines


KEPT_TEXT = ("TEXT", "INDtext")


def cell(sizes, spiral_table, source="design/lna.toml", name=CELL):
    """The block as one flat gdstk cell with its ports labelled on metal."""
    found, out, _ = draw(sizes, spiral_table, source)
    result = gdstk.Cell(name)
    for element in found.values():
        rotation = math.pi if element.turned else 0
        reference = gdstk.Reference(element.cell, (element.origin[0] / 1000, element.origin[1] / 1000),
                                    rotation=rotation)
        result.add(reference)
    result.flatten()
    for polygon in list(result.polygons):
        layer = _layer_of(polygon.layer, polygon.datatype)
        if polygon.datatype == 2 and layer != "INDpin":
            result.remove(polygon)
    for label in list(result.labels):
        layer = _layer_of(label.layer, label.texttype)
        if layer not in KEPT_TEXT:
            result.remove(label)
    for layer, x0, y0, x1, y1 in out.boxes:
        number, datatype = LAYERS[layer]
        result.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    for layer, text, x, y in out.labels:
        number, datatype = LAYERS[layer]
        result.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
    # inner nodes named on their own metal
    for element in found.values():
        for net, (metal, point) in element.inner.items():
            x, y = element.placed(*point)
            number, datatype = LAYERS[f"{metal}text"]
            result.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=datatype))

    # the guard ring carries its net's name, which the ring rule reads
    pair = found["pair"]
    metal, box = ports(pair)["vss"]
    x, y = pair.placed((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    number, datatype = LAYERS["Metal1text"]
    result.add(gdstk.Label("vss", (x / 1000, y / 1000), layer=number, texttype=datatype))
    return result


# GDS headers carry a time, held fixed so that a rebuild gives the same bytes
FIXED_TIME = datetime.datetime(1970, 1, 1)


def _gds(cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for item in cells:
        library.add(item)
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "cell.gds"
        library.write_gds(str(path), timestamp=FIXED_TIME)
        return path.read_bytes()


def write(sizes, spiral_table, path, source="design/lna.toml"):
    Path(path).write_bytes(_gds([cell(sizes, spiral_table, source)]))
    return path


def write_views(spiral_table, sizes, folder, source="design/lna.toml"):
    """The spiral cells and the block as GDS files in a folder; the paths written."""
    outputs = Outputs()
    for name, spiral in spiral_table.items():
        outputs.data(Path(folder) / f"{designs.cell_name(name)}.gds",
                     _gds([spiral_layout.cell(spiral, designs.cell_name(name))]))
    outputs.data(Path(folder) / f"{CELL}.gds", _gds([cell(sizes, spiral_table, source)]))
    return outputs.commit()


