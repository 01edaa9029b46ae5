# =============================================================================
# stack.py   the layer stack: plate, fringe and via values from the ITF file
# =============================================================================

import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np

from bafle.values import positive

EPS0 = 8.8541878128e-12

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = {
    "Via1":     ("Metal1", "Metal2"),
    "Via2":     ("Metal2", "Metal3"),
    "Via3":     ("Metal3", "Metal4"),
    "Via4":     ("Metal4", "Metal5"),
    "TopVia1":  ("Metal5", "TopMetal1"),
    "TopVia2":  ("TopMetal1", "TopMetal2"),
}

_ITF_LINE = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}\s*$")
_FIELD = re.compile(r"(\w+)=([^=]+)")


class StackError(ValueError):
    pass


# ----------------------------------------------------------------- reader

def _fields(body):
    """KEY=value pairs of one entry, or None where a word is not one."""
    fields = {}
    for word in re.sub(r"\s*=\s*", "=", body.strip()).split():
        match = _FIELD.fullmatch(word)
        if not match or match.group(1) in fields:
            return None
        fields[match.group(1)] = match.group(2)
    return fields


def _number(fields, key, where):
    if key not in fields:
        raise StackError(f"{where} has no {key}")
    try:
        value = float(fields[key])
    except ValueError:
        raise StackError(f"{where}: {key} must be a number, got {fields[key]!r}") from None
    return float(positive(f"{where}: {key}", value, StackError))


def read_stack(path):
    """Layer stack from the kit's ITF file, every length in metres."""
    path = Path(path)
    if not path.is_file():
        raise StackError(f"stack file {path} is missing")
    layers, vias, names = [], {}, set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("$") or re.fullmatch(r"TECHNOLOGY\s*=\s*\w+", text):
            continue
        match = _ITF_LINE.match(text)
        fields = _fields(match.group(3)) if match else None
        if fields is None:
            raise StackError(f"{path.name}:{number}: cannot read '{text}'")
        kind, name, _ = match.groups()
        where = f"{path.name}:{number}: {kind} {name}"

        if kind == "DIELECTRIC":
            layers.append(("dielectric", (name, _number(fields, "THICKNESS", where) * 1e-6,
                                          _number(fields, "ER", where))))
            continue
        if name in names:
            raise StackError(f"{where} is listed twice")
        names.add(name)
        if kind == "CONDUCTOR":
            layers.append(("conductor", (name, _number(fields, "THICKNESS", where) * 1e-6,
                                         _number(fields, "RPSQ", where))))
        elif "FROM" not in fields or "TO" not in fields:
            raise StackError(f"{where} needs both FROM and TO")
        else:
            vias[name] = (_number(fields, "RPV", where), _number(fields, "AREA", where) * 1e-12,
                          fields["FROM"], fields["TO"])
    return _stack(layers, vias, path.name)


def _stack(layers, vias, source):
    conductors = {}
    for index, (kind, entry) in enumerate(layers):
        if kind != "conductor":
            continue
        name, thickness, sheet = entry

        # The kit lists oxTopMetal2 twice above TopMetal2. Only the dielectrics listed after a
        # conductor lie under it, so neither copy counts for any conductor.
        below = tuple(e for k, e in layers[index + 1:] if k == "dielectric")
        if not below:
            raise StackError(f"{source}: no dielectric under {name}")
        above = [e for k, e in layers[:index] if k == "dielectric"]
        if not above:
            raise StackError(f"{source}: no dielectric over {name}")
        conductors[name] = (thickness, sheet, sum(t for _, t, _ in below), below, above[-1][2])

    # metals and vias of the block
    for name in METALS:
        if name not in conductors:
            raise StackError(f"{source}: the stack has no {name}")
    for name, ends in VIAS.items():
        if name not in vias:
            raise StackError(f"{source}: the stack has no {name}")
        if vias[name][2:] != ends:
            raise StackError(f"{source}: {name} joins {' and '.join(vias[name][2:])}, not {' and '.join(ends)}")
    for name, (_, _, lower, upper) in vias.items():
        for end in (lower, upper):
            if end not in conductors:
                raise StackError(f"{source}: {name} lands on {end}, which is no conductor of the stack")
    return LayerStack(conductors, vias)


