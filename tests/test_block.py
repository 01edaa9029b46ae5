# =============================================================================
# test_block.py   the LNA block generator and its GDS
# =============================================================================

import dataclasses
import itertools
import os
import re
import struct
import subprocess
import sys

import gdstk
import klayout.db as db
import pytest

from bafle import cli, design, devices, netlist as netlists, spiral as spiral_model
from bafle.layout import block, floorplan, picture, spiral as spiral_layout
from bafle.layout.layers import LAYERS, RULES
from bafle.rules import guard_ring, latchup, wide_space

SOURCE = "design/lna.toml"
PORTS = ("in", "out", "vdd", "vss", "ibias")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
SPIRALS = floorplan.LOWER_SPIRALS + floorplan.UPPER_SPIRALS
WINDING_SPACE = 30000           # nm between the outer windings of two spirals
SPIRAL_OWN = ("TopMetal2", "TopMetal1", "TopVia2", "IND", "INDpin", "INDtext", "PWellBlock", "TEXT",
              *(name for name in LAYERS if name.endswith("nofill")))
ROWS = (floorplan.LOWER_ROW, floorplan.UPPER_ROW, floorplan.RF_ROW, floorplan.BIAS_ROW, floorplan.CAP_ROW)


def _space_after(name):
    if name in SPIRALS:
        return floorplan.SPIRAL_SPACE
    return floorplan.WIDE_SPACE.get(name, floorplan.ELEMENT_SPACE)


@dataclasses.dataclass
class Drawn:
    path: object
    layout: db.Layout
    top: db.Cell
    found: dict             # row name to its placed element
    spirals: dict

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return []
        return [(text.string, db.Point(text.x, text.y)) for text in db.Texts(self.top.begin_shapes_rec(index)).each()]


def _read(path):
    layout = db.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    return layout, top


def _draw(design_path, folder, name="lna"):
    loaded = design.load(design_path)
    sizes, spirals = design.lna_sizes(loaded, SOURCE), design.spiral_table(loaded, SOURCE)
    path = block.write(sizes, spirals, folder / f"{name}.gds", SOURCE)
    found, _, _ = block.draw(sizes, spirals, SOURCE)
    return Drawn(path, *_read(path), found, spirals)


@pytest.fixture(scope="module")
def drawn(root, tmp_path_factory):
    return _draw(root / "design" / "lna.toml", tmp_path_factory.mktemp("block"))


@pytest.fixture(scope="module")
def sizes(root):
    return design.lna_sizes(design.load(root / "design" / "lna.toml"), SOURCE)


@pytest.fixture(scope="module")
def schematic(sizes):
    """Name, nets, model and sizes of every instance of the schematic, read from the rendered netlist."""
    text = netlists.lna_netlist(sizes, SOURCE)
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        values = {key: devices.spice_number(value) for key, _, value in
                  (word.partition("=") for word in words if "=" in word)}
        found.append((words[0], tuple(plain[:-1]), plain[-1], values))
    return text, found


def _under(region, point):
    return [polygon for polygon in region.each() if polygon.inside(point)]


# ----------------------------------------------------------------- ports

def test_every_port_is_labelled_on_a_pin_at_an_edge(drawn):
    edge = drawn.top.bbox()
    pinned = {}
    for metal in METALS:
        drawn_metal, pins = drawn.region(metal), drawn.region(f"{metal}pin")
        assert (pins - drawn_metal).is_empty(), f"{metal} pin off its metal"
        for text, point in drawn.texts(f"{metal}text"):
            assert _under(drawn_metal, point), f"label {text} on {metal} lies on no {metal}"
            under = _under(pins, point)
            if under:
                assert len(under) == 1
                pinned.setdefault(text, []).append(under[0].bbox())
    assert sorted(pinned) == sorted(PORTS)
    assert all(len(boxes) == 1 for boxes in pinned.values()), pinned
    (left,), (right,) = pinned["in"], pinned["out"]
    assert left.left == edge.left and right.right == edge.right
    for port, (box,) in pinned.items():
        assert box.left == edge.left or box.right == edge.right, port


