# =============================================================================
# test_matching.py   Miller transform and gate network
# =============================================================================

import cmath
import math

import numpy as np
import pytest

from bafle import matching, ngspice

NETWORK = {"cc1": 1.2e-12, "l1": 0.8e-9, "lg": 1.5e-9, "cg": 10e-12, "rb": 5e3, "rf": 400.0, "cf": 250e-15,
           "gain": -4.0, "cgs1": 120e-15, "ls": 0.3e-9, "gm": 40e-3}
BAND = {"3g": (3e9, 0), "6g": (6e9, 3), "10g": (10e9, 7)}     # points of ac lin 8 3g 10g
LEAD_RESISTANCE = 1e3


def close(found, wanted, magnitude=0.02, degrees=2.0):
    ratio = found / wanted
    return abs(abs(ratio) - 1) <= magnitude and abs(math.degrees(cmath.phase(ratio))) <= degrees


# ----------------------------------------------------------------- against ngspice

def gate_deck(values, lead_corner, image):
    """Two copies of the gate network, the first with Rf-Cf to an ideal drain, the second with Rp and Cp."""
    text = {key: f"{value:.12g}" for key, value in values.items() if key != "gain"}
    lines = ["* matching_ac.sp   gate network of M1 with its feedback and with the Miller image",
             "V1 in1 0 dc 0 ac 1",
             "V2 in2 0 dc 0 ac 1"]
    for n in ("1", "2"):
        lines += [f"CC1_{n} in{n} a{n} {text['cc1']}",
                  f"L1_{n} a{n} g{n} {text['l1']}",
                  f"LG{n} g{n} cold{n} {text['lg']}",
                  f"CG{n} cold{n} 0 {text['cg']}",
                  f"RB{n} cold{n} 0 {text['rb']}",
                  f"CGS{n} g{n} s{n} {text['cgs1']}",
                  f"LS{n} s{n} 0 {text['ls']}"]

    # drain on an ideal gain
    lines += [f"GM1 d1 s1 g1 s1 {text['gm']}",
              f"RF1 d1 mid1 {text['rf']}",
              f"CF1 mid1 g1 {text['cf']}"]
    if lead_corner is None:
        lines += [f"E1 d1 0 g1 0 {values['gain']:.12g}"]
    else:
        capacitance = 1 / (2 * math.pi * lead_corner * LEAD_RESISTANCE)
        lines += [f"E1 x1 0 g1 0 {values['gain']:.12g}",
                  f"CLEAD x1 y1 {capacitance:.12g}",
                  f"RLEAD y1 0 {LEAD_RESISTANCE:.12g}",
                  "EBUFFER d1 0 y1 0 1"]

    # Miller image at 6 GHz, drain current to ground
    lines += [f"GM2 0 s2 g2 s2 {text['gm']}",
              f"RP2 g2 0 {image.parallel_resistance:.12g}",
              f"CP2 g2 0 {image.parallel_capacitance:.12g}"]

    lines += [".control", "ac lin 8 3g 10g", "let z1 = -v(in1)/v1#branch", "let z2 = -v(in2)/v2#branch"]
    names = []
    for label, (_, index) in BAND.items():
        for part in ("real", "imag"):
            names.append(f"z1_{part}_{label}")
            lines.append(f"let {names[-1]} = {part}(z1[{index}])")
    for part in ("real", "imag"):
        names.append(f"z2_{part}_6g")
        lines.append(f"let {names[-1]} = {part}(z2[{BAND['6g'][1]}])")
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def lead_gain(gain, corner, frequency):
    """E1 into CLEAD and RLEAD, the gain of a drain loaded by an inductor in parallel with a resistor."""
    ratio = 1j * np.asarray(frequency) / corner
    return gain * ratio / (1 + ratio)


