# =============================================================================
# test_nf_bench.py   noise and sp benches on a matched 3 dB pad
# =============================================================================

import math

import numpy as np
import pytest

from bafle import bench, rf

RATIO   = math.sqrt(2)
SHUNT   = 50 * (RATIO + 1) / (RATIO - 1)
SERIES  = 50 * (RATIO * RATIO - 1) / (2 * RATIO)
LOSS_DB = 10 * math.log10(2)

# Rbias gives the bench's ibias current source a DC path.
PAD = f"""* pad.spice   matched 3 dB pi pad in the lna ports
.subckt lna in out vdd vss ibias
Rshunt_in   in     vss   {SHUNT!r}
Rseries     in     out   {SERIES!r}
Rshunt_out  out    vss   {SHUNT!r}
Rbias       ibias  vss   1k
Rsupply     vdd    vss   1meg
.ends lna
"""


# ----------------------------------------------------------------- helpers

def report(capsys, text):
    with capsys.disabled():
        print(f"\n{text}")


@pytest.fixture(scope="module")
def sp_folder(bench_on_cell, tmp_path_factory):
    return bench_on_cell("lna_sp.sp", PAD, tmp_path_factory.mktemp("sp"))


# ----------------------------------------------------------------- pad layout

def test_pad_is_matched_with_a_loss_of_2():
    # Load the pad with 50 ohm and look in from the other port.
    branch = 1 / (1 / SHUNT + 1 / 50)
    assert 1 / (1 / SHUNT + 1 / (SERIES + branch)) == pytest.approx(50, rel=1e-12)

    voltage_ratio = branch / (SERIES + branch)
    assert 1 / voltage_ratio ** 2 == pytest.approx(2, rel=1e-12)


# ----------------------------------------------------------------- noise bench

@pytest.mark.parametrize("temperature, expected", [(-40, 2.56), (27, 3.09), (85, 3.49)])
def test_noise_bench_reads_the_pad_at_its_temperature(bench_on_cell, post_figures, capsys, tmp_path, temperature,
                                                     expected):
    folder = bench_on_cell("lna_noise.sp", PAD, tmp_path, bench.Corner("tt", 1.2, temperature))
    code, figures, err = post_figures(capsys, "lna_noise_post", folder)
    assert code == 0, err
    report(capsys, f"noise bench at {temperature:g} C: nf_max_db = {figures['nf_max_db']:.4f}, "
                   f"nf_min_db = {figures['nf_min_db']:.4f}")

    assert figures["nf_max_db"] == pytest.approx(expected, abs=0.01)
    assert figures["nf_max_db"] == pytest.approx(rf.passive_noise_figure_db(2.0, temperature), abs=0.01)
    assert figures["nf_min_db"] == pytest.approx(figures["nf_max_db"], abs=0.01)


# ----------------------------------------------------------------- sp bench

def test_sp_post_reads_the_pad(post_figures, capsys, sp_folder):
    code, figures, err = post_figures(capsys, "lna_sp_post", sp_folder)
    assert code == 0, err

    assert figures["s21_min_db"] == pytest.approx(-LOSS_DB, abs=0.01)
    assert figures["s21_max_db"] == pytest.approx(-LOSS_DB, abs=0.01)
    assert figures["mu_min"] > 1

    # ngspice's own .sp noise refers the pad's noise to 290 K, so it reads the loss
    band = rf.read_wrdata((sp_folder / "sp_band.txt").read_text(), ("nf",))
    assert np.max(band["nf"].real) == pytest.approx(LOSS_DB, abs=0.02)
    assert figures["mu_min"] > 1
    assert figures["s11_max_db"] < -100
    assert figures["s22_max_db"] < -100
