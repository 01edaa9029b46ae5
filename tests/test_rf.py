# =============================================================================
# test_rf.py   band figures, stability and noise arithmetic
# =============================================================================

import math
import subprocess

import numpy as np
import pytest

from bafle import rf
from bafle.rf import RfError

GHZ = 1e9
BAND_GRID = np.linspace(3.1 * GHZ, 10.6 * GHZ, 76)
WIDE_GRID = np.linspace(0.1 * GHZ, 30 * GHZ, 300)
SPREAD_GRID = np.linspace(2.0 * GHZ, 12.0 * GHZ, 101)
STABILITY_GRID = np.concatenate([[0.05 * GHZ], WIDE_GRID, [31 * GHZ]])


# ----------------------------------------------------------------- helpers

def wrdata(frequency, columns):
    header, table = ["frequency"], [frequency]
    for name, values in columns.items():
        values = np.broadcast_to(values, frequency.shape)
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        header += [name] * len(parts)
        table += parts
    rows = [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(table)]
    return "\n".join([" ".join(header)] + rows) + "\n"


def printed(out):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in out.splitlines())}


# ----------------------------------------------------------------- wrdata files

SMALL = ("frequency s_2_1 s_2_1 inoise_spectrum\n"
         " 1.0e9  0.5 -0.25  1e-9\n"
         " 2.0e9 -1.0  2.0   3e-9\n")


def test_real_and_complex_columns_are_read():
    columns = rf.read_wrdata(SMALL, ("s_2_1", "inoise_spectrum"))
    assert np.array_equal(columns["frequency"], [1e9, 2e9])
    assert np.array_equal(columns["s_2_1"], [0.5 - 0.25j, -1.0 + 2.0j])
    assert columns["inoise_spectrum"].dtype.kind == "f"
    assert np.array_equal(columns["inoise_spectrum"], [1e-9, 3e-9])


@pytest.mark.parametrize("text", [SMALL.replace("inoise_spectrum", "onoise_spectrum"),
                                  SMALL.replace(" 3e-9", ""),
                                  SMALL.replace("3e-9", "3e-9x"),
                                  SMALL.replace("3e-9", "nan"),
                                  SMALL.splitlines()[0] + "\n"],
                         ids=["missing column", "short row", "not a number", "nan", "header only"])
def test_bad_wrdata_is_refused(text):
    with pytest.raises(RfError):
        rf.read_wrdata(text, ("s_2_1", "inoise_spectrum"))


# ----------------------------------------------------------------- band coverage

def test_nan_in_a_column_left_unread_is_allowed():
    text = SMALL.replace("frequency s_2_1 s_2_1 inoise_spectrum", "frequency s_2_1 s_2_1 nf").replace("3e-9", "-nan")
    assert np.array_equal(rf.read_wrdata(text, ("s_2_1",))["s_2_1"], [0.5 - 0.25j, -1.0 + 2.0j])
    with pytest.raises(RfError, match="column nf"):
        rf.read_wrdata(text, ("s_2_1", "nf"))


@pytest.mark.parametrize("bad", ["nan", "inf", "-nan"])
def test_non_finite_frequency_is_refused(bad):
    with pytest.raises(RfError, match="column frequency"):
        rf.read_wrdata(SMALL.replace("2.0e9", bad), ("s_2_1",))


def test_76_points_edge_to_edge_pass():
    assert np.array_equal(rf.in_band(BAND_GRID), np.arange(76))


@pytest.mark.parametrize("grid", [np.linspace(3.1 * GHZ, 10.6 * GHZ, 75),
                                  np.linspace(3.1 * GHZ, 10.5 * GHZ, 76),
                                  np.linspace(3.2 * GHZ, 10.6 * GHZ, 76),
                                  BAND_GRID[::-1],
                                  np.insert(BAND_GRID, 40, BAND_GRID[40])],
                         ids=["75 points", "short of 10.6", "after 3.1", "falling", "repeated"])
def test_poor_band_grid_is_refused(grid):
    with pytest.raises(RfError):
        rf.in_band(grid)


# ----------------------------------------------------------------- band figures

