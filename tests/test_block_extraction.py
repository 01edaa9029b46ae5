# =============================================================================
# test_block_extraction.py   the block's own extraction
# =============================================================================

import math
import re
import shutil
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from bafle import capacitance, devices, extract, spiral, stack as stacks
from bafle.layout.layers import LAYERS
from bafle.reading import read_cell

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import itf_dielectrics  # noqa: E402

EPS0 = 8.8541878128e-12


@pytest.fixture(scope="module")
def drawn(committed_block):
    return committed_block


@pytest.fixture(scope="module")
def extracted(committed_extraction):
    return committed_extraction


def _lines(text, pattern):
    return sorted(_on_nets(line) for line in text.splitlines() if re.search(pattern, line))


def _on_nets(line):
    """A device or spiral line with each of its nodes named by its net."""
    words = line.split()
    model = next(k for k, word in enumerate(words) if word in extract.MODEL_TERMINALS or word.startswith("ind_"))
    return " ".join([words[0]] + [extract.net_of(word) for word in words[1:model]] + words[model:])


# ----------------------------------------------------------------- devices and spirals

def test_every_schematic_mos_is_one_instance_with_its_name_and_size(drawn, extracted):
    schematic = _lines((drawn / "lna.spice").read_text(), r"^X\w+ .* sg13_lv_(n|p)mos ")
    ours = _lines(extracted.text, r"^X\w+ .* sg13_lv_(n|p)mos ")
    assert len(schematic) == 19
    assert ours == schematic


def test_rppd_and_cap_cmim_keep_their_names_and_sizes(drawn, extracted):
    for model in ("rppd", "cap_cmim"):
        assert _lines(extracted.text, rf" {model} ") == _lines((drawn / "lna.spice").read_text(), rf" {model} ")


def test_spirals_are_inductor2_without_winding_capacitance_on_the_schematic_nets(drawn, extracted):
    spirals = {line.split()[0]: _on_nets(line).split() for line in extracted.text.splitlines() if " inductor2 " in line}
    wanted = {line.split()[0]: line.split() for line in (drawn / "lna.spice").read_text().splitlines()
              if re.match(r"^XL\w+ .* ind_", line)}
    assert sorted(spirals) == sorted(wanted)
    for name, words in spirals.items():
        assert words[1:4] == wanted[name][1:4]
        assert words[-1] == "cwind=0"


def test_the_port_order_is_the_schematic_one(extracted):
    assert ".subckt lna in out vdd vss ibias" in extracted.text.splitlines()


# ----------------------------------------------------------------- netlist form

def _wires(text):
    return [line.split() for line in text.splitlines() if line.startswith("Rw")]


def test_every_terminal_sits_on_its_own_node_of_a_resistive_net(extracted):
    lines = {line.split()[0]: line.split() for line in extracted.text.splitlines() if line.startswith("X")}
    assert extracted.nodes
    for (element, terminal), node in extracted.nodes.items():
        assert extract.net_of(node) in extract.RESISTIVE
        if element == "port":
            assert node == terminal
            continue
        words = lines[element]
        model = next(word for word in words if word in extract.MODEL_TERMINALS)
        order = ("LA", "LB") if model == "inductor2" else extract.TERMINALS[model]
        assert words[1 + order.index(terminal)] == node, f"{element}.{terminal} is not on {node}"


def test_the_wiring_resistors_join_every_piece_of_a_net_and_no_two_nets(extracted):
    wires = _wires(extracted.text)
    assert wires
    parts = {}
    for name, first, second, ohms, tc1 in wires:
        assert extract.net_of(first) == extract.net_of(second), name
        assert extract.net_of(first) in extract.RESISTIVE
        assert float(ohms) > 0 and tc1.startswith("tc1=")
        parts.setdefault(extract.net_of(first), []).append((first, second))
    pieces = {word for line in extracted.text.splitlines() if line.startswith("X") for word in line.split()
              if "__" in word}
    for net, edges in parts.items():
        reached, frontier = {edges[0][0]}, [edges[0][0]]
        while frontier:
            here = frontier.pop()
            for first, second in edges:
                for a, b in ((first, second), (second, first)):
                    if a == here and b not in reached:
                        reached.add(b)
                        frontier.append(b)
        assert {node for edge in edges for node in edge} == reached, f"the wiring of {net} falls apart"
        assert {piece for piece in pieces if extract.net_of(piece) == net} <= reached