def test_the_input_and_output_sit_on_opposite_edges(drawn):
    ports = {text: point for text, point in drawn.texts("TopMetal2text")}
    middle = drawn.top.bbox().center().x
    assert ports["in"].x < middle < ports["out"].x


def test_ground_grid_ties_are_at_most_lu_b_apart(drawn):
    width = drawn.top.bbox().width()
    ties = ((drawn.region("Activ") & drawn.region("pSD")) - drawn.region("NWell")).interacting(drawn.region("Cont"))
    lines = sorted((polygon.bbox() for polygon in ties.each() if polygon.bbox().width() > 0.9 * width),
                   key=lambda box: box.bottom)
    assert len(lines) >= 2
    assert all(upper.bottom - lower.top <= round(RULES["LU_b"] * 1000) for lower, upper in zip(lines, lines[1:]))
    metal = drawn.region("Metal1")
    assert all((db.Region(box) - metal).is_empty() for box in lines)


# ----------------------------------------------------------------- spirals

def _marker(element):
    """The placed IND box of a spiral element, in nm."""
    boxes = [polygon.bounding_box() for polygon in element.cell.polygons
             if (polygon.layer, polygon.datatype) == LAYERS["IND"]]
    assert len(boxes) == 1, element.name
    (x0, y0), (x1, y1) = boxes[0]
    return db.Box(*element.placed_box((round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))))


def _windings(drawn):
    tm2 = drawn.region("TopMetal2")
    return {name: tm2 & db.Region(_marker(drawn.found[name])) for name in SPIRALS}


def _clearance(first, second, reach=2_000_000):
    """Least distance in nm between two regions, or None beyond reach."""
    pairs = first.separation_check(second, reach, False, db.Region.Euclidian)
    return min((pair.distance() for pair in pairs.each()), default=None)


