# =============================================================================
# test_peaking.py   shunt-peaking load and series peaking
# =============================================================================

import math

import numpy as np
import pytest

from bafle import ngspice, peaking

R1 = 100.0
CTOT = 200e-15
SWEEP = "ac dec 5 1g 20g"
SWEEP_POINTS = 7


# ----------------------------------------------------------------- ngspice decks

def sweep_lines(node):
    """Frequency and v(node) at every point of the log sweep."""
    lines, names = ["let points = length(frequency)"], ["points"]
    for k in range(SWEEP_POINTS):
        lines += [f"let f_{k} = real(frequency[{k}])",
                  f"let re_{k} = real(v({node})[{k}])",
                  f"let im_{k} = imag(v({node})[{k}])"]
        names += [f"f_{k}", f"re_{k}", f"im_{k}"]
    lines.append("print " + " ".join(names))
    return lines, names


def swept(values):
    assert values["points"] == SWEEP_POINTS, f"ngspice gave {values['points']:g} points"
    frequencies = np.array([values[f"f_{k}"] for k in range(SWEEP_POINTS)])
    found = np.array([complex(values[f"re_{k}"], values[f"im_{k}"]) for k in range(SWEEP_POINTS)])
    return frequencies, found


def shunt_deck(r1, l4, ctot, bandwidth):
    lines = ["* shunt_ac.sp   shunt-peaking load at M3's drain",
             "I1 0 out dc 0 ac 1",
             f"R1 out mid {r1:.12g}",
             f"L4 mid 0 {l4:.12g}",
             f"CTOT out 0 {ctot:.12g}",
             ".control",
             SWEEP]
    printed, names = sweep_lines("out")
    lines += printed
    lines += [f"ac lin 1 {bandwidth:.12g} {bandwidth:.12g}",
              "let edge = mag(v(out))",
              "print edge",
              "pz out 0 out 0 cur pz",
              "let pole1_re = real(pole(1))",
              "let pole1_im = imag(pole(1))",
              "let pole2_re = real(pole(2))",
              "let pole2_im = imag(pole(2))",
              "let zero1_re = real(zero(1))",
              "let zero1_im = imag(zero(1))",
              "print pole1_re pole1_im pole2_re pole2_im zero1_re zero1_im",
              ".endc", ".end", ""]
    names += ["edge", "pole1_re", "pole1_im", "pole2_re", "pole2_im", "zero1_re", "zero1_im"]
    return "\n".join(lines), names


def series_deck(resistance, l3, cgs2, bandwidth):
    lines = ["* series_ac.sp   L3 into Cgs2 from the interstage node",
             "V1 source 0 dc 0 ac 1",
             f"RS source x {resistance:.12g}",
             f"L3 x gate {l3:.12g}",
             f"CGS2 gate 0 {cgs2:.12g}",
             ".control",
             SWEEP]
    printed, names = sweep_lines("gate")
    lines += printed
    lines += [f"ac lin 1 {bandwidth:.12g} {bandwidth:.12g}",
              "let edge = mag(v(gate))",
              "print edge",
              "ac lin 4001 8g 12g",
              "let peak = vecmax(mag(v(gate)))",
              "print peak",
              ".endc", ".end", ""]
    return "\n".join(lines), names + ["edge", "peak"]


# ----------------------------------------------------------------- shunt peaking against ngspice

@pytest.mark.parametrize("l4, complex_poles", [(0.2e-9, False), (0.82e-9, True)], ids=["m_0.1", "m_0.41"])
def test_shunt_load_against_ngspice(l4, complex_poles, tmp_path):
    bandwidth = peaking.shunt_bandwidth(R1, l4, CTOT)
    deck, names = shunt_deck(R1, l4, CTOT, bandwidth)
    values = ngspice.results(ngspice.run(deck, tmp_path / "shunt", "shunt_ac.sp"), names)

    frequencies, found = swept(values)
    assert frequencies[0] == pytest.approx(1e9) and frequencies[-1] == pytest.approx(20e9)
    assert np.allclose(peaking.shunt_magnitude(frequencies, R1, l4, CTOT), np.abs(found), rtol=0.01, atol=0)
    assert np.all(np.abs(peaking.shunt_impedance(frequencies, R1, l4, CTOT) - found) <= 0.01 * np.abs(found))
    assert values["edge"] == pytest.approx(R1 / math.sqrt(2), rel=0.01)

    spice_poles = sorted([complex(values["pole1_re"], values["pole1_im"]),
                          complex(values["pole2_re"], values["pole2_im"])], key=lambda p: (p.real, p.imag))
    poles = sorted(peaking.shunt_poles(R1, l4, CTOT), key=lambda p: (p.real, p.imag))
    for pole, wanted in zip(poles, spice_poles):
        assert abs(pole - wanted) <= 1e-4 * abs(wanted), f"pole {pole:.6g} against {wanted:.6g}"
    assert all((pole.imag != 0) == complex_poles for pole in poles)
    zero = complex(values["zero1_re"], values["zero1_im"])
    assert peaking.shunt_zero(R1, l4) == pytest.approx(zero.real, rel=1e-4) and zero.imag == 0


