# =============================================================================
# parasitics.py   device metal and MIM plates from the devices' sizes
# =============================================================================

import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize

from . import extract, lna, netlist as netlists
from .layout import block, floorplan, input_pair, mos as mos_layout
from .reading import spice_number

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_PATH = ROOT / "design" / "lna_parasitics.toml"

TERMINALS = ("d", "g", "s")
PAIRS = (("d", "g"), ("d", "s"), ("g", "s"))
SUPPLIES = ("vdd", "vss")

# Coefficients of a MOS in farads per metre of total finger width, and of a MIM per square metre
# of plate and per metre of plate edge
MOS_TERMS = ("ground_rail_bare", "ground_rail_stacked", "ground_gate_bare", "ground_gate_stacked",
             "drain_gate", "drain_source", "gate_source")
MIM_TERMS = ("top_area", "top_edge", "bottom_area", "bottom_edge", "across_area", "across_edge")
ACROSS_TERMS = {("d", "g"): "drain_gate", ("d", "s"): "drain_source", ("g", "s"): "gate_source"}

# The signal devices, drawn with gate bars on both sides, set the fit. M4 takes the same coefficients.
FITTED = ("XM1", "XM1C", "XM2", "XM3")
MODEL_DEVICES = FITTED + ("XM4",)
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class ParasiticsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str                   # schematic instance, XM1
    kind: str                   # nmos or pmos
    width: float                # total finger width, m
    length: float
    fingers: int
    nets: dict                  # d, g, s, b -> net


@dataclasses.dataclass(frozen=True)
class Mim:
    name: str
    width: float                # plate, m
    length: float
    nets: dict                  # top and bottom -> net

    @property
    def area(self):
        return self.width * self.length

    @property
    def edge(self):
        return 2 * (self.width + self.length)


@dataclasses.dataclass(frozen=True)
class Coefficients:
    mos: dict
    mim: dict


# ----------------------------------------------------------------- devices of a netlist

