# =============================================================================
# test_input_pair.py   M1 and M1C wired as the cascode in one guard ring
# =============================================================================

import gdstk
import klayout.db as db
import klayout.rdb as rdb
import pytest

from bafle import design, extract
from bafle.layout import input_pair, library, mos
from bafle.layout.layers import LAYERS, RULES
from bafle.rules import guard_ring as rule

UM = 1e-6
SMALL = (2 * UM, 0.13 * UM, 4)
LARGER = (2 * UM, 0.13 * UM, 6)


@pytest.fixture(scope="module")
def sizes(root):
    return design.lna_sizes(design.load(root / "design" / "lna.toml"), "design/lna.toml")


@pytest.fixture(scope="module")
def drawn(sizes, tmp_path_factory):
    (item,) = library.input_cells(sizes)
    path = tmp_path_factory.mktemp("input") / f"{item.name}.gds"
    path.write_bytes(library.gds(item))
    return path


def _write(folder, cell):
    library_file = gdstk.Library(unit=1e-6, precision=1e-9)
    library_file.add(cell, *cell.dependencies(True))
    path = folder / f"{cell.name}.gds"
    library_file.write_gds(str(path))
    return path


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def _texts(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    return [(text.string, text.position()) for text in db.Texts(cell.begin_shapes_rec(index)).each()]


def _devices(layout, cell):
    """Activ of M1 and of M1C, found by their names."""
    activ = _region(layout, cell, "Activ")
    names = _texts(layout, cell, "TEXT")
    return {text: db.Region([polygon for polygon in activ.each() if polygon.inside(point)]) for text, point in names}


# ----------------------------------------------------------------- library cell

def test_gates_equal_the_design(sizes, drawn):
    found = mos.gates(*extract.read_cell(drawn, "dev_input"))
    wanted = sizes["device"]["m1"]["fingers"] + sizes["device"]["m1c"]["fingers"]
    assert len(found) == wanted == 406
    for width, length in found:
        assert (width, length) == pytest.approx((2 * UM, 0.13 * UM), abs=1e-12)


def test_ports_labelled_once_on_their_metal(drawn):
    layout, cell = extract.read_cell(drawn, "dev_input")
    found = []
    for metal in ("Metal1", "Metal2"):
        for text, point in _texts(layout, cell, f"{metal}text"):
            found.append(text)
            spot = db.Region(db.Box(point, point).enlarged(1, 1))
            assert not (spot & _region(layout, cell, f"{metal}pin")).is_empty(), text
            assert not (spot & _region(layout, cell, metal)).is_empty(), text
    assert sorted(found) == sorted(input_pair.PORTS)
    assert sorted(text for text, _ in _texts(layout, cell, "TEXT")) == ["M1", "M1C"]


def test_drain_of_m1_joins_source_of_m1c_on_metal2(drawn):
    layout, cell = extract.read_cell(drawn, "dev_input")
    metal = list(_region(layout, cell, "Metal2").each())
    labels = dict(_texts(layout, cell, "Metal2text"))
    assert len(metal) == 3
    source, drain = ([piece for piece in metal if piece.inside(labels[port])] for port in ("s", "d"))
    (inner,) = [piece for piece in metal if piece not in source + drain]
    devices = _devices(layout, cell)
    vias = _region(layout, cell, "Via1") & db.Region(inner)
    for name in ("M1", "M1C"):
        assert not (vias & devices[name]).is_empty(), name
    assert source[0].bbox().bottom < inner.bbox().bottom < drain[0].bbox().bottom


def test_only_one_ring_and_no_device_tie(drawn):
    layout, cell = extract.read_cell(drawn, "dev_input")
    rings = [polygon for polygon in _region(layout, cell, "Activ").each() if polygon.holes()]
    assert len(rings) == 1
    assert rule.check(layout, cell).passed


def test_ring_clearance_by_hand(drawn):
    # 0.445 um of gate strap below the Activ (M2.e 0.24, M2.c 0.005, a 0.19 um Via1 and V1.c 0.01 from the
    # source rail, which starts 0.02 um above the Activ, so that the bar holds a row of Via1 whose Metal2
    # keeps M2.e from the rail; 0.02 um of GatPoly beyond the bar) and the ring's 0.34 um clearance.
    layout, cell = extract.read_cell(drawn, "dev_input")
    (ring,) = [polygon for polygon in _region(layout, cell, "Activ").each() if polygon.holes()]
    hole = (db.Region(db.Polygon(list(ring.each_point_hull()))) - db.Region(ring)).bbox()
    devices = _devices(layout, cell)
    assert devices["M1"].bbox().bottom - hole.bottom == hole.top - devices["M1C"].bbox().top == 445 + 340


# ----------------------------------------------------------------- placement

@pytest.mark.parametrize("lower, upper", [(SMALL, LARGER), (LARGER, SMALL)], ids=["wider_above", "wider_below"])
def test_devices_centred_and_spaced_in_both_orders(tmp_path, lower, upper):
    layout, cell = rule.read(_write(tmp_path, input_pair.cell("pair", lower, upper)))
    devices = _devices(layout, cell)
    centres = [devices[name].bbox().center().x for name in ("M1", "M1C")]
    assert abs(centres[0] - centres[1]) <= 5
    poly = _region(layout, cell, "GatPoly")
    gap = poly.space_check(round(RULES["Gat_b"] * 1000) + 1)
    assert not gap.is_empty() and poly.space_check(round(RULES["Gat_b"] * 1000)).is_empty()
    assert rule.check(layout, cell).passed


@pytest.mark.parametrize("tops, wanted", [({"GatPoly": 100, "Metal1": 200}, 420),
                                          ({"GatPoly": 200, "Metal1": 100}, 380)])
def test_lift_takes_the_largest_space_in_both_orders(tops, wanted):
    lower = [(layer, 0, 0, 500, top) for layer, top in tops.items()] + [("pSD", 0, 0, 500, 900)]
    upper = [("GatPoly", 0, 0, 500, 50), ("Metal1", 0, 0, 500, 50)]
    assert input_pair.lift(lower, upper) == wanted


def test_straps_at_the_least_width():
    assert input_pair.straps(0, 200, 0, 10) == [("Metal2", 0, 0, 200, 10)]
    with pytest.raises(input_pair.InputPairError, match="M2.a"):
        input_pair.straps(0, 195, 0, 10)


def test_straps_spread_flush_with_the_ends():
    found = input_pair.straps(0, 30000, 0, 10)
    assert [box[1] for box in found] == [0, 9665, 19330, 29000]
    assert {box[3] - box[1] for box in found} == {input_pair.STRAP_WIDTH}


@pytest.mark.parametrize("size", [(2 * UM, 0.13 * UM, 0), (2.0025 * UM, 0.13 * UM, 4), (0.295 * UM, 0.13 * UM, 4)])
def test_bad_sizes_refused(size):
    with pytest.raises(mos.MosError):
        input_pair.cell("bad", size, SMALL)
    with pytest.raises(mos.MosError):
        input_pair.cell("bad", SMALL, size)


def test_library_schematic(sizes, root):
    (item,) = library.input_cells(sizes)
    assert item.schematic.splitlines() == [
        ".subckt dev_input d gc g s vss",
        "XM1 x g s vss sg13_lv_nmos w=348u l=0.13u ng=174",
        "XM1C d gc x vss sg13_lv_nmos w=464u l=0.13u ng=232",
        ".ends dev_input",
    ]
    committed = (root / "netlist" / "dev_input.spice").read_text()
    assert committed == library.netlist(item, "design/lna.toml")


def test_library_refuses_a_design_without_m1c(sizes):
    missing = {**sizes, "device": {key: value for key, value in sizes["device"].items() if key != "m1c"}}
    with pytest.raises(design.DesignError):
        library.input_cells(missing)


# ----------------------------------------------------------------- kit deck

def test_kit_deck_passes_a_small_pair_and_catches_a_lift_5_nm_short(tmp_path, monkeypatch, kit_deck):
    clean = input_pair.cell("clean", SMALL, LARGER)

    # planted: M1C drawn 5 nm lower than the lift allows
    allowed = input_pair.lift
    monkeypatch.setattr(input_pair, "lift", lambda lower, upper: allowed(lower, upper) - 5)
    planted = input_pair.cell("planted", SMALL, LARGER)
    monkeypatch.undo()

    top = gdstk.Cell("pairs")
    top.add(gdstk.Reference(clean), gdstk.Reference(planted, (0, 20.0)))
    path = _write(tmp_path, top)
    database = rdb.ReportDatabase("drc")
    database.load(str(kit_deck(path, tmp_path / "drc", "--topcell=pairs", "--no_density")))
    found = sorted({(database.category_by_id(item.category_id()).name(), database.cell_by_id(item.cell_id()).name())
                    for item in database.each_item()})
    assert found == [("Gat.b", "planted")]

