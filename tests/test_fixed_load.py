# =============================================================================
# test_fixed_load.py   extracted wiring as a fixed load on the model
# =============================================================================

import math
import shutil

import numpy as np
import pytest

from bafle import bench, bias, design, extract, gmid, lna, resizing, rf, sizing, spiral, spread, targets
from bafle.layout import block

EXTRACTED = """\
* lna.spice   lna extracted: devices, spirals, wiring resistance and capacitance
.subckt lna in out vdd vss ibias
XM1 d1 g1__1 s1 vss sg13_lv_nmos w=348u l=0.13u ng=174
XM1C o1__1 vc d1 vss sg13_lv_nmos w=464u l=0.13u ng=232
XRF o1__2 nf vss rppd w=2u l=1.31u
XL3 n3 g2__1 vss inductor2 w=10.0000u s=2.1000u d=184.0000u nr_r=2 cwind=0
Rw1 g1 g1__1 2 tc1=0
Rw2 o1 o1__1 0.3 tc1=0
Rw3 o1__1 o1__2 0.6 tc1=0
Rw4 o1 o1__2 0.9 tc1=0
Rw5 g2__1 g2 0.5 tc1=0
CL3_a n3 vss 60f
CL3_b g2__1 vss 60f
CL3_x n3 g2__1 2f
Csr1 g2 vss 30f
Csd2 o1__1 vss 0.05p
Csm3 o1__2 vss 5f
Ccr1 g2 o1__1 4f
Ccd2 o1 vss__2 6f
Ccm3 n2 vdd 7f
.ends lna
"""
SPIRAL_L3 = spiral.Spiral(10e-6, 2.1e-6, 184e-6, 2)
LOADED_NET = "o1"
LOADED = 150e-15            # F, on the cascode output
TOP = -1                    # band point of the comparison, 10.6 GHz
AGREEMENT_DB = 0.3          # model against ngspice, change of S21 at TOP
BLOCK_DB = 1.0              # model with the block's load against ngspice on the extraction, at every band point

# series arms by hand: g1 and g2 halve 2 and 0.5 ohm; o1's delta of 0.3, 0.6 and 0.9 ohm
# around o1, o1__1 and o1__2 gives arms 0.3 x 0.9, 0.3 x 0.6 and 0.6 x 0.9 over 1.8 ohm
SERIES = {("m1", "g1"): 1.0, ("m1c", "o1"): 0.1, ("rf", "o1"): 0.3, ("l3", "g2"): 0.25}


def _with(line):
    return EXTRACTED.replace(".ends", line + "\n.ends")


# ----------------------------------------------------------------- reading the load

def test_wiring_goes_to_ground_and_coupling_across_the_two_nets():
    load = extract.wiring_load(EXTRACTED)
    assert load.ground == pytest.approx({"g2": 30e-15, "o1": 61e-15, "n2": 7e-15}, rel=1e-12, abs=0)
    assert load.across == pytest.approx({("g2", "o1"): 4e-15}, rel=1e-12, abs=0)


def test_each_element_takes_its_nodes_arm_of_the_nearest_star():
    assert extract.wiring_load(EXTRACTED).series == pytest.approx(SERIES, rel=1e-9, abs=0)


def test_the_series_arms_do_not_depend_on_the_order_of_the_resistors():
    lines = EXTRACTED.splitlines()
    wires = [line for line in lines if line.startswith("Rw")]
    others = [line for line in lines if not line.startswith("Rw")]
    text = "\n".join(others[:-1] + wires[::-1] + others[-1:]) + "\n"
    assert extract.wiring_load(text).series == pytest.approx(SERIES, rel=1e-9, abs=0)


def test_without_the_stack_the_spirals_own_leads_are_left_out():
    load = extract.wiring_load(EXTRACTED)
    assert "n3" not in load.ground
    assert not any("n3" in pair for pair in load.across)


def test_with_the_stack_only_a_lead_beyond_the_spiral_model_counts(stack):
    model = spiral.pi_model(SPIRAL_L3, stack)
    assert model.across < 2e-15 < model.shunt < 60e-15
    load = extract.wiring_load(EXTRACTED, stack=stack)
    assert load.ground["n3"] == pytest.approx(60e-15 - model.shunt, rel=1e-9, abs=0)
    assert load.ground["g2"] == pytest.approx(30e-15 + 60e-15 - model.shunt, rel=1e-9, abs=0)
    assert load.across[("g2", "n3")] == pytest.approx(2e-15 - model.across, rel=1e-9, abs=0)
    assert load.across[("g2", "o1")] == pytest.approx(4e-15, rel=1e-12, abs=0)


