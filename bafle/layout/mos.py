# =============================================================================
# layout/mos.py   multi-finger thin-oxide MOS drawn with gdstk
# =============================================================================

import gdstk
import klayout.db as db

from .drawing import NM, down as _down, nanometres, rule as _rule, up as _up
from .layers import LAYERS
KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# ----------------------------------------------------------------- size limits
# The kit's PCell ranges for both thin-oxide devices are 0.15 to 10 um of
# finger width and 0.13 to 10 um of length. Fingers narrower than 0.30 um are
# refused here, because a straight diffusion needs Cnt.a plus two Cnt.c to hold
# a contact and this generator draws no dog-bone.

KIT_MIN_WIDTH   = 150
MIN_WIDTH       = 300
MAX_WIDTH       = 10000
MIN_LENGTH      = 130
MAX_LENGTH      = 10000


class MosError(ValueError):
    pass


def _nm(value, what):
    return nanometres(value, what, MosError)


def check(kind, finger_width, length, fingers):
    """Finger width and length in whole nanometres, or MosError."""
    if kind not in KINDS:
        raise MosError(f"kind must be one of {', '.join(KINDS)}, got {kind!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise MosError(f"fingers must be a whole number of at least 1, got {fingers!r}")
    w = _nm(finger_width, "finger width")
    l = _nm(length, "length")
    if w < MIN_WIDTH:
        raise MosError(f"finger width {w / 1000:g} um is below the {MIN_WIDTH / 1000:g} um that a contacted "
                       f"finger needs (the kit allows {KIT_MIN_WIDTH / 1000:g} um with a dog-bone)")
    if w > MAX_WIDTH:
        raise MosError(f"finger width {w / 1000:g} um is above the kit's {MAX_WIDTH / 1000:g} um")
    if l < MIN_LENGTH:
        raise MosError(f"length {l / 1000:g} um is below the kit's {MIN_LENGTH / 1000:g} um")
    if l > MAX_LENGTH:
        raise MosError(f"length {l / 1000:g} um is above the kit's {MAX_LENGTH / 1000:g} um")
    return w, l


# ----------------------------------------------------------------- drawing

class Drawing:
    """Rectangles and labels of one device in nanometres, keyed by layer name."""

    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise MosError(f"unknown layer {layer!r}")
        if x1 <= x0 or y1 <= y0:
            raise MosError(f"empty {layer} box ({x0}, {y0}) to ({x1}, {y1})")
        self.boxes.append((layer, x0, y0, x1, y1))

    def ring(self, layer, x0, y0, x1, y1, width):
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        self.box(layer, x0, y0 + width, x0 + width, y1 - width)
        self.box(layer, x1 - width, y0 + width, x1, y1 - width)

    def label(self, layer, text, x, y):
        if layer not in LAYERS:
            raise MosError(f"unknown layer {layer!r}")
        self.labels.append((layer, text, x, y))

    def bounds(self, *layers):
        found = [b for b in self.boxes if b[0] in layers]
        return (min(b[1] for b in found), min(b[2] for b in found),
                max(b[3] for b in found), max(b[4] for b in found))


def _row(start, end, size, space, inset):
    """Lower edges of as many cuts as fit between start and end, centred."""
    room = end - start - 2 * inset
    count = (room + space) // (size + space)
    if count < 1:
        return []
    extent = count * size + (count - 1) * space
    first = start + inset + _down((room - extent) // 2)
    return [first + k * (size + space) for k in range(count)]


def _port(out, metal, name, x0, y0, x1, y1):
    out.box(f"{metal}pin", x0, y0, x1, y1)
    out.label(f"{metal}text", name, _down((x0 + x1) // 2), _down((y0 + y1) // 2))


def _tie(out, kind, width, w, poly, implant):
    """Body tie ring around a device of Activ width by w, held off by the nearest rule on each side."""
    cont, in_activ = _rule("Cnt_a"), _rule("Cnt_c")
    cont_space, m1_space, m1_cap = _rule("Cnt_b"), _rule("M1_b"), _rule("M1_c1")
    tie = cont + 2 * in_activ
    tie_metal_inset = in_activ - m1_cap
    metal = out.bounds("Metal1")
    if kind == "pmos":
        reach = _rule("pSD_d1")
        clear = [implant[0] - reach, implant[1] - reach, implant[2] + reach, implant[3] + reach]
    else:
        reach = _rule("pSD_j") + _rule("pSD_c1")
        clear = [-reach, -reach, width + reach, w + reach]
    for index, (by_poly, by_metal) in enumerate(zip(poly, metal)):
        sign = -1 if index < 2 else 1
        reach = [clear[index], by_poly + sign * _rule("Gat_d"),
                 by_metal + sign * (m1_space - tie_metal_inset), (0, 0, width, w)[index] + sign * _rule("Act_b")]
        clear[index] = _down(min(reach)) if sign < 0 else _up(max(reach))
    x0, y0, x1, y1 = clear[0] - tie, clear[1] - tie, clear[2] + tie, clear[3] + tie
    out.ring("Activ", x0, y0, x1, y1, tie)
    out.ring("Metal1", x0 + tie_metal_inset, y0 + tie_metal_inset, x1 - tie_metal_inset, y1 - tie_metal_inset,
             tie - 2 * tie_metal_inset)
    for x in _row(x0, x1, cont, cont_space, in_activ):
        out.box("Cont", x, y0 + in_activ, x + cont, y0 + in_activ + cont)
        out.box("Cont", x, y1 - in_activ - cont, x + cont, y1 - in_activ)
    for y in _row(y0 + tie, y1 - tie, cont, cont_space, cont_space - in_activ):
        out.box("Cont", x0 + in_activ, y, x0 + in_activ + cont, y + cont)
        out.box("Cont", x1 - in_activ - cont, y, x1 - in_activ, y + cont)
    _port(out, "Metal1", "b", x0 + tie_metal_inset, y0 + tie_metal_inset, x1 - tie_metal_inset,
          y0 + tie - tie_metal_inset)
    if kind == "nmos":
        grow = _rule("pSD_c1")
        out.ring("pSD", x0 - grow, y0 - grow, x1 + grow, y1 + grow, tie + 2 * grow)
    else:
        out.ring("nSD", x0, y0, x1, y1, tie)
        well = _rule("NW_e")
        out.box("NWell", x0 - well, y0 - well, x1 + well, y1 + well)


def _named(device):
    if device is not None and (not isinstance(device, str) or not device or device != device.strip()):
        raise MosError(f"device must be a name without spaces at its ends, got {device!r}")


def _strips(out, strips, w):
    """Contacts and Metal1 up every source and drain strip; the y span of that Metal1."""
    cont, cont_space = _rule("Cnt_a"), _rule("Cnt_b")
    via, m1_cap = _rule("V1_a"), _rule("M1_c1")
    rows = _row(0, w, cont, cont_space, _rule("Cnt_c"))
    strip_half = via // 2 + _rule("V1_c")
    rail_gap = _rule("Mn_e")
    rail_least = via + 2 * _rule("V1_c1")
    bottom, top = rows[0] - m1_cap, rows[-1] + cont + m1_cap
    if top - bottom < 2 * rail_least + rail_gap:
        bottom = min(bottom, _down(w // 2) - rail_least - rail_gap // 2)
        top = max(top, bottom + 2 * rail_least + rail_gap)
    for x in strips:
        for y in rows:
            out.box("Cont", x - cont // 2, y, x + cont // 2, y + cont)
        out.box("Metal1", x - strip_half, bottom, x + strip_half, top)
    return bottom, top


def _rails(out, strips, bottom, top):
    """Metal2 rails s and d over the strips, sources on even strips."""
    via, via_space = _rule("V1_a"), _rule("V1_b")
    rail_gap = _rule("Mn_e")
    middle = _down((bottom + top) // 2)
    rails = {"s": (bottom, middle - rail_gap // 2), "d": (middle + rail_gap // 2, top)}
    rail_x0 = strips[0] - via // 2 - _rule("Mn_c1")
    rail_x1 = strips[-1] + via // 2 + _rule("Mn_c1")
    for net, (y0, y1) in rails.items():
        out.box("Metal2", rail_x0, y0, rail_x1, y1)
        _port(out, "Metal2", net, rail_x0, y0, rail_x1, y1)
        for index, x in enumerate(strips):
            if (index % 2 == 0) != (net == "s"):
                continue
            for y in _row(y0, y1, via, via_space, _rule("V1_c1")):
                out.box("Via1", x - via // 2, y, x + via // 2, y + via)


def _strap(out, gates, length, cut0):
    """A contact on every gate at cut0 and the GatPoly bar holding them; the bar's y span."""
    cont, poly_cap = _rule("Cnt_a"), _rule("Cnt_d")
    cuts = [gate + _down((length - cont) // 2) for gate in gates]
    for x in cuts:
        out.box("Cont", x, cut0, x + cont, cut0 + cont)
    poly0, poly1 = cut0 - poly_cap, cut0 + cont + poly_cap
    out.box("GatPoly", min(gates[0], cuts[0] - poly_cap), poly0, max(gates[-1] + length, cuts[-1] + cont + poly_cap),
            poly1)
    return poly0, poly1


def _body(out, kind, width, w, tie):
    """The PMOS implant, and the tie ring unless a guard ring drawn around the device takes its place."""
    poly = out.bounds("GatPoly")
    implant = None
    if kind == "pmos":
        reach = _rule("pSD_i")
        implant = (min(-reach, poly[0]), min(-reach, poly[1]), max(width + reach, poly[2]), max(w + reach, poly[3]))
        out.box("pSD", *implant)
    if tie:
        _tie(out, kind, width, w, poly, implant)


def _bars(strips):
    """A gate bar's gap to the diffusion, its height and its ends, joined round the outer strips."""
    strip_half = _rule("V1_a") // 2 + _rule("V1_c")
    contact_gap = max(_rule("Cnt_e"), _rule("Gat_d") + _rule("Cnt_d"))
    bar_height = _rule("Cnt_a") + 2 * _rule("M1_c1")
    reach = strip_half + _rule("M1_b") + bar_height
    return contact_gap, bar_height, strips[0] - reach, strips[-1] + reach


def draw(kind, finger_width, length, fingers, rf=False, device=None, tie=True):
    """Shapes of the device, with the lower left corner of its Activ at the origin."""
    w, l = check(kind, finger_width, length, fingers)
    _named(device)
    cont, to_gate, in_activ = _rule("Cnt_a"), _rule("Cnt_f"), _rule("Cnt_c")
    via = _rule("V1_a")
    m1_space, m1_cap = _rule("M1_b"), _rule("M1_c1")
    out = Drawing()

    # fingers
    pitch = l + 2 * to_gate + cont
    edge = max(in_activ + cont + to_gate, _rule("Act_c"))
    width = 2 * edge + fingers * l + (fingers - 1) * (2 * to_gate + cont)
    out.box("Activ", 0, 0, width, w)
    gates = [edge + k * pitch for k in range(fingers)]
    strips = [gates[0] - to_gate - cont // 2 + k * pitch for k in range(fingers + 1)]

    # source and drain strips, rails
    bottom, top = _strips(out, strips, w)
    _rails(out, strips, bottom, top)

    # gate straps, one above and with rf one below
    contact_gap, bar_height, join_x0, join_x1 = _bars(strips)
    straps = [1, -1] if rf else [1]
    poly_y = {1: None, -1: -_rule("Gat_c")}
    # An rf bar holds a Via1 row at its outer edge whose Metal2 keeps M2.e from the rails
    row_reach = _rule("Mn_e") + _rule("Mn_c") + via + _rule("V1_c")
    for side in straps:
        if side == 1:
            bar0 = max(top + m1_space, w + contact_gap - m1_cap)
            if rf:
                bar0 = max(bar0, top + row_reach - bar_height)
        else:
            bar0 = min(bottom - m1_space, -contact_gap + m1_cap) - bar_height
            if rf:
                bar0 = min(bar0, bottom - row_reach)
        poly0, poly1 = _strap(out, gates, l, bar0 + m1_cap)
        poly_y[side] = poly1 if side == 1 else poly0
        out.box("Metal1", join_x0, bar0, join_x1, bar0 + bar_height)
        if side == 1:
            gate_pin = (join_x0, bar0, join_x1, bar0 + bar_height)
    for x in gates:
        out.box("GatPoly", x, poly_y[-1], x + l, poly_y[1])
    if rf:
        bar_low = poly_y[-1] + _rule("Cnt_d") - m1_cap
        bar_high = poly_y[1] - _rule("Cnt_d") + m1_cap
        out.box("Metal1", join_x0, bar_low + bar_height, join_x0 + bar_height, bar_high - bar_height)
        out.box("Metal1", join_x1 - bar_height, bar_low + bar_height, join_x1, bar_high - bar_height)
    _port(out, "Metal1", "g", *gate_pin)

    _body(out, kind, width, w, tie)
    if device is not None:
        out.label("TEXT", device, strips[0], _down(w // 2))
    return out


# ----------------------------------------------------------------- dual gate
# Two devices of one size in series on one Activ, the lower one's drain and the
# upper one's source being the bare diffusion between their two gates. Each
# finger pair runs source strip, lower gate, shared diffusion, upper gate, drain
# strip, and the next one is mirrored, so the strips alternate s and d as in a
# plain device. The lower gates join a bar above (g), the upper ones a bar below
# (gc), each placed as an rf bar. The shared diffusion is Gat.b long by default,
# since Gat.b1 holds for 3.3 V gates only.

DUAL_PORTS = ("d", "gc", "g", "s")


def draw_dual(kind, finger_width, length, fingers, devices=None, tie=True, shared_length=None):
    """Shapes of the two devices, with the lower left corner of their Activ at the origin.

    devices names the lower and the upper device on the TEXT layer. shared_length is the
    diffusion between the two gates of a pair in metres, Gat.b unless given.
    """
    w, l = check(kind, finger_width, length, fingers)
    if devices is not None:
        if not isinstance(devices, (tuple, list)) or len(devices) != 2:
            raise MosError(f"devices must name the lower and the upper device, got {devices!r}")
        for name in devices:
            _named(name)
    least = _rule("Gat_b")
    shared = least if shared_length is None else _nm(shared_length, "shared diffusion")
    if shared < least:
        raise MosError(f"shared diffusion of {shared / 1000:g} um is below the {least / 1000:g} um of Gat.b")
    cont, to_gate, in_activ = _rule("Cnt_a"), _rule("Cnt_f"), _rule("Cnt_c")
    via = _rule("V1_a")
    m1_space, m1_cap = _rule("M1_b"), _rule("M1_c1")
    out = Drawing()

    # finger pairs
    pair = 2 * l + shared
    pitch = pair + 2 * to_gate + cont
    edge = max(in_activ + cont + to_gate, _rule("Act_c"))
    width = 2 * edge + fingers * pair + (fingers - 1) * (2 * to_gate + cont)
    out.box("Activ", 0, 0, width, w)
    strips = [edge - to_gate - cont // 2 + k * pitch for k in range(fingers + 1)]
    lower, upper = [], []
    for k in range(fingers):
        near = strips[k] + cont // 2 + to_gate
        far = near + l + shared
        (lower if k % 2 == 0 else upper).append(near)
        (upper if k % 2 == 0 else lower).append(far)
    lower.sort()
    upper.sort()

    # source and drain strips, rails
    bottom, top = _strips(out, strips, w)
    _rails(out, strips, bottom, top)

    # gate bars, each held Gat.b off the ends of the other device's gates
    contact_gap, bar_height, join_x0, join_x1 = _bars(strips)
    row_reach = _rule("Mn_e") + _rule("Mn_c") + via + _rule("V1_c")
    end = _rule("Gat_c")
    clear = end + least + _rule("Cnt_d") - m1_cap
    bar0 = max(top + m1_space, w + contact_gap - m1_cap, top + row_reach - bar_height, w + clear)
    _, lower_top = _strap(out, lower, l, bar0 + m1_cap)
    out.box("Metal1", join_x0, bar0, join_x1, bar0 + bar_height)
    _port(out, "Metal1", "g", join_x0, bar0, join_x1, bar0 + bar_height)
    bar1 = min(bottom - m1_space, -contact_gap + m1_cap, bottom - row_reach + bar_height, -clear)
    upper_bottom, _ = _strap(out, upper, l, bar1 - bar_height + m1_cap)
    out.box("Metal1", join_x0, bar1 - bar_height, join_x1, bar1)
    _port(out, "Metal1", "gc", join_x0, bar1 - bar_height, join_x1, bar1)
    for x in lower:
        out.box("GatPoly", x, -end, x + l, lower_top)
    for x in upper:
        out.box("GatPoly", x, upper_bottom, x + l, w + end)

    _body(out, kind, width, w, tie)
    if devices is not None:
        for name, x in zip(devices, strips):
            out.label("TEXT", name, x, _down(w // 2))
    return out


# ----------------------------------------------------------------- cells

def _cell(name, drawing):
    result = gdstk.Cell(name)
    for layer, x0, y0, x1, y1 in drawing.boxes:
        number, datatype = LAYERS[layer]
        result.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number,
                                   datatype=datatype))
    for layer, text, x, y in drawing.labels:
        number, datatype = LAYERS[layer]
        result.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
    return result


def cell(name, kind, finger_width, length, fingers, rf=False, device=None, tie=True):
    """One gdstk cell holding the device, with ports d, g, s and b (b only with its tie)."""
    return _cell(name, draw(kind, finger_width, length, fingers, rf, device, tie))


def dual_cell(name, kind, finger_width, length, fingers, devices=None, tie=True, shared_length=None):
    """One gdstk cell holding the two devices, with ports d, gc, g, s and b (b only with its tie)."""
    return _cell(name, draw_dual(kind, finger_width, length, fingers, devices, tie, shared_length))


def write(path, name, kind, finger_width, length, fingers, rf=False, device=None, tie=True):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell(name, kind, finger_width, length, fingers, rf, device, tie))
    library.write_gds(str(path))


# ----------------------------------------------------------------- reading back

def gates(layout, cell):
    """(width, length) in metres of every gate, GatPoly over Activ, sorted from left to right."""
    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    found = (region("GatPoly") & region("Activ")).merged()
    if found.is_empty():
        raise MosError(f"{cell.name}: no gate, GatPoly over Activ")
    result = []
    for polygon in found.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise MosError(f"{cell.name}: gate at {box} is not a rectangle")
        result.append((box.left, box.height() * layout.dbu * 1e-6, box.width() * layout.dbu * 1e-6))
    return [(width, length) for _, width, length in sorted(result)]
