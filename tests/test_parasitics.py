# =============================================================================
# test_parasitics.py   device metal and MIM plates from the sizes
# =============================================================================

import dataclasses
import math

import numpy as np
import pytest

from bafle import bias, capacitance, cli, design, extract, gmid, lna, netlist, parasitics, rf, spiral
from bafle.layout import block, floorplan, input_pair, library

MOS_NODES = ("g1", "s1", "d1", "o1", "g2", "d2", "o2")
MIM_NODES = ("in", "n1", "g1", "o1", "nf", "n3", "g2", "o2", "f4", "out")
NODE_TOLERANCE = 0.15           # device metal of the fit at each MOS RF node
PLATE_TOLERANCE = 0.03          # MIM plates of the fit at each RF node that holds 1 fF or more
HAND_TOLERANCE = 0.10           # a drawn M3 alone against the block's fit


@pytest.fixture(scope="module")
def sizes(root):
    return design.lna_sizes(design.load(root / "design" / "lna.toml"))


@pytest.fixture(scope="module")
def fitted(committed_extraction):
    return parasitics.fit(committed_extraction)


@pytest.fixture(scope="module")
def rows(committed_extraction, stack, sizes, fitted):
    return {row[0]: row[1:] for row in parasitics.node_rows(committed_extraction, stack, sizes, fitted)}


# ----------------------------------------------------------------- the committed block

@pytest.mark.parametrize("net", MOS_NODES)
def test_the_fit_gives_each_mos_node_its_extracted_device_metal(rows, net):
    extracted, fitted_value, _, _ = rows[net]
    assert extracted > 50e-15
    assert fitted_value == pytest.approx(extracted, rel=NODE_TOLERANCE, abs=0)


@pytest.mark.parametrize("net", MIM_NODES)
def test_the_fit_gives_each_node_its_extracted_mim_plates(rows, net):
    _, _, extracted, fitted_value = rows[net]
    assert extracted > 1e-15
    assert fitted_value == pytest.approx(extracted, rel=PLATE_TOLERANCE, abs=0)


def test_the_committed_coefficients_are_the_fit_of_the_committed_block(fitted):
    committed = parasitics.read()
    for term in parasitics.MOS_TERMS:
        assert committed.mos[term] == pytest.approx(fitted.mos[term], rel=1e-3, abs=0), term
    for term in parasitics.MIM_TERMS:
        assert committed.mim[term] == pytest.approx(fitted.mim[term], rel=1e-3, abs=0), term


def test_the_stacked_pins_are_those_that_the_block_draws(root, sizes):
    spirals = design.spiral_table(design.load(root / "design" / "lna.toml"))
    found, _, channels = block.draw(sizes, spirals)
    drawn = {(access.element, access.port) for name in block.CHANNELS
             for access in block.accesses(found, channels[name], name) if access.band is not None}
    mos, _ = parasitics.devices(netlist.lna_netlist(sizes, "design/lna.toml"))
    ours = set()
    for name in parasitics.MODEL_DEVICES:
        for terminal, stacks in parasitics.stacked(mos[name]).items():
            if stacks and name in floorplan.PAIR:
                ours.add(("pair", input_pair.KEPT[name[1:]][terminal]))
            elif stacks:
                ours.add((name, terminal))
    assert ours == drawn
    assert ("pair", "g") in ours and ("XM3", "g") not in ours


# ----------------------------------------------------------------- sizes

def test_a_device_twice_as_wide_gets_twice_the_metal(sizes, fitted):
    ground, across = parasitics.mos_metal(94e-6, {"d": True, "g": True, "s": False}, fitted.mos)
    wide_ground, wide_across = parasitics.mos_metal(188e-6, {"d": True, "g": True, "s": False}, fitted.mos)
    for terminal in parasitics.TERMINALS:
        assert ground[terminal] > 0
        assert wide_ground[terminal] == pytest.approx(2 * ground[terminal], rel=1e-12, abs=0)
    for pair in parasitics.PAIRS:
        assert wide_across[pair] == pytest.approx(2 * across[pair], rel=1e-12, abs=0)


def test_m2_twice_as_wide_doubles_the_device_metal_on_its_gate(sizes, fitted):
    wide = {part: {name: dict(item) for name, item in table.items()} if isinstance(table, dict) else table
            for part, table in sizes.items()}
    wide["device"]["m2"]["fingers"] *= 2
    narrow = parasitics.node_totals(parasitics.schematic_parts(sizes, fitted)["device"])
    doubled = parasitics.node_totals(parasitics.schematic_parts(wide, fitted)["device"])
    assert narrow["g2"] > 40e-15
    assert doubled["g2"] == pytest.approx(2 * narrow["g2"], rel=1e-12, abs=0)


