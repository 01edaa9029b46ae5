# =============================================================================
# test_supply_bench.py   the supply bench on RC dividers of known transfer
# =============================================================================

import math

import pytest

from bafle import bench

R = 50.0
C = 1 / (2 * math.pi * 50e6 * 100.0)      # 100 ohm at 50 MHz
LOAD = 50.0                               # the bench's Rload


def divider(top, bottom):
    """vdd feeds out through the top element, and the bottom element sits beside the bench's load."""
    return f"""* divider.spice   RC divider from vdd to out in the lna ports
.subckt lna in out vdd vss ibias
Xtop     vdd    out    {top}
Xbottom  out    vss    {bottom}
Rin      in     vss    50
Rbias    ibias  vss    1k
.ends lna
.subckt part_r a b
R1 a b {R!r}
.ends part_r
.subckt part_c a b
C1 a b {C!r}
R1 a b 1g
.ends part_c
"""


def impedance(part, frequency):
    return R if part == "part_r" else 1 / (2j * math.pi * frequency * C)


def transfer_db(top, bottom, frequency):
    shunt = 1 / (1 / impedance(bottom, frequency) + 1 / LOAD)
    return 20 * math.log10(abs(shunt / (impedance(top, frequency) + shunt)))


def simulated(bench_on_cell, post_figures, capsys, tmp_path, top, bottom):
    folder = bench_on_cell("lna_supply.sp", divider(top, bottom), tmp_path)
    code, figures, err = post_figures(capsys, "lna_supply_post", folder)
    assert code == 0, err
    assert list(figures) == ["supply_gain_max_db"]
    return figures["supply_gain_max_db"]


def test_resistive_divider_reads_one_third(bench_on_cell, post_figures, capsys, tmp_path):
    gain = simulated(bench_on_cell, post_figures, capsys, tmp_path, "part_r", "part_r")
    assert gain == pytest.approx(20 * math.log10(1 / 3), abs=0.01)


def test_low_pass_peaks_at_the_bottom_of_the_band(bench_on_cell, post_figures, capsys, tmp_path):
    gain = simulated(bench_on_cell, post_figures, capsys, tmp_path, "part_r", "part_c")
    assert gain == pytest.approx(transfer_db("part_r", "part_c", 10e6), abs=0.01)
    assert transfer_db("part_r", "part_c", 500e6) < gain - 3


def test_high_pass_peaks_at_the_top_of_the_band(bench_on_cell, post_figures, capsys, tmp_path):
    gain = simulated(bench_on_cell, post_figures, capsys, tmp_path, "part_c", "part_r")
    assert gain == pytest.approx(transfer_db("part_c", "part_r", 500e6), abs=0.01)
    assert transfer_db("part_c", "part_r", 10e6) < gain - 10


def test_a_bench_runs_in_a_fresh_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "supply_band.txt").write_text("left by an earlier run\n")
    bench.run("benches/lna_supply.sp", bench.Corner(), folder)
    assert "earlier" not in (folder / "supply_band.txt").read_text()
    (folder / "supply_band.txt").write_text("left by an earlier run\n")
    bench.run("benches/lna_supply.sp", bench.Corner(), folder, replace={"wrdata supply_band.txt": "echo none"})
    assert not (folder / "supply_band.txt").exists()
