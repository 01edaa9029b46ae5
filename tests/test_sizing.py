# =============================================================================
# test_sizing.py   specification rows and the sizing search
# =============================================================================

import re
import tomllib

import pytest

from bafle import cli, design, sizing, spiral
from bafle.sizing import SizingError

PREDICTED = {"s21_min": ("s21_min_db", "min", 10.0), "flatness": ("flatness_db", "max", 3.0),
             "s11_max":  ("s11_max_db",  "max", -8.0), "nf_max":  ("nf_max_db",  "max", 5.5),
             "idd":      ("idd_ma",      "max", 12.0)}
OTHER    = ("iip3", "mu_min", "headroom", "headroom_full_scale")
RELAXED  = {"s21_min": ("min", -60), "flatness": ("max", 100), "s11_max": ("max", 0), "nf_max": ("max", 60),
            "idd": ("max", 20)}


def _limits(root, path, changes):
    text = (root / "signoff" / "lna.limits.toml").read_text()
    for name, (sense, value) in changes.items():
        pattern = rf'(name\s*=\s*"{name}"\n(?:(?!\[\[).*\n)*?{sense}\s*=\s*).*'
        text, count = re.subn(pattern, rf"\g<1>{value}", text, count=1)
        assert count == 1, name
    path.write_text(text)
    return path


def _search(root, limits, out, *options):
    return cli.main(["--build", str(root / "build"), "--design", str(out), "size", "--limits", str(limits), *options])


@pytest.fixture(scope="module")
def real_rows(root):
    return sizing.rows(design.load(root / "signoff" / "lna.limits.toml"))


# ----------------------------------------------------------------- rows of the limits

def test_predicted_rows_carry_their_figures_limits_and_senses(real_rows):
    predicted, _ = real_rows
    assert {row.name: (row.figure, row.sense, row.limit) for row in predicted} == PREDICTED


def test_mismatch_and_stretch_rows_are_left_out(root, real_rows):
    entries = design.load(root / "signoff" / "lna.limits.toml")["spec"]
    skipped = {entry["name"] for entry in entries if entry.get("samples") or entry.get("stretch")}
    assert len(skipped) == 10
    assert not skipped & {row.name for rows in real_rows for row in rows}


def test_unpredicted_single_run_rows_form_the_second_list(real_rows):
    _, other = real_rows
    assert tuple(row.name for row in other) == OTHER


@pytest.mark.parametrize("sense, value, inside", [("min", 10.1, True), ("min", 9.9, False),
                                                  ("max", 2.9, True), ("max", 3.1, False)])
def test_margin_either_side_of_a_limit(sense, value, inside):
    row = sizing.Row("row", "figure", sense, 10.0 if sense == "min" else 3.0)
    assert row.margin(value) == pytest.approx(0.1 if inside else -0.1, abs=1e-12)
    assert (row.margin(value) >= 0) == inside


@pytest.mark.parametrize("limits", [
    {},
    {"spec": [{"name": "iip3", "figure": "iip3.iip3_dbm", "min": -10}]},
    {"spec": [{"name": "s21_min_mc", "figure": "sp.s21_min_db", "min": 10, "samples": 40},
              {"name": "nf_max_stretch", "figure": "noise.nf_max_db", "max": 4.2, "stretch": True}]},
])
def test_limits_with_no_predicted_row_are_refused(limits):
    with pytest.raises(SizingError, match="no row that the model predicts"):
        sizing.rows(limits)


@pytest.mark.parametrize("text", ['"ten"', '"10"'])
def test_string_limit_is_refused_cleanly(root, tmp_path, text):
    path = _limits(root, tmp_path / "limits.toml", {"s21_min": ("min", text)})
    with pytest.raises(SizingError, match="s21_min"):
        sizing.rows(tomllib.loads(path.read_text()))


# ----------------------------------------------------------------- cost of a trial

AIMS    = (("s21_min_db", "min", 11.5), ("nf_max_db", "max", 4.8))
FIGURES = {"s21_min_db": 9.5, "nf_max_db": 5.3}          # 2 dB and 0.5 dB short
SWAPPED = {"s21_min_db": 11.0, "nf_max_db": 6.8}         # 0.5 dB and 2 dB short


def _reward(figures):
    return -0.02 * figures["s21_min_db"] + 0.02 * figures["nf_max_db"]


@pytest.mark.parametrize("aims", [AIMS, AIMS[::-1]])
@pytest.mark.parametrize("figures", [FIGURES, SWAPPED])
def test_unequal_shortfalls_add_up(aims, figures):
    misses = sizing.shortfall(figures, aims)
    assert sorted(misses.values()) == pytest.approx([0.5, 2.0], abs=1e-12)
    assert sizing.cost(figures, aims) == pytest.approx(2.5 + _reward(figures), abs=sizing.ROUNDING)


def test_a_met_row_adds_nothing():
    figures = {"s21_min_db": 12.0, "nf_max_db": 5.3}
    assert sizing.shortfall(figures, AIMS) == {"s21_min_db": 0.0, "nf_max_db": pytest.approx(0.5, abs=1e-12)}
    assert sizing.cost(figures, AIMS) == pytest.approx(0.5 + _reward(figures), abs=sizing.ROUNDING)


# ----------------------------------------------------------------- size verb

def test_supply_row_below_the_bias_ends_the_search_early(root, tmp_path, capsys):
    limits = _limits(root, tmp_path / "limits.toml", {"idd": ("max", 1)})
    out = tmp_path / "lna.toml"
    assert _search(root, limits, out) != 0
    assert "row idd cannot be met" in capsys.readouterr().err
    assert not out.exists()


def test_real_limits_are_not_met_in_five_trials(root, tmp_path, capsys):
    out = tmp_path / "lna.toml"
    assert _search(root, root / "signoff" / "lna.limits.toml", out, "--trials", "5") != 0
    err = capsys.readouterr().err
    assert "cannot be met: best" in err and "no design was written" in err
    assert not out.exists()


@pytest.fixture(scope="module")
def relaxed(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("relaxed")
    limits = _limits(root, folder / "limits.toml", RELAXED)
    written = {}
    for run, seed in (("first", "7"), ("again", "7"), ("other", "8")):
        out = folder / f"{run}.toml"
        written[run] = (_search(root, limits, out, "--trials", "3", "--seed", seed), out)
    return written


def test_relaxed_limits_write_a_design_that_reads_back(relaxed, stack):
    code, out = relaxed["first"]
    assert code == 0
    data = design.load(out)
    assert design.lna_sizes(data, "search")["form"] == "two_branch"
    assert "Generated by `bafle size`" in out.read_text()
    assert "chosen by optuna" in out.read_text()
    for name, item in design.spiral_table(data, "search").items():
        wheeler = spiral.wheeler_inductance(item)
        greenhouse = spiral.greenhouse_inductance(item, stack.thickness("TopMetal2"))
        assert spiral.agree(wheeler, greenhouse, 0.10), f"{name}: {wheeler:.4g} against {greenhouse:.4g}"


def test_same_seed_writes_the_same_design(relaxed):
    assert [code for code, _ in relaxed.values()] == [0, 0, 0]
    assert relaxed["first"][1].read_text() == relaxed["again"][1].read_text()


def test_another_seed_writes_another_design(relaxed):
    assert relaxed["first"][1].read_text() != relaxed["other"][1].read_text()