def _own_shapes(spiral, element):
    """The shapes of a freshly drawn spiral cell by layer, placed as the element is, as the block keeps them."""
    cell = spiral_layout.cell(spiral, "own")
    turn = db.Trans(2 if element.turned else 0, False, *element.origin)
    names = {pair: name for name, pair in LAYERS.items()}
    found = {}
    for polygon in cell.polygons:
        name = names[(polygon.layer, polygon.datatype)]
        if name.endswith("pin") and name != "INDpin":
            continue
        points = [db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
        found.setdefault(name, db.Region()).insert(db.Polygon(points).transformed(turn))
    return {name: region.merged() for name, region in found.items()}


def _check_markers(drawn):
    markers = list(drawn.region("IND").each())
    assert len(markers) == 6
    assert sorted(marker.bbox() for marker in markers) == sorted(_marker(drawn.found[name]) for name in SPIRALS)

    windings = _windings(drawn)
    assert all(not windings[name].is_empty() for name in SPIRALS)
    for first, second in itertools.combinations(SPIRALS, 2):
        measured = _clearance(windings[first], windings[second])
        assert measured is None or measured >= WINDING_SPACE, (first, second, measured)

    names = {pair: name for name, pair in LAYERS.items()}
    for name in SPIRALS:
        element = drawn.found[name]
        marker = db.Region(_marker(element))
        own = _own_shapes(drawn.spirals[name[1:].lower()], element)
        for index in drawn.layout.layer_indexes():
            info = drawn.layout.get_info(index)
            layer = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
            inside = db.Region(drawn.top.begin_shapes_rec(index)).merged() & marker
            if inside.is_empty():
                continue
            assert layer in SPIRAL_OWN, f"{layer} under the IND marker of {name}"
            assert (inside ^ (own.get(layer, db.Region()) & marker)).is_empty(), f"{layer} of {name}"


def test_six_spirals_apart_with_only_their_own_shapes(drawn):
    _check_markers(drawn)


def test_neighbouring_windings_are_the_marker_space_and_margins_apart(drawn):
    # octagons face each other with flat sides, so the clear distance is the
    # floorplan's marker space plus the marker's margin on both spirals
    windings = _windings(drawn)
    expected = floorplan.SPIRAL_SPACE + 2 * round(spiral_model.MARGIN * 1e9)
    for row in (floorplan.LOWER_SPIRALS, floorplan.UPPER_SPIRALS):
        for first, second in zip(row, row[1:]):
            assert _clearance(windings[first], windings[second]) == expected, (first, second)


def test_winding_clearance_flags_a_pair_just_inside_30_um(drawn):
    windings = _windings(drawn)
    first, second = windings["XL1"], windings["XLS"]
    measured = _clearance(first, second)
    for shift, flagged in ((measured - WINDING_SPACE, False), (measured - WINDING_SPACE + 10, True)):
        moved = second.moved(-shift, 0)
        assert (_clearance(first, moved) < WINDING_SPACE) == flagged, shift


# ----------------------------------------------------------------- devices

@pytest.fixture(scope="module")
def extraction(drawn, schematic, tmp_path_factory):
    """The block's devices, with every shape under an IND marker and the spirals' own layers cut out."""
    folder = tmp_path_factory.mktemp("cut")
    text, _ = schematic
    lines = [line for line in text.splitlines() if not (line.startswith("X") and line.split()[-1].startswith("ind_"))]
    (folder / "lna.spice").write_text("\n".join(lines) + "\n")

    layout, top = _read(drawn.path)
    markers = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["IND"]))).merged()
    dropped = {LAYERS[name] for name in ("IND", "INDpin", "INDtext", "PWellBlock")}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.shapes(index)
        kept = db.Region(shapes) - markers
        texts = db.Texts(shapes)
        shapes.clear()
        if (info.layer, info.datatype) not in dropped:
            shapes.insert(kept)
            shapes.insert(texts)
    layout.write(str(folder / "lna.gds"))
    return devices.extract(folder / "lna.gds", "lna", folder / "lna.spice")


def test_every_schematic_device_is_drawn_once_at_its_size(extraction, schematic):
    _, wanted = schematic
    wanted = [item for item in wanted if not item[2].startswith("ind_")]
    assert len(extraction.instances) == len(wanted)
    for instance, (name, nets, model, sizes) in zip(extraction.instances, wanted):
        assert (instance.name, instance.nets, instance.model) == (name, nets, model)
        assert instance.sizes == pytest.approx(sizes, rel=1e-9, abs=0), name


def test_mos_count_equals_the_schematic(extraction, schematic, sizes):
    _, wanted = schematic
    mos = [name for name, _, model, _ in wanted if model in devices.MOS]
    assert len(mos) == len(sizes["device"])
    assert sorted(instance.name for instance in extraction.instances if instance.model in devices.MOS) == sorted(mos)


def test_spiral_leads_reach_their_nets(extraction, drawn, schematic):
    _, wanted = schematic
    nets_of = {name: nets for name, nets, model, _ in wanted if model.startswith("ind_")}
    assert sorted(nets_of) == sorted(SPIRALS)
    l2n = extraction.l2n
    layers = {"TopMetal2text": l2n.layer_by_name("TopMetal2"), "Metal1text": l2n.layer_by_name("Metal1")}
    names = {pair: name for name, pair in LAYERS.items()}
    for name in SPIRALS:
        element = drawn.found[name]
        ports = dict(zip(("LA", "LB", "sub"), nets_of[name]))
        probed = {}
        for label in element.cell.labels:
            layer = names[(label.layer, label.texttype)]
            if layer in layers:
                point = db.Point(*element.placed(round(label.origin[0] * 1000), round(label.origin[1] * 1000)))
                probed[label.text] = l2n.probe_net(layers[layer], point)
        assert sorted(probed) == sorted(ports), name
        for port, net in ports.items():
            assert probed[port] is not None, (name, port)
            assert probed[port].cluster_id == extraction.nets[net].cluster_id, (name, port, net)


