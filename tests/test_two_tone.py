# =============================================================================
# test_two_tone.py   IIP3 and supply-gain arithmetic and their post scripts
# =============================================================================

import math
import subprocess

import numpy as np
import pytest

from bafle import rf
from bafle.rf import RfError

LOW, HIGH = rf.TONES
LOWER, UPPER = 2 * LOW - HIGH, 2 * HIGH - LOW
BEAT = 1 / (HIGH - LOW)
DRIVE = 0.02                        # EMF of -30 dBm from 50 ohm
CARRIER = 0.1                       # -10 dBm into 50 ohm
FORTY = CARRIER * 10 ** (-40 / 20)  # IIP3 -10 dBm
FIFTY = CARRIER * 10 ** (-50 / 20)  # IIP3 -5 dBm


# ----------------------------------------------------------------- helpers

def beat(samples=10000, beats=1, drive=(DRIVE, DRIVE), carrier=(CARRIER, CARRIER), third=(FORTY, FIFTY)):
    """Samples of one or more beats, closing sample included, as linearize leaves them."""
    time = 1e-7 + np.arange(samples * beats + 1) * (beats * BEAT / (samples * beats))
    source = drive[0] * np.sin(2 * math.pi * LOW * time) + drive[1] * np.sin(2 * math.pi * HIGH * time)
    output = (carrier[0] * np.sin(2 * math.pi * LOW * time + 0.3) + carrier[1] * np.sin(2 * math.pi * HIGH * time)
              + third[0] * np.cos(2 * math.pi * LOWER * time) + third[1] * np.sin(2 * math.pi * UPPER * time + 1))
    return time, source, output


def beat_file(time, source, output):
    rows = [f"{t: .10e} {s: .10e} {o: .10e}" for t, s, o in zip(time, source, output)]
    return "\n".join([" time v(src) v(out)"] + rows) + "\n"


def supply_file(frequency, out):
    rows = [f"{f: .8e} {v.real: .8e} {v.imag: .8e} {1.0: .8e} {0.0: .8e}" for f, v in zip(frequency, out)]
    return "\n".join([" frequency v(out) v(out) v(vdd) v(vdd)"] + rows) + "\n"


def printed(out):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in out.splitlines())}


# ----------------------------------------------------------------- powers

def test_minus_30_dbm_is_20_mv_of_emf():
    assert rf.source_amplitude(-30) == pytest.approx(0.02, rel=1e-12)
    assert rf.available_dbm(0.02) == pytest.approx(-30, abs=1e-9)
    # the same volt delivered to the load is 6 dB more than the EMF makes available
    assert rf.delivered_dbm(0.02) - rf.available_dbm(0.02) == pytest.approx(10 * math.log10(4), abs=1e-9)


# ----------------------------------------------------------------- IIP3

def test_iip3_of_known_tones():
    result = rf.intermodulation(*beat())
    assert result["tone_dbm"] == pytest.approx(-30, abs=1e-6)
    assert result["tone_gain_db"] == pytest.approx(20, abs=1e-6)
    assert result["iip3_lower_dbm"] == pytest.approx(-10, abs=1e-6)
    assert result["iip3_upper_dbm"] == pytest.approx(-5, abs=1e-6)
    assert result["iip3_dbm"] == pytest.approx(-10, abs=1e-6)


def test_the_worse_side_is_taken_in_both_orders():
    assert rf.intermodulation(*beat(third=(FORTY, FIFTY)))["iip3_dbm"] == pytest.approx(-10, abs=1e-6)
    assert rf.intermodulation(*beat(third=(FIFTY, FORTY)))["iip3_dbm"] == pytest.approx(-10, abs=1e-6)
    assert rf.intermodulation(*beat(third=(FIFTY, FORTY)))["iip3_lower_dbm"] == pytest.approx(-5, abs=1e-6)


def test_two_beats_read_as_one():
    assert rf.intermodulation(*beat(samples=5000, beats=2))["iip3_dbm"] == pytest.approx(-10, abs=1e-6)


def test_a_larger_third_order_tone_reads_lower():
    assert rf.intermodulation(*beat(third=(2 * FORTY, FIFTY)))["iip3_dbm"] == pytest.approx(-10 - 20 * math.log10(2) / 2,
                                                                                       abs=1e-6)


def test_sampling_just_either_side_of_four_a_period():
    # 200 ns in 4800 steps is 3.993 samples a period at 6.01 GHz, in 4810 steps 4.002
    with pytest.raises(RfError, match="samples a period"):
        rf.intermodulation(*beat(samples=4800))
    assert rf.intermodulation(*beat(samples=4810))["iip3_dbm"] == pytest.approx(-10, abs=1e-6)


def test_weakly_nonlinear_limit_either_side_of_20_db():
    near = CARRIER * 10 ** (-19.9 / 20)
    far = CARRIER * 10 ** (-20.1 / 20)
    with pytest.raises(RfError, match="weakly nonlinear"):
        rf.intermodulation(*beat(third=(FIFTY, near)))
    assert rf.intermodulation(*beat(third=(FIFTY, far)))["iip3_dbm"] == pytest.approx(-30 + 10.05, abs=1e-6)


def test_resolution_limit_either_side_of_100_db():
    small = CARRIER * 10 ** (-100.1 / 20)
    with pytest.raises(RfError, match="resolves"):
        rf.intermodulation(*beat(third=(FORTY, small)))
    result = rf.intermodulation(*beat(third=(CARRIER * 10 ** (-99.9 / 20), FORTY)))
    assert result["iip3_lower_dbm"] == pytest.approx(-30 + 49.95, abs=1e-6)


