# =============================================================================
# peaking.py   shunt-peaking load and series peaking
# =============================================================================

import math

import numpy as np

from bafle.values import positive

FLAT_QUALITY = 1 / math.sqrt(2)     # series peaking starts above this Q


class PeakingError(ValueError):
    pass


# ----------------------------------------------------------------- checks

def _positive(name, value, zero=False):
    return positive(name, value, PeakingError, zero)


def _laplace(frequency):
    return 2j * math.pi * _positive("frequency", frequency, zero=True)


def _positive_root(a, b, c):
    """Positive root of a y^2 + b y + c with a > 0 and c < 0, in the form that avoids cancellation."""
    root = np.sqrt(b * b - 4 * a * c)
    return np.where(b >= 0, -2 * c / (b + root), (root - b) / (2 * a))[()]


def rc_bandwidth(resistance, capacitance):
    resistance, capacitance = _positive("resistance", resistance), _positive("capacitance", capacitance)
    return 1 / (2 * math.pi * resistance * capacitance)


# ----------------------------------------------------------------- shunt peaking

def shunt_impedance(frequency, r1, l4, ctot):
    """M3's drain load, L4 in series with R1 to the supply, across Ctot."""
    r1, l4, ctot = _positive("r1", r1), _positive("l4", l4), _positive("ctot", ctot)
    s = _laplace(frequency)
    return (r1 + s * l4) / (1 + s * r1 * ctot + s * s * l4 * ctot)


def shunt_magnitude(frequency, r1, l4, ctot):
    """|Z| in the form of the UWB LNA paper's eq. (4)."""
    r1, l4, ctot = _positive("r1", r1), _positive("l4", l4), _positive("ctot", ctot)
    omega = 2 * math.pi * _positive("frequency", frequency, zero=True)
    numerator = r1 * np.sqrt(1 + (omega * l4 / r1) ** 2)
    denominator = np.sqrt((1 - omega ** 2 * l4 * ctot) ** 2 + (omega * r1 * ctot) ** 2)
    return numerator / denominator


def peaking_ratio(r1, l4, ctot):
    """m = L4 / (R1^2 Ctot)."""
    r1, l4, ctot = _positive("r1", r1), _positive("l4", l4), _positive("ctot", ctot)
    return l4 / (r1 ** 2 * ctot)


def shunt_zero(r1, l4):
    """The zero in rad/s, -R1/L4."""
    r1, l4 = _positive("r1", r1), _positive("l4", l4)
    return -r1 / l4


def shunt_poles(r1, l4, ctot):
    """Both poles in rad/s as complex numbers.

    Up to m = 1/4 they are real (imaginary part exactly zero) and the first is the one nearer
    the origin. Past m = 1/4 they are a conjugate pair and the first has the positive imaginary part.
    """
    r1, l4, ctot = _positive("r1", r1), _positive("l4", l4), _positive("ctot", ctot)
    root = np.sqrt((r1 * ctot) ** 2 - 4 * l4 * ctot + 0j)
    return (-r1 * ctot + root) / (2 * l4 * ctot), (-r1 * ctot - root) / (2 * l4 * ctot)


def shunt_bandwidth(r1, l4, ctot):
    """Frequency where |Z| falls to R1 / sqrt(2).

    With x = w R1 Ctot, the condition is m^2 x^4 + (1 - 2m - 2m^2) x^2 - 1 = 0, which has one
    positive root in x^2, so the crossing is unique even where the response peaks.
    """
    m = peaking_ratio(r1, l4, ctot)
    squared = _positive_root(m * m, 1 - 2 * m - 2 * m * m, -1.0)
    return np.sqrt(squared) * rc_bandwidth(r1, ctot)


# ----------------------------------------------------------------- series peaking

def series_transfer(frequency, source_resistance, l3, cgs2):
    """v(gate of M2) / v(source) through the source resistance and L3 into Cgs2, CC2 taken as a short."""
    source_resistance = _positive("source_resistance", source_resistance)
    l3, cgs2 = _positive("l3", l3), _positive("cgs2", cgs2)
    s = _laplace(frequency)
    return 1 / (1 + s * source_resistance * cgs2 + s * s * l3 * cgs2)


def series_resonance(l3, cgs2):
    l3, cgs2 = _positive("l3", l3), _positive("cgs2", cgs2)
    return 1 / (2 * math.pi * np.sqrt(l3 * cgs2))


def series_quality(source_resistance, l3, cgs2):
    """Q = sqrt(L3 / Cgs2) / Rs, which is also |H| at the resonance."""
    source_resistance = _positive("source_resistance", source_resistance)
    l3, cgs2 = _positive("l3", l3), _positive("cgs2", cgs2)
    return np.sqrt(l3 / cgs2) / source_resistance


def series_peaking(source_resistance, l3, cgs2):
    """Greatest |H| and the frequency where it occurs.

    Up to Q = 1/sqrt(2) the response falls from DC, so the peak is 1 at 0 Hz. Above it the peak
    is Q / sqrt(1 - 1/(4 Q^2)) at f0 sqrt(1 - 1/(2 Q^2)).
    """
    quality = series_quality(source_resistance, l3, cgs2)
    peaked = quality > FLAT_QUALITY
    safe = np.where(peaked, quality, 1.0)
    gain = np.where(peaked, safe / np.sqrt(1 - 1 / (4 * safe ** 2)), 1.0)
    frequency = np.where(peaked, series_resonance(l3, cgs2) * np.sqrt(1 - 1 / (2 * safe ** 2)), 0.0)
    return gain[()], frequency[()]


def series_bandwidth(source_resistance, l3, cgs2):
    """Frequency where |H| falls to 1/sqrt(2).

    With x = w Rs Cgs2 and n = L3 / (Rs^2 Cgs2) the condition is n^2 x^4 + (1 - 2n) x^2 - 1 = 0.
    """
    source_resistance = _positive("source_resistance", source_resistance)
    l3, cgs2 = _positive("l3", l3), _positive("cgs2", cgs2)
    n = l3 / (source_resistance ** 2 * cgs2)
    squared = _positive_root(n * n, 1 - 2 * n, -1.0)
    return np.sqrt(squared) * rc_bandwidth(source_resistance, cgs2)