def _size(name, parameters, key):
    if key not in parameters:
        raise ParasiticsError(f"{name} has no {key}")
    try:
        value = spice_number(parameters[key])
    except ValueError:
        raise ParasiticsError(f"{name}: cannot read {key}={parameters[key]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ParasiticsError(f"{name}: {key} must be positive, got {parameters[key]!r}")
    return value


def devices(text):
    """Every MOS and cap_cmim of a schematic or an extracted netlist, each terminal on its net."""
    found_mos, found_mim = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        name = words[0].upper()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        if model in MOS_MODELS and len(plain) == 6:
            fingers = _size(name, parameters, "ng")
            if not float(fingers).is_integer():
                raise ParasiticsError(f"{name}: ng must be a whole number, got {parameters['ng']!r}")
            nets = dict(zip(("d", "g", "s", "b"), (extract.net_of(node) for node in plain[1:5])))
            found_mos[name] = Mos(name, MOS_MODELS[model], _size(name, parameters, "w"),
                                  _size(name, parameters, "l"), int(fingers), nets)
        elif model == "cap_cmim" and len(plain) == 4:
            nets = {"top": extract.net_of(plain[1]), "bottom": extract.net_of(plain[2])}
            found_mim[name] = Mim(name, _size(name, parameters, "w"), _size(name, parameters, "l"), nets)
        elif model in MOS_MODELS or model == "cap_cmim":
            raise ParasiticsError(f"{name} has {len(plain) - 2} nodes, not those of a {model}")
    return found_mos, found_mim


# ----------------------------------------------------------------- stacked pins

def _pin_lengths(device):
    try:
        drawing = mos_layout.draw(device.kind, device.width / device.fingers, device.length, device.fingers,
                                  rf=device.name in floorplan.PAIR + floorplan.RF_DEVICES,
                                  tie=device.name not in floorplan.PAIR)
    except mos_layout.MosError as failure:
        raise ParasiticsError(f"{device.name}: {failure}") from None
    lengths = {}
    for layer, text, x, y in drawing.labels:
        if not layer.endswith("text"):
            continue
        pin = layer.replace("text", "pin")
        boxes = [box for box in drawing.boxes if box[0] == pin and box[1] <= x <= box[3] and box[2] <= y <= box[4]]
        if len(boxes) != 1:
            raise ParasiticsError(f"{device.name}: port {text} lies on {len(boxes)} pin shapes")
        lengths[text] = boxes[0][3] - boxes[0][1]
    return lengths


def stacked(device):
    """Whether each terminal's pin carries Metal3 to Metal5 along its whole length, as the block draws it.

    The input pair's inner node (M1's drain and M1C's source) is no pin of the pair and stays bare.
    """
    lengths = _pin_lengths(device)
    found = {}
    for terminal in TERMINALS:
        net = device.nets[terminal]
        element, port = device.name, terminal
        if device.name in floorplan.PAIR:
            element, port = "pair", input_pair.KEPT[device.name[1:]].get(terminal)
        if port is None:
            found[terminal] = False
            continue
        tapped = block.net_class(net) == "rf" or (element, port) in block.HEAVY_TAPS
        found[terminal] = tapped and lengths[terminal] >= block.RF_STRAP[1]
    return found


def _pin(terminal, stacks):
    return f"ground_{'gate' if terminal == 'g' else 'rail'}_{'stacked' if stacks else 'bare'}"


# ----------------------------------------------------------------- parts and the model's load

def mos_metal(width, stacks, coefficients):
    """A MOS's own metal: farads to ground at each terminal and across each pair of terminals."""
    ground = {terminal: width * coefficients[_pin(terminal, stacks[terminal])] for terminal in TERMINALS}
    across = {pair: width * coefficients[ACROSS_TERMS[pair]] for pair in PAIRS}
    return ground, across


def mim_plates(area, edge, coefficients):
    """A MIM's plate parasitics in farads: top and bottom to ground, and across the two plates."""
    return {part: area * coefficients[f"{part}_area"] + edge * coefficients[f"{part}_edge"]
            for part in ("top", "bottom", "across")}


def _add(table, key, value):
    table[key] = table.get(key, 0.0) + value


def _pair(first, second):
    return tuple(sorted((first, second)))


def parts(mos, mims, coefficients):
    """The parts of every given MOS and MIM on their nets, supplies and bias nets kept, by origin."""
    found = {"device": lna.Parasitics(), "mim": lna.Parasitics()}
    for device in mos:
        ground, across = mos_metal(device.width, stacked(device), coefficients.mos)
        for terminal, value in ground.items():
            _add(found["device"].ground, device.nets[terminal], value)
        for (first, second), value in across.items():
            if device.nets[first] != device.nets[second]:
                _add(found["device"].across, _pair(device.nets[first], device.nets[second]), value)
    for item in mims:
        plates = mim_plates(item.area, item.edge, coefficients.mim)
        _add(found["mim"].ground, item.nets["top"], plates["top"])
        _add(found["mim"].ground, item.nets["bottom"], plates["bottom"])
        _add(found["mim"].across, _pair(item.nets["top"], item.nets["bottom"]), plates["across"])
    return found


def node_totals(parasitics):
    """Each net's capacitance with every capacitor on it counted whole, as the extraction's node table counts it."""
    totals = dict(parasitics.ground)
    for (first, second), value in parasitics.across.items():
        _add(totals, first, value)
        _add(totals, second, value)
    return totals


def schematic_parts(sizes, coefficients, source="design/lna.toml"):
    """The model's devices and every MIM of a design's schematic, by origin, on the schematic's nets."""
    mos, mims = devices(netlists.lna_netlist(sizes, source))
    missing = [name for name in MODEL_DEVICES if name not in mos]
    if missing:
        raise ParasiticsError(f"the schematic has no {missing[0]}")
    return parts([mos[name] for name in MODEL_DEVICES], mims.values(), coefficients)


def design_load(sizes, coefficients=None, source="design/lna.toml"):
    """The device metal and MIM plates of a design's sizes as a lna.Parasitics on the model's nets.

    Capacitance to a supply or to a net that the model does not draw goes to ground, as
    lna.held_load takes it, and what lies wholly off the model is dropped.
    """
    if coefficients is None:
        coefficients = read()
    ground, across = {}, {}
    for item in schematic_parts(sizes, coefficients, source).values():
        for net, value in item.ground.items():
            _add(ground, net, value)
        for key, value in item.across.items():
            _add(across, key, value)
    held, _ = lna.held_load(lna.Parasitics(ground, across, {}))
    return held


# ----------------------------------------------------------------- fit

def _checked_capacitance(result):
    for table in (result.capacitance.ground, result.capacitance.coupling):
        for key, value in table.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise ParasiticsError(f"the extraction holds {value!r} F on {key}")


def _groups(names, owners):
    """Devices whose boxes overlap, joined: the input pair's two boxes share the strip between them."""
    groups = [[name] for name in names]
    merged = True
    while merged:
        merged = False
        for first in range(len(groups)):
            for second in range(first + 1, len(groups)):
                if any(owners[a].box.overlaps(owners[b].box) for a in groups[first] for b in groups[second]):
                    groups[first] += groups.pop(second)
                    merged = True
                    break
            if merged:
                break
    return groups


def _observed(result, group, terminal_nets, pairs):
    """A group's own capacitance: ground of each terminal net and across each pair of one device's terminals.

    A coupling to any other net, the body and the supplies among them, is ground to the terminal's net.
    """
    ground, across = {}, {}
    for (net, owner), value in result.capacitance.ground.items():
        if owner in group and net in terminal_nets:
            _add(ground, net, value)
    for (first, second, owner), value in result.capacitance.coupling.items():
        if owner not in group:
            continue
        key = _pair(first, second)
        if key in pairs:
            _add(across, key, value)
            continue
        for net in key:
            if net in terminal_nets:
                _add(ground, net, value)
    return ground, across


def _solve(rows, targets, terms, what):
    matrix = np.array(rows, dtype=float)
    for index, term in enumerate(terms):
        if not np.any(matrix[:, index]):
            raise ParasiticsError(f"no {what} of the extraction sets {term}")

    # columns scaled to one, so that metres and square metres sit alike in the solver
    scale = np.max(np.abs(matrix), axis=0)
    if np.linalg.matrix_rank(matrix / scale) < len(terms):
        raise ParasiticsError(f"the {what} of the extraction do not set every coefficient apart")
    solved, _ = optimize.nnls(matrix / scale, np.array(targets) * 1e15)
    return {term: float(value) * 1e-15 for term, value in zip(terms, solved / scale)}


def fit_mos(result, names=FITTED, nodes=tuple(net for net, _, _ in extract.RF_NODES)):
    """Farads per metre of total finger width of every term in MOS_TERMS, least squares over the named devices.

    The rows are each terminal net's ground and each pair's across within a group of devices whose
    boxes overlap, nets on a supply left out, and each RF node's total over those devices.
    """
    mos, _ = devices(result.text)
    if not mos:
        raise ParasiticsError("the extraction holds no MOS")
    missing = [name for name in names if name not in mos]
    if missing:
        raise ParasiticsError(f"the extraction has no {missing[0]}")
    absent = [name for name in names if result.owners.get(name) is None or result.owners[name].origin != "device"]
    if absent:
        raise ParasiticsError(f"{absent[0]} owns no device metal in the extraction")
    _checked_capacitance(result)

    pins = {name: stacked(mos[name]) for name in names}
    rows, targets, totals = [], [], {}

    def row_of(entries):
        row = np.zeros(len(MOS_TERMS))
        for term, width in entries:
            row[MOS_TERMS.index(term)] += width
        return row

    def tally(net, row, value):
        total = totals.setdefault(net, [np.zeros(len(MOS_TERMS)), 0.0])
        total[0] += row
        total[1] += value

    for group in _groups(list(names), result.owners):
        terminal_nets, pairs = {}, {}
        for name in group:
            device = mos[name]
            for terminal in TERMINALS:
                pin = _pin(terminal, pins[name][terminal])
                terminal_nets.setdefault(device.nets[terminal], []).append((pin, device.width))
            for first, second in PAIRS:
                if device.nets[first] != device.nets[second]:
                    key = _pair(device.nets[first], device.nets[second])
                    pairs.setdefault(key, []).append((ACROSS_TERMS[first, second], device.width))
        ground, across = _observed(result, set(group), terminal_nets, pairs)

        # parts
        for net, entries in terminal_nets.items():
            tally(net, row_of(entries), ground.get(net, 0.0))
            if net not in SUPPLIES:
                rows.append(row_of(entries))
                targets.append(ground.get(net, 0.0))
        for key, entries in pairs.items():
            rows.append(row_of(entries))
            targets.append(across.get(key, 0.0))
            for net in key:
                tally(net, row_of(entries), across.get(key, 0.0))

    # node totals
    for net in nodes:
        if net in totals and net not in SUPPLIES:
            rows.append(totals[net][0])
            targets.append(totals[net][1])
    return _solve(rows, targets, MOS_TERMS, "MOS")


def fit_mim(result):
    """Farads per square metre of plate and per metre of plate edge of every term in MIM_TERMS, over every MIM."""
    _, mims = devices(result.text)
    if not mims:
        raise ParasiticsError("the extraction holds no cap_cmim")
    _checked_capacitance(result)
    rows, targets = [], []
    for name, item in mims.items():
        owner = result.owners.get(name)
        if owner is None or owner.origin != "mim":
            raise ParasiticsError(f"{name} owns no MIM plate in the extraction")
        top, bottom = item.nets["top"], item.nets["bottom"]
        ground, across = _observed(result, {name}, {top, bottom}, {_pair(top, bottom)})
        for index, value in enumerate((ground.get(top, 0.0), ground.get(bottom, 0.0),
                                       across.get(_pair(top, bottom), 0.0))):
            row = np.zeros(len(MIM_TERMS))
            row[2 * index], row[2 * index + 1] = item.area, item.edge
            rows.append(row)
            targets.append(value)
    return _solve(rows, targets, MIM_TERMS, "MIM")


def fit(result):
    return Coefficients(fit_mos(result), fit_mim(result))


# ----------------------------------------------------------------- the node table

def node_rows(result, stack, sizes, coefficients, source="design/lna.toml", nodes=extract.RF_NODES):
    """(node, extracted and fitted device metal, extracted and fitted MIM plates) of every RF node, in farads."""
    fitted = {origin: node_totals(item) for origin, item in schematic_parts(sizes, coefficients, source).items()}
    rows = []
    for net, _, _ in nodes:
        extracted = extract.node_capacitance(result, stack, net)
        rows.append((net, extracted["device"], fitted["device"].get(net, 0.0), extracted["mim"],
                     fitted["mim"].get(net, 0.0)))
    return rows


def error(extracted, fitted):
    """The fitted figure's error in farads and, where the extracted figure is not zero, relative to it."""
    for value in (extracted, fitted):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParasiticsError(f"cannot compare a capacitance of {value!r}")
    return fitted - extracted, (fitted / extracted - 1) if extracted else None


def worst(rows, column):
    """The row whose fitted figure of column (device or mim) lies furthest from the extracted one, in farads."""
    if not rows:
        raise ParasiticsError("there is no node to compare")
    offset = {"device": 1, "mim": 3}[column]
    return max(rows, key=lambda row: abs(error(row[offset], row[offset + 1])[0]))


def format_node_rows(rows):
    def cells(extracted, fitted):
        difference, relative = error(extracted, fitted)
        percent = f"{relative * 100:+.1f}" if relative is not None else "-"
        return f"{extracted * 1e15:8.2f} {fitted * 1e15:8.2f} {difference * 1e15:+7.2f} {percent:>7s}"

    lines = [f"{'node':5s} {'device metal':>32s}   {'MIM plates':>32s}",
             f"{'':5s} {'extract':>8s} {'fit':>8s} {'fF':>7s} {'%':>7s}   {'extract':>8s} {'fit':>8s} {'fF':>7s} "
             f"{'%':>7s}"]
    for net, device, device_fit, mim, mim_fit in rows:
        lines.append(f"{net:5s} {cells(device, device_fit)}   {cells(mim, mim_fit)}")
    for column in ("device", "mim"):
        net, *values = worst(rows, column)
        offset = 0 if column == "device" else 2
        difference, _ = error(values[offset], values[offset + 1])
        lines.append(f"the worst {'device metal' if column == 'device' else 'MIM plate'} is at {net}, "
                     f"{difference * 1e15:+.2f} fF")
    return "\n".join(lines)


def format_coefficients(coefficients):
    lines = [f"{'MOS, per um of total finger width':36s} {'aF/um':>8s}"]
    lines += [f"  {term:34s} {coefficients.mos[term] * 1e12:8.2f}" for term in MOS_TERMS]
    lines.append(f"{'MIM, per um2 of plate or um of edge':36s} {'aF':>8s}")
    lines += [f"  {term:34s} {coefficients.mim[term] * (1e6 if term.endswith('area') else 1e12):8.3f}"
              for term in MIM_TERMS]
    return "\n".join(lines)


# ----------------------------------------------------------------- the committed file

HEADER = """\
# =============================================================================
# lna_parasitics.toml   device metal and MIM plates per unit size
# =============================================================================
# Generated by `bafle parasitics` from the own extraction of {source}; do not edit.
# Non-negative least squares over XM1, XM1C, XM2 and XM3 and over every cap_cmim
# of the block. A stacked pin carries Metal3 to Metal5 along its whole length.
"""


def text(coefficients, source):
    lines = [HEADER.format(source=source).rstrip("\n"), "",
             "[mos]                                 # F/m of total finger width"]
    lines += [f"{term:21s} = {coefficients.mos[term]:.4e}" for term in MOS_TERMS]
    lines += ["", "[mim]                                 # F/m2 of plate, F/m of plate edge"]
    lines += [f"{term:21s} = {coefficients.mim[term]:.4e}" for term in MIM_TERMS]
    return "\n".join(lines) + "\n"


def _table(data, name, terms, path):
    table = data.get(name)
    if not isinstance(table, dict):
        raise ParasiticsError(f"{path}: missing table [{name}]")
    unknown = sorted(set(table) - set(terms))
    if unknown:
        raise ParasiticsError(f"{path}: {name}.{unknown[0]} is no coefficient")
    found = {}
    for term in terms:
        value = table.get(term)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ParasiticsError(f"{path}: {name}.{term} must be a number of zero or more, got {value!r}")
        found[term] = float(value)
    return found


def read(path=DEFAULT_PATH):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"coefficient file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as failure:
        raise ParasiticsError(f"{path}: cannot read it as TOML ({failure})") from None
    return Coefficients(_table(data, "mos", MOS_TERMS, path), _table(data, "mim", MIM_TERMS, path))
