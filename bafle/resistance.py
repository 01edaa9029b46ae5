# =============================================================================
# resistance.py   wiring resistance of a net from the stack values
# =============================================================================

import dataclasses
import math

import klayout.db as db
import klayout.pex as pex
import numpy as np
from scipy import sparse
from scipy.sparse import linalg

from .reading import ExtractError

# ----------------------------------------------------------------- conductors and cuts
# Layer IDs of the R extractor. The contact pads on diffusion and poly are only
# the contacts' own footprint, so the channel's and the gate's spreading stay
# in the device model and only the contacts themselves count here.

CONDUCTORS = {
    "diffusion": 1,
    "poly":      2,
    "Metal1":    3,
    "Metal2":    4,
    "Metal3":    5,
    "Metal4":    6,
    "Metal5":    7,
    "TopMetal1": 8,
    "TopMetal2": 9,
    "MIM":       10,
}

# cut layer, its name in the stack file, the conductors below and above
CUTS = {
    "diffusion_contacts": ("ContIntActiv", "diffusion", "Metal1"),
    "poly_contacts":      ("Cont",         "poly",      "Metal1"),
    "Via1":               ("Via1",         "Metal1",    "Metal2"),
    "Via2":               ("Via2",         "Metal2",    "Metal3"),
    "Via3":               ("Via3",         "Metal3",    "Metal4"),
    "Via4":               ("Via4",         "Metal4",    "Metal5"),
    "TopVia1":            ("TopVia1",      "Metal5",    "TopMetal1"),
    "TopVia2":            ("TopVia2",      "TopMetal1", "TopMetal2"),
    "Vmim":               ("TopVia1",      "MIM",       "TopMetal1"),
}
CUT_IDS = {name: 20 + index for index, name in enumerate(CUTS)}

# The stack file lists no sheet resistance for the MIM top plate. Each port on
# a plate covers the whole plate, so its value never enters a result.
PLATE_SHEET = 0.088


# Conductances below this (S) join nothing
FLOOR = 1e-9

# klayout.pex gives 0 ohm between two ports that touch on one conductor (a MIM's
# plate and the band where its wiring leaves the element); they are joined by this (S)
TOUCHING = 1e6


def _ohm_square_um(stack, name):
    """A cut's resistance times its area, in ohm um^2."""
    if name not in stack.vias:
        raise ExtractError(f"the stack has no cut {name!r}")
    resistance, area = stack.vias[name][0], stack.vias[name][1]
    return resistance * area * 1e12


def technology(stack):
    """The R extractor's conductors and cuts with the stack's sheet and cut values at 27 C."""
    tech = pex.RExtractorTech()
    for name, number in CONDUCTORS.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = number
        conductor.algorithm = pex.Algorithm.SquareCounting
        if name == "diffusion":
            conductor.resistance = stack.sheet("Activ")
        elif name == "poly":
            conductor.resistance = stack.sheet("GatPoly")
        elif name == "MIM":
            conductor.resistance = PLATE_SHEET
        else:
            conductor.resistance = stack.sheet(name)
        tech.add_conductor(conductor)
    for name, (cut, lower, upper) in CUTS.items():
        via = pex.RExtractorTechVia()
        via.cut_layer = CUT_IDS[name]
        via.bottom_conductor = CONDUCTORS[lower]
        via.top_conductor = CONDUCTORS[upper]
        via.resistance = _ohm_square_um(stack, cut)

        # Each cut stays a via of its own where it lies, because the extractor puts a merged
        # group of cuts at one point, which takes away an array's spread along its rail.
        via.merge_distance = 0.0
        tech.add_via(via)
    return tech


# ----------------------------------------------------------------- ports

@dataclasses.dataclass
class Port:
    """Where one terminal meets its net: polygons or points on conductor layers, by conductor name."""

    key: tuple
    polygons: dict = dataclasses.field(default_factory=dict)
    points: dict = dataclasses.field(default_factory=dict)

    def empty(self):
        return not any(self.polygons.values()) and not any(self.points.values())


def _layer(name, key):
    if name not in CONDUCTORS:
        raise ExtractError(f"port {key} lies on {name!r}, which is no conductor")
    return CONDUCTORS[name]


def _touches(port, geometry):
    """True where some polygon or point of a port lies on its conductor's shapes."""
    for name, items in port.polygons.items():
        region = geometry.get(name, db.Region())
        if any(region.interacting(db.Region(polygon)).count() for polygon in items):
            return True
    for name, items in port.points.items():
        region = geometry.get(name, db.Region())
        if any(region.interacting(db.Region(db.Box(point, point).enlarged(1))).count() for point in items):
            return True
    return False


def _inputs(ports):
    """The extractor's port maps and, for each of its port nodes, the key of the port it belongs to."""
    polygons, points, owner = {}, {}, {}
    for port in ports:
        for name, items in port.polygons.items():
            layer = _layer(name, port.key)
            for polygon in items:
                owner[("polygon", layer, len(polygons.setdefault(layer, [])))] = port.key
                polygons[layer].append(polygon)
        for name, items in port.points.items():
            layer = _layer(name, port.key)
            for point in items:
                owner[("vertex", layer, len(points.setdefault(layer, [])))] = port.key
                points[layer].append(point)
    return polygons, points, owner


def _node_key(node, owner):
    kind = node.type()
    if kind == pex.RNode.Internal:
        return None
    label = "vertex" if kind == pex.RNode.VertexPort else "polygon"
    return owner[(label, node.layer(), node.port_index())]