def test_a_lead_equal_to_the_model_adds_nothing(stack):
    model = spiral.pi_model(SPIRAL_L3, stack)
    text = (EXTRACTED.replace("CL3_a n3 vss 60f", f"CL3_a n3 vss {model.shunt * 1e15:.12f}f")
            .replace("CL3_x n3 g2__1 2f", f"CL3_x n3 g2__1 {model.across * 1e15:.12f}f"))
    load = extract.wiring_load(text, stack=stack)
    assert load.ground["n3"] == pytest.approx(0.0, abs=1e-24)
    assert load.across[("g2", "n3")] == pytest.approx(0.0, abs=1e-24)


@pytest.mark.parametrize("line, match", [
    ("Cbad g1 vss 1f", "no wiring capacitor"),
    ("Csr9 g1 vss", "no wiring capacitor"),
    ("Csr9 g1 1f", "no wiring capacitor"),
    ("Ccr9 g1 g1__1 1f", "no wiring capacitor"),
    ("Csr9 g1 vss tenf", "cannot read capacitance"),
    ("Csr9 g1 vss -1f", "zero or more"),
    ("Csr9 g1 vss nanf", "cannot read capacitance"),
    ("R1 g1 vss 50", "no wiring capacitor"),
    ("Rw9 g1 d1 5 tc1=0", "no wiring resistor within one net"),
    ("Rw9 g1 g1__1 -5 tc1=0", "no wiring resistor within one net"),
    ("Rw9 g1 g1__1 0 tc1=0", "no wiring resistor within one net"),
    ("Rw9 g1 g1__1 nan tc1=0", "cannot read"),
    ("Rw9 g1 g1__1 1e999 tc1=0", "no wiring resistor within one net"),
    ("Rw9 g1 g1__1 five tc1=0", "cannot read"),
    ("Rw9 g1 g1__1 5", "no wiring resistor within one net"),
    ("XQ1 d1 g1 s1 vss npn13g2", "no device of the extraction"),
], ids=["unknown name", "no value", "one node", "one net", "garbled value", "negative", "nan", "a resistor",
        "wire between two nets", "negative wire", "zero wire", "nan wire", "infinite wire", "garbled wire",
        "wire without tc1", "unknown device"])
def test_a_garbled_line_fails(line, match):
    with pytest.raises(extract.ExtractError, match=match):
        extract.wiring_load(_with(line))


def test_a_substrate_capacitor_off_the_substrate_fails():
    with pytest.raises(extract.ExtractError):
        extract.wiring_load(_with("Csr9 g1 o1 1f"))


def test_wiring_of_one_net_in_two_parts_fails():
    with pytest.raises(extract.ExtractError):
        extract.wiring_load(_with("Rw9 g1__2 g1__3 5 tc1=0"))


def test_a_device_on_a_piece_without_wiring_fails():
    with pytest.raises(extract.ExtractError):
        extract.wiring_load(EXTRACTED.replace("XM1 d1 g1__1 s1", "XM1 d1 g1__7 s1"))


def test_a_lead_of_no_drawn_spiral_fails_with_the_stack(stack):
    with pytest.raises(extract.ExtractError, match="CL4_a belongs to no spiral"):
        extract.wiring_load(_with("CL4_a n4 vss 50f"), stack=stack)


def test_a_netlist_without_wiring_capacitors_fails():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("Cs", "Cc")))
    with pytest.raises(extract.ExtractError, match="no wiring capacitor"):
        extract.wiring_load(text)


def test_the_held_load_keeps_the_models_nets_and_elements():
    held, left = lna.held_load(extract.wiring_load(_with("Csr9 vp vss 9f\nCcr9 vp dn 1f")))
    assert held.ground == pytest.approx({"g2": 30e-15, "o1": 61e-15, "n2": 7e-15}, rel=1e-12, abs=0)
    assert held.across == pytest.approx({("g2", "o1"): 4e-15}, rel=1e-12, abs=0)
    assert held.series == pytest.approx(SERIES, rel=1e-9, abs=0)
    assert left.ground == pytest.approx({"vp": 9e-15}, rel=1e-12, abs=0)
    assert left.across == pytest.approx({("dn", "vp"): 1e-15}, rel=1e-12, abs=0)
    assert left.series == {}