def test_m1_has_its_gates_inside_the_guard_ring(drawn, sizes):
    result = guard_ring.check_file(drawn.path)
    (ring,) = [ring for ring in result.rings if "M1" in ring.holds]
    assert ring.nets == ["vss"]
    m1, m1c = sizes["device"]["m1"], sizes["device"]["m1c"]
    assert ring.holds == {"M1": (m1["fingers"], m1["fingers"]), "M1C": (m1c["fingers"], m1c["fingers"])}
    (device,) = [device for device in result.devices if device.name == "M1"]
    gates = [polygon.bbox() for polygon in device.gates.each()]
    assert len(gates) == m1["fingers"]
    assert {(box.width(), box.height()) for box in gates} == {(round(m1["l_um"] * 1000), round(m1["finger_um"] * 1000))}
    assert all(box.inside(ring.hole.bbox()) for box in gates)


# ----------------------------------------------------------------- floorplan from the design

def _edited(text, table, key, value):
    pattern = re.compile(rf"(^\[{re.escape(table)}\]\n(?:[^\[\n].*\n|\n)*?){key}(\s*)=\s*\S+", re.MULTILINE)
    changed, count = pattern.subn(lambda match: f"{match.group(1)}{key}{match.group(2)}= {value}", text)
    assert count == 1, (table, key)
    return changed


def _variant(root, folder, table, key, value):
    path = folder / "lna.toml"
    path.write_text(_edited((root / "design" / "lna.toml").read_text(), table, key, value))
    return _draw(path, folder)


def _check_floorplan(drawn):
    boxes = {name: element.extent() for name, element in drawn.found.items()}
    for (first, a), (second, b) in itertools.combinations(boxes.items(), 2):
        assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (first, second)
    for row in ROWS:
        for first, second in zip(row, row[1:]):
            assert boxes[second][0] - boxes[first][2] >= _space_after(first), (first, second)
    _check_markers(drawn)


def _width(drawn, name):
    x0, _, x1, _ = drawn.found[name].extent()
    return x1 - x0


def test_a_larger_spiral_is_drawn_larger_and_its_row_makes_room(drawn, root, tmp_path):
    larger = _variant(root, tmp_path, "spiral.lg", "d", 146)
    _check_floorplan(larger)
    assert _width(larger, "XLG") - _width(drawn, "XLG") == 20000
    assert larger.found["XL2"].extent()[0] > drawn.found["XL2"].extent()[0]


@pytest.mark.parametrize("fingers", [104, 115, 130])
def test_more_fingers_of_m2_widen_it_and_m3_follows(drawn, root, sizes, tmp_path, fingers):
    m2 = sizes["device"]["m2"]
    wider = _variant(root, tmp_path, "device.m2", "fingers", fingers)
    _check_floorplan(wider)

    # a finger adds its gate, one contact and the contact's space to the gate on both sides
    pitch = round((m2["l_um"] + RULES["Cnt_a"] + 2 * RULES["Cnt_f"]) * 1000)
    assert _width(wider, "XM2") - _width(drawn, "XM2") == (fingers - m2["fingers"]) * pitch
    assert wider.found["XM3"].extent()[0] - wider.found["XM2"].extent()[2] == floorplan.ELEMENT_SPACE


def test_the_base_floorplan_holds_its_spaces(drawn):
    _check_floorplan(drawn)


# ----------------------------------------------------------------- own rules

def _summary(module, path, capsys):
    status = module.main(["rule", str(path)])
    lines = capsys.readouterr().out.splitlines()
    return status, lines


