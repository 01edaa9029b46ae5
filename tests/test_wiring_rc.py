# =============================================================================
# test_wiring_rc.py   wiring R and C of drawn lines against hand figures
# =============================================================================

import functools
import math
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import klayout.pex as pex
import numpy as np
import pytest

from bafle import capacitance, extract, resistance
from bafle import stack as stacks
from bafle.layout.layers import LAYERS
from bafle.reading import ExtractError, read_cell, region, texts

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import itf_conductors as itf  # noqa: E402

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CAPACITANCE_TOLERANCE = 0.01
RESISTANCE_TOLERANCE = 0.03

# ----------------------------------------------------------------- hand formulas
# Lengths are typed in um and turned into metres here. The fringe is Sakurai and
# Tamaru's 1.40 eps0 er (t/h)^0.222 per edge, with er the series permittivity of
# the dielectrics under the metal. Two facing lines on one metal couple by their
# formula eps0 er [0.83 (t/h) - 0.07 (t/h)^0.222] (s/h)^-1.34, and never below
# the sidewall plate eps0 er_embedding t/s. What the coupling holds beyond the
# sidewall is taken from each facing edge's fringe to the substrate.

EPS0 = 8.854e-12
UM = 1e-6


def height(metal):
    return sum(t for t, _ in itf.UNDER[metal]) * UM


def series_thickness(metal):
    """Sum of t/er of the dielectrics under the metal, in metres."""
    return sum(t / er for t, er in itf.UNDER[metal]) * UM


def plate(metal):
    """F/m2 from the bottom of the metal to the substrate."""
    return EPS0 / series_thickness(metal)


def fringe(metal):
    """F/m of one free edge to the substrate."""
    er = height(metal) / series_thickness(metal)
    ratio = itf.THICKNESS[metal] * UM / height(metal)
    return EPS0 * er * 1.40 * ratio ** 0.222


def sidewall(metal, space):
    return EPS0 * itf.EMBEDDING_ER * itf.THICKNESS[metal] * UM / (space * UM)


def coupled(metal, space):
    """F/m between two facing lines."""
    er = height(metal) / series_thickness(metal)
    ratio = itf.THICKNESS[metal] * UM / height(metal)
    sakurai = EPS0 * er * (0.83 * ratio - 0.07 * ratio ** 0.222) * (space * UM / height(metal)) ** -1.34
    return max(sakurai, sidewall(metal, space))


def left_to_substrate(metal, space):
    """F/m of a facing edge's fringe that still reaches the substrate beside a neighbour at space um."""
    return fringe(metal) - min(coupled(metal, space) - sidewall(metal, space), fringe(metal))


def within(value, reference, tolerance=CAPACITANCE_TOLERANCE):
    return abs(value / reference - 1) <= tolerance


# ----------------------------------------------------------------- drawing

def _write(path, rectangles, labels):
    """A flat cell of (layer, x1, y1, x2, y2) rectangles and (metal, text, x, y) labels, in um."""
    cell = gdstk.Cell("wires")
    for layer, x1, y1, x2, y2 in rectangles:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=number, datatype=datatype))
    for metal, text, x, y in labels:
        number, texttype = LAYERS[f"{metal}text"]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def _nets(layout, cell):
    """{net: {metal: merged Region}}, each merged polygon taken by the label that lies on it."""
    shapes = {}
    for metal in METALS:
        merged = region(layout, cell, metal).merged()
        labels = texts(layout, cell, f"{metal}text")
        for polygon in merged.each():
            names = {text for text, x, y in labels if polygon.inside(db.Point(x, y))}
            assert len(names) == 1, f"a {metal} polygon carries the labels {sorted(names)}"
            by_metal = shapes.setdefault(names.pop(), {})
            by_metal[metal] = by_metal.get(metal, db.Region()) + db.Region(polygon)
    return shapes


def drawn_capacitance(tmp_path, lines, owners=(), mim=None):
    """Ground and coupling by net of (net, metal, x1, y1, x2, y2) rectangles, each labelled at its centre."""
    rectangles = [(metal, x1, y1, x2, y2) for _, metal, x1, y1, x2, y2 in lines]
    labels = [(metal, net, (x1 + x2) / 2, (y1 + y2) / 2) for net, metal, x1, y1, x2, y2 in lines]
    path = tmp_path / f"wires{len(list(tmp_path.glob('*.gds')))}.gds"
    layout, cell = read_cell(_write(path, rectangles, labels), "wires")
    return capacitance.net_capacitance(_nets(layout, cell), _stack(), owners, layout.dbu, mim)


def by_net(found):
    ground, coupling = {}, {}
    for (net, _), value in found.ground.items():
        ground[net] = ground.get(net, 0.0) + value
    for (first, second, _), value in found.coupling.items():
        coupling[first, second] = coupling.get((first, second), 0.0) + value
    return ground, coupling


