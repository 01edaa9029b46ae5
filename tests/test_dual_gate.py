# =============================================================================
# test_dual_gate.py   dual-gate MOS form and its library cells
# =============================================================================

import hashlib

import gdstk
import klayout.db as db
import klayout.rdb as rdb
import pytest

from bafle import design, extract
from bafle.layout import library, mos
from bafle.layout.layers import LAYERS, RULES

UM = 1e-6
NM = 1e-9
GAT_B = round(RULES["Gat_b"] * 1000)


@pytest.fixture(scope="module")
def sizes(root):
    return design.lna_sizes(design.load(root / "design" / "lna.toml"), "design/lna.toml")


@pytest.fixture(scope="module")
def drawn(sizes, tmp_path_factory):
    folder = tmp_path_factory.mktemp("dual")
    paths = {}
    for item in library.dual_cells(sizes):
        paths[item.name] = folder / f"{item.name}.gds"
        paths[item.name].write_bytes(library.gds(item))
    return paths


def _write(tmp_path, name, *args, **options):
    path = tmp_path / f"{name}.gds"
    library_file = gdstk.Library(unit=1e-6, precision=1e-9)
    library_file.add(mos.dual_cell(name, *args, **options))
    library_file.write_gds(str(path))
    return extract.read_cell(path, name)


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _texts(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    return [(text.string, db.Point(text.x, text.y)) for text in db.Texts(cell.begin_shapes_rec(index)).each()]


def _device(layout, cell):
    """The device's Activ, the one piece without a hole."""
    found = [polygon for polygon in _region(layout, cell, "Activ").merged().each() if not polygon.holes()]
    assert len(found) == 1
    return found[0].bbox()


def _gate_boxes(layout, cell):
    found = (_region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")).merged()
    return sorted((polygon.bbox() for polygon in found.each()), key=lambda box: box.left)


def _shared(layout, cell):
    """The diffusion between the two gates of every pair, read from the gate order alone."""
    gates = _gate_boxes(layout, cell)
    device = _device(layout, cell)
    return [db.Box(left.right, device.bottom, right.left, device.top) for left, right in zip(gates[::2], gates[1::2])]


def _outer(layout, cell):
    """The source and drain strips between pairs, and at both ends."""
    gates = _gate_boxes(layout, cell)
    device = _device(layout, cell)
    edges = [device.left] + [x for gate in gates for x in (gate.left, gate.right)] + [device.right]
    return [db.Box(edges[k], device.bottom, edges[k + 1], device.top) for k in range(0, len(edges), 4)]


# ----------------------------------------------------------------- gates read back

def test_library_gates_equal_the_request(sizes, drawn):
    for name, lower, _, _ in library.DUAL_CELLS:
        entry = sizes["device"][lower]
        found = mos.gates(*extract.read_cell(drawn[name], name))
        assert len(found) == 2 * entry["fingers"], name
        for width, length in found:
            assert width == pytest.approx(entry["finger_um"] * UM, abs=1e-12), name
            assert length == pytest.approx(entry["l_um"] * UM, abs=1e-12), name


@pytest.mark.parametrize("fingers", [1, 2, 5, 6])
def test_gate_count_reads_back(tmp_path, fingers):
    layout, cell = _write(tmp_path, f"n{fingers}", "nmos", 2 * UM, 0.13 * UM, fingers)
    assert len(mos.gates(layout, cell)) == 2 * fingers


def test_the_two_gates_of_a_pair_are_on_different_bars(tmp_path):
    layout, cell = _write(tmp_path, "bars", "nmos", 2 * UM, 0.13 * UM, 5)
    poly = list(_region(layout, cell, "GatPoly").merged().each())
    assert len(poly) == 2
    gates = _gate_boxes(layout, cell)
    for left, right in zip(gates[::2], gates[1::2]):
        owners = [next(index for index, piece in enumerate(poly) if piece.inside(gate.center()))
                  for gate in (left, right)]
        assert owners[0] != owners[1]


# ----------------------------------------------------------------- shared diffusion

@pytest.mark.parametrize("fingers", [1, 4, 7])
def test_no_contact_and_no_metal1_on_the_shared_diffusion(tmp_path, fingers):
    layout, cell = _write(tmp_path, f"bare{fingers}", "nmos", 2 * UM, 0.13 * UM, fingers)
    shared = _shared(layout, cell)
    assert len(shared) == fingers
    for name in ("Cont", "Metal1"):
        assert (_region(layout, cell, name) & db.Region(shared)).is_empty(), name

    # the outer strips are contacted, so the check above can see a contact
    strips = _outer(layout, cell)
    assert len(strips) == fingers + 1
    for strip in strips:
        assert not (_region(layout, cell, "Cont") & db.Region(strip)).is_empty()


def test_library_cells_leave_the_shared_diffusion_bare(drawn):
    for name, path in drawn.items():
        layout, cell = extract.read_cell(path, name)
        shared = db.Region(_shared(layout, cell))
        for layer in ("Cont", "Metal1"):
            assert (_region(layout, cell, layer) & shared).is_empty(), f"{name} {layer}"


def test_gates_of_a_pair_stand_exactly_gat_b_apart(tmp_path):
    layout, cell = _write(tmp_path, "space", "nmos", 2 * UM, 0.13 * UM, 4)
    assert {box.width() for box in _shared(layout, cell)} == {GAT_B}


def test_a_longer_shared_diffusion_is_drawn_as_asked(tmp_path):
    layout, cell = _write(tmp_path, "longer", "nmos", 2 * UM, 0.13 * UM, 3, shared_length=0.3 * UM)
    assert {box.width() for box in _shared(layout, cell)} == {300}


@pytest.mark.parametrize("length", [(GAT_B - 5) * NM, 0.0, -0.18 * UM, 0.1825 * UM, "0.18u"])
def test_shared_diffusion_under_gat_b_or_off_grid_refused(length):
    with pytest.raises(mos.MosError):
        mos.draw_dual("nmos", 2 * UM, 0.13 * UM, 2, shared_length=length)


# ----------------------------------------------------------------- ports and labels

def test_every_port_labelled_once_on_its_metal(drawn):
    for name, path in drawn.items():
        layout, cell = extract.read_cell(path, name)
        ports = {"d": "Metal2", "s": "Metal2", "g": "Metal1", "gc": "Metal1", "b": "Metal1"}
        found = sorted(text for metal in ("Metal1", "Metal2") for text, _ in _texts(layout, cell, f"{metal}text"))
        assert found == sorted(ports), name
        for port, metal in ports.items():
            (point,) = [point for text, point in _texts(layout, cell, f"{metal}text") if text == port]
            spot = db.Region(db.Box(point, point).enlarged(1, 1))
            assert not (spot & _region(layout, cell, f"{metal}pin")).is_empty(), f"{name} {port}"


def test_device_names_sit_inside_the_activ(drawn):
    layout, cell = extract.read_cell(drawn["dev_m2_dual"], "dev_m2_dual")
    labels = _texts(layout, cell, "TEXT")
    assert sorted(text for text, _ in labels) == ["M2", "M3"]
    device = _device(layout, cell)
    assert all(device.contains(point) for _, point in labels)


def test_m1_dual_carries_no_device_name(drawn):
    # M1 and M1C are named in dev_input alone
    layout, cell = extract.read_cell(drawn["dev_m1_dual"], "dev_m1_dual")
    assert _texts(layout, cell, "TEXT") == []


# ----------------------------------------------------------------- refusals

@pytest.mark.parametrize("fingers", [0, -1, 2.0, 1.5, True, None])
def test_bad_finger_count_refused(fingers):
    with pytest.raises(mos.MosError):
        mos.draw_dual("nmos", 2 * UM, 0.13 * UM, fingers)


@pytest.mark.parametrize("kind", ["nokit", "nokit_nmos", "NMOS", None])
def test_unknown_kind_refused(kind):
    with pytest.raises(mos.MosError):
        mos.draw_dual(kind, 2 * UM, 0.13 * UM, 1)


@pytest.mark.parametrize("width, length", [(0.295, 0.13), (0.30, 0.125), (10.005, 0.13), (2.0025, 0.13)])
def test_sizes_past_the_limits_refused(width, length):
    with pytest.raises(mos.MosError):
        mos.draw_dual("nmos", width * UM, length * UM, 1)


@pytest.mark.parametrize("devices", ["M2", ("M2",), ("M2", " M3"), ("M2", ""), ("M2", "M3", "M4")])
def test_bad_device_names_refused(devices):
    with pytest.raises(mos.MosError):
        mos.draw_dual("nmos", 2 * UM, 0.13 * UM, 1, devices=devices)


# ----------------------------------------------------------------- the plain form

# Digests of the plain form's shapes and labels, taken from the generator as it
# stood before the dual-gate form was added
PLAIN = [
    (("nmos", 2 * UM, 0.13 * UM, 174, True, None, True),    "d2a4065223e8d59f"),
    (("nmos", 1 * UM, 1 * UM, 8, False, "MG4", True),       "d74be7cdb2e04375"),
    (("pmos", 0.3 * UM, 0.13 * UM, 1, False, None, True),   "ba1a4eaff35bd07a"),
    (("nmos", 2 * UM, 0.13 * UM, 3, True, "M1", False),     "243d3ae024e820e1"),
]


@pytest.mark.parametrize("arguments, digest", PLAIN)
def test_plain_form_is_unchanged(arguments, digest):
    drawing = mos.draw(*arguments)
    assert hashlib.sha256(repr((drawing.boxes, drawing.labels)).encode()).hexdigest()[:16] == digest


def test_dual_form_keeps_the_plain_rails():
    plain = mos.draw("nmos", 2 * UM, 0.13 * UM, 4, rf=True)
    dual = mos.draw_dual("nmos", 2 * UM, 0.13 * UM, 4)

    def rails(drawing):
        pins = [box for box in drawing.boxes if box[0] == "Metal2pin"]
        return sorted((text, box[2], box[4]) for layer, text, x, y in drawing.labels if layer == "Metal2text"
                      for box in pins if box[1] <= x <= box[3] and box[2] <= y <= box[4])
    assert rails(dual) == rails(plain)


# ----------------------------------------------------------------- library

def test_library_writes_the_committed_netlists(root, tmp_path):
    library.write(root / "design" / "lna.toml", "design/lna.toml", netlist_dir=tmp_path)
    for name, *_ in library.DUAL_CELLS:
        assert (tmp_path / f"{name}.spice").read_text() == (root / "netlist" / f"{name}.spice").read_text(), name


def test_schematic_holds_one_stack_a_finger_pair(sizes):
    cells = {item.name: item for item in library.dual_cells(sizes)}
    text = cells["dev_m2_dual"].schematic
    assert text.count("dev_m2_dual_stack\n") == sizes["device"]["m2"]["fingers"] + 1
    assert "XM2 x g s b sg13_lv_nmos w=2u l=0.13u\n" in text
    assert "XM3 d gc x b sg13_lv_nmos w=2u l=0.13u\n" in text
    assert " m=" not in text


def test_library_refuses_a_missing_upper_device(sizes):
    missing = {**sizes, "device": {key: value for key, value in sizes["device"].items() if key != "m3"}}
    with pytest.raises(design.DesignError):
        library.dual_cells(missing)


# ----------------------------------------------------------------- kit deck

def _violations(report):
    database = rdb.ReportDatabase("drc")
    database.load(str(report))
    return [(database.category_by_id(item.category_id()).name(), database.cell_by_id(item.cell_id()).name())
            for item in database.each_item()]


def test_kit_deck_passes_gat_b_and_catches_5_nm_less(tmp_path, kit_deck):
    clean = mos.dual_cell("clean", "nmos", 2 * UM, 0.13 * UM, 1)

    # planted: the upper gate, its bar and the bar's contacts 5 nm nearer the lower gate
    drawing = mos.draw_dual("nmos", 2 * UM, 0.13 * UM, 1)
    bar = next(box for box in drawing.boxes if box[0] == "GatPoly" and box[4] < 0)
    upper = max((box for box in drawing.boxes if box[0] == "GatPoly" and box[2] < 0 < box[4]), key=lambda box: box[1])
    moved = [upper, bar] + [box for box in drawing.boxes if box[0] == "Cont"
                            and bar[1] <= box[1] and box[3] <= bar[3] and bar[2] <= box[2] and box[4] <= bar[4]]
    planted = gdstk.Cell("planted")
    for box in drawing.boxes:
        layer, x0, y0, x1, y1 = box
        shift = -5 if box in moved else 0
        planted.add(gdstk.rectangle(((x0 + shift) / 1000, y0 / 1000), ((x1 + shift) / 1000, y1 / 1000),
                                    layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))

    pair = gdstk.Cell("pair")
    pair.add(gdstk.Reference(clean, (0, 0)), gdstk.Reference(planted, (30, 0)))
    library_file = gdstk.Library(unit=1e-6, precision=1e-9)
    library_file.add(pair, clean, planted)
    library_file.write_gds(str(tmp_path / "pair.gds"))
    found = _violations(kit_deck(tmp_path / "pair.gds", tmp_path / "drc", "--topcell=pair", "--no_density"))
    assert ("Gat.b", "planted") in found
    assert all(cell == "planted" for _, cell in found), found
