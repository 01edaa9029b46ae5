# =============================================================================
# layout/rppd.py   straight rppd resistor with contacted heads
# =============================================================================

from ..passives import PassiveError
from ..reading import ExtractError, region
from .drawing import Drawing, down as _down, nanometres, rule as _rule, up as _up
from .layers import RULES
from .spiral import substrate_tie

PORTS = ("a", "b", "sub")

# Space from the resistor's EXTBlock down to the substrate tie's pSD, well above EXTB.c
TIE_CLEARANCE = 500


def _nm(name, value):
    return nanometres(value, f"rppd {name}", PassiveError)


def _box(out, layer, x0, y0, x1, y1):
    out.box(layer, x0, y0, x1, y1)


def head_length():
    """GatPoly beyond each end of the body, in nm: the gap to the contacts, one contact and its enclosure."""
    return _rule("Rppd_c") + _rule("Cnt_a") + _rule("Cnt_d")


def draw(width, length):
    """Shapes of an rppd whose body (PolyRes under SalBlock) spans x 0 to length and y 0 to width."""
    w, l = _nm("width", width), _nm("length", length)
    if w < _rule("Rppd_a"):
        raise PassiveError(f"rppd width {w / 1000:g} um is under the {RULES['Rppd_a']:g} um of Rppd.a")
    if l < _rule("Rppd_e"):
        raise PassiveError(f"rppd length {l / 1000:g} um is under the {RULES['Rppd_e']:g} um of Rppd.e")

    out = Drawing()
    head = head_length()
    gap, cut, space, enclosure = _rule("Rppd_c"), _rule("Cnt_a"), _rule("Cnt_b"), _rule("Cnt_d")

    # body and markers
    _box(out, "GatPoly", -head, 0, l + head, w)
    _box(out, "PolyRes", 0, 0, l, w)
    _box(out, "SalBlock", 0, -_rule("Sal_c"), l, w + _rule("Sal_c"))
    _box(out, "pSD", -head - _rule("Rppd_b"), -_rule("Rppd_b"), l + head + _rule("Rppd_b"), w + _rule("Rppd_b"))
    extension = _rule("Rppd_d")
    _box(out, "EXTBlock", -head - extension, -extension, l + head + extension, w + extension)

    # contacts, one row across each head
    count = (w - 2 * enclosure + space) // (cut + space)
    extent = count * cut + (count - 1) * space
    y_first = (w - extent) // 2 // 5 * 5
    for x0 in (-gap - cut, l + gap):
        for index in range(count):
            y0 = y_first + index * (cut + space)
            _box(out, "Cont", x0, y0, x0 + cut, y0 + cut)

    # Metal1 pads, stretched outward until they meet M1.d
    rim = _rule("M1_c1")
    pad_height = extent + 2 * rim
    pad_length = max(cut + 2 * rim, _up(RULES["M1_d"] * 1e6 / pad_height))
    pads = {"a": (-gap - cut - rim - (pad_length - cut - 2 * rim), -gap + rim),
            "b": (l + gap - rim, l + gap + cut + rim + (pad_length - cut - 2 * rim))}
    for port, (x0, x1) in pads.items():
        for layer in ("Metal1", "Metal1pin"):
            _box(out, layer, x0, y_first - rim, x1, y_first + extent + rim)
        out.label("Metal1text", port, _down((x0 + x1) / 2) / 1000, _down(y_first + extent / 2) / 1000)

    # substrate tie below, for the model's third terminal
    tie_top = -extension - TIE_CLEARANCE
    substrate_tie(out, (-head + 300) / 1000, (tie_top - 800) / 1000, "sub")
    return out


def cell(width, length, name):
    """A gdstk cell holding one rppd of the given body width and length, in metres."""
    return draw(width, length).cell(name)


def measure(layout, cell):
    """Body width and length in metres, read from the drawn layers as the kit's decks find the body."""
    body = region(layout, cell, "PolyRes")
    for layer in ("GatPoly", "pSD", "SalBlock", "EXTBlock"):
        body &= region(layout, cell, layer)
    body.merge()
    if body.count() != 1 or not body.is_box():
        raise ExtractError(f"{cell.name}: {body.count()} rppd bodies, where one straight body is needed")
    heads = (region(layout, cell, "GatPoly") - body).merged()
    if heads.count() != 2:
        raise ExtractError(f"{cell.name}: {heads.count()} rppd heads, where two are needed")
    box, first, second = body.bbox(), *(polygon.bbox() for polygon in heads.each())
    along_x = first.center().y == second.center().y
    dbu = layout.dbu * 1e-6
    length, width = (box.width(), box.height()) if along_x else (box.height(), box.width())
    return width * dbu, length * dbu