@functools.cache
def _stack():
    return stacks.read_stack(stacks.default_stack_path())


# ----------------------------------------------------------------- a: one TopMetal2 line
# 2 um wide and 500 um long, far from anything

LENGTH = 500.0
WIDTH = 2.0


def hand_line(metal):
    plate_part = plate(metal) * LENGTH * WIDTH * UM ** 2
    fringe_part = fringe(metal) * 2 * (LENGTH + WIDTH) * UM
    return plate_part, fringe_part


def line_alone(tmp_path, metal="TopMetal2"):
    ground, coupling = by_net(drawn_capacitance(tmp_path, [("a", metal, 0, 0, LENGTH, WIDTH)]))
    assert coupling == {}
    return ground["a"]


def test_a_topmetal2_line_matches_its_plate_and_fringe_by_hand(tmp_path):
    # 3.18 aF/um2 on 1000 um2 and 38.3 aF/um on 1004 um of edge: 3.18 + 38.5 = 41.7 fF
    plate_part, fringe_part = hand_line("TopMetal2")
    assert plate_part == pytest.approx(3.180e-15, rel=2e-3, abs=0)
    assert fringe_part == pytest.approx(38.48e-15, rel=2e-3, abs=0)
    extracted = line_alone(tmp_path)
    assert within(extracted, plate_part + fringe_part)


def test_a_topmetal2_line_is_mostly_fringe(tmp_path):
    plate_part, fringe_part = hand_line("TopMetal2")
    assert 10 < fringe_part / plate_part < 14
    assert line_alone(tmp_path) > 10 * plate_part


@pytest.mark.parametrize("scale, metal", [(2.0, "TopMetal2"), (0.5, "TopMetal2"), (1.0, "TopMetal1")],
                         ids=["twice", "half", "TopMetal1 figure"])
def test_the_line_check_misses_a_wrong_figure(tmp_path, scale, metal):
    assert not within(scale * line_alone(tmp_path), sum(hand_line(metal)))


def test_a_line_drawn_on_topmetal1_misses_the_topmetal2_figure(tmp_path):
    extracted = line_alone(tmp_path, "TopMetal1")
    assert within(extracted, sum(hand_line("TopMetal1")))
    assert not within(extracted, sum(hand_line("TopMetal2")))


# ----------------------------------------------------------------- b: two TopMetal2 lines 2 um apart

SPACE = 2.0


def hand_pair(metal, space=SPACE):
    """Ground of each line and the coupling of the pair, with the facing edges shielded."""
    plate_part, _ = hand_line(metal)
    free = fringe(metal) * (LENGTH + 2 * WIDTH) * UM
    shielded = left_to_substrate(metal, space) * LENGTH * UM
    return plate_part + free + shielded, coupled(metal, space) * LENGTH * UM


def pair(tmp_path, metal="TopMetal2", names=("a", "b"), space=SPACE):
    first, second = names
    return by_net(drawn_capacitance(tmp_path, [(first, metal, 0, 0, LENGTH, WIDTH),
                                               (second, metal, 0, WIDTH + space, LENGTH, 2 * WIDTH + space)]))


def test_two_lines_couple_and_keep_their_shielded_fringe_by_hand(tmp_path):
    # 2 um against h = 11.63 um: 63.5 aF/um of coupling, 9.0 aF/um of it beyond the 54.5 aF/um
    # sidewall, so each facing edge keeps 38.3 - 9.0 = 29.3 aF/um; 63.5 x 500 um = 31.8 fF
    ground, coupling = pair(tmp_path)
    hand_ground, hand_coupling = hand_pair("TopMetal2")
    assert left_to_substrate("TopMetal2", SPACE) == pytest.approx(29.28e-12, rel=2e-3, abs=0)
    assert hand_coupling == pytest.approx(31.75e-15, rel=2e-3, abs=0)
    assert set(coupling) == {("a", "b")}
    assert within(coupling["a", "b"], hand_coupling)
    for net in ("a", "b"):
        assert within(ground[net], hand_ground)


def test_the_shielded_fringe_is_replaced_by_the_coupling_not_added(tmp_path):
    alone = line_alone(tmp_path)
    ground, coupling = pair(tmp_path)
    shielded = (fringe("TopMetal2") - left_to_substrate("TopMetal2", SPACE)) * LENGTH * UM
    pair_coupling = coupled("TopMetal2", SPACE) * LENGTH * UM
    replaced = alone - shielded + pair_coupling
    added = alone + pair_coupling
    for net in ("a", "b"):
        total = ground[net] + coupling["a", "b"]
        assert total == pytest.approx(replaced, rel=1e-3, abs=0)
        assert total - alone == pytest.approx(sidewall("TopMetal2", SPACE) * LENGTH * UM, rel=1e-3, abs=0)
        assert not within(total, added)


