# =============================================================================
# test_stack.py   layer stack reader and plate capacitance
# =============================================================================

import dataclasses
import math
import re
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from bafle import stack as stacks
from bafle.layout.layers import LAYERS

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import itf_dielectrics  # noqa: E402

SIDE = 100e-6
AREA = SIDE ** 2
PERIMETER = 4 * SIDE
TOLERANCE = 0.05

# ----------------------------------------------------------------- hand figures

EPS0_HAND = 8.854e-12

PLATES = {
    "Metal1":     (itf_dielectrics.UNDER_METAL1, itf_dielectrics.THICKNESS["Metal1"]),
    "TopMetal2":  (itf_dielectrics.UNDER_TOPMETAL2, itf_dielectrics.THICKNESS["TopMetal2"]),
}


def hand_plate(layers, thickness, side):
    """Plate eps0 / sum(t / er) over the layers in series, plus Yuan and Trick's fringe on every edge.

    Lengths are in um. Corners are not counted, and both formulas take the layers' series er.
    """
    height = sum(t for t, _ in layers)
    series = sum(t / er for t, er in layers)
    plate = EPS0_HAND / series * side ** 2 * 1e-6
    ratio = 2 * height / thickness
    edge = math.pi / math.log(1 + ratio + math.sqrt(ratio * (ratio + 2))) - thickness / (4 * height)
    return plate + EPS0_HAND * height / series * edge * 4 * side * 1e-6


def _within(value, reference, tolerance=TOLERANCE):
    return abs(value / reference - 1) <= tolerance


def _hand(name):
    layers, thickness = PLATES[name]
    return hand_plate(layers, thickness, SIDE * 1e6)


# ----------------------------------------------------------------- plate by hand

