# =============================================================================
# layout/library.py   device library cells and their schematics
# =============================================================================
# The schematics under netlist/dev_*.spice are written here, beside
# the cells that signoff checks against them.

import functools
import statistics
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import gdstk

from .. import design as designs
from ..files import Outputs
from ..passives import CMIM_MAX_SIDE
from . import cap_cmim, input_pair, mos, rppd
from .layers import RULES


@dataclass(frozen=True)
class LibraryCell:
    name: str
    draw: Callable[[str], gdstk.Cell]       # the cell name in, one gdstk cell out
    schematic: str                           # the SPICE subcircuit, .subckt to .ends
    title: str = "one-device schematic"


# ----------------------------------------------------------------- cells of each kind

# The smallest cells take the generator's least finger, the others a device of
# design/lna.toml each: signal devices with gate straps on both sides, and a
# bias NMOS and PMOS of middle size.
MOS_SMALLEST = mos.MIN_WIDTH * mos.NM, mos.MIN_LENGTH * mos.NM
MOS_CELLS = (
    ("dev_nmos_min",  "nmos", None,  False),
    ("dev_nmos_mid",  "nmos", "mg4", False),
    ("dev_m1",        "nmos", "m1",  True),
    ("dev_m1c",       "nmos", "m1c", True),
    ("dev_m2",        "nmos", "m2",  True),
    ("dev_m3",        "nmos", "m3",  True),
    ("dev_pmos_min",  "pmos", None,  False),
    ("dev_pmos_mid",  "pmos", "mp5", False),
    ("dev_pmos_max",  "pmos", "mp1", False),
)


def _mos_size(sizes, kind, device):
    if device is None:
        return (*MOS_SMALLEST, 1)
    item = sizes["device"].get(device)
    if item is None:
        raise designs.DesignError(f"the device library needs device {device}, which the design lacks")
    if item["kind"] != kind:
        raise designs.DesignError(f"device {device} is {item['kind']}, the library cell wants {kind}")
    return item["finger_um"] * 1e-6, item["l_um"] * 1e-6, item["fingers"]


# w is the total width, as netlist/lna.spice writes it. Magic extracts one
# device a finger at the finger width, and lvs adds the parallel fingers up.
def _mos_schematic(name, kind, device, finger_width, length, fingers):
    instance = f"X{device.upper()}" if device else "XM"
    return (f".subckt {name} d g s b\n"
            f"{instance} d g s b {mos.KINDS[kind]} w={finger_width * fingers * 1e6:.6g}u "
            f"l={length * 1e6:.6g}u ng={fingers}\n"
            f".ends {name}\n")


def mos_cells(sizes):
    found = []
    for name, kind, device, rf in MOS_CELLS:
        finger_width, length, fingers = _mos_size(sizes, kind, device)
        # M1 and M1C are named in dev_input alone, where the guard ring rule looks for them
        label = device.upper() if device and device.upper() not in input_pair.KEPT else None
        draw = functools.partial(mos.cell, kind=kind, finger_width=finger_width, length=length,
                                 fingers=fingers, rf=rf, device=label)
        found.append(LibraryCell(name, draw, _mos_schematic(name, kind, device, finger_width, length, fingers)))
    return found


# ----------------------------------------------------------------- dual gate

# A cascode drawn as one device of the lower device's size, with the names
# it carries on the TEXT layer; M1 and M1C stay unnamed as in dev_m1.
DUAL_CELLS = (
    ("dev_m1_dual",  "m1",  "m1c",  None),
    ("dev_m2_dual",  "m2",  "m3",   ("M2", "M3")),
)