@pytest.mark.parametrize("scale, metal", [(2.0, "TopMetal2"), (0.5, "TopMetal2"), (1.0, "TopMetal1")],
                         ids=["twice", "half", "TopMetal1 figure"])
def test_the_pair_check_misses_a_wrong_figure(tmp_path, scale, metal):
    ground, coupling = pair(tmp_path)
    hand_ground, hand_coupling = hand_pair(metal)
    assert not within(scale * coupling["a", "b"], hand_coupling)
    assert not within(scale * ground["a"], hand_ground)


def test_two_lines_of_one_net_keep_only_the_unshielded_fringe(tmp_path):
    ground, coupling = by_net(drawn_capacitance(tmp_path, [("a", "TopMetal2", 0, 0, LENGTH, WIDTH),
                                                           ("a", "TopMetal2", 0, 4, LENGTH, 6)]))
    hand_ground, _ = hand_pair("TopMetal2")
    assert coupling == {}
    assert within(ground["a"], 2 * hand_ground)
    assert not within(ground["a"], 2 * sum(hand_line("TopMetal2")))


def test_only_the_facing_part_of_an_edge_couples(tmp_path):
    # b faces the middle half of a
    ground, coupling = by_net(drawn_capacitance(tmp_path, [("a", "TopMetal2", 0, 0, LENGTH, WIDTH),
                                                           ("b", "TopMetal2", 125, 4, 375, 6)]))
    faced = LENGTH / 2
    kept = left_to_substrate("TopMetal2", SPACE)
    hand_a = (plate("TopMetal2") * LENGTH * WIDTH * UM ** 2
              + fringe("TopMetal2") * (LENGTH + 2 * WIDTH + faced) * UM + kept * faced * UM)
    hand_b = (plate("TopMetal2") * faced * WIDTH * UM ** 2
              + fringe("TopMetal2") * (faced + 2 * WIDTH) * UM + kept * faced * UM)
    assert within(coupling["a", "b"], coupled("TopMetal2", SPACE) * faced * UM)
    assert within(ground["a"], hand_a)
    assert within(ground["b"], hand_b)


@pytest.mark.parametrize("near, far", [("b", "c"), ("c", "b")])
def test_the_nearest_neighbour_takes_the_edge_in_either_order_of_names(tmp_path, near, far):
    ground, coupling = by_net(drawn_capacitance(tmp_path, [("a", "TopMetal2", 0, 0, LENGTH, WIDTH),
                                                           (near, "TopMetal2", 0, 4, LENGTH, 6),
                                                           (far, "TopMetal2", 0, 10, LENGTH, 12)]))
    assert set(coupling) == {tuple(sorted(("a", near))), ("b", "c")}
    assert within(coupling[tuple(sorted(("a", near)))], coupled("TopMetal2", 2.0) * LENGTH * UM)
    assert within(coupling["b", "c"], coupled("TopMetal2", 4.0) * LENGTH * UM)


# ----------------------------------------------------------------- the halo
# A neighbour beyond 4 heights, 46.52 um over TopMetal2, shields nothing

@pytest.mark.parametrize("space, inside", [(46.51, True), (46.53, False)], ids=["just inside", "just past"])
def test_a_neighbour_just_past_the_halo_is_ignored(tmp_path, space, inside):
    assert 4 * height("TopMetal2") == pytest.approx(46.52 * UM, rel=1e-9, abs=0)
    ground, coupling = pair(tmp_path, space=space)
    if inside:
        hand_ground, hand_coupling = hand_pair("TopMetal2", space)
        assert within(coupling["a", "b"], hand_coupling)
        assert within(ground["a"], hand_ground)
    else:
        assert coupling == {}
        assert within(ground["a"], sum(hand_line("TopMetal2")))


# ----------------------------------------------------------------- c: a comb of Metal1 strips
# 20 strips 0.21 um wide and 2 um long at a 0.51 um pitch, the nets alternating, as in a MOS

STRIPS = 20
STRIP_WIDTH = 0.21
STRIP_LENGTH = 2.0
PITCH = 0.51


def comb(tmp_path, metal="Metal1"):
    lines = [("ab"[k % 2], metal, k * PITCH, 0, k * PITCH + STRIP_WIDTH, STRIP_LENGTH) for k in range(STRIPS)]
    return by_net(drawn_capacitance(tmp_path, lines))


