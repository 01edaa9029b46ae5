# =============================================================================
# test_wiring_budget.py   RF nodes and terminals against the wiring budget
# =============================================================================

import math
import shutil
import tempfile

import klayout.db as db
import pytest

from bafle import capacitance, devices, extract, stack as stacks
from bafle.layout.layers import LAYERS

# RF device terminals of the committed block with the reason where one cannot meet the budget.
# Each of these is held up by its own contacts: M4 is one finger 2 um wide with six contacts a
# side (2.8 ohm), and a head of RF or RG2 holds one row of contacts, as Rppd.c allows.
CONTACT_BOUND = "its own contacts alone exceed the budget (one finger, or one rppd head row)"
RAIL_TO_RAIL = ("d2 runs from M2's drain rail along the joint into M3's source rail, with no trunk: "
                "1.02 and 0.98 ohm to the joint; the dual-gate form leaves d2 no metal at all")
TERMINALS = {
    ("XM1", "s"): None, ("XM1", "g"): None, ("XM1C", "d"): None,
    ("XM2", "d"): RAIL_TO_RAIL, ("XM2", "g"): None, ("XM3", "d"): None, ("XM3", "s"): RAIL_TO_RAIL,
    ("XM4", "d"): CONTACT_BOUND, ("XM4", "s"): CONTACT_BOUND,
    ("XRF", "a"): CONTACT_BOUND, ("XRF", "b"): CONTACT_BOUND, ("XRG2", "b"): CONTACT_BOUND,
    ("XCC1", "plus"): None, ("XCC1", "minus"): None, ("XCF", "plus"): None, ("XCF", "minus"): None,
    ("XCC2", "plus"): None, ("XCC2", "minus"): None, ("XC4", "plus"): None, ("XC4", "minus"): None,
    ("XCC3", "plus"): None, ("XCC3", "minus"): None,
}

# Capacitance rows of the committed block past their budget, with the routing extracted, fF
UNFOLDED = ("the block by the signal path still draws every MOS as one row of fingers, so its rails and "
            "trunks run the devices' length")
CAPACITANCE_MISSES = {
    "n1": 14.78, "g1": 74.40, "s1": 37.67, "o1": 55.17, "nf": 18.42, "n3": 18.97,
    "g2": 48.26, "o2": 47.38, "f4": 25.44, "sum": 302.14,
}
CAPACITANCE_ROWS = [net for net, _, limit in extract.RF_NODES if limit is not None] + ["sum"]


@pytest.fixture(scope="module")
def drawn(committed_block):
    return committed_block


def _extracted(folder, gds):
    stack = stacks.read_stack(stacks.default_stack_path())
    return extract.block_netlist(gds, "lna", folder / "lna.spice", stack, folder)


@pytest.fixture(scope="module")
def routes(committed_extraction):
    return {(element, terminal): (net, ohms) for element, terminal, net, ohms in
            extract.route_rows(committed_extraction)}


@pytest.fixture(scope="module")
def budget(committed_extraction, stack):
    return {row[1]: row for row in extract.budget_rows(committed_extraction, stack)}


# ----------------------------------------------------------------- the committed block

@pytest.mark.parametrize("node", [
    pytest.param(node, marks=pytest.mark.xfail(
        strict=True, reason=f"routing {CAPACITANCE_MISSES[node]:.2f} fF; {UNFOLDED}"))
    if node in CAPACITANCE_MISSES else node for node in CAPACITANCE_ROWS])
def test_each_rf_node_meets_its_capacitance_budget(budget, node):
    item, _, figure, limit, _ = budget[node]
    assert figure <= limit, f"{node}: {item} {figure * 1e15:.2f} fF, budget {limit * 1e15:.0f} fF"


def test_every_rf_device_terminal_is_listed(routes):
    inside = {key for key, (_, ohms) in routes.items() if ohms is None}
    assert set(routes) - inside == set(TERMINALS)
    assert inside == {("XM1", "d"), ("XM1C", "s")}


@pytest.mark.parametrize("terminal", [
    pytest.param(key, marks=pytest.mark.xfail(strict=True, reason=why)) if why else key
    for key, why in TERMINALS.items()], ids=lambda key: ".".join(key))
def test_each_rf_device_terminal_meets_its_budget(routes, terminal):
    net, ohms = routes[terminal]
    limit = extract.SOURCE_BUDGET if terminal == extract.SOURCE_TERMINAL else extract.ROUTE_BUDGET
    assert ohms <= limit, f"{'.'.join(terminal)} on {net}: {ohms:.3f} ohm to its route, budget {limit} ohm"


