# =============================================================================
# test_layout.py   spiral drawing and its own extraction
# =============================================================================

import dataclasses
import math

import gdstk
import pytest

from bafle import design, extract, spiral
from bafle.layout import spiral as drawing
from bafle.layout.layers import LAYERS


@pytest.fixture(scope="module")
def drawn(spirals, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for name, item in spirals.items():
        cell = design.cell_name(name)
        paths[name] = folder / f"{cell}.gds"
        drawing.write(item, cell, paths[name])
    return paths


def _polygons(path):
    library = gdstk.read_gds(str(path))
    return [polygon for cell in library.cells for polygon in cell.polygons]


# ----------------------------------------------------------------- grid and angles

def test_every_vertex_on_the_5_nm_grid(drawn):
    for name, path in drawn.items():
        for polygon in _polygons(path):
            for x, y in polygon.points:
                for value in (x, y):
                    assert abs(value * 200 - round(value * 200)) < 1e-6, f"{name}: {value} um off grid"


def test_every_edge_is_manhattan_or_45_degrees(drawn):
    for name, path in drawn.items():
        for polygon in _polygons(path):
            points = polygon.points
            for (x0, y0), (x1, y1) in zip(points, [*points[1:], points[0]]):
                dx, dy = round(abs(x1 - x0) * 1000), round(abs(y1 - y0) * 1000)
                assert dx == 0 or dy == 0 or dx == dy, f"{name}: edge ({x0}, {y0}) to ({x1}, {y1})"


def test_grid_check_catches_an_off_grid_vertex(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("bad")
    cell.add(gdstk.rectangle((0, 0), (2.0025, 2), layer=134))
    library.write_gds(str(tmp_path / "bad.gds"))
    values = [value for polygon in _polygons(tmp_path / "bad.gds") for point in polygon.points for value in point]
    assert any(abs(value * 200 - round(value * 200)) > 1e-6 for value in values)


# ----------------------------------------------------------------- deck conventions

def test_measured_sizes_match_the_schematic(spirals, drawn):
    for name, item in spirals.items():
        layout, cell = extract.read_cell(drawn[name], design.cell_name(name))
        sizes = extract.measure_spiral(layout, cell)
        assert sizes["nr_r"] == item.turns, name
        for key, wanted in (("w", item.width), ("s", item.space), ("d", item.diameter)):
            assert sizes[key] == pytest.approx(wanted, rel=0.01), f"{name} {key}"


def test_one_turn_less_reads_differently(spirals, tmp_path):
    item = spirals["lg"]
    fewer = dataclasses.replace(item, turns=item.turns - 1)
    readings = []
    for turns, variant in ((item.turns, item), (fewer.turns, fewer)):
        path = tmp_path / f"lg{turns}.gds"
        drawing.write(variant, "ind_lg", path)
        readings.append(extract.measure_spiral(*extract.read_cell(path, "ind_lg")))
    full, short = readings
    # d is the inner diameter, so a turn less keeps d and changes nr_r alone.
    assert short["nr_r"] == full["nr_r"] - 1
    assert short["d"] == pytest.approx(full["d"], rel=0.01)


def test_turns_are_separate_top_metal_pieces(spirals, drawn):
    for name, item in spirals.items():
        layout, cell = extract.read_cell(drawn[name], design.cell_name(name))
        marker = extract._region(layout, cell, "IND")
        pieces = (extract._region(layout, cell, "TopMetal2") & marker).merged().count()
        assert pieces == item.turns, name


# ----------------------------------------------------------------- extraction inputs

def test_extraction_refuses_a_missing_file(tmp_path):
    with pytest.raises(extract.ExtractError, match="missing"):
        extract.read_cell(tmp_path / "none.gds", "ind_lg")


def test_extraction_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(extract.ExtractError):
        extract.read_cell(path, "ind_lg")


def test_extraction_refuses_a_cell_without_marker(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("ind_lg")
    cell.add(gdstk.rectangle((0, 0), (10, 10), layer=LAYERS["TopMetal2"][0]))
    library.write_gds(str(tmp_path / "plain.gds"))
    with pytest.raises(extract.ExtractError, match="IND marker"):
        extract.measure_spiral(*extract.read_cell(tmp_path / "plain.gds", "ind_lg"))


def test_extraction_refuses_a_missing_port_label(spirals, tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = drawing.cell(spirals["ls"], "ind_ls")
    cell.remove(*[label for label in cell.labels if label.text == "LB"])
    library.add(cell)
    library.write_gds(str(tmp_path / "nolabel.gds"))
    with pytest.raises(extract.ExtractError, match="LB"):
        extract.measure_spiral(*extract.read_cell(tmp_path / "nolabel.gds", "ind_ls"))


# ----------------------------------------------------------------- capacitance by hand

def test_wiring_capacitance_by_hand(spirals, drawn, stack):
    # Ls, one turn, w 8 um, d 120 um. The band runs from half width 60 to 68 um:
    #   area  = 8 * 0.41421 * (68^2 - 60^2)        = 3393 um2
    #   feeds = 2 * 8 * 12 um, and the 2.1 um gap between them over 20 um, closed = 234 um2
    #   edges = 16 * 0.41421 * (68 + 60) + 2 * 12   = 872 um
    # Plate over 11.63 um of oxide at er 4.1: 3.121 aF/um2, so 3627 um2 give 11.32 fF.
    # Fringe per edge by Yuan and Trick, t 3 um: pi / ln(1 + 7.753 + 8.696) - 3/46.52 = 1.034,
    # times er * eps0 = 37.55 aF/um, so 872 um give 32.74 fF. Together 44.1 fF.
    _, _, ground, _ = extract.spiral_netlist("ind_ls", drawn["ls"], stack)
    assert ground == pytest.approx(44.1e-15, rel=0.15, abs=0)