def test_m4_rails_are_stacked_from_eight_fingers(sizes):
    mos, _ = parasitics.devices(netlist.lna_netlist(sizes, "design/lna.toml"))
    seven = dataclasses.replace(mos["XM4"], width=14e-6, fingers=7)
    eight = dataclasses.replace(mos["XM4"], width=16e-6, fingers=8)
    assert parasitics.stacked(seven) == {"d": False, "g": False, "s": False}
    assert parasitics.stacked(eight) == {"d": True, "g": False, "s": True}


def test_a_device_that_the_generator_cannot_draw_fails(sizes):
    mos, _ = parasitics.devices(netlist.lna_netlist(sizes, "design/lna.toml"))
    with pytest.raises(parasitics.ParasiticsError, match="XM4: finger width"):
        parasitics.stacked(dataclasses.replace(mos["XM4"], width=0.2e-6))


def test_the_design_load_lies_on_the_model_nets_alone(sizes):
    load = parasitics.design_load(sizes)
    drawn = lna.nets()
    assert set(load.ground) <= drawn
    assert {net for pair in load.across for net in pair} <= drawn
    assert load.series == {}

    # M2's coupling to its source on vss lands on d2 as ground, beside M3's source rail
    mos = parasitics.read().mos
    expected = 188e-6 * (mos["ground_rail_stacked"] + mos["drain_source"]) + 470e-6 * mos["ground_rail_stacked"]
    assert load.ground["d2"] == pytest.approx(expected, rel=1e-12, abs=0)
    assert ("g1", "s1") in load.across and ("d1", "o1") in load.across
    assert lna.load_branches(load)


# ----------------------------------------------------------------- a drawn device alone

def test_the_gate_of_m3_drawn_alone_holds_the_fitted_bare_gate_metal(sizes, stack, fitted, tmp_path):
    cell = next(item for item in library.mos_cells(sizes) if item.name == "dev_m3")
    (tmp_path / "dev_m3.gds").write_bytes(library.gds(cell))
    (tmp_path / "dev_m3.spice").write_text(library.netlist(cell, "design/lna.toml"))
    result = extract.block_netlist(tmp_path / "dev_m3.gds", "dev_m3", tmp_path / "dev_m3.spice", stack, tmp_path)
    assert list(result.owners) == ["XM3"]

    # the gate to the substrate and to the device's own tie ring, over 235 fingers of 2 um
    gate = result.capacitance.ground.get(("g", "XM3"), 0.0) + result.capacitance.coupling[("b", "g", "XM3")]
    width = sizes["device"]["m3"]["fingers"] * sizes["device"]["m3"]["finger_um"] * 1e-6
    assert width == pytest.approx(470e-6, rel=1e-12, abs=0)
    assert gate / width == pytest.approx(fitted.mos["ground_gate_bare"], rel=HAND_TOLERANCE, abs=0)
    assert gate / width != pytest.approx(fitted.mos["ground_gate_stacked"], rel=HAND_TOLERANCE, abs=0)


# ----------------------------------------------------------------- refusals

def _with(result, ground=None, coupling=None, text=None):
    found = capacitance.Capacitance(dict(result.capacitance.ground), dict(result.capacitance.coupling))
    found.ground.update(ground or {})
    found.coupling.update(coupling or {})
    return dataclasses.replace(result, capacitance=found, text=result.text if text is None else text)


def test_an_empty_extraction_fails(committed_extraction):
    empty = dataclasses.replace(committed_extraction, text="")
    with pytest.raises(parasitics.ParasiticsError, match="no MOS"):
        parasitics.fit_mos(empty)
    with pytest.raises(parasitics.ParasiticsError, match="no cap_cmim"):
        parasitics.fit_mim(empty)


def test_an_extraction_without_a_fitted_device_fails(committed_extraction):
    text = "\n".join(line for line in committed_extraction.text.splitlines() if not line.startswith("XM2 "))
    with pytest.raises(parasitics.ParasiticsError, match="no XM2"):
        parasitics.fit_mos(dataclasses.replace(committed_extraction, text=text))


@pytest.mark.parametrize("value", [math.nan, math.inf, -1e-21], ids=["nan", "inf", "just under zero"])
def test_a_capacitance_that_is_not_zero_or_more_fails(committed_extraction, value):
    garbled = _with(committed_extraction, ground={("g1", "XM1"): value})
    with pytest.raises(parasitics.ParasiticsError, match="g1"):
        parasitics.fit_mos(garbled)
    with pytest.raises(parasitics.ParasiticsError, match="g1"):
        parasitics.fit_mim(garbled)


def test_a_capacitance_of_zero_is_taken(committed_extraction):
    assert parasitics.fit_mos(_with(committed_extraction, coupling={("d1", "g1", "XM1"): 0.0}))


def test_a_device_line_with_a_garbled_width_fails(committed_extraction):
    text = "\n".join(line.replace(" w=470u", " w=4x70u") if line.startswith("XM3 ") else line
                     for line in committed_extraction.text.splitlines())
    with pytest.raises(parasitics.ParasiticsError, match="XM3: cannot read w"):
        parasitics.fit_mos(dataclasses.replace(committed_extraction, text=text))


