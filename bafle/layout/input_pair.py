# =============================================================================
# layout/input_pair.py   M1 and its cascode M1C in one guard ring
# =============================================================================

import gdstk

from . import guard_ring, mos
from .drawing import down as _down, rule as _rule, up as _up
from .layers import LAYERS, RULES

PORTS = ("d", "gc", "g", "s", "vss")

# Device ports kept at the top, renamed; the others are the inner node or the ring
KEPT = {"M1": {"s": "s", "g": "g"}, "M1C": {"d": "d", "g": "gc"}}

# Least space between the two devices on each layer they share. Metal1 is held
# at M1.e, the space beside wide metal, so a wider gate strap needs no recheck.
SPACES = {
    "Activ":   "Act_b",
    "GatPoly": "Gat_b",
    "Cont":    "Cnt_b",
    "Metal1":  "M1_e",
    "Via1":    "V1_b",
    "Metal2":  "Mn_e",
}

# Metal2 straps from M1's drain up to M1C's source, one every STRAP_PITCH,
# narrowed to the rails' overlap where that is shorter
STRAP_WIDTH = 1000
STRAP_PITCH = 10000


class InputPairError(ValueError):
    pass


# ----------------------------------------------------------------- pieces

def _bounds(boxes, layer=None):
    found = [box for box in boxes if layer is None or box[0] == layer]
    return (min(b[1] for b in found), min(b[2] for b in found),
            max(b[3] for b in found), max(b[4] for b in found))


def _moved(boxes, dx, dy):
    return [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in boxes]


def _ports(drawing):
    """Each port's label and the pin box under it, keyed by the port name."""
    found = {}
    for layer, text, x, y in drawing.labels:
        if layer == "TEXT":
            continue
        pin = layer.replace("text", "pin")
        boxes = [box for box in drawing.boxes if box[0] == pin and box[1] <= x <= box[3] and box[2] <= y <= box[4]]
        if len(boxes) != 1:
            raise InputPairError(f"port {text} has {len(boxes)} pin boxes under its label")
        found[text] = (layer, x, y, boxes[0])
    return found


def device(name, size):
    """Shapes and kept labels of one device without its own tie, which the guard ring takes over."""
    finger_width, length, fingers = size
    drawing = mos.draw("nmos", finger_width, length, fingers, rf=True, device=name, tie=False)
    ports = _ports(drawing)
    dropped = {ports[port][3] for port in ports if port not in KEPT[name]}
    boxes = [box for box in drawing.boxes if box not in dropped]
    labels = [(layer, KEPT[name][text], x, y) for layer, text, x, y in drawing.labels if text in KEPT[name]]
    labels += [label for label in drawing.labels if label[0] == "TEXT"]
    rails = {port: ports[port][3] for port in ("s", "d")}
    return boxes, labels, rails


def lift(lower, upper):
    """Least rise of the upper device that holds every shared layer's space to the lower one."""
    rise = 0
    for layer, rule in SPACES.items():
        if any(box[0] == layer for box in lower) and any(box[0] == layer for box in upper):
            rise = max(rise, _bounds(lower, layer)[3] + _rule(rule) - _bounds(upper, layer)[1])
    return _up(rise)


def straps(x0, x1, y0, y1):
    """Metal2 straps spread evenly over x0 to x1, the outer ones flush with the ends."""
    span = x1 - x0
    if span < _rule("Mn_a"):
        raise InputPairError(f"the drain and source rails overlap by {span / 1000:g} um, "
                             f"under the {RULES['Mn_a']:g} um of M2.a")
    width = min(STRAP_WIDTH, span)
    count = span // STRAP_PITCH + 1
    step = (span - width) / max(count - 1, 1)
    return [("Metal2", x, y0, x + width, y1) for x in sorted({_down(x0 + round(k * step)) for k in range(count)})]


# ----------------------------------------------------------------- cell

def draw(input_size, cascode_size):
    """Shapes and labels in nm of M1 below M1C, centred on each other, before the ring."""
    lower, lower_labels, lower_rails = device("M1", input_size)
    upper, upper_labels, upper_rails = device("M1C", cascode_size)

    # placement
    lower_width = _bounds(lower, "Activ")[2]
    upper_width = _bounds(upper, "Activ")[2]
    shift = _down(abs(upper_width - lower_width) // 2)
    lower_x, upper_x = (shift, 0) if upper_width > lower_width else (0, shift)
    rise = lift(_moved(lower, lower_x, 0), _moved(upper, upper_x, 0))
    boxes = _moved(lower, lower_x, 0) + _moved(upper, upper_x, rise)
    labels = [(layer, text, x + lower_x, y) for layer, text, x, y in lower_labels]
    labels += [(layer, text, x + upper_x, y + rise) for layer, text, x, y in upper_labels]

    # M1's drain to M1C's source
    (_, drain_x0, drain_y0, drain_x1, _), = _moved([lower_rails["d"]], lower_x, 0)
    (_, source_x0, _, source_x1, source_y1), = _moved([upper_rails["s"]], upper_x, rise)
    boxes += straps(max(drain_x0, source_x0), min(drain_x1, source_x1), drain_y0, source_y1)
    return boxes, labels


def inner(input_size, cascode_size):
    """A point in nm on the Metal2 of the node between M1's drain and M1C's source: its first strap's centre."""
    boxes, _ = draw(input_size, cascode_size)
    x0, y0, x1, y1 = min(box[1:] for box in boxes if box[0] == "Metal2" and box[3] - box[1] < box[4] - box[2])
    return _down((x0 + x1) // 2), _down((y0 + y1) // 2)


def cell(name, input_size, cascode_size, clearance=None, width=None):
    """The pair wired as a cascode inside a vss guard ring; sizes are (finger width, length, fingers) in metres."""
    boxes, labels = draw(input_size, cascode_size)
    x0, y0, x1, y1 = _bounds(boxes)
    result = guard_ring.ring(name, (x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000), clearance, width)
    for layer, bx0, by0, bx1, by1 in boxes:
        number, datatype = LAYERS[layer]
        result.add(gdstk.rectangle((bx0 / 1000, by0 / 1000), (bx1 / 1000, by1 / 1000), layer=number,
                                   datatype=datatype))
    for layer, text, x, y in labels:
        number, datatype = LAYERS[layer]
        result.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
    return result
