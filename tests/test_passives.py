# =============================================================================
# test_passives.py   rppd and cap_cmim sizes against the kit
# =============================================================================

import math

import pytest

from bafle import ngspice, passives
from bafle.passives import PassiveError

GRID = 5e-9
RESISTORS = ((2e-6, 10e-6), (0.5e-6, 3.2e-6))     # width, length
CAPACITORS = ((40e-6, 40e-6), (10e-6, 25e-6))
PROBE_HZ = 1e6


# ----------------------------------------------------------------- ngspice decks

def kit_values(tmp_path, name, elements, analysis, measure):
    lines = [f"* {name}   kit passives at typ",
             ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ"]
    names = []
    for k, element in enumerate(elements):
        lines += [f"V{k} n{k} 0 {'dc 0.1' if analysis == 'op' else 'dc 0 ac 1'}",
                  element.format(node=f"n{k}")]
        names.append(f"value_{k}")
    lines += [".control", analysis]
    lines += [f"let value_{k} = {measure.format(source=f'v{k}')}" for k in range(len(elements))]
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    values = ngspice.results(ngspice.run("\n".join(lines), tmp_path, name), names)
    return [values[item] for item in names]


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


# ----------------------------------------------------------------- against the kit

def test_rppd_resistance_matches_the_kit(tmp_path):
    elements = [f"XR{k} {{node}} 0 0 rppd w={w * 1e6:g}u l={l * 1e6:g}u" for k, (w, l) in enumerate(RESISTORS)]
    found = kit_values(tmp_path, "rppd_op.sp", elements, "op", "0.1 / abs(i({source}))")
    for (width, length), resistance in zip(RESISTORS, found):
        assert passives.rppd_resistance(width, length) == pytest.approx(resistance, rel=5e-3)


def test_cmim_capacitance_matches_the_kit(tmp_path):
    elements = [f"XC{k} {{node}} 0 cap_cmim w={w * 1e6:g}u l={l * 1e6:g}u" for k, (w, l) in enumerate(CAPACITORS)]
    found = kit_values(tmp_path, "cmim_ac.sp", elements, f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                       f"abs(imag(i({{source}}))) / (2 * pi * {PROBE_HZ:g})")
    for (width, length), capacitance in zip(CAPACITORS, found):
        assert passives.cmim_capacitance(width, length) == pytest.approx(capacitance, rel=5e-3)


# ----------------------------------------------------------------- inverses

@pytest.mark.parametrize("width, length", RESISTORS + ((1e-6, 47.315e-6),))
def test_rppd_length_round_trip(width, length):
    assert passives.rppd_length(passives.rppd_resistance(width, length), width) == pytest.approx(length, abs=GRID / 2)


@pytest.mark.parametrize("side", [7e-6, 23.455e-6, 40e-6])
def test_cmim_side_round_trip(side):
    assert passives.cmim_side(passives.cmim_capacitance(side, side)) == pytest.approx(side, abs=GRID / 2)


@pytest.mark.parametrize("resistance, width", [(100.0, 2e-6), (1234.5, 0.5e-6), (5e3, 1e-6), (77.7, 3e-6)])
def test_rppd_length_is_on_the_grid(resistance, width):
    length = passives.rppd_length(resistance, width)
    assert on_grid(length)

    # within half a grid step of resistance
    step = passives.rppd_resistance(width, length + GRID) - passives.rppd_resistance(width, length)
    assert abs(passives.rppd_resistance(width, length) - resistance) <= step / 2 * (1 + 1e-9)


@pytest.mark.parametrize("capacitance", [50e-15, 333e-15, 1e-12, 2.5e-12])
def test_cmim_side_is_on_the_grid(capacitance):
    side = passives.cmim_side(capacitance)
    assert on_grid(side)

    # at least the capacitance, and one grid step less falls short
    assert passives.cmim_capacitance(side, side) >= capacitance
    assert passives.cmim_capacitance(side - GRID, side - GRID) < capacitance


def test_cold_end_bypass_reaches_ten_picofarads():
    side = passives.cmim_side(10e-12)
    assert passives.cmim_capacitance(side, side) >= 10e-12


@pytest.mark.parametrize("width", [0.5e-6, 2e-6])
def test_rppd_length_refuses_the_heads_or_less(width):
    heads = 2 * 35e-6 / width
    for resistance in (heads, heads * (1 - 1e-6), heads / 2):
        with pytest.raises(PassiveError, match="heads"):
            passives.rppd_length(resistance, width)


# ----------------------------------------------------------------- garbled inputs

BAD = [None, "x", math.nan, -1, 0]
CALLS = {
    "rppd_resistance width":   lambda bad: passives.rppd_resistance(bad, 10e-6),
    "rppd_resistance length":  lambda bad: passives.rppd_resistance(2e-6, bad),
    "rppd_length resistance":  lambda bad: passives.rppd_length(bad, 2e-6),
    "rppd_length width":       lambda bad: passives.rppd_length(1e3, bad),
    "cmim_capacitance width":  lambda bad: passives.cmim_capacitance(bad, 40e-6),
    "cmim_capacitance length": lambda bad: passives.cmim_capacitance(40e-6, bad),
    "cmim_side capacitance":   lambda bad: passives.cmim_side(bad),
}


@pytest.mark.parametrize("bad", BAD, ids=repr)
@pytest.mark.parametrize("call", CALLS)
def test_garbled_input_is_refused(call, bad):
    with pytest.raises(PassiveError):
        CALLS[call](bad)
