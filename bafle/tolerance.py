# =============================================================================
# tolerance.py   ten percent L and R cases of the LNA
# =============================================================================

import copy
import dataclasses

import numpy as np

from bafle import bias, passives, rf
from bafle.values import positive

RESISTORS = bias.ELEMENTS_R + bias.SET_RESISTORS
SHIFT_LIMIT_DB = 1.0


class ToleranceError(ValueError):
    pass


# ----------------------------------------------------------------- cases

@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    label: str              # as the rows of the paper's Table 1 read
    inductance: float       # scale of every spiral's Wheeler inductance
    resistance: float       # scale of every rppd

    @property
    def nominal(self):
        return self.inductance == 1.0 and self.resistance == 1.0


CASES = (
    Case("nominal",         "designed LNA",      1.0, 1.0),
    Case("l_minus",         "L -10%",            0.9, 1.0),
    Case("l_minus_r_minus", "L -10% & R -10%",   0.9, 0.9),
    Case("l_minus_r_plus",  "L -10% & R +10%",   0.9, 1.1),
    Case("l_plus",          "L +10%",            1.1, 1.0),
    Case("l_plus_r_minus",  "L +10% & R -10%",   1.1, 0.9),
    Case("l_plus_r_plus",   "L +10% & R +10%",   1.1, 1.1),
)


def case(name):
    for item in CASES:
        if item.name == name:
            return item
    raise ToleranceError(f"{name!r} is not a tolerance case; the cases are {', '.join(item.name for item in CASES)}")


def _scale(name, value):
    return float(positive(name, value, ToleranceError))


# ----------------------------------------------------------------- scaled resistors

def _resistor(sizes, name):
    table = sizes.get("resistor") if isinstance(sizes, dict) else None
    if not isinstance(table, dict):
        raise ToleranceError("the sizes table has no resistor table")
    entry = table.get(name)
    if not isinstance(entry, dict):
        raise ToleranceError(f"the sizes table has no resistor {name}")
    for key in ("ohm", "w_um", "l_um"):
        if key not in entry:
            raise ToleranceError(f"resistor {name} has no {key}")
        _scale(f"resistor {name} {key}", entry[key])
    return entry


def drawn_resistance(sizes, name):
    """The kit's typical resistance of one rppd at its drawn width and length, in ohm."""
    entry = _resistor(sizes, name)
    return passives.rppd_resistance(entry["w_um"] * 1e-6, entry["l_um"] * 1e-6)


def scaled_sizes(sizes, scale):
    """A copy of the sizes table with every rppd drawn anew at its own width for scale times its value."""
    scale = _scale("resistance scale", scale)
    result = copy.deepcopy(sizes)
    for name in RESISTORS:
        entry = _resistor(result, name)
        value = scale * entry["ohm"]
        try:
            length = passives.rppd_length(value, entry["w_um"] * 1e-6)
        except passives.PassiveError as error:
            raise ToleranceError(f"resistor {name} at {scale:g} times: {error}") from None
        entry["ohm"] = float(f"{value:.6g}")
        entry["l_um"] = float(f"{length * 1e6:.6g}")
    return result


def scaled_design(design, sizes):
    """The sized bias with RK, RG3, R1 and R2 as a sizes table draws them, for bias.operating_point.

    The devices and currents stay as sized, so the operating point moves with the resistors alone.
    """
    values = {name: drawn_resistance(sizes, name) for name in ("rk", "rg3", "r1", "r2")}
    elements = dict(design.choices.elements)
    first_load = design.first_load - elements["r2"] + values["r2"]
    load_resistance = design.load_resistance - elements["r1"] + values["r1"]
    elements.update(r1=values["r1"], r2=values["r2"])
    return dataclasses.replace(design, choices=dataclasses.replace(design.choices, elements=elements),
                               resistors={"rk": values["rk"], "rg3": values["rg3"]}, first_load=first_load,
                               load_resistance=load_resistance)


# ----------------------------------------------------------------- figures

def figures(response):
    """Least and greatest S21 and NF, and the greatest S11 and S22, over the band in dB."""
    result = rf.band_figures(response.frequency, response.s11, response.s21, response.s22)
    noise = np.asarray(response.nf_db, dtype=float)
    if noise.shape != np.shape(response.frequency) or not np.all(np.isfinite(noise)):
        raise ToleranceError("the noise figure is missing, garbled or not on the S-parameters' frequencies")
    inside = noise[rf.in_band(response.frequency)]
    return {"s21_min_db": result["s21_min_db"], "s21_max_db": result["s21_max_db"],
            "s11_max_db": result["s11_max_db"], "s22_max_db": result["s22_max_db"],
            "nf_min_db": float(inside.min()), "nf_max_db": float(inside.max())}


def shift(low, high, nominal_low, nominal_high):
    """The moves of the low and the high end of a range from the nominal range."""
    moves = (float(low) - float(nominal_low), float(high) - float(nominal_high))
    if not all(np.isfinite(moves)):
        raise ToleranceError(f"a range end is not a number: {low!r} to {high!r} against "
                             f"{nominal_low!r} to {nominal_high!r}")
    return moves


def shifts(found, nominal):
    """The S21 and NF range ends' moves of one case's figures from the nominal figures."""
    return {figure: shift(found[f"{figure}_min_db"], found[f"{figure}_max_db"], nominal[f"{figure}_min_db"],
                          nominal[f"{figure}_max_db"]) for figure in ("s21", "nf")}


def within(moves, limit=SHIFT_LIMIT_DB):
    """True where both ends of a range moved by no more than the limit."""
    return all(abs(move) <= limit for move in moves)


def largest(moves):
    """(case name, move) of the largest end move in size among {case name: (low move, high move)}."""
    if not moves:
        raise ToleranceError("no shifts to compare")
    ends = [(name, move) for name, pair in moves.items() for move in pair]
    return max(ends, key=lambda item: abs(item[1]))