def hand_comb(metal):
    """Ground of each net and the coupling between them.

    Each net holds ten strips with two free ends each and one free outer side; 19 sides of each
    net face the other net at 0.30 um.
    """
    space = PITCH - STRIP_WIDTH
    half = STRIPS // 2
    ground = (plate(metal) * half * STRIP_WIDTH * STRIP_LENGTH * UM ** 2
              + fringe(metal) * (2 * half * STRIP_WIDTH + STRIP_LENGTH) * UM
              + left_to_substrate(metal, space) * (STRIPS - 1) * STRIP_LENGTH * UM)
    return ground, coupled(metal, space) * (STRIPS - 1) * STRIP_LENGTH * UM


def test_a_metal1_comb_couples_its_two_nets_by_hand(tmp_path):
    # 0.30 um against h = 1.48 um: 65.8 aF/um x 38 um = 2.50 fF, of which 15.0 aF/um is taken
    # from each facing edge's 44.9 aF/um of fringe
    ground, coupling = comb(tmp_path)
    hand_ground, hand_coupling = hand_comb("Metal1")
    assert hand_coupling == pytest.approx(2.500e-15, rel=2e-3, abs=0)
    assert hand_ground == pytest.approx(1.537e-15, rel=2e-3, abs=0)
    assert within(coupling["a", "b"], hand_coupling)
    for net in ("a", "b"):
        assert within(ground[net], hand_ground)
        assert ground[net] < coupling["a", "b"]


@pytest.mark.parametrize("scale, metal", [(2.0, "Metal1"), (0.5, "Metal1"), (1.0, "Metal2")],
                         ids=["twice", "half", "Metal2 figure"])
def test_the_comb_check_misses_a_wrong_figure(tmp_path, scale, metal):
    ground, coupling = comb(tmp_path)
    hand_ground, hand_coupling = hand_comb(metal)
    assert not within(scale * coupling["a", "b"], hand_coupling)
    assert not within(scale * ground["a"], hand_ground)


def test_a_comb_drawn_on_metal2_misses_the_metal1_figure(tmp_path):
    ground, coupling = comb(tmp_path, "Metal2")
    assert within(coupling["a", "b"], hand_comb("Metal2")[1])
    assert not within(coupling["a", "b"], hand_comb("Metal1")[1])


# ----------------------------------------------------------------- fringe landing on a lower conductor
# A Metal2 line 1 um wide and 100 um long with a Metal1 plane of another net beside it, from the
# line's long edge out past four heights (9.6 um): that edge's fringe lands on the plane out to
# four heights, (2/pi) atan(4) = 84.4 % of it, and the rest reaches the substrate.

def beside(tmp_path, lower="Metal1", upper="Metal2"):
    return by_net(drawn_capacitance(tmp_path, [("a", upper, 0, 0, 100, 1), ("b", lower, 0, 1, 100, 30)]))


def hand_beside(upper="Metal2"):
    landed = 2 / math.pi * math.atan(4)
    ground = (plate(upper) * 100 * 1 * UM ** 2 + fringe(upper) * (100 + 2) * UM
              + fringe(upper) * 100 * UM * (1 - landed))
    return ground, fringe(upper) * 100 * UM * landed


def test_a_fringe_lands_on_the_conductor_beside_it_by_hand(tmp_path):
    # 39.2 aF/um x 0.844 x 100 um = 3.31 fF
    ground, coupling = beside(tmp_path)
    hand_ground, hand_coupling = hand_beside()
    assert hand_coupling == pytest.approx(3.310e-15, rel=2e-3, abs=0)
    assert within(coupling["a", "b"], hand_coupling)
    assert within(ground["a"], hand_ground)


@pytest.mark.parametrize("scale, upper", [(2.0, "Metal2"), (0.5, "Metal2"), (1.0, "Metal3")],
                         ids=["twice", "half", "Metal3 figure"])
def test_the_landing_check_misses_a_wrong_figure(tmp_path, scale, upper):
    ground, coupling = beside(tmp_path)
    hand_ground, hand_coupling = hand_beside(upper)
    assert not within(scale * coupling["a", "b"], hand_coupling)


def test_a_conductor_of_the_same_net_beside_takes_the_fringe_without_coupling(tmp_path):
    ground, coupling = by_net(drawn_capacitance(tmp_path, [("a", "Metal2", 0, 0, 100, 1), ("a", "Metal1", 0, 1, 100, 30)]))
    hand_ground, _ = hand_beside()
    metal1 = plate("Metal1") * 100 * 29 * UM ** 2 + fringe("Metal1") * 2 * (100 + 29) * UM
    assert coupling == {}
    assert within(ground["a"], hand_ground + metal1)


# ----------------------------------------------------------------- owners and MIM plates