# ----------------------------------------------------------------- shunt peaking by hand

def test_bandwidth_extension_by_hand():
    # R1 = 100 ohm, Ctot = 200 fF, L4 = 0.82 nH, so m = 0.82e-9 / (100^2 * 200e-15) = 0.41.
    # Plain R1 || Ctot: f3dB = 1/(2 pi 100 * 200e-15) = 7.958 GHz, where |Z| = 100/sqrt(2) = 70.71 ohm.
    # Shunt peaked at that frequency (x = w R1 Ctot = 1):
    #   |Z/R1|^2 = (1 + m^2 x^2) / ((1 - m x^2)^2 + x^2) = 1.1681 / (0.3481 + 1) = 0.8665,
    #   so |Z| = 93.08 ohm.
    # Its own -3 dB point: m^2 x^4 + (1 - 2m - 2m^2) x^2 - 1 = 0.1681 x^4 - 0.1562 x^2 - 1 = 0,
    #   x^2 = (0.1562 + sqrt(0.1562^2 + 4 * 0.1681)) / (2 * 0.1681) = (0.1562 + 0.8348) / 0.3362 = 2.948,
    #   x = 1.717, so f3dB = 1.717 * 7.958 GHz = 13.66 GHz.
    l4 = 0.82e-9
    assert peaking.peaking_ratio(R1, l4, CTOT) == pytest.approx(0.41, rel=1e-9)
    corner = peaking.rc_bandwidth(R1, CTOT)
    assert corner == pytest.approx(7.958e9, rel=1e-4)
    assert peaking.shunt_magnitude(corner, R1, l4, CTOT) == pytest.approx(93.08, rel=1e-4)
    assert peaking.shunt_bandwidth(R1, l4, CTOT) == pytest.approx(13.66e9, rel=1e-3)
    assert peaking.shunt_bandwidth(R1, l4, CTOT) / corner == pytest.approx(1.717, rel=1e-3)


def test_shunt_load_at_dc_is_r1():
    assert peaking.shunt_impedance(0.0, R1, 0.82e-9, CTOT) == R1
    assert peaking.shunt_magnitude(0.0, R1, 0.82e-9, CTOT) == R1


@pytest.mark.parametrize("m, complex_poles", [(0.25 * (1 - 1e-6), False), (0.25 * (1 + 1e-6), True)])
def test_poles_either_side_of_a_quarter(m, complex_poles):
    first, second = peaking.shunt_poles(R1, m * R1 ** 2 * CTOT, CTOT)
    if complex_poles:
        assert first.imag > 0 and second == pytest.approx(first.conjugate(), rel=1e-12)
    else:
        assert first.imag == 0 and second.imag == 0
        assert second.real < first.real < 0


@pytest.mark.parametrize("m", [0.0, 0.1, 0.41, 0.71, 2.0])
def test_shunt_bandwidth_meets_half_power(m):
    l4 = max(m, 1e-12) * R1 ** 2 * CTOT
    bandwidth = peaking.shunt_bandwidth(R1, l4, CTOT)
    assert peaking.shunt_magnitude(bandwidth, R1, l4, CTOT) == pytest.approx(R1 / math.sqrt(2), rel=1e-9)


# ----------------------------------------------------------------- series peaking

def test_series_peaking_against_ngspice(tmp_path):
    resistance, l3, cgs2 = 100.0, 2e-9, 100e-15
    bandwidth = peaking.series_bandwidth(resistance, l3, cgs2)
    deck, names = series_deck(resistance, l3, cgs2, bandwidth)
    values = ngspice.results(ngspice.run(deck, tmp_path / "series", "series_ac.sp"), names)

    frequencies, found = swept(values)
    assert np.all(np.abs(peaking.series_transfer(frequencies, resistance, l3, cgs2) - found) <= 0.01 * np.abs(found))
    assert values["edge"] == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert peaking.series_peaking(resistance, l3, cgs2)[0] == pytest.approx(values["peak"], rel=1e-4)


def test_series_peaking_by_hand():
    # Rs = 100 ohm, L3 = 2 nH, Cgs2 = 100 fF.
    # f0 = 1/(2 pi sqrt(2e-9 * 100e-15)) = 1/(2 pi * 1.4142e-11) = 11.254 GHz.
    # Q = sqrt(2e-9 / 100e-15) / 100 = 141.42 / 100 = 1.4142, which is also |H(f0)|.
    # Peak: Q / sqrt(1 - 1/(4 Q^2)) = 1.4142 / sqrt(0.875) = 1.5119 (3.59 dB)
    #   at f0 sqrt(1 - 1/(2 Q^2)) = 11.254 GHz * sqrt(0.75) = 9.746 GHz.
    resistance, l3, cgs2 = 100.0, 2e-9, 100e-15
    assert peaking.series_resonance(l3, cgs2) == pytest.approx(11.254e9, rel=1e-4)
    assert peaking.series_quality(resistance, l3, cgs2) == pytest.approx(1.4142, rel=1e-4)
    assert abs(peaking.series_transfer(11.254e9, resistance, l3, cgs2)) == pytest.approx(1.4142, rel=1e-3)
    gain, frequency = peaking.series_peaking(resistance, l3, cgs2)
    assert gain == pytest.approx(1.5119, rel=1e-4)
    assert frequency == pytest.approx(9.746e9, rel=1e-3)

    # The closed form peak against the largest value of a fine sweep.
    sweep = np.linspace(8e9, 12e9, 40001)
    magnitude = np.abs(peaking.series_transfer(sweep, resistance, l3, cgs2))
    assert gain == pytest.approx(magnitude.max(), rel=1e-9)
    assert frequency == pytest.approx(sweep[magnitude.argmax()], abs=0.2e6)


