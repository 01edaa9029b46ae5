# =============================================================================
# test_synthesis.py   spiral geometry chosen for a target inductance
# =============================================================================

import math

import pytest

from bafle import spiral, synthesis
from bafle.synthesis import SynthesisError

NH = 1e-9
ONE_TURN = dict(turns=(1,), widths=(4e-6,))
REFUSED_DIAMETER = 40e-6        # one turn of 4 um, Wheeler 11.6 % above Greenhouse


@pytest.fixture(scope="module")
def library(stack):
    return synthesis.Library(stack)


def _agrees(item, stack):
    greenhouse = spiral.greenhouse_inductance(item.spiral, stack.thickness("TopMetal2"))
    return spiral.agree(item.inductance, greenhouse, synthesis.AGREEMENT)


def _within(item, target):
    return abs(item.inductance / target - 1) <= synthesis.TOLERANCE


def _refused_spiral():
    return spiral.make_spiral(4e-6, synthesis.SPACE, REFUSED_DIAMETER, 1)


# ----------------------------------------------------------------- middle of the grid

def test_target_of_1_5_nh_takes_the_best_agreeing_q(library, stack):
    target = 1.5 * NH
    chosen = library.synthesize(target)
    assert abs(spiral.wheeler_inductance(chosen.spiral) / target - 1) <= synthesis.TOLERANCE
    assert _agrees(chosen, stack)
    better = [item for item in library.candidates
              if _within(item, target) and item.quality > chosen.quality and _agrees(item, stack)]
    assert better == []


# ----------------------------------------------------------------- edges of the grid

@pytest.mark.parametrize("end, factor", [(0, 1.01), (1, 0.99)])
def test_target_just_inside_the_range_is_reached(library, end, factor):
    target = library.range[end] * factor
    assert _within(library.synthesize(target), target)


@pytest.mark.parametrize("end, factor", [(0, 0.979), (1, 1.021)])
def test_target_just_outside_the_range_is_refused(library, end, factor):
    with pytest.raises(SynthesisError, match="no spiral of the grid reaches"):
        library.synthesize(library.range[end] * factor)


# ----------------------------------------------------------------- Wheeler against Greenhouse

def test_the_forty_micron_single_turn_reads_11_6_percent_apart(stack):
    item = _refused_spiral()
    wheeler = spiral.wheeler_inductance(item)
    greenhouse = spiral.greenhouse_inductance(item, stack.thickness("TopMetal2"))
    assert (wheeler - greenhouse) / wheeler == pytest.approx(0.116, abs=0.001)


def test_refused_geometry_with_no_neighbour_in_reach_fails(stack):
    small = synthesis.Library(stack, diameters=(38e-6, REFUSED_DIAMETER, 42e-6), **ONE_TURN)
    target = spiral.wheeler_inductance(_refused_spiral())
    window = [item for item in small.candidates if _within(item, target)]
    assert [item.spiral for item in window] == [_refused_spiral()]

    with pytest.raises(SynthesisError):
        small.synthesize(target)
    assert _refused_spiral() in [entry[0] for entry in small.refused]


def test_refused_geometry_gives_way_to_an_agreeing_neighbour(stack, monkeypatch):
    # A wider track of the same inductance always agrees better and has the higher Q, so
    # the ranking is inverted here to put the refused 4 um spiral at the head of its window.
    real = spiral.quality_factor
    monkeypatch.setattr(spiral, "quality_factor", lambda model, frequency: 1 / real(model, frequency))
    small = synthesis.Library(stack, turns=(1,), widths=(4e-6, 6e-6), diameters=(REFUSED_DIAMETER, 42e-6))
    target = spiral.wheeler_inductance(_refused_spiral())
    window = sorted((item for item in small.candidates if _within(item, target)), key=lambda item: -item.quality)
    neighbour = spiral.make_spiral(6e-6, synthesis.SPACE, 42e-6, 1)
    assert [item.spiral for item in window] == [_refused_spiral(), neighbour]

    chosen = small.synthesize(target)
    assert chosen.spiral != _refused_spiral()
    assert chosen == window[1]
    assert _within(chosen, target)
    assert _agrees(chosen, stack)
    assert _refused_spiral() in [entry[0] for entry in small.refused]


# ----------------------------------------------------------------- bad input

@pytest.mark.parametrize("target", [None, "1n", math.nan, -1e-9, 0, True])
def test_garbled_target_is_refused(library, target):
    with pytest.raises(SynthesisError, match="must be a positive number"):
        library.synthesize(target)


@pytest.mark.parametrize("grid", [
    dict(diameters=(10e-6,)),
    dict(diameters=(100e-6,), outer_limit=50e-6),
])
def test_grid_with_no_allowed_geometry_is_refused(stack, grid):
    with pytest.raises(SynthesisError, match="holds no geometry"):
        synthesis.Library(stack, **grid)