def test_latchup_passes_on_every_nmos(drawn, schematic, capsys):
    _, wanted = schematic
    status, lines = _summary(latchup, drawn.path, capsys)
    assert status == 0, lines
    (line,) = lines
    nmos = sum(1 for _, _, model, _ in wanted if model == "sg13_lv_nmos")
    assert re.search(r"N\+ areas: (\d+)", line).group(1) == str(nmos)
    assert int(re.search(r"substrate ties: (\d+)", line).group(1)) > 0
    farthest = float(re.search(r"farthest ([\d.]+) um", line).group(1))
    assert 0 < farthest <= RULES["LU_b"]
    assert line.endswith("violations: 0")


def test_wide_space_passes(drawn, capsys):
    status, lines = _summary(wide_space, drawn.path, capsys)
    assert status == 0, lines
    (line,) = lines
    # the heavy supply trunks are the only TopMetal2 wider than TM2.bR's 5 um outside the spirals
    wide = int(re.search(r"TopMetal2 (\d+) outside IND", line).group(1))
    assert wide <= sum(1 for net in block.channel_nets(drawn.found) if block.net_class(net) == block.HEAVY)
    assert line.endswith("violations: 0")


def test_guard_ring_passes(drawn):
    result = guard_ring.check_file(drawn.path)
    assert result.passed, result.misses
    assert sum(1 for ring in result.rings if set(ring.holds) & {"M1", "M1C"}) == 1


# ----------------------------------------------------------------- refusals

@pytest.fixture
def patched(monkeypatch):
    """Replaces the schematic's instances with an edited copy."""
    original = floorplan.instances

    def patch(edit):
        def edited(sizes, source=SOURCE):
            found = original(sizes, source)
            edit(found)
            return found
        monkeypatch.setattr(floorplan, "instances", edited)
    return patch


def _refused(sizes, spirals, error, match):
    with pytest.raises(error, match=match):
        block.draw(sizes, spirals, SOURCE)


def test_refuses_an_instance_without_a_place(patched, sizes, spirals):
    patched(lambda found: found.update(XSPARE=found["XRB"]))
    _refused(sizes, spirals, floorplan.FloorplanError, "no place for XSPARE")


def test_refuses_a_model_that_no_generator_draws(patched, sizes, spirals):
    def edit(found):
        nets, _, values = found["XMB"]
        found["XMB"] = (nets, "nokit_nmos", values)
    patched(edit)
    _refused(sizes, spirals, floorplan.FloorplanError, "XMB: no generator draws nokit_nmos")


def test_refuses_a_floorplan_that_places_a_missing_instance(monkeypatch, sizes, spirals):
    monkeypatch.setattr(floorplan, "CAP_ROW", floorplan.CAP_ROW + ("XCDEC_4",))
    _refused(sizes, spirals, floorplan.FloorplanError, "places XCDEC_4, which the schematic lacks")


def test_refuses_a_pair_that_is_no_cascode(patched, sizes, spirals):
    def edit(found):
        nets, model, values = found["XM1"]
        found["XM1"] = (["d9", *nets[1:]], model, values)
    patched(edit)
    _refused(sizes, spirals, floorplan.FloorplanError, "M1's drain is not M1C's source")


def test_refuses_a_schematic_without_m1c(patched, sizes, spirals):
    patched(lambda found: found.pop("XM1C"))
    _refused(sizes, spirals, floorplan.FloorplanError, "lacks XM1C")


def test_refuses_a_capacitor_that_is_not_square(patched, sizes, spirals):
    def edit(found):
        nets, model, values = found["XCF"]
        found["XCF"] = (nets, model, {**values, "l": values["l"] * 2})
    patched(edit)
    _refused(sizes, spirals, floorplan.FloorplanError, "XCF is not square")


@pytest.mark.parametrize("text, value", [("0.13u", 0.13e-6), ("174", 174.0), ("100f", 100e-15), ("2e-6", 2e-6)])
def test_schematic_values_read_with_their_suffix(text, value):
    assert floorplan._metres(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["348um", "u", "", "2x"])
