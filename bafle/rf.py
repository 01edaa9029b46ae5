# =============================================================================
# rf.py   band figures from S-parameters and noise
# =============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND = (3.1e9, 10.6e9)
BAND_POINTS = 76                    # 100 MHz steps over the band
STABILITY_BAND = (0.1e9, 30e9)
SOURCE_RESISTANCE = 50.0
REFLECTION_FLOOR = 1e-12            # -240 dB


class RfError(ValueError):
    pass


# ----------------------------------------------------------------- wrdata files

def read_wrdata(text, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns of the same name, real then imaginary, and comes back
    complex. Every name asked for must be there, and every value a finite number.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise RfError("the file holds no data rows")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise RfError("the file has rows with missing or extra values")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise RfError("the file has a value that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise RfError("the file has a value that is not finite")
    columns = {}
    for name in ("frequency",) + tuple(names):
        places = [k for k, item in enumerate(header) if item.lower() == name.lower()]
        if len(places) == 1:
            columns[name] = values[:, places[0]]
        elif len(places) == 2:
            columns[name] = values[:, places[0]] + 1j * values[:, places[1]]
        else:
            raise RfError(f"the file has no column {name}")
    return columns


def in_band(frequency, band=BAND, points=BAND_POINTS):
    """The indices of the band, which must be covered edge to edge on at least `points` points."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or np.any(np.diff(frequency) <= 0):
        raise RfError("the frequencies must rise")
    low, high = band
    tolerance = 1e-6 * high
    inside = np.flatnonzero((frequency >= low - tolerance) & (frequency <= high + tolerance))
    if inside.size < points:
        raise RfError(f"{inside.size} points lie in {low / 1e9:g}-{high / 1e9:g} GHz, fewer than {points}")
    if abs(frequency[inside[0]] - low) > tolerance or abs(frequency[inside[-1]] - high) > tolerance:
        raise RfError(f"the points do not reach both edges of {low / 1e9:g}-{high / 1e9:g} GHz")
    return inside


# ----------------------------------------------------------------- S-parameters

def decibels(value):
    magnitude = np.abs(np.asarray(value))
    if np.any(magnitude <= 0):
        raise RfError("a magnitude of zero has no decibel value")
    return 20 * np.log10(magnitude)


def reflection_db(value):
    """|S11| or |S22| in dB, where an exact match reads as the floor rather than minus infinity."""
    return 20 * np.log10(np.maximum(np.abs(np.asarray(value)), REFLECTION_FLOOR))


def band_figures(frequency, s11, s21, s22, band=BAND, points=BAND_POINTS):
    """Least and greatest S21, flatness, and the greatest S11 and S22 over the band, in dB."""
    inside = in_band(frequency, band, points)
    gain = decibels(np.asarray(s21)[inside])
    return {"s21_min_db": float(gain.min()), "s21_max_db": float(gain.max()),
            "flatness_db": float(gain.max() - gain.min()),
            "s11_max_db": float(reflection_db(np.asarray(s11)[inside]).max()),
            "s22_max_db": float(reflection_db(np.asarray(s22)[inside]).max())}


def edwards_sinsky(s11, s21, s12, s22):
    """mu = (1 - |S11|^2) / (|S22 - delta conj(S11)| + |S12 S21|); above 1 the two-port is stable."""
    s11, s21, s12, s22 = (np.asarray(item, dtype=complex) for item in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator <= 0):
        raise RfError("mu is undefined where S22 - delta conj(S11) and S12 S21 both vanish")
    return (1 - np.abs(s11) ** 2) / denominator


def mu_min(frequency, s11, s21, s12, s22, band=STABILITY_BAND, points=BAND_POINTS):
    inside = in_band(frequency, band, points)
    mu = edwards_sinsky(*(np.asarray(item)[inside] for item in (s11, s21, s12, s22)))
    return float(mu.min())


# ----------------------------------------------------------------- noise

def noise_factor(input_noise, source_resistance=SOURCE_RESISTANCE):
    """F = 1 + (circuit noise referred to the source, V/sqrt(Hz)) squared over 4 k T0 Rs.

    The source resistor is noiseless in the bench, so the input-referred noise is the circuit's
    alone, and the reference is 290 K whatever the corner's temperature.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise < 0):
        raise RfError("the input-referred noise is negative")
    return 1 + input_noise ** 2 / (4 * BOLTZMANN * T0 * source_resistance)


def noise_figure_db(input_noise, source_resistance=SOURCE_RESISTANCE):
    return 10 * np.log10(noise_factor(input_noise, source_resistance))


def passive_noise_figure_db(loss, temperature_c):
    """A matched passive two-port of power loss L at T: F = 1 + (L - 1) T / T0."""
    if not loss >= 1 or not math.isfinite(loss):
        raise RfError(f"a passive loss is 1 or more, got {loss!r}")
    return 10 * math.log10(1 + (loss - 1) * (temperature_c + 273.15) / T0)


# ----------------------------------------------------------------- post scripts

def post_main(argv, label, files, figures):
    """The body of a bench's post script: read its files from the run folder and print the figures.

    The folder is argv[1] or $SIGNOFF_DIR. A missing file or any RfError prints the reason and
    returns 1, with no figure printed.
    """
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        texts = []
        for name in files:
            path = folder / name
            if not path.is_file():
                raise RfError(f"{path} is missing")
            texts.append(path.read_text())
        result = figures(*texts)
    except RfError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