@pytest.mark.parametrize("edge", [3.1, 10.6])
def test_extremes_at_band_edges(edge):
    at_edge = np.isclose(SPREAD_GRID, edge * GHZ)
    outside = (SPREAD_GRID < 3.05 * GHZ) | (SPREAD_GRID > 10.65 * GHZ)
    s21 = np.where(at_edge, 4.0, 6.0) * np.where(outside, 0.01, 1.0) * np.exp(0.3j)
    s11 = np.where(at_edge, 0.3, 0.1) * np.where(outside, 5.0, 1.0)
    s22 = np.full(SPREAD_GRID.shape, 0.2 + 0.1j)
    assert at_edge.sum() == 1

    result = rf.band_figures(SPREAD_GRID, s11, s21, s22)
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-9)
    assert result["s21_max_db"] == pytest.approx(20 * math.log10(6.0), abs=1e-9)
    assert result["flatness_db"] == pytest.approx(20 * math.log10(6.0) - 20 * math.log10(4.0), abs=1e-9)
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-9)
    assert result["s22_max_db"] == pytest.approx(10 * math.log10(0.05), abs=1e-9)


def test_zero_s21_is_refused():
    s21 = np.where(np.isclose(BAND_GRID, 5 * GHZ), 0.0, 5.0)
    match = np.full(BAND_GRID.shape, 0.1)
    with pytest.raises(RfError):
        rf.band_figures(BAND_GRID, match, s21, match)


# ----------------------------------------------------------------- stability

def test_matched_attenuator_has_mu_of_4():
    assert rf.edwards_sinsky(0, 0.5, 0.5, 0) == pytest.approx(4.0, rel=1e-12)


def test_potentially_unstable_two_port():
    # delta = 0.6j * 0.3 - 0.2 * 3 = -0.6 + 0.18j, and S22 - delta conj(S11) = 0.192 - 0.36j of
    # magnitude 0.408, so mu = (1 - 0.36) / (0.408 + 0.6) = 40/63.
    assert rf.edwards_sinsky(0.6j, 3.0, 0.2, 0.3) == pytest.approx(40 / 63, rel=1e-12)


@pytest.mark.parametrize("edge", [0.1, 30.0])
def test_mu_min_takes_the_least_in_band(edge):
    gain = np.where(np.isclose(STABILITY_GRID, edge * GHZ), 4.0, 2.0)
    gain[[0, -1]] = 20.0
    matched, reverse = np.zeros(gain.shape), np.full(gain.shape, 0.1)
    assert rf.mu_min(STABILITY_GRID, matched, gain, reverse, matched) == pytest.approx(2.5, rel=1e-12)


# ----------------------------------------------------------------- noise

def test_noise_equal_to_the_source_doubles_the_noise_factor():
    source = math.sqrt(4 * rf.BOLTZMANN * 290 * 50)
    assert rf.noise_factor(source) == pytest.approx(2.0, rel=1e-12)
    assert rf.noise_figure_db(source) == pytest.approx(3.0103, abs=1e-4)
    assert rf.noise_figure_db(0.0) == 0.0
    with pytest.raises(RfError):
        rf.noise_factor(-1e-12)


@pytest.mark.parametrize("temperature, expected", [(-40, 2.56), (27, 3.09), (85, 3.49)])
def test_passive_loss_of_2_and_below_1(temperature, expected):
    assert rf.passive_noise_figure_db(2.0, temperature) == pytest.approx(expected, abs=0.01)
    assert rf.passive_noise_figure_db(2.0, temperature) == pytest.approx(
        10 * math.log10(1 + (temperature + 273.15) / 290), rel=1e-12)
    with pytest.raises(RfError):
        rf.passive_noise_figure_db(0.9, temperature)


# ----------------------------------------------------------------- post scripts

SOURCE_NOISE = 4 * rf.BOLTZMANN * 290 * 50
EXPECTED = {"lna_sp_post":    {"s21_min_db": 14.0, "s21_max_db": 16.0, "flatness_db": 2.0, "s11_max_db": -20.0,
                              "s22_max_db": 20 * math.log10(0.2), "mu_min": 5.0},
            "lna_noise_post": {"nf_max_db": 10 * math.log10(3), "nf_min_db": 10 * math.log10(2)}}


