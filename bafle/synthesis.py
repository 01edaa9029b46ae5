# =============================================================================
# synthesis.py   spiral geometry from a target inductance
# =============================================================================

import dataclasses
import math

import numpy as np

from bafle import spiral

# Synthesis grid, in the deck's terms
TURNS = (1, 2, 3, 4)
WIDTHS = (4e-6, 6e-6, 8e-6, 10e-6)
SPACE = 2.1e-6
DIAMETERS = tuple(np.round(np.arange(30e-6, 250e-6 + 1e-9, 2e-6), 9))
OUTER_LIMIT = 300e-6            # outer diameter of any one spiral
QUALITY_FREQUENCY = 6e9
TOLERANCE = 0.02                # inductance within 2 % of the target
AGREEMENT = 0.10                # Wheeler against Greenhouse


class SynthesisError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Candidate:
    spiral: spiral.Spiral
    inductance: float           # modified Wheeler
    quality: float             # at QUALITY_FREQUENCY, LB shorted


class Library:
    """Every geometry of the grid that the rules and the area limit allow, with its L and Q.

    Greenhouse is summed only for a geometry that the synthesis would pick, and a geometry
    where it and Wheeler differ by more than AGREEMENT is refused and the next best taken.
    """

    def __init__(self, stack, turns=TURNS, widths=WIDTHS, diameters=DIAMETERS, outer_limit=OUTER_LIMIT):
        self.stack = stack
        self.thickness = stack.thickness("TopMetal2")
        items = []
        for n in turns:
            for w in widths:
                for d in diameters:
                    try:
                        item = spiral.make_spiral(w, SPACE, d, n)
                    except spiral.SpiralError:
                        continue
                    if item.outer_diameter > outer_limit:
                        continue
                    model = spiral.pi_model(item, stack)
                    items.append(Candidate(item, spiral.wheeler_inductance(item),
                                           spiral.quality_factor(model, QUALITY_FREQUENCY)))
        if not items:
            raise SynthesisError("the synthesis grid holds no geometry")
        self.candidates = tuple(sorted(items, key=lambda item: item.inductance))
        self.inductances = np.array([item.inductance for item in self.candidates])
        self._agreement = {}
        self.refused = []

    @property
    def range(self):
        """The least and greatest inductance that the synthesis can reach, refused geometries left out."""
        ends = []
        for order in (self.candidates, self.candidates[::-1]):
            reached = next((item.inductance for item in order if self.agrees(item)), None)
            if reached is None:
                raise SynthesisError("every geometry of the grid is refused")
            ends.append(float(reached))
        return tuple(ends)

    def agrees(self, item):
        key = (item.spiral.width, item.spiral.diameter, item.spiral.turns)
        if key not in self._agreement:
            greenhouse = spiral.greenhouse_inductance(item.spiral, self.thickness)
            self._agreement[key] = spiral.agree(item.inductance, greenhouse, AGREEMENT)
            if not self._agreement[key]:
                self.refused.append((item.spiral, item.inductance, greenhouse))
        return self._agreement[key]

    def synthesize(self, target):
        """The best-Q geometry within TOLERANCE of the target whose two inductances agree."""
        if isinstance(target, bool) or not isinstance(target, (int, float)) or not math.isfinite(target) \
                or target <= 0:
            raise SynthesisError(f"target inductance must be a positive number, got {target!r}")
        low, high = np.searchsorted(self.inductances, [target * (1 - TOLERANCE), target * (1 + TOLERANCE)])
        for item in sorted(self.candidates[low:high], key=lambda item: -item.quality):
            if self.agrees(item):
                return item
        lowest, highest = self.range
        raise SynthesisError(f"no spiral of the grid reaches {target * 1e9:.3f} nH within {TOLERANCE:.0%} "
                             f"(the grid spans {lowest * 1e9:.3f} to {highest * 1e9:.3f} nH)")
