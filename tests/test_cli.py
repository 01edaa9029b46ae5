# =============================================================================
# test_cli.py   bafle verbs on bad design files
# =============================================================================

import re
import tomllib

import pytest

from bafle import cli, design, netlist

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


def test_missing_stack_file_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    code = cli.main(["--stack", str(tmp_path / "none.itf"), "--build", str(out), "--netlists", str(out / "netlist"),
                     "--models", str(out / "models"), "netlist"])
    assert code != 0
    assert "bafle netlist: stack file" in capsys.readouterr().err
    assert not out.exists() or not any(item.is_file() for item in out.rglob("*"))


def test_good_design_writes_every_cell(root, tmp_path):
    out = tmp_path / "out"
    assert cli.main(["--design", str(root / "design" / "lna.toml"), "--build", str(out), "layout"]) == 0
    assert sorted(item.name for item in (out / "gds").iterdir()) == sorted(
        [f"ind_{name}.gds" for name in ("l1", "lg", "ls", "l2", "l3", "l4")] + ["lna.gds"])


def test_layout_of_spirals_alone_fails_and_writes_nothing(tmp_path, capsys):
    path = _design(tmp_path / "lna.toml", {})
    out = tmp_path / "out"
    assert cli.main(["--design", str(path), "--build", str(out), "layout"]) != 0
    assert "has no key form" in capsys.readouterr().err
    assert not out.exists() or not any(item.is_file() for item in out.rglob("*"))


# ----------------------------------------------------------------- LNA sizes

def _without(text, section):
    """The file's text with one [section] and its keys left out."""
    kept, skipping = [], False
    for line in text.splitlines():
        if line.startswith("["):
            skipping = line.strip() == f"[{section}]"
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("section, words", [("bias", "missing table [bias]"),
                                            ("device.m1c", "missing table [device.m1c]")])
def test_size_without_a_section_writes_nothing(root, tmp_path, capsys, section, words):
    sizing = tmp_path / "lna_sizing.toml"
    sizing.write_text(_without((root / "design" / "lna_sizing.toml").read_text(), section))
    design = tmp_path / "lna.toml"
    code = cli.main(["--sizing", str(sizing), "--design", str(design), "--choices", str(tmp_path / "choices.toml"), "--build",
                     str(root / "build"), "size"])
    assert code != 0
    assert words in capsys.readouterr().err
    assert not design.exists()


def test_netlist_of_a_design_without_devices_fails(root, tmp_path, capsys):
    design = tmp_path / "lna.toml"
    design.write_text(_without((root / "design" / "lna.toml").read_text(), "device.m4"))
    out = tmp_path / "out"
    code = cli.main(["--design", str(design), "--build", str(out), "--netlists", str(out / "netlist"),
                     "--models", str(out / "models"), "--benches", str(out / "benches"), "netlist"])
    assert code != 0
    assert "m4" in capsys.readouterr().err
    assert not out.exists() or not any(item.is_file() for item in out.rglob("*"))


# ----------------------------------------------------------------- main job

@pytest.mark.parametrize("verb, words", [
    (["report"], "Greenhouse nH"),
    (["headroom", "--brief"], "verdict: two branches"),
    (["rf"], "wrote"),
])
def test_main_job_verbs_print_their_tables(root, capsys, verb, words):
    # make's report runs these on the committed design, with the models that make netlist built
    arguments = ["--build", str(root / "build"), "--models", str(root / "build" / "models"), *verb]
    assert cli.main(arguments) == 0
    assert words in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [(r"trials\s+= \d+", "trials = 1.5"), (r"seed\s+= \d+", 'seed = "seven"'),
                                      (r"trials\s+= \d+", "trials = true")])
def test_size_with_a_garbled_search_table_writes_nothing(root, tmp_path, capsys, old, new):
    text, count = re.subn(old, new, (root / "design" / "lna_sizing.toml").read_text())
    assert count == 1
    sizing = tmp_path / "lna_sizing.toml"
    sizing.write_text(text)
    design = tmp_path / "lna.toml"
    code = cli.main(["--sizing", str(sizing), "--design", str(design), "--choices", str(tmp_path / "choices.toml"), "--build",
                     str(root / "build"), "size"])
    assert code != 0
    assert "must be a whole number" in capsys.readouterr().err
    assert not design.exists()


def test_netlist_of_a_stack_design_is_refused(root, tmp_path, capsys):
    design = tmp_path / "lna.toml"
    design.write_text((root / "design" / "lna.toml").read_text().replace('form                = "two_branch"',
                                                                           'form                = "stack"'))
    out = tmp_path / "out"
    code = cli.main(["--design", str(design), "--build", str(out), "--netlists", str(out / "netlist"),
                     "--models", str(out / "models"), "--benches", str(out / "benches"), "netlist"])
    assert code != 0
    assert "form must be two_branch" in capsys.readouterr().err


# ----------------------------------------------------------------- capacitors of the design file

def _capacitor(root, old, new):
    text = (root / "design" / "lna.toml").read_text()
    block = "[capacitor.cg]\npf        = 10\nw_um      = 57.685\nl_um      = 57.685\ninstances = 2\n"
    assert block in text
    return design.lna_sizes(tomllib.loads(text.replace(block, block.replace(old, new))), "design")


@pytest.mark.parametrize("old, new, words", [
    ("w_um      = 57.685", "w_um      = 75.005", "above the 75 um"),
    ("l_um      = 57.685", "l_um      = 75.005", "above the 75 um"),
    ("instances = 2", "instances = 0", "instances must be at least 1"),
    ("instances = 2", "instances = 1.5", "must be a whole number"),
    ("instances = 2\n", "", "has no key instances"),
])
def test_capacitor_past_its_limits_is_refused(root, old, new, words):
    with pytest.raises(design.DesignError, match=words):
        _capacitor(root, old, new)


def test_capacitor_of_75_um_is_taken(root):
    sizes = _capacitor(root, "w_um      = 57.685\nl_um      = 57.685", "w_um      = 75\nl_um      = 75")
    assert sizes["capacitor"]["cg"]["w_um"] == 75


def test_the_template_draws_no_other_cell(root):
    sizes = design.lna_sizes(design.load(root / "design" / "lna.toml"))
    with pytest.raises(design.DesignError, match="nokit"):
        netlist.lna_netlist(sizes, "design/lna.toml", "nokit")


# ----------------------------------------------------------------- the metal's coefficient

@pytest.mark.parametrize("old, new, words", [
    ("[metal]\ntc1 = 3.9e-3", "[metal]\ntc = 3.9e-3", "metal has no key tc1"),
    ("[metal]\ntc1 = 3.9e-3", '[metal]\ntc1 = "hot"', "metal.tc1 must be a number"),
    ("[metal]\ntc1 = 3.9e-3", "[metals]\ntc1 = 3.9e-3", "missing table [metal]"),
])
def test_netlist_without_a_good_metal_coefficient_writes_nothing(root, tmp_path, capsys, old, new, words):
    text = (root / "design" / "lna_sizing.toml").read_text()
    assert old in text
    sizing = tmp_path / "lna_sizing.toml"
    sizing.write_text(text.replace(old, new))
    out = tmp_path / "out"
    code = cli.main(["--sizing", str(sizing), "--build", str(out), "--netlists", str(out / "netlist"),
                     "--models", str(out / "models"), "--benches", str(out / "benches"), "netlist"])
    assert code != 0
    assert words in capsys.readouterr().err
    assert not out.exists() or not any(item.is_file() for item in out.rglob("*"))