@pytest.mark.parametrize("order", [("left", "right"), ("right", "left")])
def test_the_first_owner_listed_takes_a_shared_place(tmp_path, order):
    # a 10 um Metal1 square, the left box over x 0 to 6 um, the right one over 4 to 10 um
    boxes = {"left": db.Box(-1000, -1000, 6000, 11000), "right": db.Box(4000, -1000, 11000, 11000)}
    owners = [capacitance.Owner(name, "device", boxes[name]) for name in order]
    found = drawn_capacitance(tmp_path, [("a", "Metal1", 0, 0, 10, 10)], owners)
    first, second = order

    # the top and bottom edges are split where they cross into the second owner's own part
    side = 10 * UM
    wide, narrow = 6 * 10 * UM ** 2, 4 * 10 * UM ** 2
    assert within(found.ground["a", first], plate("Metal1") * wide + fringe("Metal1") * (side + 2 * 6 * UM))
    assert within(found.ground["a", second], plate("Metal1") * narrow + fringe("Metal1") * (side + 2 * 4 * UM))
    assert set(found.ground) == {("a", "left"), ("a", "right")}


def test_topmetal1_over_metal5_couples_outside_the_mim_only(tmp_path):
    # TopMetal1 sits 1.34 - 0.49 = 0.85 um of ox5 over Metal5: 4.1 eps0 / 0.85 um
    lines = [("a", "Metal5", 0, 0, 20, 20), ("b", "TopMetal1", 0, 0, 20, 20)]
    mim = db.Region(db.Box(0, 0, 10000, 20000))
    found = drawn_capacitance(tmp_path, lines, mim=mim)
    _, coupling = by_net(found)
    per_area = EPS0 * 4.1 / (0.85 * UM)
    assert within(coupling["a", "b"], per_area * 10 * 20 * UM ** 2)
    _, without = by_net(drawn_capacitance(tmp_path, lines))
    assert within(without["a", "b"], per_area * 20 * 20 * UM ** 2)


# ----------------------------------------------------------------- d: resistance of a Metal3 line
# 1 um wide, 100 um between the centres of its end cuts, on Metal2 pads through Via2

SEPARATION = 100.0
LINE_WIDTH = 1.0
VIA = 0.19
VIA_SPACE = 0.22


def hand_line_resistance(metal, cut, cuts):
    rpv, _ = itf.VIAS[cut]
    return 2 * rpv / cuts + itf.RPSQ[metal] * SEPARATION / LINE_WIDTH


def _cuts(count, size):
    """Lower left corners of a count by count array of cuts centred on each end."""
    span = count * size + (count - 1) * VIA_SPACE
    return [(x0 - span / 2 + i * (size + VIA_SPACE), -span / 2 + j * (size + VIA_SPACE))
            for x0 in (0.0, SEPARATION) for i in range(count) for j in range(count)]


def drawn_line_resistance(tmp_path, side=1, size=VIA):
    """Ohms between the two pads of the line, with side by side cuts at each end."""
    half = LINE_WIDTH / 2
    rectangles = [("Metal3", -half, -half, SEPARATION + half, half)]
    labels = []
    for name, x in (("a", 0.0), ("b", SEPARATION)):
        rectangles.append(("Metal2", x - half, -half, x + half, half))
        labels.append(("Metal2", name, x, 0.0))
    for x, y in _cuts(side, size):
        rectangles.append(("Via2", x, y, x + size, y + size))
    layout, cell = read_cell(_write(tmp_path / "line.gds", rectangles, labels), "wires")
    geometry = {name: region(layout, cell, name).merged() for name in ("Metal2", "Metal3")}
    geometry["Via2"] = region(layout, cell, "Via2")
    pads = {text: db.Point(x, y) for text, x, y in texts(layout, cell, "Metal2text")}
    ports = [resistance.Port((name,), {"Metal2": [polygon for polygon in geometry["Metal2"].each()
                                                  if polygon.inside(pads[name])]}) for name in ("a", "b")]
    keys, conductance = resistance.network(geometry, ports, resistance.technology(_stack()), layout.dbu)
    assert keys == [("a",), ("b",)]
    return resistance.between(conductance, [0], [1])


@pytest.mark.parametrize("side", [1, 2], ids=["one cut", "two by two cuts"])
def test_a_metal3_line_matches_its_cuts_and_squares_by_hand(tmp_path, side):
    # one cut: 2 x 9 + 0.088 x 100 = 26.8 ohm; four: 2 x 9 / 4 + 8.8 = 13.3 ohm
    hand = hand_line_resistance("Metal3", "Via2", side * side)
    assert hand == pytest.approx({1: 26.8, 2: 13.3}[side], rel=1e-9)
    assert within(drawn_line_resistance(tmp_path, side), hand, RESISTANCE_TOLERANCE)


@pytest.mark.parametrize("side, cuts", [(1, 4), (2, 1), (2, 2), (2, 9)])
def test_the_line_resistance_tells_a_wrong_cut_count_apart(tmp_path, side, cuts):
    extracted = drawn_line_resistance(tmp_path, side)
    assert not within(extracted, hand_line_resistance("Metal3", "Via2", cuts), RESISTANCE_TOLERANCE)