def test_nets_outside_the_model_are_split_off():
    held, left = lna.held_load(lna.Parasitics(ground={"o1": 1e-15, "vp": 2e-15, "g1": 3e-15}))
    assert held == lna.Parasitics(ground={"o1": 1e-15, "g1": 3e-15})
    assert left == lna.Parasitics(ground={"vp": 2e-15})


@pytest.mark.parametrize("load, match", [({"vp": 1e-15}, "no net"), ({"vss": 1e-15}, "no net"),
                                         ({"g1_m1": 1e-15}, "no net"), ({"o1": -1e-15}, "zero or more"),
                                         ({"o1": math.nan}, "zero or more"), ({"o1": True}, "zero or more"),
                                         ({"o1": "1f"}, "zero or more")],
                         ids=["bias net", "ground", "inner gate", "negative", "nan", "bool", "text"])
def test_a_bad_load_is_refused(load, match):
    with pytest.raises(lna.ModelError, match=match):
        lna.load_branches(lna.Parasitics(ground=load))


# ----------------------------------------------------------------- the search's load

def test_a_sizing_file_without_a_load_gives_none(stack):
    assert resizing.fixed_load({"search": {"trials": 1}}, stack) is None


@pytest.mark.parametrize("name, match", [("build/pex/lna.gds", "must name"), (3, "must name"),
                                         ("build/pex/absent.spice", "missing")])
def test_a_load_that_names_no_netlist_fails(stack, name, match):
    with pytest.raises(resizing.ResizingError, match=match):
        resizing.fixed_load({"search": {"load": name}}, stack)


def test_the_load_of_a_sizing_file_holds_only_the_models_nets(stack, tmp_path):
    path = tmp_path / "lna.spice"
    path.write_text(_with("Csr9 vp vss 9f"))
    load = resizing.fixed_load({"search": {"load": str(path)}}, stack)
    assert "vp" not in load.ground and "o1" in load.ground and "n3" in load.ground
    assert load.series == pytest.approx(SERIES, rel=1e-9, abs=0)


# ----------------------------------------------------------------- the model against ngspice

@pytest.fixture(scope="module")
def model(root, stack):
    tables, _ = gmid.build_tables(root / "build" / "gmid", jobs=2)
    sizes = design.lna_sizes(design.load(root / "design" / "lna.toml"))
    choices = bias.with_design(bias.read_choices(design.load(root / "design" / "lna_sizing.toml")), sizes)
    spirals = design.spiral_table(design.load(root / "design" / "lna.toml"))
    sized = bias.size(choices, tables, *(spiral.dc_resistance(spirals[name], stack) for name in ("l2", "l4", "ls")))
    gamma = gmid.noise_coefficient(tables[("nmos", "tt_27")], root / "build" / "gmid" / "nmos_tt_27")

    def predict(load=None):
        return lna.predict(sizes, spirals, stack, tables, sized, choices, gamma=gamma, load=load)
    predict.parts = (sized, sizes, spirals, stack, tables, choices, gamma)
    return predict


def _simulated(root, folder, extra=None, netlist=None):
    """The band of the committed sp bench on a copy of the schematic with one line more, or on another netlist."""
    for name in bench.LNA_FILES + ("benches/lna_sp.sp",):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, folder / name)
    path = folder / "netlist" / "lna.spice"
    if netlist:
        path.write_text(netlist)
    if extra:
        path.write_text(path.read_text().replace(".ends lna", f"{extra}\n.ends lna"))
    bench.run("benches/lna_sp.sp", bench.Corner(), folder / "run", root=folder)
    return rf.read_wrdata((folder / "run" / "sp_band.txt").read_text(), ("s_1_1", "s_2_1"))


def _simulated_s21(root, folder, extra=None):
    return rf.decibels(_simulated(root, folder, extra)["s_2_1"])


