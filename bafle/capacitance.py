# =============================================================================
# capacitance.py   wiring capacitance of nets by origin and neighbour
# =============================================================================

import dataclasses
import math

import klayout.db as db

from . import stack as stacks
from .reading import ExtractError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LAYERS = ("Activ", "GatPoly") + METALS

# Bands beside an edge, in heights of its metal over the substrate; the part of its fringe
# that lands between x1 and x2 is (2/pi) (atan(x2) - atan(x1))
BANDS = (0.0, 0.25, 1.0, 4.0)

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

    def zones(self, region):
        """(owner, part of region) of a region, routing last as None; an unmerged region stays unmerged."""
        found = []
        for name, own in self.regions:
            part = region & own
            part.merged_semantics = region.merged_semantics
            if not part.is_empty():
                found.append((name, part))
        rest = region - self.taken
        rest.merged_semantics = region.merged_semantics
        if not rest.is_empty():
            found.append((None, rest))
        return found

    def lengths(self, edges):
        """(owner, length in database units) of a set of edges."""
        found = []
        for name, own in self.regions:
            length = edges.inside_part(own).length()
            if length:
                found.append((name, length))
        rest = edges.outside_part(self.taken).length()
        if rest:
            found.append((None, rest))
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

    shapes maps net to {layer: merged Region} in database units of dbu um, the layers being the
    metals and, under them, the net's diffusion (Activ) and gate poly (GatPoly). Diffusion and
    the poly over it hold no capacitance of their own, which the device models carry, but they
    shield what lies over them. An edge's fringe is shielded by the nearest facing edge on its
    metal within HALO heights, which takes stacks.shielded_per_length of it into their coupling
    with the sidewall, half from each side; against an edge of the same net that part is lost.
    What is left lands beside the edge as a line charge's image does, on whatever conductor lies
    nearest over the substrate there (_land). The MIM area between a capacitor's own plates counts
    nothing.
    """
    places = _Places(owners)
    unit = dbu * 1e-6
    mim = db.Region() if mim is None else mim
    every = {layer: sum((by_layer.get(layer, db.Region()) for by_layer in shapes.values()), db.Region()).merged()
             for layer in LAYERS}
    visible = _Visible(shapes, every)
    ground, coupling = {}, {}

    for name, by_layer in shapes.items():
        for index, layer in enumerate(LAYERS):
            shape = by_layer.get(layer, db.Region())
            if layer not in METALS or shape.is_empty():
                continue

            # plates over the substrate and over another net's lower conductor
            remaining = shape
            for lower in reversed(LAYERS[:index]):
                under = remaining & every[lower]
                if under.is_empty():
                    continue
                box = under.bbox()
                for other, other_layers in shapes.items():
                    region = other_layers.get(lower, db.Region())
                    if other == name or region.is_empty() or not region.bbox().overlaps(box):
                        continue
                    overlap = under & other_layers[lower]
                    if layer == "TopMetal1" and lower == "Metal5":
                        overlap -= mim
                    for owner, area in places.split(overlap):
                        _add(coupling, (*sorted((name, other)), owner), area * unit ** 2 * stack.between(lower, layer))
                remaining = remaining - every[lower]
            for owner, area in places.split(remaining):
                _add(ground, (name, owner), area * unit ** 2 * stack.permittance(layer))

            fringe = _edges(name, layer, shape, shapes, stack, places, unit, coupling)
            _land(name, index, shape, fringe, shapes, visible, stack, places, unit, ground, coupling)
    return Capacitance(ground, coupling)


def _raw(region):
    region.merged_semantics = False
    return region


def _land(name, index, shape, fringe, shapes, visible, stack, places, unit, ground, coupling):
    """The fringe left to an edge after its neighbours, split between the substrate and the conductors under it.

    Each band beside an edge takes the part of its fringe that lands at that distance, and a
    conductor covering some of the band takes that share, the highest conductor first (visible
    holds each lower layer less what lies over it). The bands are kept edge by edge, unmerged,
    so that a net's own dense edges (a comb of strips) each keep their own band.
    """
    layer = LAYERS[index]
    height = stack.height(layer) / unit
    edges = shape.edges()
    reach = shape.bbox().enlarged(int(BANDS[-1] * height))
    under = {}
    for lower in LAYERS[:index]:
        for other, other_layers in shapes.items():
            region = other_layers.get(lower, db.Region())
            if not region.is_empty() and region.bbox().overlaps(reach):
                near = visible[index][lower][other] & reach
                if not near.is_empty():
                    under.setdefault(lower, []).append((other, near))
    landed = {}
    for start, end in zip(BANDS, BANDS[1:]):
        band = _raw(_raw(edges.extended(0, 0, int(end * height), -int(start * height), False)) - shape)
        weight = 2 / math.pi * (math.atan(end) - math.atan(start))
        for owner, zone in places.zones(band):
            zone = _raw(zone)
            total = zone.area() if owner in fringe else 0
            if not total:
                continue
            box = zone.bbox()
            for lower, candidates in under.items():
                for other, near in candidates:
                    if not near.bbox().overlaps(box):
                        continue
                    share = fringe[owner] * weight * _raw(zone & near).area() / total
                    _add(landed, owner, share)
                    if other != name and share:
                        _add(coupling, (*sorted((name, other)), owner), share)
    for owner, value in fringe.items():
        _add(ground, (name, owner), value - landed.get(owner, 0.0))


class _Visible(dict):
    """For each layer's index, each lower layer of each net less every conductor between the two, made on first use."""

    def __init__(self, shapes, every):
        super().__init__()
        self.shapes, self.every = shapes, every

    def __missing__(self, index):
        found, above = {}, db.Region()
        for lower in reversed(LAYERS[:index]):
            found[lower] = _Uncovered(self.shapes, lower, above)
            above = above + self.every[lower]
        self[index] = found
        return found


class _Uncovered(dict):
    """Each net's shapes on one layer less what lies over them, made for a net on first use."""

    def __init__(self, shapes, layer, above):
        super().__init__()
        self.shapes, self.layer, self.above = shapes, layer, above

    def __missing__(self, net):
        found = self.shapes[net][self.layer] - self.above
        self[net] = found
        return found


def _edges(name, metal, shape, shapes, stack, places, unit, coupling):
    """Each edge's fringe by owner, less what its nearest facing neighbour on its metal takes into their coupling."""
    fringe_left = {}
    if metal not in METALS:
        for owner, length in places.lengths(shape.edges()):
            _add(fringe_left, owner, stacks.fringe_per_length(stack, metal) * length * unit)
        return fringe_left
    halo = int(HALO * stack.height(metal) / unit)
    fringe = stacks.fringe_per_length(stack, metal)
    reach = shape.bbox().enlarged(halo)

    facing, per_length = {}, {}
    for line, start, end, space, _ in _facing(shape.space_check(halo, False, db.Metrics.Projection), own_first=False):
        facing.setdefault(line, []).append((start, end, space, name))
    for other, other_layers in shapes.items():
        neighbour = other_layers.get(metal, db.Region())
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
                _add(fringe_left, owner, fringe * length)
                continue
            if space not in per_length:
                per_length[space] = (stacks.shielded_per_length(stack, metal, space * unit),
                                     stacks.coupling_per_length(stack, metal, space * unit))
            shielded, coupled = per_length[space]
            _add(fringe_left, owner, (fringe - shielded) * length)
            if partner != name:
                _add(coupling, (*sorted((name, partner)), owner), 0.5 * length * coupled)
    return fringe_left