def test_refuses_a_garbled_schematic_value(monkeypatch, sizes, spirals, text):
    original = floorplan.netlists.lna_netlist
    monkeypatch.setattr(floorplan.netlists, "lna_netlist",
                        lambda *args: original(*args).replace("l=0.13u", f"l={text}", 1))
    _refused(sizes, spirals, floorplan.FloorplanError, "the LNA schematic holds .* is no number")


def test_refuses_a_block_without_a_port_net(patched, sizes, spirals):
    def edit(found):
        for name, (nets, model, values) in found.items():
            found[name] = (["bias" if net == "ibias" else net for net in nets], model, values)
    patched(edit)
    _refused(sizes, spirals, block.BlockError, "no net for port ibias")


def test_command_line_reports_a_refusal(patched, root, tmp_path, capsys):
    patched(lambda found: found.update(XSPARE=found["XRB"]))
    assert cli.main(["--design", str(root / "design" / "lna.toml"), "--gds", str(tmp_path), "layout"]) == 1
    assert "no place for XSPARE" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# ----------------------------------------------------------------- picture

def _png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_picture_of_the_block(drawn, tmp_path):
    png = picture.draw(drawn.path, tmp_path / "floorplan.png")
    width, height = _png_size(png)
    box = drawn.top.dbbox()
    assert width == 880
    assert abs(height - 880 * box.height() / box.width()) <= 1


def _library(path, *cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("kind, cell, match", [
    ("missing", None, "no such file"),
    ("text", None, "not a GDS file"),
    ("block", "nocell", "no cell nocell"),
    ("empty", None, "empty"),
    ("two_tops", None, "several top cells"),
])
def test_picture_refuses(drawn, tmp_path, kind, cell, match):
    path = tmp_path / f"{kind}.gds"
    if kind == "text":
        path.write_text("not a layout\n")
    elif kind == "block":
        path = drawn.path
    elif kind == "empty":
        _library(path, gdstk.Cell("blank"))
    elif kind == "two_tops":
        cells = [gdstk.Cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=8)) for name in ("one", "two")]
        _library(path, *cells)
    png = tmp_path / "out.png"
    with pytest.raises(picture.PictureError, match=match):
        picture.draw(path, png, cell=cell)
    assert not png.exists()


# ----------------------------------------------------------------- same bytes

def test_block_is_the_same_bytes_when_drawn_twice(drawn, root, tmp_path):
    again = _draw(root / "design" / "lna.toml", tmp_path, "again")
    assert again.path.read_bytes() == drawn.path.read_bytes()


def _stamps(data):
    """Times of the library and of every cell in a GDS stream, as GDS writes them."""
    found, position = [], 0
    while position < len(data):
        length, kind = struct.unpack(">HH", data[position:position + 4])
        assert length >= 4, position
        if kind in (0x0102, 0x0502):
            found.append(struct.unpack(">12h", data[position + 4:position + 28]))
        if kind == 0x0400:
            break
        position += length
    return found


def test_block_header_times_are_held_fixed(drawn):
    stamps = _stamps(drawn.path.read_bytes())
    assert len(stamps) == 2
    assert set(stamps) == {(70, 1, 1, 0, 0, 0) * 2}


def test_command_line_gives_the_same_bytes_at_any_hash_seed(drawn, root, tmp_path):
    written = []
    for seed in ("0", "1"):
        folder = tmp_path / seed
        done = subprocess.run([sys.executable, "-m", "bafle", "--design", str(root / "design" / "lna.toml"),
                               "--gds", str(folder), "layout"], cwd=root, capture_output=True, text=True,
                              env={**os.environ, "PYTHONPATH": str(root), "PYTHONHASHSEED": seed}, check=False)
        assert done.returncode == 0, done.stderr
        written.append((folder / "lna.gds").read_bytes())
    assert written[0] == written[1] == drawn.path.read_bytes()