def test_series_bandwidth_by_hand():
    # Rs = 100 ohm, Cgs2 = 100 fF: plain RC corner 1/(2 pi * 100 * 100e-15) = 15.915 GHz.
    # n = L3 / (Rs^2 Cgs2). The edge solves n^2 x^4 + (1 - 2n) x^2 - 1 = 0 with x = w Rs Cgs2.
    # L3 = 0.5 nH, n = 0.5: 0.25 x^4 - 1 = 0, x^2 = 2, x = 1.4142, f3dB = 22.508 GHz.
    # L3 = 2 nH, n = 2: 4 x^4 - 3 x^2 - 1 = 0, x^2 = (3 + 5)/8 = 1, so the peaking gives nothing back.
    assert peaking.rc_bandwidth(100.0, 100e-15) == pytest.approx(15.915e9, rel=1e-4)
    assert peaking.series_bandwidth(100.0, 0.5e-9, 100e-15) == pytest.approx(22.508e9, rel=1e-4)
    assert peaking.series_bandwidth(100.0, 2e-9, 100e-15) == pytest.approx(15.915e9, rel=1e-4)


@pytest.mark.parametrize("scale, peaked", [(1 - 1e-4, False), (1 + 1e-4, True)])
def test_series_peaking_either_side_of_flat(scale, peaked):
    # L3 = 0.5 nH with Rs = 100 ohm and Cgs2 = 100 fF puts Q at 1/sqrt(2) exactly.
    gain, frequency = peaking.series_peaking(100.0, 0.5e-9 * scale, 100e-15)
    if peaked:
        assert gain > 1 and frequency > 0
    else:
        assert gain == 1 and frequency == 0


@pytest.mark.parametrize("order", [(0.5e-9 * (1 - 1e-4), 2e-9), (2e-9, 0.5e-9 * (1 - 1e-4))])
def test_series_peaking_keeps_each_value_in_an_array(order):
    gains, frequencies = peaking.series_peaking(100.0, np.array(order), 100e-15)
    for l3, gain, frequency in zip(order, gains, frequencies):
        assert (gain, frequency) == pytest.approx(peaking.series_peaking(100.0, l3, 100e-15))


# ----------------------------------------------------------------- bad values

@pytest.mark.parametrize("arguments, words", [
    ((None, 0.82e-9, CTOT), "r1 is missing"),
    ((R1, None, CTOT), "l4 is missing"),
    ((R1, 0.82e-9, None), "ctot is missing"),
    ((-R1, 0.82e-9, CTOT), "r1 must be positive"),
    ((R1, -0.82e-9, CTOT), "l4 must be positive"),
    ((R1, 0.82e-9, 0.0), "ctot must be positive"),
    (("100", 0.82e-9, CTOT), "r1 must be a number"),
    ((R1, True, CTOT), "l4 must be a number"),
    ((R1, 0.82e-9, float("nan")), "ctot must be finite"),
])
def test_bad_shunt_values_fail_by_name(arguments, words):
    for function in (peaking.shunt_poles, peaking.shunt_bandwidth, peaking.peaking_ratio):
        with pytest.raises(peaking.PeakingError, match=words):
            function(*arguments)
    with pytest.raises(peaking.PeakingError, match=words):
        peaking.shunt_impedance(1e9, *arguments)


@pytest.mark.parametrize("frequency, words", [
    (None, "frequency is missing"),
    (-1e9, "frequency must be zero or positive"),
    ("1 GHz", "frequency must be a number"),
    ([1e9, float("inf")], "frequency must be finite"),
])
def test_bad_frequency_fails_by_name(frequency, words):
    with pytest.raises(peaking.PeakingError, match=words):
        peaking.shunt_magnitude(frequency, R1, 0.82e-9, CTOT)
    with pytest.raises(peaking.PeakingError, match=words):
        peaking.series_transfer(frequency, 100.0, 2e-9, 100e-15)


@pytest.mark.parametrize("arguments, words", [
    ((None, 2e-9, 100e-15), "source_resistance is missing"),
    ((100.0, -2e-9, 100e-15), "l3 must be positive"),
    ((100.0, 2e-9, "100f"), "cgs2 must be a number"),
])
def test_bad_series_values_fail_by_name(arguments, words):
    for function in (peaking.series_peaking, peaking.series_bandwidth, peaking.series_quality):
        with pytest.raises(peaking.PeakingError, match=words):
            function(*arguments)