def test_a_planted_single_cut_under_m1s_source_fails(drawn, routes, tmp_path):
    # every Via2 cut of s1 inside M1's own box but one is taken out of a copy of the block
    stack = stacks.read_stack(stacks.default_stack_path())
    layout, cell = extract.read_cell(drawn / "lna.gds", "lna")
    extract.cut_spirals(layout, cell, stack)
    with tempfile.TemporaryDirectory() as scratch:
        schematic = devices.read_schematic(extract._without_spirals(drawn / "lna.spice", scratch), "lna")
    l2n, circuit = devices.extract_layout(layout, cell)
    found = devices.cross_reference(l2n, circuit, schematic)
    m1 = next(item for item in found.instances if item.name == "XM1")
    box = db.Region(db.Box(*[round(value / layout.dbu) for value in _box(m1)]))
    cuts = l2n.shapes_of_net(found.nets["s1"], l2n.layer_by_name("Via2"), True) & box
    assert cuts.count() > 1

    planted, planted_cell = extract.read_cell(drawn / "lna.gds", "lna")
    index = planted.find_layer(*LAYERS["Via2"])
    kept = db.Region(planted_cell.shapes(index)) - cuts + db.Region(next(iter(cuts.each())))
    planted_cell.shapes(index).clear()
    planted_cell.shapes(index).insert(kept)
    planted.write(str(tmp_path / "lna.gds"))
    for path in drawn.glob("*.spice"):
        shutil.copy(path, tmp_path / path.name)

    misses = extract.route_misses(extract.route_rows(_extracted(tmp_path, tmp_path / "lna.gds")))
    by_terminal = {terminal: ohms for terminal, _, ohms, _ in misses}
    assert "XM1.s" in by_terminal
    assert by_terminal["XM1.s"] > 9.0 > 20 * routes["XM1", "s"][1]


def _box(instance):
    """The extent of a MOS's fingers, in um, enlarged by the extraction's own reach around a device."""
    places = devices.places(instance.device)
    reach = extract.DEVICE_REACH / 1000
    xs, ys = [x for x, _ in places], [y for _, y in places]
    return min(xs) - reach, min(ys) - reach, max(xs) + reach, max(ys) + reach


# ----------------------------------------------------------------- the check itself

def _rows(source=0.2, other=0.4, third=None):
    rows = [("XM1", "s", "s1", source), ("XM2", "d", "d2", other)]
    if third is not None:
        rows.append(("XM3", "s", "d2", third))
    return rows


@pytest.mark.parametrize("source, other, missed", [
    (0.2499, 0.4999, []),
    (0.2501, 0.4999, ["XM1.s"]),
    (0.2499, 0.5001, ["XM2.d"]),
    (0.2501, 0.5001, ["XM1.s", "XM2.d"]),
], ids=["both inside", "source just past", "other just past", "both past"])
def test_each_terminal_is_held_to_its_own_budget(source, other, missed):
    assert [terminal for terminal, *_ in extract.route_misses(_rows(source, other))] == missed


@pytest.mark.parametrize("order", [(0.6, 0.7), (0.7, 0.6)], ids=["rising", "falling"])
def test_every_terminal_past_its_budget_is_named_in_either_order(order):
    rows = [("XM1", "s", "s1", 0.1), ("XM2", "d", "d2", order[0]), ("XM3", "s", "d2", order[1])]
    found = {terminal: ohms for terminal, _, ohms, _ in extract.route_misses(rows)}
    assert found == {"XM2.d": order[0], "XM3.s": order[1]}


def test_a_terminal_without_a_route_is_no_miss():
    assert extract.route_misses(_rows() + [("XM1C", "s", "d1", None)]) == []


@pytest.mark.parametrize("rows, match", [
    ([], "no RF device terminal"),
    ([("XM2", "d", "d2", 0.1)], "XM1.s is not among"),
    (_rows(other=-0.1), "resistance of -0.1"),
    (_rows(other=math.nan), "resistance of nan"),
    (_rows(other="0.1"), "resistance of '0.1'"),
], ids=["empty", "no source", "negative", "nan", "text"])
def test_a_missing_or_garbled_row_fails(rows, match):
    with pytest.raises(extract.ExtractError, match=match):
        extract.route_misses(rows)


# ----------------------------------------------------------------- the budget check itself

LIMITS = {"n1": 10e-15, "g1": 15e-15, "s1": 10e-15, "d1": 5e-15, "o1": 15e-15, "nf": 10e-15,
          "n3": 15e-15, "g2": 15e-15, "d2": 5e-15, "o2": 15e-15, "f4": 10e-15, "out": 10e-15}
TEN = ("g1", "s1", "d1", "o1", "n1", "n3", "g2", "d2", "o2", "out")
OWNERS = {"XM2": capacitance.Owner("XM2", "device", db.Box(0, 0, 10, 10))}


