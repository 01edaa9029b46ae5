# =============================================================================
# test_iip3_bench.py   the two-tone bench on a cubic and on the LNA
# =============================================================================

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bafle import bench, rf

GAIN = 10.0
TONE_LINE = f".param tone = {rf.source_amplitude(rf.TONE_DBM):.6g}"


def cubic_term(iip3_dbm, gain=GAIN):
    """a3 of v = a1 u - a3 u^3 whose IIP3 is iip3_dbm available from 50 ohm: A^2 = 4 a1 / 3 a3."""
    amplitude_squared = 2 * rf.SOURCE_RESISTANCE * 1e-3 * 10 ** (iip3_dbm / 10)
    return 4 * gain / (3 * amplitude_squared)


def cubic_cell(a3):
    # The output is driven through 50 ohm from twice the wanted volt, so the bench's load sees
    # a1 u - a3 u^3. Rbias and Rsupply give the bench's sources a DC path.
    return f"""* cubic.spice   amplifier of known IIP3 in the lna ports
.subckt lna in out vdd vss ibias
Rin      in     vss    50
Bcubic   drive  vss    v = 2 * ({GAIN!r} * v(in, vss) - {a3!r} * v(in, vss) * v(in, vss) * v(in, vss))
Rout     drive  out    50
Rbias    ibias  vss    1k
Rsupply  vdd    vss    1meg
.ends lna
"""


def post(post_figures, capsys, folder):
    code, figures, err = post_figures(capsys, "lna_iip3_post", folder)
    assert code == 0, err
    return figures


# ----------------------------------------------------------------- cubic of known IIP3

def test_cubic_term_for_minus_5_dbm():
    # at the IIP3 amplitude the cubic's 3/4 a3 A^3 equals a1 A
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-5 / 10))
    assert 0.75 * cubic_term(-5) * amplitude ** 3 == pytest.approx(GAIN * amplitude, rel=1e-12)


def test_cubic_reads_its_iip3_and_a_larger_term_reads_lower(bench_on_cell, post_figures, capsys, tmp_path):
    known = post(post_figures, capsys, bench_on_cell("lna_iip3.sp", cubic_cell(cubic_term(-5)), tmp_path / "known"))
    larger = post(post_figures, capsys,
                  bench_on_cell("lna_iip3.sp", cubic_cell(4 * cubic_term(-5)), tmp_path / "larger"))
    assert known["iip3_dbm"] == pytest.approx(-5, abs=0.5)
    assert known["tone_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.2)
    assert known["tone_dbm"] == pytest.approx(-30, abs=0.05)
    # four times the cubic term is 6 dB lower
    assert larger["iip3_dbm"] == pytest.approx(-5 - 10 * math.log10(4), abs=0.5)
    assert larger["iip3_dbm"] < known["iip3_dbm"] - 5


# ----------------------------------------------------------------- LNA

@pytest.fixture(scope="module")
def lna_levels(root, tmp_path_factory):
    """The committed bench at -30 dBm a tone and the same bench 6 dB lower, run side by side."""
    folder = tmp_path_factory.mktemp("iip3")
    lower = rf.TONE_DBM - 6
    replace = {rf.TONE_DBM: None, lower: {TONE_LINE: f".param tone = {rf.source_amplitude(lower):.6g}"}}

    def one(level):
        run = folder / f"level_{-level:g}"
        bench.run("benches/lna_iip3.sp", bench.Corner(), run, replace=replace[level])
        beat = rf.read_wrdata((run / "iip3_beat.txt").read_text(), ("v(src)", "v(out)"), scale="time")
        return level, beat

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(one, replace))


def tone_levels(beat):
    low, high = rf.TONES
    step, count = rf.whole_beats(beat["time"], high - low)
    time, output = beat["time"][:count], beat["v(out)"][:count]
    return {name: rf.delivered_dbm(rf.tone_amplitude(time, output, frequency))
            for name, frequency in (("low", low), ("high", high), ("lower", 2 * low - high), ("upper", 2 * high - low))}


def test_lna_third_order_tones_fall_three_times_as_fast(lna_levels, capsys):
    levels = sorted(lna_levels)
    tones = {level: tone_levels(lna_levels[level]) for level in levels}
    drop = levels[1] - levels[0]
    slopes = {name: (tones[levels[1]][name] - tones[levels[0]][name]) / drop for name in tones[levels[0]]}
    with capsys.disabled():
        print("\nLNA tone slopes, dB per dB of drive from {:g} to {:g} dBm: {}".format(
            *levels, ", ".join(f"{name} {value:.2f}" for name, value in slopes.items())))
    assert slopes["low"] == pytest.approx(1, abs=0.05)
    assert slopes["high"] == pytest.approx(1, abs=0.05)
    assert slopes["lower"] == pytest.approx(3, abs=0.5)
    assert slopes["upper"] == pytest.approx(3, abs=0.5)


def test_lna_tone_gain_matches_s21_at_6_ghz(lna_levels, tmp_path):
    bench.run("benches/lna_sp.sp", bench.Corner(), tmp_path / "sp")
    band = rf.read_wrdata((tmp_path / "sp" / "sp_band.txt").read_text(), ("s_2_1",))
    at_6 = int(np.argmin(np.abs(band["frequency"] - rf.TONES[0])))
    assert band["frequency"][at_6] == pytest.approx(rf.TONES[0])
    beat = lna_levels[rf.TONE_DBM]
    figures = rf.intermodulation(beat["time"], beat["v(src)"], beat["v(out)"])
    assert figures["tone_gain_db"] == pytest.approx(float(rf.decibels(band["s_2_1"][at_6])), abs=0.3)
