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

def kit_values(tmp_path, name, elements, analysis, measure, corner="typ", temperature=27.0):
    lines = [f"* {name}   kit passives at {corner}",
             f".lib cornerRES.lib res_{corner}",
             f".lib cornerCAP.lib cap_{corner}",
             f".temp {temperature:g}"]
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


CORNERS = [("wcs", 85.0), ("bcs", -40.0), ("typ", 85.0)]


@pytest.mark.parametrize("corner, temperature", CORNERS)
def test_rppd_at_a_corner_and_temperature_matches_the_kit(tmp_path, corner, temperature):
    elements = [f"XR{k} {{node}} 0 0 rppd w={w * 1e6:g}u l={l * 1e6:g}u" for k, (w, l) in enumerate(RESISTORS)]
    found = kit_values(tmp_path, "rppd_op.sp", elements, "op", "0.1 / abs(i({source}))", corner, temperature)
    for (width, length), resistance in zip(RESISTORS, found):
        assert passives.rppd_resistance(width, length, corner, temperature) == pytest.approx(resistance, rel=5e-3)
    # the corner moves the body by 10 %, far beyond the tolerance
    if corner != "typ":
        assert abs(passives.rppd_resistance(*RESISTORS[0], corner) / passives.rppd_resistance(*RESISTORS[0]) - 1) > 0.09


@pytest.mark.parametrize("corner, temperature", CORNERS)
def test_cmim_at_a_corner_and_temperature_matches_the_kit(tmp_path, corner, temperature):
    elements = [f"XC{k} {{node}} 0 cap_cmim w={w * 1e6:g}u l={l * 1e6:g}u" for k, (w, l) in enumerate(CAPACITORS)]
    found = kit_values(tmp_path, "cmim_ac.sp", elements, f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                       f"abs(imag(i({{source}}))) / (2 * pi * {PROBE_HZ:g})", corner, temperature)
    for (width, length), capacitance in zip(CAPACITORS, found):
        assert passives.cmim_capacitance(width, length, corner, temperature) == pytest.approx(capacitance, rel=5e-3)


@pytest.mark.parametrize("call", [lambda: passives.rppd_resistance(2e-6, 10e-6, "nokit"),
                                  lambda: passives.cmim_capacitance(40e-6, 40e-6, "slow"),
                                  lambda: passives.rppd_resistance(2e-6, 10e-6, "typ", "hot"),
                                  lambda: passives.cmim_capacitance(40e-6, 40e-6, "typ", math.nan)])
def test_unknown_corner_or_temperature_is_refused(call):
    with pytest.raises(PassiveError):
        call()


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


def test_cold_end_bypass_reaches_ten_picofarads_in_two_squares():
    count, side = passives.cmim_instances(10e-12)
    assert (count, side) == (2, pytest.approx(57.685e-6, abs=GRID / 2))
    assert count * passives.cmim_capacitance(side, side) >= 10e-12


# ----------------------------------------------------------------- MIM.g

def test_largest_square_is_75_um():
    largest = passives.cmim_capacitance(75e-6, 75e-6)
    assert passives.cmim_side(largest) == pytest.approx(75e-6, abs=GRID / 2)
    assert passives.cmim_instances(largest) == (1, pytest.approx(75e-6, abs=GRID / 2))


def test_one_step_past_75_um_is_refused_or_split():
    just_past = passives.cmim_capacitance(75.005e-6, 75.005e-6)
    with pytest.raises(PassiveError, match="MIM.g"):
        passives.cmim_side(just_past)
    count, side = passives.cmim_instances(just_past)
    assert count == 2 and side <= 75e-6
    assert count * passives.cmim_capacitance(side, side) >= just_past


@pytest.mark.parametrize("capacitance, count", [(20e-12, 3), (25.3e-12, 3), (25.4e-12, 4)])
def test_large_capacitors_split_into_the_fewest_squares(capacitance, count):
    found, side = passives.cmim_instances(capacitance)
    assert found == count and side <= passives.CMIM_MAX_SIDE
    assert found * passives.cmim_capacitance(side, side) >= capacitance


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
    "cmim_instances capacitance": lambda bad: passives.cmim_instances(bad),
}


@pytest.mark.parametrize("bad", BAD, ids=repr)
@pytest.mark.parametrize("call", CALLS)
def test_garbled_input_is_refused(call, bad):
    with pytest.raises(PassiveError):
        CALLS[call](bad)