@pytest.mark.parametrize("side", [1, 2])
def test_the_line_resistance_misses_a_wrong_figure(tmp_path, side):
    extracted = drawn_line_resistance(tmp_path, side)
    hand = hand_line_resistance("Metal3", "Via2", side * side)
    wrong_metal = hand_line_resistance("Metal1", "Via2", side * side)
    wrong_cut = hand_line_resistance("Metal3", "TopVia1", side * side)
    for wrong in (2 * hand, hand / 2, wrong_metal, wrong_cut):
        assert not within(extracted, wrong, RESISTANCE_TOLERANCE)


def test_a_cut_of_four_times_the_kits_area_counts_as_four_cuts(tmp_path):
    # RPV holds for the kit's AREA of 0.0361 um2; a 0.38 um square has four times it
    assert VIA ** 2 == pytest.approx(itf.VIAS["Via2"][1], rel=1e-9)
    extracted = drawn_line_resistance(tmp_path, 1, 2 * VIA)
    assert within(extracted, hand_line_resistance("Metal3", "Via2", 4), RESISTANCE_TOLERANCE)


# ----------------------------------------------------------------- network and its checks

UNIT = 1000                     # database units per um


def _box(x1, y1, x2, y2):
    return db.Box(round(x1 * UNIT), round(y1 * UNIT), round(x2 * UNIT), round(y2 * UNIT))


def _metal3(*boxes):
    return {"Metal3": db.Region([_box(*item) for item in boxes]).merged()}


def _port(key, *box, layer="Metal3"):
    return resistance.Port(key, {layer: [db.Polygon(_box(*box))]})


def _network(geometry, ports):
    return resistance.network(geometry, ports, resistance.technology(_stack()), 1 / UNIT)


def test_a_metal3_line_between_two_end_ports_by_squares():
    # 0.088 ohm per square over the 98 um between the 1 um end ports
    keys, conductance = _network(_metal3((0, 0, 100, 1)), [_port(("a",), 0, 0, 1, 1), _port(("b",), 99, 0, 100, 1)])
    assert within(resistance.between(conductance, [0], [1]), 0.088 * 98, RESISTANCE_TOLERANCE)
    assert resistance.joined(conductance)


def test_one_port_gives_an_empty_network():
    keys, conductance = _network(_metal3((0, 0, 100, 1)), [_port(("a",), 0, 0, 1, 1)])
    assert keys == [("a",)] and conductance.shape == (1, 1) and not conductance.any()


def test_two_ports_with_one_key_fail():
    with pytest.raises(ExtractError, match="share a key"):
        _network(_metal3((0, 0, 100, 1)), [_port(("a",), 0, 0, 1, 1), _port(("a",), 99, 0, 100, 1)])


def test_a_port_without_a_shape_fails():
    with pytest.raises(ExtractError, match=r"port \('b',\) has no shape"):
        _network(_metal3((0, 0, 100, 1)), [_port(("a",), 0, 0, 1, 1), resistance.Port(("b",))])


def test_a_third_port_touching_no_shape_fails_by_its_key():
    ports = [_port(("a",), 0, 0, 1, 1), _port(("b",), 99, 0, 100, 1), _port(("c",), 200, 0, 201, 1)]
    with pytest.raises(ExtractError, match=r"port \('c',\) touches none"):
        _network(_metal3((0, 0, 100, 1)), ports)


def test_the_only_other_port_touching_no_shape_is_named():
    with pytest.raises(ExtractError, match=r"port \('b',\) touches none"):
        _network(_metal3((0, 0, 100, 1)), [_port(("a",), 0, 0, 1, 1), _port(("b",), 200, 0, 201, 1)])


def test_an_unknown_layer_of_the_geometry_fails():
    geometry = {**_metal3((0, 0, 100, 1)), "Metal6": db.Region(_box(0, 0, 1, 1))}
    with pytest.raises(ExtractError, match="no conductor or cut 'Metal6'"):
        _network(geometry, [_port(("a",), 0, 0, 1, 1), _port(("b",), 99, 0, 100, 1)])


def test_a_port_on_an_unknown_layer_fails():
    with pytest.raises(ExtractError, match="Metal6"):
        _network(_metal3((0, 0, 100, 1)), [_port(("a",), 0, 0, 1, 1), _port(("b",), 99, 0, 100, 1, layer="Metal6")])


def test_a_net_in_two_parts_is_not_joined():
    geometry = _metal3((0, 0, 100, 1), (0, 10, 100, 11))
    ports = [_port(("a",), 0, 0, 1, 1), _port(("b",), 99, 0, 100, 1),
             _port(("c",), 0, 10, 1, 11), _port(("d",), 99, 10, 100, 11)]
    _, conductance = _network(geometry, ports)
    assert not resistance.joined(conductance)
    assert resistance.between(conductance, [0], [2]) == math.inf