def test_equal_tones_either_side_of_a_tenth_of_a_db():
    with pytest.raises(RfError, match="differ"):
        rf.intermodulation(*beat(drive=(DRIVE, DRIVE * 10 ** (0.11 / 20))))
    rf.intermodulation(*beat(drive=(DRIVE, DRIVE * 10 ** (0.09 / 20))))


@pytest.mark.parametrize("change, reason", [
    ("part of a beat", "whole number"),
    ("uneven steps", "not uniform"),
    ("no source", "no tone"),
    ("no third-order tone", "below what the simulation resolves"),
    ("short output", "every sample"),
    ("two samples", "three samples"),
])
def test_bad_beats_are_refused(change, reason):
    time, source, output = beat()
    if change == "part of a beat":
        time, source, output = time[:7500], source[:7500], output[:7500]
    elif change == "uneven steps":
        time = time.copy()
        time[100] += 0.01 * (time[1] - time[0])
    elif change == "no source":
        source = 0 * source
    elif change == "no third-order tone":
        time, source, output = beat(third=(0.0, FIFTY))
    elif change == "short output":
        output = output[:-1]
    elif change == "two samples":
        time, source, output = time[:2], source[:2], output[:2]
    with pytest.raises(RfError, match=reason):
        rf.intermodulation(time, source, output)


def test_tones_off_the_window_are_refused():
    time, source, output = beat()
    with pytest.raises(RfError, match="whole number of periods"):
        rf.tone_amplitude(time[:-1], output[:-1], LOW + 1e6)


# ----------------------------------------------------------------- supply gain

SUPPLY_GRID = np.linspace(10e6, 500e6, 491)


@pytest.mark.parametrize("peak, expected", [(0, -20.0), (-1, -25.0)])
def test_supply_gain_takes_the_greatest_in_both_orders(peak, expected):
    gain = np.full(SUPPLY_GRID.size, 10 ** (-40 / 20), dtype=complex)
    gain[peak] = 10 ** (expected / 20) * 1j
    gain[200] = 10 ** (-30 / 20)
    assert rf.supply_gain_max_db(SUPPLY_GRID, gain, np.ones(SUPPLY_GRID.size)) == pytest.approx(max(expected, -30))


def test_supply_gain_is_a_ratio_to_the_supply():
    gain = np.full(SUPPLY_GRID.size, 0.1 + 0j)
    assert rf.supply_gain_max_db(SUPPLY_GRID, gain, np.full(SUPPLY_GRID.size, 2.0)) == pytest.approx(-26.0206,
                                                                                                     abs=1e-4)


@pytest.mark.parametrize("grid, reason", [
    (np.linspace(10e6, 499e6, 491), "edges"),
    (np.linspace(11e6, 500e6, 491), "edges"),
    (np.linspace(10e6, 500e6, 490), "fewer than 491"),
])
def test_supply_band_must_be_whole(grid, reason):
    with pytest.raises(RfError, match=reason):
        rf.supply_gain_max_db(grid, np.full(grid.size, 0.1 + 0j), np.ones(grid.size))


# ----------------------------------------------------------------- post scripts

def test_iip3_post_prints_the_figures(post_figures, capsys, tmp_path):
    (tmp_path / "iip3_beat.txt").write_text(beat_file(*beat()))
    code, figures, err = post_figures(capsys, "lna_iip3_post", tmp_path)
    assert code == 0, err
    assert figures["iip3_dbm"] == pytest.approx(-10, abs=1e-4)
    assert figures["tone_gain_db"] == pytest.approx(20, abs=1e-4)


def test_supply_post_prints_the_figure(post_figures, capsys, tmp_path):
    (tmp_path / "supply_band.txt").write_text(supply_file(SUPPLY_GRID, np.full(SUPPLY_GRID.size, 0.01j)))
    code, figures, err = post_figures(capsys, "lna_supply_post", tmp_path)
    assert code == 0, err
    assert figures == pytest.approx({"supply_gain_max_db": -40.0}, abs=1e-4)


def garbled(text):
    lines = text.splitlines(keepends=True)
    lines[30] = lines[30].replace("e", "x", 1)
    return "".join(lines)


POST_FILES = {
    "lna_iip3_post": ("iip3_beat.txt", lambda: beat_file(*beat())),
    "lna_supply_post": ("supply_band.txt", lambda: supply_file(SUPPLY_GRID, np.full(SUPPLY_GRID.size, 0.01j))),
}


@pytest.mark.parametrize("name", POST_FILES)
@pytest.mark.parametrize("case, reason", [("missing", "missing"), ("garbled", "not a number"),
                                          ("no output column", "no column v(out)"), ("empty", "no data rows")])
def test_post_scripts_refuse_bad_files(post_figures, capsys, tmp_path, name, case, reason):
    file, make = POST_FILES[name]
    text = make()
    if case == "garbled":
        text = garbled(text)
    elif case == "no output column":
        text = text.replace("v(out)", "v(dut)", 2)
    elif case == "empty":
        text = text.splitlines(keepends=True)[0]
    if case != "missing":
        (tmp_path / file).write_text(text)
    code, figures, err = post_figures(capsys, name, tmp_path)
    assert code == 1
    assert err.startswith(f"{name}: ") and reason in err
    assert figures == {}


@pytest.mark.parametrize("name", POST_FILES)
def test_post_scripts_run_alone(root, tmp_path, name):
    file, make = POST_FILES[name]
    (tmp_path / file).write_text(make())
    done = subprocess.run(["python3", str(root / "benches" / f"{name}.py"), str(tmp_path)], cwd="/",
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)