def bench_files(name, band=BAND_GRID, wide=WIDE_GRID):
    rising = np.linspace(0.0, 1.0, band.size)
    if name == "lna_noise_post":
        return {"noise_band.txt": wrdata(band, {"inoise_spectrum": np.sqrt(SOURCE_NOISE * (1 + rising))})}
    sp_band = {"s_1_1": 0.1j, "s_2_1": 10 ** ((14 + 2 * rising) / 20) + 0j, "s_1_2": 0.01 + 0j,
               "s_2_2": 0.2 + 0j, "nf": 2 + 0.5 * rising + 0j}
    sp_wide = {"s_1_1": 0j, "s_2_1": 2 + 0j, "s_1_2": 0.1 + 0j, "s_2_2": 0j}
    return {"sp_band.txt": wrdata(band, sp_band), "sp_wide.txt": wrdata(wide, sp_wide)}


def write(folder, files):
    for name, text in files.items():
        (folder / name).write_text(text)


def faults(name):
    clean = bench_files(name)
    sparse = bench_files(name, np.linspace(3.1 * GHZ, 10.6 * GHZ, 75), np.linspace(0.1 * GHZ, 30 * GHZ, 75))
    cases = {}
    for file, text in clean.items():
        lines = text.splitlines(keepends=True)
        lines[30] = lines[30].replace("e", "x", 1)
        cases[f"{file} missing"] = ({key: value for key, value in clean.items() if key != file}, "missing")
        cases[f"{file} too few points"] = (dict(clean, **{file: sparse[file]}), "fewer than 76")
        cases[f"{file} garbled"] = (dict(clean, **{file: "".join(lines)}), "not a number")
    return cases


def run_post(bench_script, capsys, name, folder):
    code = bench_script(name).main([f"{name}.py", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("name", EXPECTED)
def test_clean_files_give_the_figures(bench_script, root, capsys, tmp_path, name):
    write(tmp_path, bench_files(name))
    code, out, err = run_post(bench_script, capsys, name, tmp_path)
    assert code == 0, err
    assert printed(out) == pytest.approx(EXPECTED[name], abs=1e-4)


@pytest.mark.parametrize("name, case", [(name, case) for name in EXPECTED for case in faults(name)])
def test_bad_files_are_refused(bench_script, root, capsys, tmp_path, name, case):
    files, reason = faults(name)[case]
    write(tmp_path, files)
    code, out, err = run_post(bench_script, capsys, name, tmp_path)
    assert code == 1
    assert err.startswith(f"{name}: ") and reason in err
    assert out == ""


@pytest.mark.parametrize("name", EXPECTED)
def test_script_runs_alone_on_a_folder(root, tmp_path, name):
    folder, elsewhere = tmp_path / "bench", tmp_path / "elsewhere"
    folder.mkdir()
    elsewhere.mkdir()
    write(folder, bench_files(name))

    done = subprocess.run(["python3", str(root / "benches" / f"{name}.py"), str(folder)], cwd=elsewhere,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == pytest.approx(EXPECTED[name], abs=1e-4)


# ----------------------------------------------------------------- a passive two-port

SERIES = """.subckt lna in out vdd vss ibias
R1 in out 100
RB ibias vss 1k
.ends lna
"""


def test_series_resistor_through_the_sp_bench(bench_on_cell, post_figures, capsys, tmp_path):
    # ngspice writes nan in the deck's nf column for this two-port, which no figure reads
    folder = bench_on_cell("lna_sp.sp", SERIES, tmp_path)
    header, first = (folder / "sp_band.txt").read_text().splitlines()[:2]
    assert "nan" in first.split()[header.split().index("nf")]

    code, figures, err = post_figures(capsys, "lna_sp_post", folder)
    assert code == 0, err

    # 100 ohm between two 50 ohm ports: S21 = 100 / 200 and S11 = 100 / 200
    half = 20 * math.log10(0.5)
    assert figures["s21_min_db"] == pytest.approx(half, abs=1e-3)
    assert figures["flatness_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(half, abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(half, abs=1e-3)

    # delta = 0.5 * 0.5 - 0.5 * 0.5 = 0, so mu = (1 - 0.25) / (0.5 + 0.25) = 1, stable only just
    assert figures["mu_min"] == pytest.approx(1.0, abs=1e-3)