@pytest.mark.parametrize("gain, lead_corner", [(-4.0, None), (-5.0, 2e9)], ids=["real_gain", "leading_gain"])
def test_input_impedance_against_ngspice(gain, lead_corner, tmp_path):
    frequencies = np.array([frequency for frequency, _ in BAND.values()])
    if lead_corner is None:
        gains, gain_6g = gain, gain
    else:
        gains, gain_6g = lead_gain(gain, lead_corner, frequencies), lead_gain(gain, lead_corner, 6e9)
    image = matching.miller_image(6e9, NETWORK["rf"], NETWORK["cf"], gain_6g)
    deck, names = gate_deck(dict(NETWORK, gain=gain), lead_corner, image)
    values = ngspice.results(ngspice.run(deck, tmp_path / "gate", "matching_ac.sp"), names)

    predicted = matching.input_impedance(frequencies, dict(NETWORK, gain=gains))
    for (label, _), wanted in zip(BAND.items(), predicted):
        found = complex(values[f"z1_real_{label}"], values[f"z1_imag_{label}"])
        assert close(found, wanted), f"{label}: ngspice {found:.4g}, formula {wanted:.4g}"

    feedback = complex(values["z1_real_6g"], values["z1_imag_6g"])
    equivalent = complex(values["z2_real_6g"], values["z2_imag_6g"])
    assert close(equivalent, feedback, magnitude=1e-4, degrees=0.01), f"Rp, Cp {equivalent:.6g}, Rf, Cf {feedback:.6g}"


# ----------------------------------------------------------------- by hand

def test_miller_image_by_hand():
    # Rf = 500 ohm, Cf = 200 fF, Av = -4 at 5 GHz (w = 3.1416e10 rad/s).
    # 1/(w Cf) = 159.15 ohm, so Zf = 500 - j159.15 ohm, and 1 - Av = 5.
    # Series image: Zf/5 = 100 - j31.83 ohm, Rs = 100 ohm, Cs = 5 Cf = 1 pF.
    # Qs = 31.83/100 = 0.3183, Qs^2 = 0.10132.
    # Rp = Rs (1 + Qs^2) = 100 * 1.10132 = 110.13 ohm.
    # Cp = Cs Qs^2 / (1 + Qs^2) = 1 pF * 0.10132 / 1.10132 = 92.00 fF.
    # With Lg = 2 nH: w0 = 1/sqrt(2e-9 * 92.00e-15) = 7.372e10 rad/s (11.73 GHz),
    # Q = Rp sqrt(Cp/Lg) = 110.13 * sqrt(4.600e-5) = 110.13 * 6.782e-3 = 0.747.
    image = matching.miller_image(5e9, 500.0, 200e-15, -4.0)
    assert image.series_resistance == pytest.approx(100.0, rel=1e-4)
    assert image.series_capacitance == pytest.approx(1e-12, rel=1e-4)
    assert image.parallel_resistance == pytest.approx(110.13, rel=1e-4)
    assert image.parallel_capacitance == pytest.approx(92.00e-15, rel=1e-3, abs=0)
    assert matching.resonant_frequency(2e-9, image.parallel_capacitance) == pytest.approx(11.73e9, rel=1e-3)
    assert matching.resonator_quality(image.parallel_resistance, image.parallel_capacitance, 2e-9) == \
        pytest.approx(0.747, rel=1e-3)


def test_gate_branch_by_hand():
    # gm = 40 mS, Ls = 0.5 nH, Cgs1 = 400 fF at 5 GHz:
    # real part gm Ls / Cgs1 = 0.04 * 0.5e-9 / 400e-15 = 50 ohm,
    # imaginary part w Ls - 1/(w Cgs1) = 15.71 - 79.58 = -63.87 ohm.
    z = matching.gate_impedance(5e9, 400e-15, 0.5e-9, 40e-3)
    assert z.real == pytest.approx(50.0, rel=1e-9)
    assert z.imag == pytest.approx(-63.87, rel=1e-3)


def test_parallel_image_equals_series_image():
    frequencies = np.array([3.1e9, 6e9, 10.6e9])
    gains = np.array([-4.0, -3.0 - 1.0j, -2.5 + 0.5j])
    image = matching.miller_image(frequencies, 400.0, 250e-15, gains)
    omega = 2 * math.pi * frequencies
    series = image.series_resistance + 1 / (1j * omega * image.series_capacitance)
    parallel = 1 / (1 / image.parallel_resistance + 1j * omega * image.parallel_capacitance)
    assert np.allclose(parallel, series, rtol=1e-12)
    assert np.allclose(series, matching.miller_impedance(frequencies, 400.0, 250e-15, gains), rtol=1e-12)


# ----------------------------------------------------------------- limits

def test_cold_end_bypass_at_its_least():
    matching.input_impedance(6e9, dict(NETWORK, cg=10e-12))
    with pytest.raises(matching.MatchingError, match="cg"):
        matching.input_impedance(6e9, dict(NETWORK, cg=9.99e-12))


