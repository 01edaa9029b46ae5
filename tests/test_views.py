# =============================================================================
# test_views.py   committed views and fault patches
# =============================================================================

import subprocess

import pytest

from bafle import design, netlist

TC1 = 3.9e-3            # metal.tc1 of design/lna_sizing.toml


def test_committed_model_equals_a_fresh_render(root, stack):
    # Stands in for signoff's rebuilt check, which reads every .lib file as Liberty.
    committed = (root / "models" / "inductor2.lib").read_text()
    assert committed == netlist.inductor_model(stack, "sg13g2_typ.itf", TC1, "design/lna_sizing.toml")


def test_committed_netlists_equal_a_fresh_render(root, spirals):
    for name, item in spirals.items():
        committed = (root / "netlist" / f"{design.cell_name(name)}.spice").read_text()
        assert committed == netlist.spiral_netlist(name, item, "design/lna.toml"), name


@pytest.mark.parametrize("name", ["tm2_spacing_cut", "lg_one_turn_less", "m1_half_width", "rf_half"])
def test_fault_patch_applies_and_says_so(root, name):
    path = root / "tests" / "faults" / f"{name}.patch"
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "--fuzz=0", "-i", str(path)], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_bias_cell_holds_the_lna_bias_devices(root):
    # The DAC's benches load iout with lna_bias, so its devices must be the LNA's own, line for line.
    def devices(text):
        return sorted(line for line in text.splitlines() if line.startswith("X"))

    lna = devices((root / "netlist" / "lna.spice").read_text())
    bias = devices((root / "netlist" / "lna_bias.spice").read_text())
    assert len(bias) == 23
    assert set(bias) <= set(lna)
    assert not any(line.startswith("XBIAS") for line in lna)


def test_no_cmim_is_drawn_above_75_um(root):
    for name in ("lna.spice", "lna_bias.spice"):
        for line in (root / "netlist" / name).read_text().splitlines():
            if "cap_cmim" in line:
                sides = [float(word.split("=")[1].rstrip("u")) for word in line.split() if word[:2] in ("w=", "l=")]
                assert len(sides) == 2 and max(sides) <= 75, line


def test_no_own_subcircuit_takes_m(root):
    for name in ("lna.spice", "lna_bias.spice"):
        for line in (root / "netlist" / name).read_text().splitlines():
            assert not (line.startswith("X") and " m=" in line), line