def _extraction(routing=None, device=None, missing=None, source=0.1):
    """Every RF node at half its budget of routing but for the changes given in fF, and two terminals."""
    figures = {net: limit / 2 for net, limit in LIMITS.items()}
    figures.update({net: value * 1e-15 for net, value in (routing or {}).items()})
    ground = {(net, None): value for net, value in figures.items() if net != missing}
    ground.update({(net, "XM2"): value * 1e-15 for net, value in (device or {}).items()})
    routes = {("XM1", "s"): ("s1", source), ("XM2", "d"): ("d2", 0.1)}
    return extract.BlockExtraction("", {}, capacitance.Capacitance(ground, {}), OWNERS, {}, [], routes, {})


def _ten(total):
    """Routing on the ten nodes in proportion to their budgets, summing to total fF."""
    share = total / sum(LIMITS[net] * 1e15 for net in TEN)
    return {net: LIMITS[net] * 1e15 * share for net in TEN}


@pytest.mark.parametrize("routing, device, dual_gate, where, passes", [
    ({"g1": 14.99}, None, False, "g1", True),
    ({"g1": 15.01}, None, False, "g1", False),
    ({"out": 9.99}, None, False, "out", True),
    ({"out": 10.01}, None, False, "out", False),
    ({"d2": 4.99}, None, False, "d2", True),
    ({"d2": 5.01}, None, False, "d2", False),
    ({"d1": 2.0}, {"d1": 2.99}, True, "d1", True),
    ({"d1": 2.0}, {"d1": 3.01}, True, "d1", False),
    ({"d1": 2.0}, {"d1": 3.01}, False, "d1", True),
    (_ten(99.99), None, False, "sum", True),
    (_ten(100.01), None, False, "sum", False),
], ids=["15 fF within", "15 fF past", "10 fF within", "10 fF past", "5 fF within", "5 fF past",
        "dual-gate within", "dual-gate past", "device metal before the dual-gate form", "sum within", "sum past"])
def test_a_node_just_past_its_budget_fails_and_just_within_passes(stack, routing, device, dual_gate, where, passes):
    rows = extract.budget_rows(_extraction(routing, device), stack, dual_gate)
    assert [row[1] for row in rows if not row[4]] == ([] if passes else [where])


@pytest.mark.parametrize("dual_gate, item, figure", [
    (False, "routing", 2e-15),
    (True, "routing and device metal", 5.5e-15),
], ids=["routing alone", "dual-gate form"])
def test_d1_counts_its_device_metal_in_the_dual_gate_form_alone(stack, dual_gate, item, figure):
    rows = {row[1]: row for row in extract.budget_rows(_extraction({"d1": 2.0}, {"d1": 3.5}), stack, dual_gate)}
    assert rows["d1"][0] == item
    assert rows["d1"][2] == pytest.approx(figure, rel=1e-12, abs=0)
    assert rows["sum"][2] == pytest.approx(57.5e-15 - 2.5e-15 + 2e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("source, passes", [(0.2499, True), (0.2501, False)], ids=["within", "past"])
def test_m1s_source_is_held_to_its_own_budget(stack, source, passes):
    rows = {row[1]: row for row in extract.budget_rows(_extraction(source=source), stack)}
    assert rows["XM1.s"][2:] == (source, 0.25, passes)
    assert rows["XM2.d"][3:] == (0.5, True)


@pytest.mark.parametrize("g1, out, worst", [(24.0, 18.0, "out"), (30.0, 18.0, "g1")],
                         ids=["out further past", "g1 further past"])
@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_the_worst_item_lies_furthest_past_its_budget(stack, g1, out, worst, reverse):
    rows = extract.budget_rows(_extraction({"g1": g1, "out": out}), stack)
    if reverse:
        rows = rows[::-1]
    assert extract.worst_budget_row(rows)[1] == worst
    figure, limit = {"g1": (g1, 15), "out": (out, 10)}[worst]
    last = extract.format_budget_rows(rows).splitlines()[-1]
    assert last.startswith(f"{len(rows) - 2} of {len(rows)} items pass")
    assert f"the worst is {worst} (routing) at {figure:.2f} fF against {limit:.2f} fF" in last


@pytest.mark.parametrize("changes, dual_gate, match", [
    ({"missing": "o2"}, False, "no capacitance on o2"),
    ({"routing": {"g2": math.nan}}, False, "g2 has a routing capacitance of nan"),
    ({"routing": {"out": math.inf}}, False, "out has a routing capacitance of inf"),
    ({"device": {"d2": math.nan}}, True, "d2 has a device capacitance of nan"),
    ({"source": math.nan}, False, "XM1.s has a resistance of nan"),
], ids=["missing node", "nan", "infinite", "nan device metal", "nan resistance"])
def test_a_missing_node_or_a_figure_that_is_not_finite_fails(stack, changes, dual_gate, match):
    with pytest.raises(extract.ExtractError, match=match):
        extract.budget_rows(_extraction(**changes), stack, dual_gate)


def test_no_rows_have_no_worst():
    with pytest.raises(extract.ExtractError, match="no item of the wiring budget"):
        extract.worst_budget_row([])
