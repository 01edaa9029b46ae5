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


class PassiveError(ValueError):
    pass


def _positive(name, value):
    return float(positive(name, value, PassiveError))


def _snap(value):
    return round(value / GRID) * GRID


def _snap_up(value):
    return math.ceil(round(value / GRID, 6)) * GRID


def rppd_resistance(width, length):
    width, length = _positive("width", width), _positive("length", length)
    return RPPD_SHEET * length / (width + RPPD_WIDTH_GAIN) + 2 * RPPD_CONTACT / width


def rppd_length(resistance, width):
    """Body length on the 5 nm grid that gives a resistance at a width."""
    resistance, width = _positive("resistance", resistance), _positive("width", width)
    heads = 2 * RPPD_CONTACT / width
    length = _snap((resistance - heads) * (width + RPPD_WIDTH_GAIN) / RPPD_SHEET)
    if length < GRID:
        raise PassiveError(f"{resistance:g} ohm leaves no body beside the {heads:g} ohm of the heads "
                           f"at {width * 1e6:g} um")
    return length


def cmim_capacitance(width, length):
    width, length = _positive("width", width), _positive("length", length)
    return CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)


def cmim_side(capacitance):
    """Side of the square cap_cmim on the 5 nm grid that gives at least a capacitance."""
    capacitance = _positive("capacitance", capacitance)
    side = (-4 * CMIM_PERIMETER + math.sqrt(16 * CMIM_PERIMETER ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)
    return _snap_up(side)