@pytest.fixture(scope="module")
def simulated_change(root, tmp_path_factory):
    """ngspice's fall of S21 at tt when the schematic carries LOADED on LOADED_NET."""
    plain = _simulated_s21(root, tmp_path_factory.mktemp("plain"))
    loaded = _simulated_s21(root, tmp_path_factory.mktemp("loaded"),
                            f"Cload {LOADED_NET} vss {LOADED * 1e15:g}f")
    return loaded - plain


def _model_change(model, net, value):
    return rf.decibels(model(lna.Parasitics(ground={net: value})).s21) - rf.decibels(model().s21)


def test_an_empty_load_leaves_the_response_unchanged(model):
    plain, empty = model(), model(lna.Parasitics())
    for name in ("s11", "s21", "s12", "s22", "noise_factor"):
        assert np.array_equal(getattr(plain, name), getattr(empty, name))


def test_the_search_figures_carry_the_load(model):
    sized, sizes, spirals, stack, tables, choices, gamma = model.parts
    load = lna.Parasitics(ground={LOADED_NET: LOADED})
    figures = targets.corner_figures(sized, sizes, spirals, stack, tables, choices, gamma, bench.Corner(), load)
    expected = sizing.band_figures(model(load))
    assert figures["s21_min_db"] == expected["s21_min_db"]
    assert figures["s21_min_db"] < sizing.band_figures(model())["s21_min_db"] - 1.0
    evaluate = spread.lna_figures(sized, sizes, spirals, stack, tables, choices, gamma, load=load)
    assert evaluate({})["s21_min_db"] == expected["s21_min_db"]


def test_one_capacitor_moves_s21_as_in_ngspice(model, simulated_change):
    assert simulated_change[TOP] < -1.0
    assert abs(_model_change(model, LOADED_NET, LOADED)[TOP] - simulated_change[TOP]) <= AGREEMENT_DB


@pytest.mark.parametrize("net, value", [(LOADED_NET, 2 * LOADED), (LOADED_NET, LOADED / 2), ("n3", LOADED)],
                         ids=["twice the value", "half the value", "on the next node"])
def test_the_comparison_tells_a_wrong_value_or_node_apart(model, simulated_change, net, value):
    assert abs(_model_change(model, net, value)[TOP] - simulated_change[TOP]) > AGREEMENT_DB


# ----------------------------------------------------------------- the block's own load

@pytest.fixture(scope="module")
def block_compared(root, stack, model, tmp_path_factory):
    """The block's wiring as a held load, the model without it, and ngspice on the extraction, at tt."""
    folder = tmp_path_factory.mktemp("block")
    data = design.load(root / "design" / "lna.toml")
    block.write(design.lna_sizes(data), design.spiral_table(data), folder / "lna.gds")
    result = extract.block_netlist(folder / "lna.gds", "lna", root / "netlist" / "lna.spice", stack,
                                   root / "netlist")
    held, _ = lna.held_load(extract.wiring_load(result.text, stack=stack))
    band = _simulated(root, folder / "bench", netlist=result.text)
    return held, model(), band


def _scaled(load, scale):
    return lna.Parasitics({key: scale * value for key, value in load.ground.items()},
                          {key: scale * value for key, value in load.across.items()},
                          {key: scale * value for key, value in load.series.items()})


@pytest.mark.parametrize("figure", ["s21", "s11"])
def test_the_model_with_the_block_load_follows_ngspice_on_the_extraction(block_compared, model, figure):
    held, _, band = block_compared
    loaded = model(held)
    measure = rf.decibels if figure == "s21" else rf.reflection_db
    assert np.max(np.abs(measure(getattr(loaded, figure)) - measure(band[f"s_{figure[1]}_{figure[2]}"]))) <= BLOCK_DB


def test_the_model_without_the_load_misses_the_extraction(block_compared):
    _, plain, band = block_compared
    assert rf.decibels(plain.s21)[TOP] - rf.decibels(band["s_2_1"])[TOP] > 5.0


@pytest.mark.parametrize("scale", [2.0, 0.5], ids=["twice the load", "half the load"])
def test_the_block_comparison_tells_a_load_off_by_two_apart(block_compared, model, scale):
    held, _, band = block_compared
    assert np.max(np.abs(rf.decibels(model(held).s21) - rf.decibels(band["s_2_1"]))) <= BLOCK_DB
    scaled = model(_scaled(held, scale))
    assert np.max(np.abs(rf.decibels(scaled.s21) - rf.decibels(band["s_2_1"]))) > BLOCK_DB