def test_between_two_ports_of_one_part_leaves_the_other_part_open():
    geometry = _metal3((0, 0, 100, 1), (0, 10, 100, 11))
    ports = [_port(("a",), 0, 0, 1, 1), _port(("b",), 99, 0, 100, 1),
             _port(("c",), 0, 10, 1, 11), _port(("d",), 99, 10, 100, 11)]
    _, conductance = _network(geometry, ports)
    assert within(resistance.between(conductance, [0], [1]), 0.088 * 98, RESISTANCE_TOLERANCE)


def test_a_net_in_two_parts_with_one_port_each_is_not_joined():
    geometry = _metal3((0, 0, 100, 1), (0, 10, 100, 11))
    _, conductance = _network(geometry, [_port(("a",), 0, 0, 1, 1), _port(("b",), 0, 10, 1, 11)])
    assert not resistance.joined(conductance)


# ----------------------------------------------------------------- Kron reduction by hand
# Ports A, B and C, with C met at a polygon and a vertex, around one inner node X:
# A-X 1, X-B 2, A-B 6 and two 6 ohm branches from X to C, with 5 ohm between C's own nodes.
# The star X of 1, 0.5 and 1/3 S over 11/6 S gives A-B 1/6 + 3/11, A-C 2/11 and B-C 1/11 S.

LAYER = resistance.CONDUCTORS["Metal3"]


class _Node:
    def __init__(self, kind, index=0, ident=0):
        self.kind, self.index, self.ident = kind, index, ident

    def type(self):
        return self.kind

    def layer(self):
        return LAYER

    def port_index(self):
        return self.index

    def object_id(self):
        return self.ident


class _Element:
    def __init__(self, a, b, ohms):
        self.ends, self.ohms = (a, b), ohms

    def a(self):
        return self.ends[0]

    def b(self):
        return self.ends[1]

    def resistance(self):
        return self.ohms


class _Result:
    def __init__(self, elements):
        self.elements = elements

    def each_element(self):
        return iter(self.elements)


A, B, C1 = (_Node(pex.RNode.PolygonPort, k) for k in range(3))
C2 = _Node(pex.RNode.VertexPort, 0)
X, Y, Z = (_Node(pex.RNode.Internal, ident=k) for k in (101, 102, 103))
OWNER = {("polygon", LAYER, 0): "A", ("polygon", LAYER, 1): "B", ("polygon", LAYER, 2): "C", ("vertex", LAYER, 0): "C"}
MESH = [(A, X, 1.0), (X, B, 2.0), (A, B, 6.0), (X, C1, 6.0), (X, C2, 6.0), (C1, C2, 5.0)]
G_AB, G_AC, G_BC = 1 / 6 + 3 / 11, 2 / 11, 1 / 11


def _reduce(branches, keys=("B", "C", "A")):
    return resistance.reduce(_Result([_Element(*branch) for branch in branches]), OWNER, list(keys))


def test_a_small_mesh_reduces_as_by_hand():
    keys, conductance = _reduce(MESH)
    hand = np.array([[G_AB + G_BC, -G_BC, -G_AB],
                     [-G_BC, G_AC + G_BC, -G_AC],
                     [-G_AB, -G_AC, G_AB + G_AC]])
    assert keys == ["B", "C", "A"]
    assert np.allclose(conductance, hand, rtol=1e-12, atol=0)


def test_the_reduction_does_not_depend_on_the_order_of_branches():
    _, forward = _reduce(MESH)
    _, backward = _reduce(MESH[::-1])
    assert np.allclose(forward, backward, rtol=1e-12, atol=0)


def test_between_ports_of_the_mesh_by_hand():
    keys, conductance = _reduce(MESH, ("A", "B", "C"))
    # A to B with C open: 1 + 2 ohm beside 6 ohm
    assert resistance.between(conductance, [0], [1]) == pytest.approx(2.0, rel=1e-12)
    assert resistance.between(conductance, [1], [0]) == pytest.approx(2.0, rel=1e-12)
    # A to B and C shorted: 6 ohm beside 1 + (2 beside 3) ohm
    assert resistance.between(conductance, [0], [1, 2]) == pytest.approx(66 / 41, rel=1e-12)
    assert resistance.between(conductance, [2, 1], [0]) == pytest.approx(66 / 41, rel=1e-12)


def test_the_resistors_of_the_mesh_are_the_delta_by_hand():
    keys, conductance = _reduce(MESH, ("A", "B", "C"))
    found = {(first, second): ohms for first, second, ohms in resistance.resistors(keys, conductance)}
    assert found == pytest.approx({("A", "B"): 1 / G_AB, ("A", "C"): 1 / G_AC, ("B", "C"): 1 / G_BC}, rel=1e-12)