# The bare diffusion of each finger pair is a node of its own, which no
# parallel merge joins to the next pair's, so lvs sees ng stacks of two
# devices rather than two devices of ng fingers. The schematic lists the
# stacks, one subcircuit instance a finger pair.
def _dual_schematic(name, lower, upper, finger_width, length, fingers):
    model = mos.KINDS["nmos"]
    size = f"w={finger_width * 1e6:.6g}u l={length * 1e6:.6g}u"
    ports = f"{' '.join(mos.DUAL_PORTS)} b"
    stack = f"{name}_stack"
    lines = [f".subckt {stack} {ports}",
             f"X{lower.upper()} x g s b {model} {size}",
             f"X{upper.upper()} d gc x b {model} {size}",
             f".ends {stack}",
             "",
             f".subckt {name} {ports}"]
    lines += [f"XPAIR{index} {ports} {stack}" for index in range(1, fingers + 1)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def dual_cells(sizes):
    found = []
    for name, lower, upper, labels in DUAL_CELLS:
        finger_width, length, fingers = _mos_size(sizes, "nmos", lower)
        # the upper device must be in the design, though drawn at the lower one's size
        _mos_size(sizes, "nmos", upper)
        draw = functools.partial(mos.dual_cell, kind="nmos", finger_width=finger_width, length=length,
                                 fingers=fingers, devices=labels)
        schematic = _dual_schematic(name, lower, upper, finger_width, length, fingers)
        found.append(LibraryCell(name, draw, schematic, "two-device stack schematic"))
    return found


# ----------------------------------------------------------------- input pair

INPUT_CELL = "dev_input"


def input_cells(sizes):
    lower = _mos_size(sizes, "nmos", "m1")
    upper = _mos_size(sizes, "nmos", "m1c")
    lines = [f".subckt {INPUT_CELL} {' '.join(input_pair.PORTS)}"]
    for instance, drain, gate, source, (finger_width, length, fingers) in (("XM1", "x", "g", "s", lower),
                                                                            ("XM1C", "d", "gc", "x", upper)):
        lines.append(f"{instance} {drain} {gate} {source} vss {mos.KINDS['nmos']} "
                     f"w={finger_width * fingers * 1e6:.6g}u l={length * 1e6:.6g}u ng={fingers}")
    lines.append(f".ends {INPUT_CELL}")
    draw = functools.partial(input_pair.cell, input_size=lower, cascode_size=upper)
    return [LibraryCell(INPUT_CELL, draw, "\n".join(lines), "two-device schematic")]


def rppd_cells(sizes):
    resistors = sizes["resistor"]
    if not resistors:
        raise ValueError("the design has no resistors for the device library")
    middle = resistors[middle_resistor(resistors)]
    found = [_rppd("dev_rppd_min", RULES["Rppd_a"], RULES["Rppd_e"]),
             _rppd("dev_rppd_mid", middle["w_um"], middle["l_um"])]
    for name in dict.fromkeys((longest_resistor(resistors), widest_resistor(resistors))):
        found.append(_rppd(f"dev_rppd_{name}", resistors[name]["w_um"], resistors[name]["l_um"]))
    return found


def cmim_cells(sizes):
    capacitors = sizes["capacitor"]
    if not capacitors:
        raise ValueError("the design has no capacitors for the device library")
    for name, item in capacitors.items():
        if item["w_um"] != item["l_um"]:
            raise ValueError(f"capacitor {name} is {item['w_um']:g} um by {item['l_um']:g} um; "
                             f"the library draws squares only")
    largest = round(CMIM_MAX_SIDE * 1e9)
    return [_cmim("dev_cmim_min", cap_cmim.min_side() / 1000),
            _cmim("dev_cmim_mid", middle_capacitor_side(capacitors)),
            _cmim(f"dev_cmim_{largest // 1000}", largest / 1000)]


# ----------------------------------------------------------------- rppd and cap_cmim sizes

def _um(value_nm):
    return f"{value_nm / 1000:.6g}"


def _rppd(name, width_um, length_um):
    width, length = round(width_um * 1000), round(length_um * 1000)
    schematic = (f".subckt {name} a b sub\n"
                 f"XR1 a b sub rppd w={_um(width)}u l={_um(length)}u\n"
                 f".ends {name}")
    return LibraryCell(name, lambda cell: rppd.cell(width * 1e-9, length * 1e-9, cell), schematic)


def _cmim(name, side_um):
    side = round(side_um * 1000)
    schematic = (f".subckt {name} PLUS MINUS\n"
                 f"XC1 PLUS MINUS cap_cmim w={_um(side)}u l={_um(side)}u\n"
                 f".ends {name}")
    return LibraryCell(name, lambda cell: cap_cmim.cell(side * 1e-9, cell), schematic)


def longest_resistor(resistors):
    """The design's resistor of the most squares, ties to the longer body."""
    return max(resistors, key=lambda name: (resistors[name]["l_um"] / resistors[name]["w_um"],
                                            resistors[name]["l_um"]))


def widest_resistor(resistors):
    """The design's widest resistor, ties to the shorter body."""
    return max(resistors, key=lambda name: (resistors[name]["w_um"], -resistors[name]["l_um"]))


def middle_resistor(resistors):
    """The design's resistor at the median count of squares, the lower one of an even count."""
    squares = {name: item["l_um"] / item["w_um"] for name, item in resistors.items()}
    median = statistics.median_low(squares.values())
    return min(name for name, value in squares.items() if value == median)


def middle_capacitor_side(capacitors):
    """The median side over the design's capacitors, the lower one of an even count."""
    return statistics.median_low(item["w_um"] for item in capacitors.values())


def cells(sizes):
    found = mos_cells(sizes) + dual_cells(sizes) + input_cells(sizes) + rppd_cells(sizes) + cmim_cells(sizes)
    names = [cell.name for cell in found]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"device library names {duplicates[0]} twice")
    return found


# ----------------------------------------------------------------- files

def netlist(cell, source):
    return (f"* {cell.name}.spice   {cell.title} of the device library\n"
            f"* Generated by bafle/layout/library.py from {source}; do not edit.\n"
            f"{cell.schematic.rstrip()}\n")


def gds(cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell.draw(cell.name))
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / f"{cell.name}.gds"
        library.write_gds(str(path))
        return path.read_bytes()


def write(design_path, source, gds_dir=None, netlist_dir=None):
    sizes = designs.lna_sizes(designs.load(design_path), source)
    outputs = Outputs()
    for cell in cells(sizes):
        if gds_dir is not None:
            outputs.data(Path(gds_dir) / f"{cell.name}.gds", gds(cell))
        if netlist_dir is not None:
            outputs.text(Path(netlist_dir) / f"{cell.name}.spice", netlist(cell, source))
    return outputs.commit()


if __name__ == "__main__":
    # python3 -m bafle.layout.library GDS_DIR NETLIST_DIR
    for path in write("design/lna.toml", "design/lna.toml", sys.argv[1], sys.argv[2]):
        print(f"wrote {path}")
