# =============================================================================
# test_wiring_budget.py   RF terminals' resistance to their routes
# =============================================================================

import math
import shutil
import tempfile

import klayout.db as db
import pytest

from bafle import devices, extract, stack as stacks
from bafle.layout.layers import LAYERS

# RF device terminals of the committed block with the reason where one cannot meet the budget.
# Each of these is held up by its own contacts: M4 is one finger 2 um wide with six contacts a
# side (2.8 ohm), and a head of RF or RG2 holds one row of contacts, as Rppd.c allows.
CONTACT_BOUND = "its own contacts alone exceed the budget (one finger, or one rppd head row)"
TERMINALS = {
    ("XM1", "s"): None, ("XM1", "g"): None, ("XM1C", "d"): None,
    ("XM2", "d"): None, ("XM2", "g"): None, ("XM3", "d"): None, ("XM3", "s"): None,
    ("XM4", "d"): CONTACT_BOUND, ("XM4", "s"): CONTACT_BOUND,
    ("XRF", "a"): CONTACT_BOUND, ("XRF", "b"): CONTACT_BOUND, ("XRG2", "b"): CONTACT_BOUND,
    ("XCC1", "plus"): None, ("XCC1", "minus"): None, ("XCF", "plus"): None, ("XCF", "minus"): None,
    ("XCC2", "plus"): None, ("XCC2", "minus"): None, ("XC4", "plus"): None, ("XC4", "minus"): None,
    ("XCC3", "plus"): None, ("XCC3", "minus"): None,
}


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


# ----------------------------------------------------------------- the committed block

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