@pytest.mark.parametrize("groups", [([], [1]), ([0], []), ([0, 1], [1])], ids=["first empty", "second empty",
                                                                                 "shared"])
def test_between_refuses_empty_or_shared_groups(groups):
    _, conductance = _reduce(MESH)
    with pytest.raises(ExtractError, match="neither empty nor shared"):
        resistance.between(conductance, *groups)


def test_a_port_that_no_branch_reaches_keeps_an_empty_row():
    keys, conductance = _reduce(MESH, ("A", "B", "C", "D"))
    assert list(keys) == ["A", "B", "C", "D"]
    assert not any(conductance[3]) and not resistance.joined(conductance)


def test_an_inner_part_that_reaches_no_port_fails():
    with pytest.raises(ExtractError, match="reaches none of its ports"):
        _reduce(MESH + [(Y, Z, 1.0)])


@pytest.mark.parametrize("ohms", [-1e-9, -1.0, math.nan, math.inf])
def test_a_resistance_that_is_negative_or_not_finite_fails(ohms):
    with pytest.raises(ExtractError, match="gave a resistance"):
        _reduce(MESH + [(A, Y, ohms), (Y, B, 1.0)])


def test_a_zero_resistance_joins_its_two_nodes():
    # Y joined to A puts 1 ohm from A to B beside the mesh, as the first drawn search's
    # refused trial met it between CC3's bottom plate and its wiring's exit
    keys, conductance = _reduce(MESH + [(A, Y, 0.0), (Y, B, 1.0)], ("A", "B", "C"))
    _, plain = _reduce(MESH + [(A, B, 1.0)], ("A", "B", "C"))
    assert np.allclose(conductance, plain, rtol=1e-5, atol=0)
    assert not np.allclose(conductance, _reduce(MESH, ("A", "B", "C"))[1], rtol=1e-3, atol=0)


# ----------------------------------------------------------------- joined

def _pair_matrix(siemens):
    return np.array([[siemens, -siemens], [-siemens, siemens]])


@pytest.mark.parametrize("siemens, joins", [(1.1e-9, True), (0.9e-9, False)], ids=["just over", "just under"])
def test_a_branch_joins_only_above_the_floor(siemens, joins):
    assert resistance.FLOOR == 1e-9
    assert resistance.joined(_pair_matrix(siemens)) is joins
    assert bool(resistance.resistors(["a", "b"], _pair_matrix(siemens))) is joins


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_a_chain_is_joined_in_any_order_of_ports(order):
    chain = np.array([[1.0, -1.0, 0.0], [-1.0, 3.0, -2.0], [0.0, -2.0, 2.0]])
    shuffled = chain[np.ix_(order, order)]
    assert resistance.joined(shuffled)
    apart = shuffled.copy()
    middle = order.index(1)
    last = order.index(2)
    apart[middle, last] = apart[last, middle] = 0.0
    assert not resistance.joined(apart)


# ----------------------------------------------------------------- cut arrays

@pytest.mark.parametrize("gap, count", [
    (220, 1),
    (221, 2),
    (225, 2),
], ids=["at the space", "just past it", "one grid step past it"])
def test_cuts_form_one_array_up_to_the_space(gap, count):
    cuts = db.Region([db.Box(0, 0, 190, 190), db.Box(190 + gap, 0, 380 + gap, 190)])
    found = resistance.arrays(cuts, 220)
    assert [cuts_in for _, cuts_in in found] == ([2] if count == 1 else [1, 1])


# ----------------------------------------------------------------- nearest star

def test_a_star_of_two_nodes_halves_their_resistance():
    assert extract._star(["a", "b"], [("a", "b", 10.0)]) == pytest.approx({"a": 5.0, "b": 5.0}, rel=1e-12)
    assert extract._star(["b", "a"], [("a", "b", 10.0)]) == pytest.approx({"a": 5.0, "b": 5.0}, rel=1e-12)


@pytest.mark.parametrize("nodes", [["a", "b", "c"], ["c", "a", "b"]])
def test_a_delta_becomes_its_exact_star(nodes):
    # 1, 2 and 3 ohm around a, b, c: each arm is the product of its two sides over 6 ohm
    delta = [("a", "b", 1.0), ("b", "c", 2.0), ("c", "a", 3.0)]
    hand = {"a": 1 * 3 / 6, "b": 1 * 2 / 6, "c": 2 * 3 / 6}
    assert extract._star(nodes, delta) == pytest.approx(hand, rel=1e-9)
    assert extract._star(nodes, delta[::-1]) == pytest.approx(hand, rel=1e-9)


def test_a_star_of_one_node_is_zero():
    assert extract._star(["a"], []) == {"a": 0.0}