def test_capacitors_carry_their_origin_and_the_old_names_are_gone(extracted):
    names = [line.split()[0] for line in extracted.text.splitlines() if line.startswith("C")]
    assert names
    assert not [name for name in names if name.startswith(("Cw_", "Cv_", "Cx_"))]
    for name in names:
        assert re.fullmatch(r"C[sc][dmr]\d+|CL\w+_[abx]", name), name
    for line in extracted.text.splitlines():
        if re.match(r"Cs[dmr]\d+ ", line):
            assert line.split()[2] == extract.SUBSTRATE


def test_the_block_netlist_reads_back_as_a_load(extracted, stack):
    load = extract.wiring_load(extracted.text, stack=stack)
    assert load.ground and load.across and load.series
    assert all(net not in extract.SUPPLIES for net in load.ground)


# ----------------------------------------------------------------- capacitance by hand

def _plates(path):
    """A 100 um square of Metal1 labelled a and one of TopMetal2 labelled b, 200 um apart."""
    cell = gdstk.Cell("plates")
    for metal, name, x in (("Metal1", "a", 0), ("TopMetal2", "b", 300)):
        number, datatype = LAYERS[metal]
        cell.add(gdstk.rectangle((x, 0), (x + 100, 100), layer=number, datatype=datatype))
        number, texttype = LAYERS[f"{metal}text"]
        cell.add(gdstk.Label(name, (x + 50, 50), layer=number, texttype=texttype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def _ground(path):
    """Ground and coupling by net of the nets a and b, their shapes taken from the device reader's nets."""
    layout, cell = read_cell(path, "plates")
    l2n, circuit = devices.extract_layout(layout, cell, bare_nets=True)
    nets = {net.name: net for net in circuit.each_net() if net.name in ("a", "b")}
    shapes = {name: {metal: l2n.shapes_of_net(net, l2n.layer_by_name(metal), True).merged() for metal in extract.METALS}
              for name, net in nets.items()}
    stack = stacks.read_stack(stacks.default_stack_path())
    found = capacitance.net_capacitance(shapes, stack, [], layout.dbu)
    ground, between = {}, {}
    for (net, _), value in found.ground.items():
        ground[net] = ground.get(net, 0.0) + value
    for (first, second, _), value in found.coupling.items():
        between[first, second] = between.get((first, second), 0.0) + value
    return ground, between


def _edge(layers, thickness):
    """Sakurai-Tamaru fringe per metre of edge, the height being the dielectrics' alone."""
    height = sum(t for t, _ in layers)
    permittivity = sum(t for t, _ in layers) / sum(t / er for t, er in layers)
    return EPS0 * permittivity * 1.40 * (thickness / height) ** 0.222


def _hand(layers, thickness):
    """Parallel plate through dielectrics in series, and a Sakurai-Tamaru edge on each of four sides, 100 um squares."""
    permittance = EPS0 / sum(t / er for t, er in layers) / 1e-6
    return permittance * (100e-6) ** 2 + 4 * 100e-6 * _edge(layers, thickness)


# Dielectrics under each metal down to the substrate, typed from the kit's sg13g2_typ.itf
HAND = {"a": _hand(itf_dielectrics.UNDER_METAL1, itf_dielectrics.THICKNESS["Metal1"]),
        "b": _hand(itf_dielectrics.UNDER_TOPMETAL2, itf_dielectrics.THICKNESS["TopMetal2"])}


def test_a_drawn_plate_of_metal1_and_one_of_topmetal2_match_the_hand_figures(tmp_path):
    ground, between = _ground(_plates(tmp_path / "plates.gds"))
    assert between == {}
    for net in ("a", "b"):
        assert ground[net] == pytest.approx(HAND[net], rel=0.05, abs=0)


def test_the_hand_check_tells_the_two_metals_and_a_factor_of_two_apart(tmp_path):
    ground, _ = _ground(_plates(tmp_path / "plates.gds"))
    assert ground["a"] != pytest.approx(HAND["b"], rel=0.05, abs=0)
    assert ground["b"] != pytest.approx(HAND["a"], rel=0.05, abs=0)
    for net in ("a", "b"):
        assert 2 * ground[net] != pytest.approx(HAND[net], rel=0.05, abs=0)
        assert ground[net] / 2 != pytest.approx(HAND[net], rel=0.05, abs=0)


def test_metal_over_another_net_couples_to_it_and_is_shielded_from_the_substrate(tmp_path):
    cell = gdstk.Cell("plates")
    for metal, name, size in (("Metal1", "a", 100), ("TopMetal2", "b", 50)):
        number, datatype = LAYERS[metal]
        cell.add(gdstk.rectangle((0, 0), (size, size), layer=number, datatype=datatype))
        number, texttype = LAYERS[f"{metal}text"]
        cell.add(gdstk.Label(name, (size / 2, size / 2), layer=number, texttype=texttype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(tmp_path / "plates.gds"))
    ground, between = _ground(tmp_path / "plates.gds")

    # 11.63 - 1.48 - 0.42 = 9.73 um of oxide at er 4.1 from the top of Metal1 to TopMetal2, and the
    # fringe of b's two inner edges, which land on a out to four heights, (2/pi) atan(4) of it
    edge = _edge(itf_dielectrics.UNDER_TOPMETAL2, itf_dielectrics.THICKNESS["TopMetal2"])
    landed = 2 / math.pi * math.atan(4) * edge * 100e-6
    assert between[("a", "b")] == pytest.approx(EPS0 * 4.1 / 9.73e-6 * (50e-6) ** 2 + landed, rel=1e-3, abs=0)
    # b keeps the rest of its fringe to the substrate, a all of its own
    assert ground["b"] == pytest.approx(edge * 200e-6 - landed, rel=1e-3, abs=0)
    assert ground["a"] == pytest.approx(HAND["a"], rel=0.05, abs=0)


# ----------------------------------------------------------------- RF nodes

SCHEMATIC = """.subckt lna in out vdd vss ibias
XM1 d1 g1 s1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1C o1 vc d1 vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends lna
"""
CAPACITANCES = {("xm1", "cgg"): 1e-15, ("xm1", "cdd"): 2e-15, ("xm1", "css"): 4e-15, ("xm1", "cjd"): 8e-15,
                ("xm1", "cjs"): 16e-15, ("xm1c", "cgg"): 32e-15, ("xm1c", "cdd"): 64e-15, ("xm1c", "css"): 128e-15,
                ("xm1c", "cjd"): 256e-15, ("xm1c", "cjs"): 512e-15}
OWNERS = {"XM1": capacitance.Owner("XM1", "device", db.Box(0, 0, 10, 10)),
          "XCC2": capacitance.Owner("XCC2", "mim", db.Box(20, 0, 30, 10))}
GROUND = {("g1", None): 10e-15, ("d1", None): 20e-15, ("d1", "XM1"): 3e-15, ("o1", None): 40e-15,
          ("o1", "XCC2"): 2e-15}
COUPLING = {("d1", "g1", None): 1e-15}
SPIRAL_L2 = spiral.Spiral(10e-6, 2.1e-6, 134e-6, 4)
WINDING = (80e-15, 4e-15)       # to ground and across, of the drawn L2
NODES = (("g1", "gate", None), ("d1", "drain", None), ("o1", "out", None))


def _result(routes=None, ground=GROUND):
    found = capacitance.Capacitance(dict(ground), dict(COUPLING))
    spirals = {"XL2": ("n2", "o1", SPIRAL_L2, *WINDING)}
    return extract.BlockExtraction("", {}, found, OWNERS, spirals, [], dict(routes or {}), {})


def test_each_node_takes_its_terminal_capacitances_and_every_capacitor_on_it(stack):
    rows = {net: (device, parts) for net, _, device, parts, _ in
            extract.node_rows(_result(), stack, SCHEMATIC, CAPACITANCES, NODES)}
    model = spiral.pi_model(SPIRAL_L2, stack)
    lead = WINDING[0] / 2 - model.shunt + WINDING[1] - model.across
    assert rows["g1"][0] == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert rows["d1"][0] == pytest.approx(10e-15 + 128e-15 + 512e-15, rel=1e-9, abs=0)
    assert rows["o1"][0] == pytest.approx(64e-15 + 256e-15, rel=1e-9, abs=0)
    assert rows["g1"][1] == pytest.approx({"device": 0.0, "mim": 0.0, "lead": 0.0, "routing": 11e-15}, abs=1e-24)
    assert rows["d1"][1] == pytest.approx({"device": 3e-15, "mim": 0.0, "lead": 0.0, "routing": 21e-15}, abs=1e-24)
    assert rows["o1"][1] == pytest.approx({"device": 0.0, "mim": 2e-15, "lead": lead, "routing": 40e-15}, abs=1e-24)


ROUTES = [(("XM1", "d"), "d1"), (("XM1C", "s"), "d1"), (("XM1", "g"), "g1"), (("XM1C", "d"), "o1")]


@pytest.mark.parametrize("values", [(0.3, 0.2), (0.2, 0.3)], ids=["worst first", "worst second"])
@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_each_node_shows_its_worst_terminal_to_its_route(stack, values, reverse):
    ohms = dict(zip(("XM1.d", "XM1C.s"), values))
    ohms.update({"XM1.g": None, "XM1C.d": 0.05})
    routes = [(key, (net, ohms[".".join(key)])) for key, net in ROUTES]
    if reverse:
        routes = routes[::-1]
    rows = {row[0]: row[4] for row in extract.node_rows(_result(routes), stack, SCHEMATIC, CAPACITANCES, NODES)}
    worst = "XM1.d" if values[0] > values[1] else "XM1C.s"
    assert rows == {"d1": (0.3, worst), "g1": (None, "-"), "o1": (0.05, "XM1C.d")}


def test_the_node_table_prints_each_part_and_the_worst_terminal(stack):
    routes = [(key, (net, {"XM1.d": 0.2, "XM1C.s": 0.3}.get(".".join(key)))) for key, net in ROUTES]
    table = extract.format_node_rows(extract.node_rows(_result(routes), stack, SCHEMATIC, CAPACITANCES, NODES))
    lines = {line.split()[0]: line.split() for line in table.splitlines()[2:] if line.split()[0] in ("g1", "d1")}
    assert lines["d1"] == ["d1", "drain", "650.00", "3.00", "0.00", "0.00", "21.00", "24.00", "XM1C.s", "0.300"]
    assert lines["g1"] == ["g1", "gate", "1.00", "0.00", "0.00", "0.00", "11.00", "11.00", "-"]
    assert table.splitlines()[-1].startswith("the ten RF nodes of the budget")


def test_the_route_table_shows_a_terminal_inside_its_element():
    routes = [(("XM1", "g"), ("g1", None)), (("XM1", "s"), ("s1", 0.25)), (("XMB", "s"), ("vss", 1.0))]
    rows = extract.route_rows(_result(routes))
    assert rows == [("XM1", "g", "g1", None), ("XM1", "s", "s1", 0.25)]
    table = extract.format_route_rows(rows).splitlines()
    assert table[1].split() == ["XM1.g", "g1", "inside"]
    assert table[2].split() == ["XM1.s", "s1", "0.2500"]


def test_a_node_without_capacitance_fails(stack):
    with pytest.raises(extract.ExtractError, match="no capacitance on vc"):
        extract.node_rows(_result(), stack, SCHEMATIC, CAPACITANCES, (("vc", "cascode gate", None),))


def test_rf_tables_of_a_missing_schematic_or_one_without_mos_fail(stack, tmp_path):
    with pytest.raises(extract.ExtractError, match="missing"):
        extract.rf_tables(_result(), stack, tmp_path / "none.spice", {}, tmp_path / "run")
    (tmp_path / "lna.spice").write_text(".subckt lna in out vdd vss ibias\n.ends lna\n")
    with pytest.raises(extract.ExtractError, match="holds no MOS"):
        extract.rf_tables(_result(), stack, tmp_path / "lna.spice", {}, tmp_path / "run")


# ----------------------------------------------------------------- stacks of cuts

HERE = db.Box(0, 0, 1000, 1000)
AWAY = db.Box(5000, 0, 6000, 1000)


def _stacks(arrays):
    return sorted(sorted(item["cuts"].items()) for item in extract.stacks_of(arrays))


@pytest.mark.parametrize("arrays, stacks_found", [
    ([("Via1", HERE, 4), ("Via2", HERE, 2)], [[("Via1", 4), ("Via2", 2)]]),
    ([("Via1", HERE, 4), ("Via3", HERE, 2)], [[("Via1", 4)], [("Via3", 2)]]),
    ([("Via1", HERE, 4), ("Via2", AWAY, 2)], [[("Via1", 4)], [("Via2", 2)]]),
    ([("Via1", HERE, 4), ("Via3", HERE, 2), ("Via2", HERE, 1)], [[("Via1", 4), ("Via2", 1), ("Via3", 2)]]),
    ([("TopVia1", HERE, 4), ("Vmim", HERE, 9)], [[("TopVia1", 4)], [("Vmim", 9)]]),
    ([("TopVia2", HERE, 1), ("Vmim", HERE, 9)], [[("TopVia2", 1), ("Vmim", 9)]]),
], ids=["adjacent", "a level apart", "apart", "bridged", "one level", "MIM under TopVia2"])
@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_stacks_join_overlapping_arrays_of_adjacent_levels_only(arrays, stacks_found, reverse):
    assert _stacks(arrays[::-1] if reverse else arrays) == sorted(stacks_found)


def test_stacks_are_listed_from_left_to_right_with_their_branch_current():
    arrays = {"s1": [("Via2", AWAY, 3), ("Via1", HERE, 4), ("Via2", HERE, 2)]}
    result = extract.BlockExtraction("", {}, None, {}, {}, [], {}, arrays)
    rows = extract.stack_rows(result, {("XM1", "ids"): 5e-3})
    assert [(net, current, cuts) for net, current, cuts, _ in rows] == [
        ("s1", 5e-3, {"Via1": 4, "Via2": 2}), ("s1", 5e-3, {"Via2": 3})]
    assert rows[0][3] == pytest.approx((0.5, 0.5))
    table = extract.format_stack_rows(rows).splitlines()
    assert table[1].split()[:5] == ["s1", "5.00", "4", "2", "-"]


# ----------------------------------------------------------------- refusals

def _copy_with(drawn, tmp_path, change):
    for path in drawn.glob("*.spice"):
        shutil.copy(path, tmp_path / path.name)
    layout = db.Layout()
    layout.read(str(drawn / "lna.gds"))
    change(layout, layout.cell("lna"))
    layout.write(str(tmp_path / "lna.gds"))
    return tmp_path


def _extract(folder):
    stack = stacks.read_stack(stacks.default_stack_path())
    return extract.block_netlist(folder / "lna.gds", "lna", folder / "lna.spice", stack, folder)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="missing"):
        _extract(tmp_path)


def test_a_shape_on_an_unknown_layer_fails(drawn, tmp_path):
    folder = _copy_with(drawn, tmp_path, lambda layout, cell: cell.shapes(layout.layer(255, 0)).insert(
        db.Box(0, 0, 1000, 1000)))
    with pytest.raises(extract.ExtractError, match="255/0"):
        _extract(folder)


def test_a_port_without_its_label_fails(drawn, tmp_path):
    def unlabel(layout, cell):
        index = layout.find_layer(*LAYERS["TopMetal2text"])
        for shape in list(cell.shapes(index).each()):
            if shape.is_text() and shape.text.string == "in":
                cell.shapes(index).erase(shape)
    with pytest.raises(extract.ExtractError, match="port in"):
        _extract(_copy_with(drawn, tmp_path, unlabel))


def test_a_spiral_that_the_schematic_lacks_fails(drawn, tmp_path):
    folder = _copy_with(drawn, tmp_path, lambda layout, cell: None)
    text = (folder / "lna.spice").read_text()
    (folder / "lna.spice").write_text("\n".join(line for line in text.splitlines() if not line.startswith("XL3 ")))
    with pytest.raises(extract.ExtractError, match="matches no schematic spiral"):
        _extract(folder)


def test_a_spiral_with_another_turn_count_in_its_schematic_fails(drawn, tmp_path):
    folder = _copy_with(drawn, tmp_path, lambda layout, cell: None)
    path = folder / "ind_lg.spice"
    path.write_text(path.read_text().replace("nr_r=4", "nr_r=3"))
    with pytest.raises(extract.ExtractError, match="XLG is drawn with 4 turns"):
        _extract(folder)


def test_a_missing_spiral_schematic_fails(drawn, tmp_path):
    folder = _copy_with(drawn, tmp_path, lambda layout, cell: None)
    (folder / "ind_l1.spice").unlink()
    with pytest.raises(extract.ExtractError, match="ind_l1"):
        _extract(folder)


def test_a_block_with_cells_inside_fails(drawn, tmp_path):
    def nest(layout, cell):
        inner = layout.create_cell("inner")
        inner.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 100, 100))
        cell.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    with pytest.raises(extract.ExtractError, match="flat"):
        _extract(_copy_with(drawn, tmp_path, nest))
