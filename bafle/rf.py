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

def read_wrdata(text, names, scale="frequency"):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns of the same name, real then imaginary, and comes back
    complex. Every name asked for must be there, and each of its values a finite number. A column
    that is not asked for may hold nan, as ngspice's noise column does for a passive two-port.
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
    columns = {}
    for name in (scale,) + tuple(names):
        places = [k for k, item in enumerate(header) if item.lower() == name.lower()]
        if len(places) not in (1, 2):
            raise RfError(f"the file has no column {name}")
        if not np.all(np.isfinite(values[:, places])):
            raise RfError(f"the file's column {name} has a value that is not finite")
        columns[name] = values[:, places[0]] if len(places) == 1 else values[:, places[0]] + 1j * values[:, places[1]]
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


# ----------------------------------------------------------------- two tones

TONES = (6.0e9, 6.005e9)
TONE_DBM = -30.0
SAMPLES_PER_PERIOD = 4              # least, at the highest third-order tone
WEAK_MARGIN_DB = 20.0               # least fall from a fundamental to its third-order tone
RESOLVED_DB = 100.0                 # greatest fall that the tran run is taken to resolve
EQUAL_TONES_DB = 0.1


def source_amplitude(power_dbm, resistance=SOURCE_RESISTANCE):
    """Peak EMF of a source that makes power_dbm available to a matched load: P = A^2 / 8R."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def available_dbm(amplitude, resistance=SOURCE_RESISTANCE):
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def delivered_dbm(amplitude, resistance=SOURCE_RESISTANCE):
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def whole_beats(time, spacing):
    """The sample step, and the samples that span whole beats at a tone spacing.

    The samples must be uniform, as ngspice's linearize leaves them. The closing sample repeats
    the first in phase, so it is left out.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise RfError("the beat needs at least three samples")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise RfError("the samples are not uniform in time")
    beats = (time[-1] - time[0]) * spacing
    if round(beats) < 1 or abs(beats - round(beats)) / spacing > step / 2:
        raise RfError(f"the samples span {beats:.4g} beats, not a whole number of them")
    return step, time.size - 1


def tone_amplitude(time, values, frequency):
    """Peak amplitude at one frequency that falls on a whole number of periods of the window."""
    span = (time[-1] - time[0]) + (time[1] - time[0])
    if abs(frequency * span - round(frequency * span)) > 1e-6:
        raise RfError(f"{frequency / 1e9:g} GHz does not complete a whole number of periods in the window")
    return float(2 * abs(np.sum(values * np.exp(-2j * math.pi * frequency * time))) / time.size)


def intermodulation(time, source, output, tones=TONES, resistance=SOURCE_RESISTANCE):
    """IIP3 from the EMF of a two-tone source and the voltage across a matched load.

    Each third-order tone is taken against the fundamental beside it (2 f1 - f2 against f1, 2 f2 - f1
    against f2), IIP3 = Pin + (Pout - Pim3) / 2, and the lower of the two sides is the figure.
    """
    low, high = tones
    spacing = high - low
    if not 0 < spacing < low:
        raise RfError("the second tone must lie above the first, closer than the first lies to zero")
    lower, upper = 2 * low - high, 2 * high - low
    step, count = whole_beats(time, spacing)
    time, source, output = (np.asarray(item, dtype=float) for item in (time, source, output))
    if source.shape != time.shape or output.shape != time.shape:
        raise RfError("the source and the output must have a value at every sample")
    time, source, output = time[:count], source[:count], output[:count]
    if step * upper * SAMPLES_PER_PERIOD > 1:
        raise RfError(f"{1 / (step * upper):.2f} samples a period at {upper / 1e9:g} GHz, fewer than "
                      f"{SAMPLES_PER_PERIOD}")

    drive = [tone_amplitude(time, source, frequency) for frequency in tones]
    if min(drive) <= 0:
        raise RfError("the source holds no tone")
    if abs(20 * math.log10(drive[0] / drive[1])) > EQUAL_TONES_DB:
        raise RfError("the two tones of the source differ in amplitude")
    fundamental = [tone_amplitude(time, output, frequency) for frequency in tones]
    third = [tone_amplitude(time, output, frequency) for frequency in (lower, upper)]
    if min(fundamental) <= 0 or min(third) <= 0:
        raise RfError("the output holds no fundamental or no third-order tone")

    result = {"tone_dbm": available_dbm(drive[0], resistance),
              "tone_gain_db": delivered_dbm(fundamental[0], resistance) - available_dbm(drive[0], resistance)}
    sides = {}
    for side, amplitude, carrier, fed in (("lower", third[0], fundamental[0], drive[0]),
                                          ("upper", third[1], fundamental[1], drive[1])):
        fall = 20 * math.log10(carrier / amplitude)
        if fall < WEAK_MARGIN_DB:
            raise RfError(f"the {side} third-order tone lies {fall:.1f} dB under its fundamental, less than "
                          f"{WEAK_MARGIN_DB:g} dB, so the drive is past the weakly nonlinear region")
        if fall > RESOLVED_DB:
            raise RfError(f"the {side} third-order tone lies {fall:.1f} dB under its fundamental, more than "
                          f"{RESOLVED_DB:g} dB, below what the simulation resolves")
        sides[side] = available_dbm(fed, resistance) + fall / 2
    result["iip3_dbm"] = min(sides.values())
    result["iip3_lower_dbm"] = sides["lower"]
    result["iip3_upper_dbm"] = sides["upper"]
    return result


# ----------------------------------------------------------------- supply to output

SUPPLY_BAND = (10e6, 500e6)
SUPPLY_POINTS = 491                 # 1 MHz steps


def supply_gain_max_db(frequency, output, supply, band=SUPPLY_BAND, points=SUPPLY_POINTS):
    """Greatest |v(out) / v(vdd)| over the band, in dB."""
    inside = in_band(frequency, band, points)
    return float(np.max(decibels(np.asarray(output)[inside]) - decibels(np.asarray(supply)[inside])))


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