def default_stack_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StackError("PDK_ROOT is not set, so the kit's stack file cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


# ----------------------------------------------------------------- stack

@dataclasses.dataclass(frozen=True)
class LayerStack:
    conductors: dict
    vias: dict

    def _conductor(self, name):
        if name not in self.conductors:
            raise StackError(f"the stack has no conductor {name!r}")
        return self.conductors[name]

    def thickness(self, name):
        return self._conductor(name)[0]

    def sheet(self, name):
        return self._conductor(name)[1]

    def height(self, name):
        """From the substrate to the bottom of the conductor."""
        return self._conductor(name)[2]

    def dielectrics(self, name):
        """(name, thickness, er) of every dielectric under the conductor, top first."""
        return self._conductor(name)[3]

    def lateral(self, name):
        """Relative permittivity beside a conductor, that of the dielectric that embeds it."""
        return self._conductor(name)[4]

    def permittance(self, name):
        """Plate capacitance per area from a conductor's bottom to the substrate, layers in series."""
        return EPS0 / sum(t / er for _, t, er in self.dielectrics(name))

    def permittivity(self, name):
        return self.height(name) / sum(t / er for _, t, er in self.dielectrics(name))

    def between(self, lower, upper):
        """Plate capacitance per area from the top of one conductor to the bottom of the other."""
        gap = self.height(upper) - self.height(lower) - self.thickness(lower)
        if gap <= 0:
            raise StackError(f"{upper} does not lie above {lower}")
        count = len(self.dielectrics(upper)) - len(self.dielectrics(lower))
        layers = self.dielectrics(upper)[:count]
        er = sum(t for _, t, _ in layers) / sum(t / e for _, t, e in layers)
        return EPS0 * er / gap

    def via_resistance(self, name):
        if name not in self.vias:
            raise StackError(f"the stack has no via {name!r}")
        return self.vias[name][0]


# ----------------------------------------------------------------- capacitance

def fringe_per_length(stack, layer):
    """Sakurai-Tamaru fringe of one edge over the substrate."""
    h, t = stack.height(layer), stack.thickness(layer)
    return EPS0 * stack.permittivity(layer) * 1.40 * (t / h) ** 0.222


def sidewall_per_length(stack, layer, space):
    """The parallel plate between two facing sidewalls on one metal."""
    space = positive("space", space, StackError)
    return EPS0 * stack.lateral(layer) * stack.thickness(layer) / space


def coupling_per_length(stack, layer, space):
    """Sakurai-Tamaru coupling of two lines on one metal over the substrate, never below their sidewall plate.

    The width term of the formula, 0.03 w/h, is left out, because an edge does not know its
    line's width; it is under 4 % of the rest for every metal here.
    """
    space = positive("space", space, StackError)
    h, t = stack.height(layer), stack.thickness(layer)
    shape = 0.83 * (t / h) - 0.07 * (t / h) ** 0.222
    return float(max(EPS0 * stack.permittivity(layer) * shape * (space / h) ** -1.34,
                     sidewall_per_length(stack, layer, space)))


def shielded_per_length(stack, layer, space):
    """The part of an edge's fringe that a facing edge at space takes from the substrate: the coupling beyond the sidewall."""
    return float(min(coupling_per_length(stack, layer, space) - sidewall_per_length(stack, layer, space),
                     fringe_per_length(stack, layer)))


def plate_capacitance(stack, layer, area, perimeter):
    """Plate on one conductor to the substrate, area term and edge fringe."""
    area = positive("plate area", area, StackError)
    perimeter = positive("plate perimeter", perimeter, StackError)

    # No outline is shorter than the circle of its area, so a shorter one means that
    # area and perimeter were swapped or given in other units.
    if np.any(perimeter ** 2 < 4 * math.pi * area * (1 - 1e-9)):
        raise StackError(f"a perimeter of {perimeter} m cannot enclose an area of {area} m2")

    return stack.permittance(layer) * area + fringe_per_length(stack, layer) * perimeter
