# =============================================================================
# test_cli.py   bafle verbs on bad design files
# =============================================================================

import pytest

from bafle import cli

GOOD = {"w": 8.0, "s": 2.1, "d": 160.0, "nr_r": 2}


def _design(path, change):
    lines = []
    for name in ("l1", "lg", "ls", "l2", "l3", "l4"):
        values = dict(GOOD)
        if name == "lg":
            values.update(change)
        lines.append(f"[spiral.{name}]")
        lines += [f"{key} = {value}" for key, value in values.items() if value is not None]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("change, words", [
    ({"d": None}, "spiral.lg has no key d"),
    ({"w": -8.0}, "w must be positive"),
    ({"nr_r": 0}, "nr_r must be positive"),
    ({"d": 10.0}, "deck's minimum"),
    ({"s": '"wide"'}, "spiral.lg.s must be a number"),
])
@pytest.mark.parametrize("verb", ["netlist", "layout", "extract"])
def test_bad_design_exits_non_zero_and_writes_nothing(tmp_path, capsys, change, words, verb):
    path = _design(tmp_path / "lna.toml", change)
    out = tmp_path / "out"
    code = cli.main(["--design", str(path), "--build", str(out), "--netlists", str(out / "netlist"),
                     "--models", str(out / "models"), verb])
    assert code != 0
    assert words in capsys.readouterr().err
    assert not out.exists() or not any(item.is_file() for item in out.rglob("*"))


def test_garbled_design_file_fails(tmp_path, capsys):
    path = tmp_path / "lna.toml"
    path.write_text("[spiral.l1\nw = = 3\n")
    assert cli.main(["--design", str(path), "--build", str(tmp_path / "out"), "layout"]) != 0
    assert "cannot read it as TOML" in capsys.readouterr().err


def test_missing_design_file_fails(tmp_path, capsys):
    assert cli.main(["--design", str(tmp_path / "none.toml"), "--build", str(tmp_path / "out"), "layout"]) != 0
    assert "missing" in capsys.readouterr().err


def test_good_design_writes_every_cell(tmp_path):
    path = _design(tmp_path / "lna.toml", {})
    out = tmp_path / "out"
    assert cli.main(["--design", str(path), "--build", str(out), "layout"]) == 0
    assert sorted(item.name for item in (out / "gds").iterdir()) == sorted(
        f"ind_{name}.gds" for name in ("l1", "lg", "ls", "l2", "l3", "l4"))
