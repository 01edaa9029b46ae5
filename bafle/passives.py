# =============================================================================
# passives.py   rppd and cap_cmim sizes from their values
# =============================================================================

import math

from bafle.values import positive

# Typical values of the kit's rppd and cap_cmim models
RPPD_SHEET = 260.0              # ohm per square, res_typ
RPPD_WIDTH_GAIN = 12e-9         # 6 nm from the subcircuit and 6 nm from the model
RPPD_CONTACT = 35e-6            # ohm m, for each of the two heads
CMIM_AREA = 1.5e-3              # F/m^2, cap_typ
CMIM_PERIMETER = 40e-12         # F/m
GRID = 5e-9

# Corners and temperature, as cornerRES and cornerCAP and the models read them
RPPD_SHEETS = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
CMIM_AREA_SCALES = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}     # the sidewall term is not scaled
NOMINAL_TEMP = 27.0             # C, tnom of r3_cmc and cmim_core
RPPD_TC1 = 170e-6               # body, per K
RPPD_TC2 = 0.4e-6               # body, per K^2
RPPD_CONTACT_TC1 = -950e-6      # heads, per K
CMIM_TC1 = 3.6e-6               # per K
CMIM_TC2 = 2e-9                 # per K^2

# MIM.g allows 5625 um^2 for one device, so a larger capacitor is split into equal squares
CMIM_MAX_SIDE = 75e-6


class PassiveError(ValueError):
    pass


def _positive(name, value):
    return float(positive(name, value, PassiveError))


def _corner(name, corner, table):
    if corner not in table:
        raise PassiveError(f"{name} corner {corner!r} is not one of {', '.join(table)}")
    return table[corner]


def _temperature(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PassiveError(f"temperature must be a number in C, got {value!r}")
    return float(value) - NOMINAL_TEMP


def _snap(value):
    return round(value / GRID) * GRID


def _snap_up(value):
    return math.ceil(round(value / GRID, 6)) * GRID


def rppd_resistance(width, length, corner="typ", temperature=NOMINAL_TEMP):
    width, length = _positive("width", width), _positive("length", length)
    sheet = _corner("rppd", corner, RPPD_SHEETS)
    rise = _temperature(temperature)
    body = sheet * length / (width + RPPD_WIDTH_GAIN) * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise ** 2)
    return body + 2 * RPPD_CONTACT / width * (1 + RPPD_CONTACT_TC1 * rise)


def rppd_length(resistance, width):
    """Body length on the 5 nm grid that gives a resistance at a width, at typ and 27 C."""
    resistance, width = _positive("resistance", resistance), _positive("width", width)
    heads = 2 * RPPD_CONTACT / width
    length = _snap((resistance - heads) * (width + RPPD_WIDTH_GAIN) / RPPD_SHEET)
    if length < GRID:
        raise PassiveError(f"{resistance:g} ohm leaves no body beside the {heads:g} ohm of the heads "
                           f"at {width * 1e6:g} um")
    return length


def cmim_capacitance(width, length, corner="typ", temperature=NOMINAL_TEMP):
    width, length = _positive("width", width), _positive("length", length)
    scale = _corner("cap_cmim", corner, CMIM_AREA_SCALES)
    rise = _temperature(temperature)
    plates = CMIM_AREA * scale * width * length + CMIM_PERIMETER * 2 * (width + length)
    return plates * (1 + CMIM_TC1 * rise + CMIM_TC2 * rise ** 2)


def cmim_side(capacitance):
    """Side of the square cap_cmim on the 5 nm grid that gives at least a capacitance, at most CMIM_MAX_SIDE."""
    capacitance = _positive("capacitance", capacitance)
    side = (-4 * CMIM_PERIMETER + math.sqrt(16 * CMIM_PERIMETER ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)
    side = _snap_up(side)
    if side > CMIM_MAX_SIDE + GRID / 2:
        raise PassiveError(f"{capacitance * 1e12:g} pF needs a {side * 1e6:g} um square, above the "
                           f"{CMIM_MAX_SIDE * 1e6:g} um of one cap_cmim (MIM.g)")
    return side


def cmim_instances(capacitance):
    """The fewest equal squares, each within CMIM_MAX_SIDE, that give a capacitance: count and side."""
    capacitance = _positive("capacitance", capacitance)
    largest = cmim_capacitance(CMIM_MAX_SIDE, CMIM_MAX_SIDE)
    count = max(1, math.ceil(capacitance / largest * (1 - 1e-12)))
    return count, cmim_side(capacitance / count)