def test_plate_hand_figures_as_worked():
    # Metal1: 0.64/4.1 + 0.04/6.5 + 0.40/3.95 + 0.40/8.85 = 0.3087 um, so 28.68 aF/um2 and
    # 286.8 fF on 100 um x 100 um. h = 1.48 um, t/h = 0.284 and er = 1.48/0.3087 = 4.79 give
    # 1.061 er eps0 per edge length, 18.0 fF on 400 um, 304.8 fF in all.
    # TopMetal2: 10.79/4.1 + 0.1526 = 2.784 um, so 3.180 aF/um2 and 31.8 fF. h = 11.63 um,
    # t/h = 0.258 and er = 4.18 give 1.034 er eps0 per edge length, 15.3 fF, 47.1 fF in all.
    assert _hand("Metal1") == pytest.approx(304.8e-15, rel=1e-3, abs=0)
    assert _hand("TopMetal2") == pytest.approx(47.1e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("name", PLATES)
def test_plate_capacitance_agrees_with_the_hand_figure(stack, name):
    figure = stacks.plate_capacitance(stack, name, AREA, PERIMETER)
    assert _within(figure, _hand(name)), f"{name}: {figure * 1e15:.2f} fF against {_hand(name) * 1e15:.2f} fF"


def test_plate_check_catches_a_factor_of_two_and_swapped_metals(stack):
    figure = {name: stacks.plate_capacitance(stack, name, AREA, PERIMETER) for name in PLATES}
    for name in PLATES:
        assert not _within(2 * figure[name], _hand(name))
        assert not _within(figure[name] / 2, _hand(name))
        assert not _within(stack.permittance(name) * AREA, _hand(name)), f"{name}: the area term alone passes"
    assert not _within(figure["Metal1"], _hand("TopMetal2"))
    assert not _within(figure["TopMetal2"], _hand("Metal1"))

    conductors = dict(stack.conductors)
    conductors["Metal1"], conductors["TopMetal2"] = stack.conductors["TopMetal2"], stack.conductors["Metal1"]
    swapped = dataclasses.replace(stack, conductors=conductors)
    for name in PLATES:
        assert not _within(stacks.plate_capacitance(swapped, name, AREA, PERIMETER), _hand(name))


def test_drawn_plates_measured_by_klayout_agree_with_the_hand_figures(stack, tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("plates")
    side = SIDE * 1e6
    for position, name in enumerate(PLATES):
        number, datatype = LAYERS[name]
        corner = (2 * side * position, 0)
        cell.add(gdstk.rectangle(corner, (corner[0] + side, side), layer=number, datatype=datatype))
    path = tmp_path / "plates.gds"
    library.write_gds(str(path))

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    metre = layout.dbu * 1e-6
    for name in PLATES:
        index = layout.find_layer(*LAYERS[name])
        assert index is not None, f"no {name} shape in {path.name}"
        region = db.Region(top.begin_shapes_rec(index)).merged()
        area, perimeter = region.area() * metre ** 2, region.perimeter() * metre
        assert area == pytest.approx(AREA, rel=1e-9) and perimeter == pytest.approx(PERIMETER, rel=1e-9)
        figure = stacks.plate_capacitance(stack, name, area, perimeter)
        assert _within(figure, _hand(name)), f"{name}: {figure * 1e15:.2f} fF against {_hand(name) * 1e15:.2f} fF"


# ----------------------------------------------------------------- kit file

def test_stack_reads_the_kit_file(stack):
    assert stack.sheet("TopMetal2") > 0 and stack.thickness("TopMetal2") > stack.thickness("TopMetal1")
    heights = [stack.height(name) for name in stacks.METALS]
    assert heights[0] > 0 and all(lower < upper for lower, upper in zip(heights, heights[1:]))
    plates = [stack.permittance(name) for name in stacks.METALS]
    assert all(lower > upper for lower, upper in zip(plates, plates[1:]))


def test_stack_heights_and_vias_by_hand(stack):
    # TopMetal2 sits on 4.80 + 1.34 + 3 * 1.03 + 0.92 + 0.64 + 0.04 + 0.40 + 0.40 = 11.63 um.
    assert stack.height("TopMetal2") == pytest.approx(11.63e-6, rel=1e-9)
    assert stack.height("Metal1") == pytest.approx(1.48e-6, rel=1e-9)
    for name in ("Via1", "Via2", "Via3", "Via4"):
        assert stack.via_resistance(name) == 9.0
        assert stack.vias[name][1] == pytest.approx(0.0361e-12, rel=1e-9)
    assert (stack.via_resistance("TopVia1"), stack.via_resistance("TopVia2")) == (2.2, 1.1)


def test_between_by_hand(stack):
    # ox1 is 0.92 um, of which Metal1 takes 0.42: 4.1 eps0 / 0.50 um = 72.60 aF/um2.
    # oxTopMetal1 is 4.8 um, of which TopMetal1 takes 2.0: 4.1 eps0 / 2.8 um = 12.97 aF/um2.
    assert stack.between("Metal1", "Metal2") == pytest.approx(72.60e-6, rel=1e-3)
    assert stack.between("TopMetal1", "TopMetal2") == pytest.approx(12.965e-6, rel=1e-3)


def _kit_lines():
    return stacks.default_stack_path().read_text().splitlines()


def _rewritten(tmp_path, kind, name, replacement, lines=None):
    """The kit file with the first kind name entry replaced by the given lines."""
    lines = list(lines or _kit_lines())
    pattern = re.compile(rf"^\s*{kind}\s+{name}\s*\{{")
    index = next((k for k, line in enumerate(lines) if pattern.match(line)), None)
    assert index is not None, f"the kit file has no {kind} {name}"
    lines[index:index + 1] = replacement
    path = tmp_path / "kit.itf"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_repeated_dielectric_above_topmetal2_counts_for_nothing(stack, tmp_path):
    once = stacks.read_stack(_rewritten(tmp_path, "DIELECTRIC", "oxTopMetal2", []))
    assert once.conductors == stack.conductors
    entry = "DIELECTRIC oxTopMetal2 {THICKNESS=1.5 ER=4.1}"
    thrice = stacks.read_stack(_rewritten(tmp_path, "DIELECTRIC", "oxTopMetal2", [entry, entry]))
    assert thrice.conductors == stack.conductors

    below = _rewritten(tmp_path, "CONDUCTOR", "TopMetal2",
                       ["CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011}", entry]).read_text().splitlines()
    moved = stacks.read_stack(_rewritten(tmp_path, "DIELECTRIC", "oxTopMetal2", [], below))
    assert moved.height("TopMetal2") == pytest.approx(stack.height("TopMetal2") + 1.5e-6, rel=1e-9)


# ----------------------------------------------------------------- refused stacks

def test_stack_refuses_a_missing_file(tmp_path):
    with pytest.raises(stacks.StackError, match="none.itf is missing"):
        stacks.read_stack(tmp_path / "none.itf")


def test_default_stack_needs_the_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(stacks.StackError, match="PDK_ROOT is not set"):
        stacks.default_stack_path()


@pytest.mark.parametrize("kind, name, line, words", [
    ("CONDUCTOR", "Metal3", "CONDUCTOR Metal3 THICKNESS=0.49 RPSQ=0.088", "cannot read"),
    ("CONDUCTOR", "Metal3", "CONDUCTOR Metal3 {THICKNESS=0.49 RPSQ=0.088 thick}", "cannot read"),
    ("CONDUCTOR", "Metal3", "CONDUCTOR Metal3 {THICKNESS=0.49 THICKNESS=0.5 RPSQ=0.088}", "cannot read"),
    ("CONDUCTOR", "TopMetal2", "CONDUCTOR TopMetal2 {THICKNESS=three RPSQ=0.011}",
     "CONDUCTOR TopMetal2: THICKNESS must be a number"),
    ("CONDUCTOR", "Metal3", "CONDUCTOR Metal3 {THICKNESS=0.49}", "CONDUCTOR Metal3 has no RPSQ"),
    ("DIELECTRIC", "ox3", "DIELECTRIC ox3 {THICKNESS=-1.03 ER=4.1}", "THICKNESS must be positive"),
    ("DIELECTRIC", "ox3", "DIELECTRIC ox3 {THICKNESS=1.03 ER=0}", "ER must be positive"),
    ("DIELECTRIC", "ox3", "DIELECTRIC ox3 {THICKNESS=nan ER=4.1}", "THICKNESS must be finite"),
    ("VIA", "Via2", "VIA Via2 {FROM=Metal2 AREA=0.0361 RPV=9}", "Via2 needs both FROM and TO"),
    ("VIA", "Via2", "VIA Via2 {FROM=Metal2 TO=Metal3 AREA=0.0361}", "Via2 has no RPV"),
    ("VIA", "Via2", "TECHNOLOGY sg13g2", "cannot read"),
])
def test_stack_refuses_a_garbled_line(tmp_path, kind, name, line, words):
    path = _rewritten(tmp_path, kind, name, [line])
    with pytest.raises(stacks.StackError, match=rf"kit\.itf:\d+: .*{re.escape(words)}"):
        stacks.read_stack(path)


@pytest.mark.parametrize("name", stacks.METALS)
def test_stack_refuses_a_missing_metal(tmp_path, name):
    with pytest.raises(stacks.StackError, match=f"the stack has no {name}$"):
        stacks.read_stack(_rewritten(tmp_path, "CONDUCTOR", name, []))


@pytest.mark.parametrize("name", stacks.VIAS)
def test_stack_refuses_a_missing_via(tmp_path, name):
    with pytest.raises(stacks.StackError, match=f"the stack has no {name}$"):
        stacks.read_stack(_rewritten(tmp_path, "VIA", name, []))


def test_stack_refuses_a_via_between_other_metals(tmp_path):
    path = _rewritten(tmp_path, "VIA", "Via2", ["VIA Via2 {FROM=Metal1 TO=Metal3 AREA=0.0361 RPV=9}"])
    with pytest.raises(stacks.StackError, match="Via2 joins Metal1 and Metal3, not Metal2 and Metal3"):
        stacks.read_stack(path)


def test_stack_refuses_a_via_onto_no_conductor(tmp_path):
    path = _rewritten(tmp_path, "VIA", "Cont", ["VIA Cont {FROM=Poly TO=Metal1 AREA=0.0256 RPV=15.0}"])
    with pytest.raises(stacks.StackError, match="Cont lands on Poly"):
        stacks.read_stack(path)


def test_stack_refuses_a_conductor_listed_twice(tmp_path):
    entry = "CONDUCTOR Metal3 {THICKNESS=0.49 RPSQ=0.088}"
    path = _rewritten(tmp_path, "CONDUCTOR", "Metal3", [entry, "DIELECTRIC ox9 {THICKNESS=0.1 ER=4.1}", entry])
    with pytest.raises(stacks.StackError, match="Metal3 is listed twice"):
        stacks.read_stack(path)


# ----------------------------------------------------------------- refused values

@pytest.mark.parametrize("area, perimeter, words", [
    (0.0, PERIMETER, "plate area must be positive"),
    (-AREA, PERIMETER, "plate area must be positive"),
    (float("nan"), PERIMETER, "plate area must be finite"),
    ("1e-8", PERIMETER, "plate area must be a number"),
    (None, PERIMETER, "plate area is missing"),
    (AREA, 0.0, "plate perimeter must be positive"),
    (AREA, -PERIMETER, "plate perimeter must be positive"),
    (PERIMETER, AREA, "cannot enclose"),
])
def test_plate_refuses_bad_values(stack, area, perimeter, words):
    with pytest.raises(stacks.StackError, match=words):
        stacks.plate_capacitance(stack, "Metal1", area, perimeter)


@pytest.mark.parametrize("scale, passes", [(1.0, True), (1 - 1e-6, False)])
def test_plate_perimeter_just_past_the_circle(stack, scale, passes):
    radius = 50e-6
    area, perimeter = math.pi * radius ** 2, 2 * math.pi * radius * scale
    if passes:
        assert stacks.plate_capacitance(stack, "Metal1", area, perimeter) > 0
    else:
        with pytest.raises(stacks.StackError, match="cannot enclose"):
            stacks.plate_capacitance(stack, "Metal1", area, perimeter)


@pytest.mark.parametrize("call", [
    lambda stack: stacks.plate_capacitance(stack, "Metal6", AREA, PERIMETER),
    lambda stack: stacks.fringe_per_length(stack, "Metal6"),
    lambda stack: stack.permittance("Metal6"),
    lambda stack: stack.between("Metal1", "Metal6"),
])
def test_unknown_layer_is_refused(stack, call):
    with pytest.raises(stacks.StackError, match="no conductor 'Metal6'"):
        call(stack)


def test_unknown_via_is_refused(stack):
    with pytest.raises(stacks.StackError, match="no via 'Via6'"):
        stack.via_resistance("Via6")


@pytest.mark.parametrize("lower, upper", [("TopMetal2", "TopMetal1"), ("Metal2", "Metal2")])
def test_between_refuses_a_conductor_not_above(stack, lower, upper):
    with pytest.raises(stacks.StackError, match="does not lie above"):
        stack.between(lower, upper)
