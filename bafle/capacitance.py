# =============================================================================
# capacitance.py   wiring capacitance of nets by origin and neighbour
# =============================================================================

import dataclasses

import klayout.db as db

from . import stack as stacks
from .reading import ExtractError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# A neighbour farther than HALO times the metal's height shields too little of an
# edge's fringe to count, under a sixth of it.
HALO = 4.0


@dataclasses.dataclass(frozen=True)
class Owner:
    """An element whose own metal is told apart from the routing: a device or a MIM."""

    name: str
    origin: str                 # device or mim
    box: db.Box                 # database units


@dataclasses.dataclass
class Capacitance:
    """Farads to the substrate by (net, owner) and between two nets by (net, net, owner); owner None is routing."""

    ground: dict
    coupling: dict

    def origin_of(self, owner, owners):
        if owner is None:
            return "routing"
        return owners[owner].origin


# ----------------------------------------------------------------- owners

class _Places:
    """The owner of a point or an area; the first owner listed takes a place that two boxes share."""

    def __init__(self, owners):
        self.owners = list(owners)
        self.regions = []
        taken = db.Region()
        for owner in self.owners:
            own = db.Region(owner.box) - taken
            self.regions.append((owner.name, own))
            taken += db.Region(owner.box)
        self.taken = taken.merged()

    def at(self, x, y):
        for owner in self.owners:
            box = owner.box
            if box.left <= x <= box.right and box.bottom <= y <= box.top:
                return owner.name
        return None

    def crossings(self, line, start, end):
        """Where a line crosses an owner's box between start and end, so that no piece of an edge spans two owners."""
        axis, fixed, _ = line
        found = set()
        for owner in self.owners:
            box = owner.box
            if axis == "x" and box.bottom <= fixed <= box.top:
                found.update(t for t in (box.left, box.right) if start < t < end)
            elif axis == "y" and box.left <= fixed <= box.right:
                found.update(t for t in (box.bottom, box.top) if start < t < end)
        return found

    def split(self, region):
        """(owner, area in database units squared) of a region, routing last as None."""
        found = []
        for name, own in self.regions:
            area = (region & own).area()
            if area:
                found.append((name, area))
        rest = (region - self.taken).area()
        if rest:
            found.append((None, rest))
        return found


def _add(table, key, value):
    if value:
        table[key] = table.get(key, 0.0) + value


# ----------------------------------------------------------------- edges

def _line(edge):
    """The line an edge lies on, with its sense, and the edge's span along it."""
    dx, dy = edge.dx(), edge.dy()
    if dy == 0:
        return ("x", edge.p1.y, 1 if dx > 0 else -1), sorted((edge.p1.x, edge.p2.x))
    if dx == 0:
        return ("y", edge.p1.x, 1 if dy > 0 else -1), sorted((edge.p1.y, edge.p2.y))
    raise ExtractError(f"edge {edge} is neither horizontal nor vertical")


def _point(line, t):
    axis, fixed, _ = line
    return (t, fixed) if axis == "x" else (fixed, t)


def _facing(pairs, own_first=True):
    """(line, start, end, space, which) of each facing part, from edge pairs of a check."""
    found = []
    for pair in pairs.each():
        for edge, which in ((pair.first, "first"), (pair.second, "second")):
            if which == "second" and own_first:
                continue
            line, (start, end) = _line(edge)
            if end > start:
                found.append((line, start, end, pair.distance(), which))
    return found


def _pieces(start, end, parts, crossings=()):
    """Elementary pieces of [start, end] with the nearest facing part over each: (a, b, space, partner)."""
    cuts = {start, end} | set(crossings)
    for a, b, _, _ in parts:
        cuts.update(t for t in (a, b) if start < t < end)
    cuts = sorted(cuts)
    pieces = []
    for a, b in zip(cuts, cuts[1:]):
        middle = (a + b) / 2
        over = [(space, partner) for lo, hi, space, partner in parts if lo <= middle <= hi]
        nearest = min(over, key=lambda item: (item[0], item[1])) if over else (None, None)
        pieces.append((a, b, *nearest))
    return pieces


# ----------------------------------------------------------------- nets

def net_capacitance(shapes, stack, owners, dbu, mim=None):
    """Capacitance of every net by owner: plate and fringe to the substrate, overlap and facing edges between nets.

    shapes maps net to {metal: merged Region}, in database units of dbu um. An edge's fringe is
    shielded by the nearest facing edge on its metal within HALO heights, by the fraction that
    stacks.ground_fraction leaves. The shielded part of a facing pair becomes their coupling with
    the sidewall term, half from each side, and against an edge of the same net it is lost. The
    MIM area between a capacitor's own plates counts nothing.
    """
    places = _Places(owners)
    unit = dbu * 1e-6
    mim = db.Region() if mim is None else mim
    every = {metal: sum((by_metal.get(metal, db.Region()) for by_metal in shapes.values()), db.Region()).merged()
             for metal in METALS}
    ground, coupling = {}, {}

    for name, by_metal in shapes.items():
        for index, metal in enumerate(METALS):
            shape = by_metal.get(metal, db.Region())
            if shape.is_empty():
                continue

            # plates over the substrate and over another net's lower metal
            remaining = shape
            for lower in reversed(METALS[:index]):
                under = remaining & every[lower]
                if under.is_empty():
                    continue
                for other, other_metals in shapes.items():
                    if other == name or other_metals.get(lower, db.Region()).is_empty():
                        continue
                    overlap = under & other_metals[lower]
                    if metal == "TopMetal1" and lower == "Metal5":
                        overlap -= mim
                    for owner, area in places.split(overlap):
                        _add(coupling, (*sorted((name, other)), owner), area * unit ** 2 * stack.between(lower, metal))
                remaining = remaining - every[lower]
            for owner, area in places.split(remaining):
                _add(ground, (name, owner), area * unit ** 2 * stack.permittance(metal))

            _edges(name, metal, shape, shapes, stack, places, unit, ground, coupling)
    return Capacitance(ground, coupling)


def _edges(name, metal, shape, shapes, stack, places, unit, ground, coupling):
    """Fringe of every edge of one net on one metal, shielded and coupled by its nearest facing neighbour."""
    halo = int(HALO * stack.height(metal) / unit)
    fringe = stacks.fringe_per_length(stack, metal)
    reach = shape.bbox().enlarged(halo)

    facing = {}
    for line, start, end, space, _ in _facing(shape.space_check(halo, False, db.Metrics.Projection), own_first=False):
        facing.setdefault(line, []).append((start, end, space, name))
    for other, other_metals in shapes.items():
        neighbour = other_metals.get(metal, db.Region())
        if other == name or neighbour.is_empty() or not neighbour.bbox().overlaps(reach):
            continue
        pairs = shape.separation_check(neighbour, halo, False, db.Metrics.Projection)
        for line, start, end, space, _ in _facing(pairs):
            facing.setdefault(line, []).append((start, end, space, other))

    for edge in shape.edges().each():
        line, (start, end) = _line(edge)
        parts = [part for part in facing.get(line, ()) if part[1] > start and part[0] < end]
        for a, b, space, partner in _pieces(start, end, parts, places.crossings(line, start, end)):
            owner = places.at(*_point(line, (a + b) / 2))
            length = (b - a) * unit
            if partner is None:
                _add(ground, (name, owner), fringe * length)
                continue
            space *= unit
            _add(ground, (name, owner), fringe * length * stacks.ground_fraction(stack, metal, space))
            if partner != name:
                _add(coupling, (*sorted((name, partner)), owner),
                     0.5 * length * stacks.coupling_per_length(stack, metal, space))
