# =============================================================================
# layout/cap_cmim.py   square MIM capacitor between Metal5 and TopMetal1
# =============================================================================

import math

from ..passives import CMIM_MAX_SIDE, PassiveError
from ..reading import ExtractError, region
from .drawing import NM, Drawing, down as _down, nanometres, rule as _rule, up as _up
from .layers import RULES

PORTS = ("PLUS", "MINUS")


def _box(out, layer, x0, y0, x1, y1):
    out.box(layer, x0, y0, x1, y1)


def min_side():
    """Least square side in nm that meets MIM.a, MIM.f and holds one via.

    The kit's own least side, 1.14 um, is MIM.a alone; its square holds 1.2996 um^2, which MIM.f refuses.
    """
    area = _up(math.sqrt(RULES["Mim_f"]) * 1000)
    return max(_rule("Mim_a"), area, 2 * _rule("Mim_d") + _rule("TV1_a"))


def max_side():
    side = round(CMIM_MAX_SIDE / NM)
    if side * side > RULES["Mim_g"] * 1e6:
        raise PassiveError(f"CMIM_MAX_SIDE of {side / 1000:g} um exceeds the {RULES['Mim_g']:g} um^2 of MIM.g")
    return side


def _side(value):
    side = nanometres(value, "cap_cmim side", PassiveError)
    if side > max_side():
        raise PassiveError(f"cap_cmim side of {side / 1000:g} um is above the {max_side() / 1000:g} um of one "
                           f"device: MIM.g allows {RULES['Mim_g']:g} um^2")
    if side < min_side():
        raise PassiveError(f"cap_cmim side of {side / 1000:g} um is under the {min_side() / 1000:g} um that "
                           f"MIM.a, MIM.f and one via allow")
    return side


def _vias(side):
    """Lower left corners along one side of the Vmim array, in nm from the MIM's edge."""
    size, space = _rule("TV1_a"), _rule("TV1_b")
    count = (side - 2 * _rule("Mim_d") + space) // (size + space)
    extent = count * size + (count - 1) * space
    first = _down((side - extent) / 2)
    return [first + index * (size + space) for index in range(count)]


def draw(side):
    """Shapes of a square cap_cmim whose MIM spans 0 to side in x and y."""
    s = _side(side)
    out = Drawing()

    # plates
    _box(out, "MIM", 0, 0, s, s)
    rim = _rule("Mim_c")
    _box(out, "Metal5", -rim, -rim, s + rim, s + rim)
    top = max(s, _rule("TM1_a"))
    low = -_down((top - s) / 2)
    _box(out, "TopMetal1", low, low, low + top, low + top)

    # top plate vias
    size = _rule("TV1_a")
    corners = _vias(s)
    for x0 in corners:
        for y0 in corners:
            _box(out, "Vmim", x0, y0, x0 + size, y0 + size)

    # pins: the whole top plate, and the bottom plate's rim on the left
    middle = _down(s / 2)
    _box(out, "TopMetal1pin", low, low, low + top, low + top)
    out.label("TopMetal1text", "PLUS", middle / 1000, middle / 1000)
    _box(out, "Metal5pin", -rim, 0, 0, s)
    out.label("Metal5text", "MINUS", _down(-rim / 2) / 1000, middle / 1000)
    return out


def cell(side, name):
    """A gdstk cell holding one square cap_cmim of the given side, in metres."""
    return draw(side).cell(name)


def measure(layout, cell):
    """Side in metres of the one square MIM of a cell."""
    plate = region(layout, cell, "MIM").merged()
    if plate.count() != 1 or not plate.is_box():
        raise ExtractError(f"{cell.name}: {plate.count()} MIM plates, where one rectangle is needed")
    box = plate.bbox()
    if box.width() != box.height():
        raise ExtractError(f"{cell.name}: MIM is {box.width()} by {box.height()} database units, "
                                   f"not square")
    return box.width() * layout.dbu * 1e-6
