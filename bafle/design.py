# =============================================================================
# design.py   reading and checking design/*.toml
# =============================================================================

import tomllib
from pathlib import Path

from . import spiral as spirals

SPIRALS = ("l1", "lg", "ls", "l2", "l3", "l4")
SPIRAL_KEYS = ("w", "s", "d", "nr_r")


class DesignError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: cannot read it as TOML ({error})") from None


def spiral_table(design, source="design"):
    """{name: Spiral} for the six LNA spirals, every value checked."""
    table = design.get("spiral")
    if not isinstance(table, dict):
        raise DesignError(f"{source}: missing table [spiral]")
    result = {}
    for name in SPIRALS:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise DesignError(f"{source}: missing table [spiral.{name}]")
        for key in SPIRAL_KEYS:
            if key not in entry:
                raise DesignError(f"{source}: spiral.{name} has no key {key}")
        unknown = sorted(set(entry) - set(SPIRAL_KEYS))
        if unknown:
            raise DesignError(f"{source}: spiral.{name} has unknown key {unknown[0]}")
        values = {}
        for key in SPIRAL_KEYS:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DesignError(f"{source}: spiral.{name}.{key} must be a number, got {value!r}")
            values[key] = value
        if not float(values["nr_r"]).is_integer():
            raise DesignError(f"{source}: spiral.{name}.nr_r must be a whole number, got {values['nr_r']!r}")
        try:
            result[name] = spirals.make_spiral(values["w"] * 1e-6, values["s"] * 1e-6, values["d"] * 1e-6,
                                               int(values["nr_r"]), name=f"spiral.{name}")
        except spirals.SpiralError as error:
            raise DesignError(f"{source}: {error}") from None
    return result


def cell_name(name):
    return f"ind_{name}"
