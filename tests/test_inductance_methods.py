# =============================================================================
# test_inductance_methods.py   Greenhouse parts against Grover, Wheeler sweep
# =============================================================================

import math

import numpy as np
import pytest

from bafle import spiral

UM        = 1e-6
WIDTH     = 8 * UM
THICKNESS = 3 * UM

# catches a factor of two or a flipped sign
TOLERANCE = 0.02


# ----------------------------------------------------------------- Grover's closed forms

def grover_bar(length, width, thickness):
    return spiral.MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness)) + 0.50049
                                                  + (width + thickness) / (3 * length))


def grover_filaments(length, distance):
    ratio = length / distance
    return spiral.MU0 / (2 * math.pi) * length * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                                  - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def grover_square(side, width, thickness):
    # Grover's square of rectangular section, 0.008 a [ln(a/(w+t)) + 0.2235 (w+t)/a + 0.726] uH with a
    # in cm, written here in SI. 0.726 is ln 2 + 1/2 less the opposite-side term ln(1 + sqrt 2) - sqrt 2 + 1.
    girth = width + thickness
    return 2 * spiral.MU0 * side / math.pi * (math.log(side / girth) + 0.2235 * girth / side + 0.726)


def square_loop(side):
    corners = [np.array(point) * side for point in ((0.0, 0.0), (1.0, 0.0), (1.0, 1.0), (0.0, 1.0))]
    return [(corners[i], corners[(i + 1) % 4]) for i in range(4)]


# ----------------------------------------------------------------- Greenhouse parts

@pytest.mark.parametrize("length", [50 * UM, 100 * UM, 200 * UM, 500 * UM])
def test_bar_self_inductance_matches_grover(length):
    wanted = grover_bar(length, WIDTH, THICKNESS)
    assert spiral.self_inductance(length, WIDTH, THICKNESS) == pytest.approx(wanted, rel=TOLERANCE)


@pytest.mark.parametrize("length, distance", [
    (50 * UM,  10.1 * UM),
    (200 * UM, 10.1 * UM),
    (500 * UM, 50 * UM),
    (100 * UM, 100 * UM),
])
def test_parallel_filaments_match_grover(length, distance):
    first = (np.array([0.0, 0.0]), np.array([length, 0.0]))
    second = (np.array([0.0, distance]), np.array([length, distance]))
    wanted = grover_filaments(length, distance)
    assert spiral.mutual_inductance(*first, *second) == pytest.approx(wanted, rel=TOLERANCE)
    assert spiral.mutual_inductance(*first, second[1], second[0]) == pytest.approx(-wanted, rel=TOLERANCE)


@pytest.mark.parametrize("side", [100 * UM, 200 * UM, 400 * UM])
def test_square_loop_sum_matches_grover(side):
    sides = square_loop(side)
    total = sum(spiral.self_inductance(np.linalg.norm(end - start), WIDTH, THICKNESS) for start, end in sides)
    for i, (a0, a1) in enumerate(sides):
        for b0, b1 in sides[i + 1:]:
            total += 2 * spiral.mutual_inductance(a0, a1, b0, b1, WIDTH)
    assert total == pytest.approx(grover_square(side, WIDTH, THICKNESS), rel=TOLERANCE)


def test_square_loop_sides_couple_by_position():
    bottom, right, top, _ = square_loop(100 * UM)
    assert spiral.mutual_inductance(*bottom, *right, WIDTH) == 0
    assert spiral.mutual_inductance(*bottom, *top, WIDTH) < 0


# ----------------------------------------------------------------- Wheeler against Greenhouse, sizer range

SPACE  = 2.1
WIDTHS = (4, 6, 8, 10, 12)
# d is thinned as the turns grow, because a sum takes about 3 ms at one turn and 85 ms at five.
# The sweep then holds near 3 s.
D_STEP = {1: 10, 2: 20, 3: 40, 4: 60, 5: 80}
D_FIRST, D_LAST = 40, 250

SWEPT   = 181
REFUSED = 49
MISSES  = [
    (1, 4, 40),
    (1, 4, 50),
    (1, 4, 60),
    (2, 4, 60),
]


@pytest.fixture(scope="module")
def sweep(stack):
    thickness = stack.thickness("TopMetal2")
    rows, refused = [], 0
    for turns, step in D_STEP.items():
        for width in WIDTHS:
            for diameter in range(D_FIRST, D_LAST + 1, step):
                try:
                    item = spiral.make_spiral(width * UM, SPACE * UM, diameter * UM, turns)
                except spiral.SpiralError:
                    refused += 1
                    continue
                wheeler = spiral.wheeler_inductance(item)
                greenhouse = spiral.greenhouse_inductance(item, thickness)
                rows.append(((turns, width, diameter), wheeler, greenhouse))
    return rows, refused


def test_sweep_counts_its_geometries(sweep):
    rows, refused = sweep
    assert (len(rows), refused) == (SWEPT, REFUSED)


def test_sweep_misses_are_the_listed_ones(sweep):
    rows, _ = sweep
    misses = [key for key, wheeler, greenhouse in rows if abs(greenhouse - wheeler) > 0.10 * wheeler]
    assert misses == MISSES


def test_agree_refuses_exactly_the_misses(sweep):
    rows, _ = sweep
    refused = [key for key, wheeler, greenhouse in rows if not spiral.agree(wheeler, greenhouse, 0.10)]
    assert refused == MISSES


def test_worst_geometry_of_the_sweep(sweep):
    rows, _ = sweep
    key, wheeler, greenhouse = max(rows, key=lambda row: abs(row[2] - row[1]) / row[1])
    assert key == (1, 4, 40)
    assert 100 * (greenhouse - wheeler) / wheeler == pytest.approx(-11.57, abs=0.05)