def test_real_gain_just_below_and_past_one():
    assert matching.miller_image(5e9, 500.0, 200e-15, 0.999).parallel_resistance > 0
    with pytest.raises(matching.MatchingError, match="gain"):
        matching.miller_image(5e9, 500.0, 200e-15, 1.001)
    with pytest.raises(matching.MatchingError, match="gain"):
        matching.input_impedance(6e9, dict(NETWORK, gain=1.0))


@pytest.mark.parametrize("degrees, refused", [(-17.0, False), (-18.3, True), (72.0, False), (73.0, True)])
def test_complex_gain_at_the_edges_of_an_r_c_image(degrees, refused):
    # Zf = 500 - j159.15 ohm at 5 GHz has a phase of -17.66 degrees. With 1 - Av = 5 at the
    # angle given, the image turns inductive past -17.66 and loses its resistance past 72.34.
    gain = 1 - 5 * cmath.exp(1j * math.radians(degrees))
    if refused:
        with pytest.raises(matching.MatchingError, match="gain"):
            matching.miller_image(5e9, 500.0, 200e-15, gain)
    else:
        image = matching.miller_image(5e9, 500.0, 200e-15, gain)
        assert image.parallel_resistance > 0 and image.parallel_capacitance > 0


# ----------------------------------------------------------------- bad values

@pytest.mark.parametrize("change, words", [
    ({"rf": None}, "rf is missing"),
    ({"ls": -0.3e-9}, "ls must be positive"),
    ({"gm": 0.0}, "gm must be positive"),
    ({"cf": "250f"}, "cf must be a number"),
    ({"l1": True}, "l1 must be a number"),
    ({"lg": float("nan")}, "lg must be finite"),
    ({"rb": float("inf")}, "rb must be finite"),
    ({"gain": None}, "gain is missing"),
    ({"gain": "high"}, "gain must be a number"),
    ({"gain": complex("inf")}, "gain must be finite"),
    ({"cgs": 120e-15}, "unknown key cgs"),
])
def test_bad_network_values_fail_by_name(change, words):
    with pytest.raises(matching.MatchingError, match=words):
        matching.input_impedance(6e9, dict(NETWORK, **change))


@pytest.mark.parametrize("key", matching.GATE_NETWORK)
def test_missing_network_value_fails_by_name(key):
    network = {name: value for name, value in NETWORK.items() if name != key}
    with pytest.raises(matching.MatchingError, match=f"has no {key}$"):
        matching.input_impedance(6e9, network)


@pytest.mark.parametrize("frequency, words", [
    (None, "frequency is missing"),
    (-6e9, "frequency must be positive"),
    (0.0, "frequency must be positive"),
    ("6 GHz", "frequency must be a number"),
    ([3e9, float("nan")], "frequency must be finite"),
])
def test_bad_frequency_fails_by_name(frequency, words):
    with pytest.raises(matching.MatchingError, match=words):
        matching.input_impedance(frequency, NETWORK)


def test_gain_of_the_wrong_length_fails_by_name():
    with pytest.raises(matching.MatchingError, match="gain"):
        matching.input_impedance(np.array([3e9, 6e9, 10e9]), dict(NETWORK, gain=np.array([-4.0, -4.0])))


def test_network_that_is_not_a_dict_fails():
    with pytest.raises(matching.MatchingError, match="gate network"):
        matching.input_impedance(6e9, list(NETWORK.values()))


@pytest.mark.parametrize("arguments, words", [
    ((None, 200e-15, 2e-9), "rp is missing"),
    ((110.0, -92e-15, 2e-9), "cp must be positive"),
    ((110.0, 92e-15, "2n"), "lg must be a number"),
])
def test_bad_resonator_values_fail_by_name(arguments, words):
    with pytest.raises(matching.MatchingError, match=words):
        matching.resonator_quality(*arguments)


@pytest.mark.parametrize("arguments, words", [
    ((-500.0, 200e-15, -4.0), "rf must be positive"),
    ((500.0, None, -4.0), "cf is missing"),
    ((500.0, 200e-15, [None]), "gain must be a number"),
])
def test_bad_feedback_values_fail_by_name(arguments, words):
    with pytest.raises(matching.MatchingError, match=words):
        matching.miller_image(5e9, *arguments)