def test_a_device_without_its_own_box_fails(committed_extraction):
    owners = {name: owner for name, owner in committed_extraction.owners.items() if name != "XM1C"}
    with pytest.raises(parasitics.ParasiticsError, match="XM1C owns no device metal"):
        parasitics.fit_mos(dataclasses.replace(committed_extraction, owners=owners))


def test_a_fit_that_no_device_sets_fails(committed_extraction):
    with pytest.raises(parasitics.ParasiticsError, match="sets ground_rail_bare"):
        parasitics.fit_mos(committed_extraction, names=("XM3",))


# ----------------------------------------------------------------- the coefficient file

def _file(tmp_path, text):
    path = tmp_path / "coefficients.toml"
    path.write_text(text)
    return path


def test_the_written_file_reads_back(fitted, tmp_path):
    found = parasitics.read(_file(tmp_path, parasitics.text(fitted, "build/gds/lna.gds")))
    for term in parasitics.MOS_TERMS:
        assert found.mos[term] == pytest.approx(fitted.mos[term], rel=1e-4, abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("drain_source", "drain_sink"), "drain_sink is no coefficient"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("top_edge")),
     "mim.top_edge must be"),
    (lambda text: text.replace("gate_source           = ", "gate_source           = -"), "mos.gate_source must be"),
    (lambda text: text.replace("bottom_area           = ", "bottom_area           = nan #"), "mim.bottom_area must be"),
    (lambda text: text.replace("[mim]", "[plates]"), r"missing table \[mim\]"),
    (lambda text: text + "[mos\n", "cannot read it as TOML"),
], ids=["unknown", "missing", "negative", "nan", "no table", "garbled"])
def test_a_garbled_coefficient_file_fails(fitted, tmp_path, change, message):
    path = _file(tmp_path, change(parasitics.text(fitted, "build/gds/lna.gds")))
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.read(path)


def test_a_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="missing"):
        parasitics.read(tmp_path / "none.toml")


# ----------------------------------------------------------------- the node table

ROWS = [("g1", 96e-15, 87e-15, 3e-15, 3e-15), ("g2", 54e-15, 47.5e-15, 20e-15, 21e-15)]


@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_the_worst_node_is_the_one_furthest_off_in_farads(reverse):
    table = ROWS[::-1] if reverse else ROWS
    assert parasitics.worst(table, "device")[0] == "g1"
    assert parasitics.worst(table, "mim")[0] == "g2"


def test_the_node_table_prints_each_error_and_the_worst():
    lines = parasitics.format_node_rows(ROWS).splitlines()
    assert lines[2].split() == ["g1", "96.00", "87.00", "-9.00", "-9.4", "3.00", "3.00", "+0.00", "+0.0"]
    assert lines[-2] == "the worst device metal is at g1, -9.00 fF"
    assert lines[-1] == "the worst MIM plate is at g2, +1.00 fF"


def test_a_node_without_extracted_metal_prints_no_percentage():
    lines = parasitics.format_node_rows([("in", 0.0, 0.0, 7e-15, 7e-15)]).splitlines()
    assert lines[2].split()[1:5] == ["0.00", "0.00", "+0.00", "-"]


def test_no_node_or_a_garbled_figure_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no node"):
        parasitics.worst([], "device")
    with pytest.raises(parasitics.ParasiticsError, match="nan"):
        parasitics.worst([("g1", math.nan, 1e-15, 0.0, 0.0)], "device")


# ----------------------------------------------------------------- on the model

def test_the_model_takes_the_design_load(root, stack, sizes):
    tables, _ = gmid.build_tables(root / "build" / "gmid", jobs=2)
    spirals = design.spiral_table(design.load(root / "design" / "lna.toml"))
    choices = bias.with_design(bias.read_choices(design.load(root / "design" / "lna_sizing.toml")), sizes)
    sized = bias.size(choices, tables, *(spiral.dc_resistance(spirals[name], stack) for name in ("l2", "l4", "ls")))
    gamma = gmid.noise_coefficient(tables[("nmos", "tt_27")], root / "build" / "gmid" / "nmos_tt_27")
    plain = lna.predict(sizes, spirals, stack, tables, sized, choices, gamma=gamma)
    loaded = lna.predict(sizes, spirals, stack, tables, sized, choices, gamma=gamma,
                         load=parasitics.design_load(sizes))
    assert np.all(np.isfinite(loaded.s21)) and np.all(np.isfinite(loaded.nf_db))
    assert np.min(rf.decibels(loaded.s21)) < np.min(rf.decibels(plain.s21))


# ----------------------------------------------------------------- the verb

def test_the_verb_without_a_layout_fails_and_writes_nothing(tmp_path, capsys):
    target = tmp_path / "lna_parasitics.toml"
    assert cli.main(["--gds", str(tmp_path), "parasitics", "--parasitics", str(target)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not target.exists()