# ----------------------------------------------------------------- network

def network(geometry, ports, tech, dbu):
    """Resistors between the ports' nodes of one net, each port's nodes joined, every inner node eliminated.

    geometry maps conductor and cut names to Regions in database units. Returns the port keys in
    their given order and the reduced conductance matrix among them, in siemens.
    """
    keys = [port.key for port in ports]
    if len(set(keys)) != len(keys):
        raise ExtractError("two ports of one net share a key")
    empty = [port.key for port in ports if port.empty()]
    if empty:
        raise ExtractError(f"port {empty[0]} has no shape")
    layers = {**CONDUCTORS, **CUT_IDS}
    unknown = sorted(set(geometry) - set(layers))
    if unknown:
        raise ExtractError(f"no conductor or cut {unknown[0]!r}")
    polygons, points, owner = _inputs(ports)
    away = [port.key for port in ports if not _touches(port, geometry)]
    if away:
        raise ExtractError(f"port {away[0]} touches none of its net's shapes")
    if len(ports) == 1:
        return keys, np.zeros((1, 1))
    geo = {layers[name]: region for name, region in geometry.items() if not region.is_empty()}
    result = pex.RNetExtractor(dbu).extract(tech, geo, points, polygons)
    return reduce(result, owner, keys)


def reduce(result, owner, keys):
    """The Kron reduction of an extracted network onto the ports, each port's nodes shorted.

    A port that meets no resistor (the only port on its part of the net) keeps an empty row.
    """
    index = {("port", key): place for place, key in enumerate(keys)}
    edges = []
    for element in result.each_element():
        ends = []
        for node in (element.a(), element.b()):
            key = _node_key(node, owner)
            name = ("port", key) if key is not None else ("inner", node.object_id())
            ends.append(index.setdefault(name, len(index)))
        if ends[0] == ends[1]:
            continue
        ohms = element.resistance()
        if not ohms >= 0 or not math.isfinite(ohms):
            raise ExtractError(f"the extractor gave a resistance of {ohms!r}")
        edges.append((ends[0], ends[1], 1 / ohms if ohms else TOUCHING))
    return keys, _kron(len(index), edges, list(range(len(keys))))


def _kron(count, edges, kept):
    rows = [a for a, b, _ in edges] + [b for a, b, _ in edges]
    columns = [b for a, b, _ in edges] + [a for a, b, _ in edges]
    values = [-g for _, _, g in edges] * 2
    matrix = sparse.coo_matrix((values, (rows, columns)), shape=(count, count)).tocsr()
    matrix = matrix + sparse.diags(-np.asarray(matrix.sum(axis=1)).ravel())
    inner = sorted(set(range(count)) - set(kept))
    reduced = matrix[kept][:, kept].toarray()
    if inner:
        block = matrix[inner][:, inner].tocsc()
        coupling = matrix[inner][:, kept].toarray()
        try:
            solved = linalg.splu(block).solve(coupling)
        except RuntimeError:
            raise ExtractError("part of the net reaches none of its ports") from None
        reduced = reduced - matrix[kept][:, inner].toarray() @ solved
    return reduced


def joined(conductance):
    """True where every port reaches every other one through the network."""
    count = len(conductance)
    seen, stack = {0}, [0]
    while stack:
        here = stack.pop()
        for other in range(count):
            if other not in seen and -conductance[here][other] > FLOOR:
                seen.add(other)
                stack.append(other)
    return len(seen) == count


def resistors(keys, conductance):
    """(first key, second key, ohms) of every branch of a reduced network."""
    found = []
    for i in range(len(keys)):
        for j in range(i + 1, len(keys)):
            value = -conductance[i][j]
            if value > FLOOR:
                found.append((keys[i], keys[j], 1 / value))
    return found


def between(conductance, first, second):
    """The resistance from one group of ports to another, every port of each group shorted, the rest open."""
    count = len(conductance)
    first, second = set(first), set(second)
    if not first or not second or first & second:
        raise ExtractError("two groups of ports that are neither empty nor shared are needed")
    rest = [k for k in range(count) if k not in first | second]
    groups = [sorted(first), sorted(second)] + [[k] for k in rest]
    merged = np.zeros((len(groups), len(groups)))
    for a, group_a in enumerate(groups):
        for b, group_b in enumerate(groups):
            merged[a, b] = sum(conductance[i][j] for i in group_a for j in group_b)

    # only the part of the network that holds the first group; the second group held at zero
    reach, frontier = {0}, [0]
    while frontier:
        here = frontier.pop()
        for other in range(len(groups)):
            if other not in reach and -merged[here, other] > FLOOR:
                reach.add(other)
                frontier.append(other)
    if 1 not in reach:
        return math.inf
    inside = [0] + sorted(reach - {0, 1})
    matrix = merged[np.ix_(inside, inside)]
    current = np.zeros(len(inside))
    current[0] = 1.0
    return float(np.linalg.solve(matrix, current)[0])


# ----------------------------------------------------------------- cuts

def arrays(region, space):
    """Cut counts of each array of a cut layer, cuts no farther apart than an even space (database units) in one."""
    found = []
    for cluster in region.sized(space // 2).merged().each():
        cuts = region.interacting(db.Region(cluster)).count()
        found.append((cluster.bbox(), cuts))
    return sorted(found, key=lambda item: (item[0].left, item[0].bottom))
