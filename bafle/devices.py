# =============================================================================
# devices.py   devices and nets from the kit's layers
# =============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .layout.layers import LAYERS
from .reading import ExtractError, read_cell, spice_number

# ----------------------------------------------------------------- layers

DRAWN = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "RES", "PolyRes", "SalBlock", "EXTBlock",
         "MIM", "Vmim")

WIRING = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
          "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

LABELS = {
    "NWell":     "NWelltext",
    "Metal1":    "Metal1text",
    "Metal2":    "Metal2text",
    "Metal3":    "Metal3text",
    "Metal4":    "Metal4text",
    "Metal5":    "Metal5text",
    "TopMetal1": "TopMetal1text",
    "TopMetal2": "TopMetal2text",
}

# Pins, fill blockage and the device names on TEXT carry no connection. A
# shape on any layer outside READ fails the extraction, because it could be
# a connection or a device marker that the extraction would miss.
NOTES = tuple(name for name in LAYERS if name.endswith(("pin", "nofill"))) + ("TEXT",)

READ = DRAWN + WIRING + tuple(LABELS.values()) + NOTES

# ----------------------------------------------------------------- kit devices

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
MODELS = MOS + ("rppd", "cap_cmim")

TERMINALS = {
    "sg13_lv_nmos": ("D", "G", "S", "B"),
    "sg13_lv_pmos": ("D", "G", "S", "B"),
    "rppd":         ("A", "B", "SUB"),
    "cap_cmim":     ("PLUS", "MINUS"),
}

# Schematic keys against the device parameters. W and L are held in um, as
# KLayout's MOS extractor gives them.
SIZES = {
    "sg13_lv_nmos": (("w", "W"), ("l", "L"), ("ng", "NG")),
    "sg13_lv_pmos": (("w", "W"), ("l", "L"), ("ng", "NG")),
    "rppd":         (("w", "W"), ("l", "L")),
    "cap_cmim":     (("w", "W"), ("l", "L")),
}

# The schematics print sizes to six significant digits
TOLERANCE = 1e-5

# Substrate beyond the cell's bounding box, in database units
MARGIN = 1000

# Mismatches named in one error
SHOWN = 20

# Property of a combined MOS that holds its fingers' places
PLACES = "places"


def _compare_sizes(device_class, names):
    equal = None
    for name in names:
        term = db.EqualDeviceParameters(device_class.parameter_id(name), 0.0, TOLERANCE)
        equal = term if equal is None else equal + term
    device_class.equal_parameters = equal


def _with_fingers(device_class):
    device_class.add_parameter(db.DeviceParameterDefinition("NG", "fingers", 1.0, True, 1.0, 0.0))
    _compare_sizes(device_class, ("W", "L", "NG"))
    return device_class


def device_class(model):
    """A fresh device class of a kit device, comparing w and l, and ng for a MOS."""
    if model in MOS:
        made = _with_fingers(db.DeviceClassMOS4Transistor())
        made.name = model
        return made
    made = db.DeviceClass()
    made.name = model
    for terminal in TERMINALS[model]:
        made.add_terminal(db.DeviceTerminalDefinition(terminal, ""))
    for parameter in ("W", "L"):
        made.add_parameter(db.DeviceParameterDefinition(parameter, "", 0.0, True, 1e-6, 1.0))
    if model == "rppd":
        made.equivalent_terminal_id(made.terminal_id("B"), made.terminal_id("A"))
    _compare_sizes(made, ("W", "L"))
    return made


class _Fingers(db.DeviceClassFactory):
    def __init__(self):
        self.made = []

    def create_class(self):
        self.made.append(_with_fingers(db.DeviceClassMOS4Transistor()))
        return self.made[-1]


# ----------------------------------------------------------------- schematic

class _KitDevices(db.NetlistSpiceReaderDelegate):
    """The kit's devices, which are subcircuits in the kit, as devices, and no other element."""

    def __init__(self, cell):
        self.cell = cell.upper()

    # Every subcircuit call comes to element(), so that an unknown model fails
    # there and does not become an empty black box.
    def wants_subcircuit(self, name):
        return name != self.cell

    def parse_element(self, text, element):
        tokens = text.split()
        if element != "X":
            self.error(f"element {element}{tokens[0] if tokens else ''} is no kit device")
        positional = [token for token in tokens if "=" not in token]
        if len(positional) < 2:
            self.error(f"X{text} has no nets and model")
        parameters = {}
        for token in tokens:
            if "=" not in token:
                continue
            key, _, value = token.partition("=")
            try:
                parameters[key.upper()] = spice_number(value)
            except ValueError as error:
                self.error(f"{token}: {error}")
        data = db.ParseElementData()
        data.model_name = positional[-1].upper()
        data.net_names = [name.upper() for name in positional[:-1]]
        data.parameters = parameters
        return data

    def element(self, circuit, element, name, model, value, nets, parameters):
        model = model.lower()
        if model not in MODELS:
            self.error(f"X{name} is a {model}, which is no kit device of this extraction ({', '.join(MODELS)})")
        terminals = TERMINALS[model]
        if len(nets) != len(terminals):
            self.error(f"X{name} has {len(nets)} nets, where {model} has {len(terminals)}")
        keys = {key.upper() for key, _ in SIZES[model]}
        missing = sorted(keys - set(parameters))
        if missing:
            self.error(f"X{name} lacks {', '.join(missing).lower()}")
        extra = sorted(set(parameters) - keys)
        if extra:
            self.error(f"X{name} gives {', '.join(extra).lower()}, which the extraction cannot compare")
        if "NG" in parameters and (parameters["NG"] < 1 or parameters["NG"] != round(parameters["NG"])):
            self.error(f"X{name} has ng={parameters['NG']:g}, which is no whole count of fingers")

        netlist = circuit.netlist()
        kind = netlist.device_class_by_name(model)
        if kind is None:
            kind = device_class(model)
            netlist.add(kind)
        device = circuit.create_device(kind, name)
        for terminal, net in zip(terminals, nets):
            device.connect_terminal(kind.terminal_id(terminal), net)
        for key, parameter in SIZES[model]:
            number = parameters[key.upper()]
            device.set_parameter(parameter, number if parameter == "NG" else number * 1e6)
        return True


@dataclass
class Schematic:
    name: str
    netlist: db.Netlist
    circuit: db.Circuit
    ports: list
    spelling: dict = field(repr=False)

    def spelled(self, name):
        """A name as the file writes it; KLayout reads SPICE in upper case."""
        return self.spelling.get(name.upper(), name)


def read_schematic(path, name):
    """Subcircuit name of a SPICE file, with the kit's devices as devices and nothing else."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"schematic {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    heads = [index for index, words in enumerate(lines)
             if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower()]
    if len(heads) != 1:
        raise ExtractError(f"{path}: {len(heads)} subcircuits named {name}, where one is needed")
    ends = [index for index, words in enumerate(lines) if words[0].lower() == ".ends" and index > heads[0]]
    if not ends:
        raise ExtractError(f"{path}: subcircuit {name} has no .ends")

    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(_KitDevices(name)))
    except RuntimeError as error:
        raise ExtractError(f"{path}: {error}") from None
    circuit = netlist.circuit_by_name(name.upper())
    if circuit is None:
        raise ExtractError(f"{path} has no subcircuit {name}")
    for other in [other for other in netlist.each_circuit() if other.name != circuit.name]:
        netlist.remove(other)
    if not list(circuit.each_device()):
        raise ExtractError(f"{path}: {name} holds no device")

    spelling = {}
    for words in lines[heads[0]:ends[0]]:
        for word in words:
            key = word.partition("=")[0]
            spelling.setdefault(key.upper(), key)
    ports = [spelling.get(pin.name(), pin.name()) for pin in circuit.each_pin()]
    schematic = Schematic(name, netlist, circuit, ports, spelling)
    _refuse_parallel(schematic, path)
    return schematic


def _refuse_parallel(schematic, path):
    """Two schematic MOS on the same four nets would share the layout's fingers, so they are refused."""
    seen = {}
    for device in schematic.circuit.each_device():
        if device.device_class().name.lower() in MOS:
            key = _mos_key(device)
            if key in seen:
                raise ExtractError(f"{path}: X{seen[key]} and X{device.name} are in parallel, so their fingers "
                                   f"cannot be told apart in the layout")
            seen[key] = device.name


def _mos_key(device):
    kind = device.device_class()

    def net(terminal):
        found = device.net_for_terminal(kind.terminal_id(terminal))
        return None if found is None else (found.cluster_id, found.expanded_name())

    ends = tuple(sorted((net("S"), net("D")), key=repr))
    return kind.name.lower(), ends, net("G"), net("B"), round(device.parameter("L"), 6)


# ----------------------------------------------------------------- rppd and cap_cmim

class _JoinedLayers(db.GenericDeviceExtractor):
    """A device kind whose first layer is joined to itself and to its second; layer names from LAYER_NAMES."""

    NAME, LAYER_NAMES = None, ()

    def __init__(self):
        self.name = self.NAME

    def setup(self):
        for layer in self.LAYER_NAMES:
            self.define_layer(*layer)
        self.register_device_class(device_class(self.NAME))

    def get_connectivity(self, layout, layers):
        connectivity = db.Connectivity()
        connectivity.connect(layers[0], layers[0])
        connectivity.connect(layers[0], layers[1])
        return connectivity


class _Rppd(_JoinedLayers):
    """A straight rppd body between two heads of contacted poly, with the substrate under it."""

    NAME = "rppd"
    LAYER_NAMES = (("body", "rppd body"), ("heads", "contacted poly"), ("substrate", "substrate"))

    def extract_devices(self, layer_geometry):
        body, heads, _ = layer_geometry
        for polygon in body.merged().each():
            piece = db.Region(polygon)
            ends = heads.interacting(piece)
            box = polygon.bbox()
            if not polygon.is_box():
                self.error(f"rppd body at {box} is not a rectangle", polygon)
                continue
            if ends.count() != 2:
                self.error(f"rppd body at {box} meets {ends.count()} heads, where it needs two", polygon)
                continue
            shared = [edge.length() for edge in (piece.edges() & ends.edges()).each()]
            if len(shared) != 2 or shared[0] != shared[1]:
                self.error(f"rppd body at {box} meets its heads along edges of {shared} database units",
                           polygon)
                continue
            width = shared[0]
            device = self.create_device()
            device.set_parameter("W", width * self.dbu())
            device.set_parameter("L", polygon.area() / width * self.dbu())
            first, second = sorted(ends.each(), key=lambda head: (head.bbox().center().x, head.bbox().center().y))
            self.define_terminal(device, self.device_class().terminal_id("A"), 1, first)
            self.define_terminal(device, self.device_class().terminal_id("B"), 1, second)
            self.define_terminal(device, self.device_class().terminal_id("SUB"), 2, polygon)


class _Mim(_JoinedLayers):
    """A rectangular MIM plate over Metal5; w runs along x as in the kit's deck."""

    NAME = "cap_cmim"
    LAYER_NAMES = (("plate", "MIM"), ("bottom", "Metal5"))

    def extract_devices(self, layer_geometry):
        plate, bottom = layer_geometry
        for polygon in plate.merged().each():
            box = polygon.bbox()
            if not polygon.is_box():
                self.error(f"MIM plate at {box} is not a rectangle", polygon)
                continue
            if not (db.Region(polygon) - bottom).is_empty():
                self.error(f"MIM plate at {box} is not wholly over Metal5", polygon)
                continue
            device = self.create_device()
            device.set_parameter("W", box.width() * self.dbu())
            device.set_parameter("L", box.height() * self.dbu())
            self.define_terminal(device, self.device_class().terminal_id("PLUS"), 0, polygon)
            self.define_terminal(device, self.device_class().terminal_id("MINUS"), 1, polygon)


# ----------------------------------------------------------------- layout

def _check_layers(layout, cell):
    read = {LAYERS[name] for name in READ}
    foreign = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in read and not cell.begin_shapes_rec(index).at_end():
            foreign.append(f"{info.layer}/{info.datatype}")
    if foreign:
        raise ExtractError(f"{cell.name}: shapes on {', '.join(sorted(foreign))}, which the device extraction "
                           f"does not read")


def _located(layout, region):
    box = region.bbox()
    scale = layout.dbu
    return f"({box.left * scale:g}, {box.bottom * scale:g}) to ({box.right * scale:g}, {box.top * scale:g}) um"


def extract_layout(layout, cell, bare_nets=False):
    """The LayoutToNetlist and its flat circuit, each MOS with its parallel fingers combined.

    Nets that reach no device are dropped, unless bare_nets keeps them (for wiring alone).

    The circuit lives only as long as the LayoutToNetlist, so keep both. The layout gets a scratch
    layer holding the substrate's extent, so pass a layout read for this alone.
    """
    _check_layers(layout, cell)
    extent = layout.layer()
    cell.shapes(extent).insert(cell.bbox().enlarged(MARGIN))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1
    l2n.include_floating_subcircuits = True

    def drawn(name):
        index = layout.find_layer(*LAYERS[name])
        return l2n.make_layer(layout.layer(*LAYERS[name]) if index is None else index, name)

    def text(name):
        index = layout.find_layer(*LAYERS[name])
        return l2n.make_text_layer(layout.layer(*LAYERS[name]) if index is None else index, name)

    layers = {name: drawn(name) for name in DRAWN + WIRING}
    texts = {metal: text(name) for metal, name in LABELS.items()}
    activ, gatpoly, nwell = layers["Activ"], layers["GatPoly"], layers["NWell"]
    substrate = l2n.make_layer(extent, "extent") - nwell

    # MOS
    resistive = layers["PolyRes"] + layers["RES"]
    poly = gatpoly - resistive
    gate = (gatpoly & activ) - resistive
    n_activ = activ - layers["pSD"]
    p_activ = activ & layers["pSD"]
    # The kit's deck takes no gate under nSD, SalBlock or EXTBlock for a
    # thin-oxide MOS, so such a gate fails below as one this extraction cannot read.
    excluded = layers["nSD"] + layers["SalBlock"] + layers["EXTBlock"]
    n_gate = (gate & n_activ) - nwell - excluded
    p_gate = (gate & p_activ & nwell) - excluded
    n_diffusion = (n_activ - nwell).interacting(n_gate) - n_gate
    p_diffusion = (p_activ & nwell).interacting(p_gate) - p_gate
    n_tap = (n_activ & nwell) - gatpoly
    p_tap = (p_activ - nwell) - gatpoly

    # rppd
    body = (layers["PolyRes"] & layers["EXTBlock"] & gatpoly & layers["pSD"] & layers["SalBlock"]) - activ
    body -= layers["nSD"]

    # cap_cmim
    plate = layers["MIM"]
    plate_vias = (layers["Vmim"] + layers["TopVia1"]) & plate
    top_vias = layers["TopVia1"] - plate

    unread = {
        "gate that is neither an sg13_lv_nmos nor an sg13_lv_pmos": gate - n_gate - p_gate,
        "Activ that is neither a MOS diffusion nor a tie": activ - gate - n_diffusion - p_diffusion - n_tap - p_tap,
        "GatPoly under a resistor marker that is no rppd body": (gatpoly & resistive) - body,
        "Vmim off the MIM plate": layers["Vmim"] - plate,
    }
    for what, region in unread.items():
        if not region.is_empty():
            raise ExtractError(f"{cell.name}: {what} at {_located(layout, region)}")
    for name, region in (("poly", poly), ("gate", gate), ("n_diffusion", n_diffusion), ("p_diffusion", p_diffusion),
                         ("n_tap", n_tap), ("p_tap", p_tap), ("n_gate", n_gate), ("p_gate", p_gate),
                         ("body", body), ("plate_vias", plate_vias), ("top_vias", top_vias),
                         ("substrate", substrate)):
        l2n.register(region, name)

    # devices
    factories = []
    for model, (gates, diffusion, well) in (("sg13_lv_nmos", (n_gate, n_diffusion, substrate)),
                                            ("sg13_lv_pmos", (p_gate, p_diffusion, nwell))):
        factories.append(_Fingers())
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(model, False, factories[-1]),
                            {"SD": diffusion, "G": gates, "P": poly, "W": well,
                             "tS": diffusion, "tD": diffusion, "tG": poly, "tW": well})
    l2n.extract_devices(_Rppd(), {"body": body, "heads": poly, "substrate": substrate})
    l2n.extract_devices(_Mim(), {"plate": plate, "bottom": layers["Metal5"]})

    # connections
    conductors = [poly, n_diffusion, p_diffusion, n_tap, p_tap, nwell, substrate, plate, plate_vias, top_vias]
    conductors += [layers[name] for name in ("Cont",) + WIRING if name != "TopVia1"]
    for region in conductors:
        l2n.connect(region)
    for region in (poly, n_diffusion, p_diffusion, n_tap, p_tap):
        l2n.connect(region, layers["Cont"])
    l2n.connect(layers["Cont"], layers["Metal1"])
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["Metal5"], top_vias)
    l2n.connect(top_vias, layers["TopMetal1"])
    l2n.connect(plate, plate_vias)
    l2n.connect(plate_vias, layers["TopMetal1"])
    l2n.connect(layers["TopMetal1"], layers["TopVia2"])
    l2n.connect(layers["TopVia2"], layers["TopMetal2"])
    l2n.connect(nwell, n_tap)
    l2n.connect(substrate, p_tap)
    l2n.connect_global(substrate, "sub")
    for metal, labels in texts.items():
        l2n.connect(layers[metal], labels)

    l2n.extract_netlist()
    errors = [entry.message for entry in l2n.each_log_entry() if entry.severity == db.Severity.Error]
    if errors:
        raise ExtractError(f"{cell.name}: {'; '.join(errors)}")

    netlist = l2n.netlist()
    netlist.flatten()
    top = netlist.circuit_by_name(cell.name)
    combine_fingers(top)
    if not bare_nets:
        top.purge_nets()
    return l2n, top


def combine_fingers(circuit):
    """One device for every set of MOS fingers on the same four nets at the same length."""
    groups = {}
    for device in list(circuit.each_device()):
        if device.device_class().name in MOS:
            groups.setdefault(_mos_key(device), []).append(device)
    for fingers in groups.values():
        first = fingers[0]
        for parameter in ("W", "AS", "AD", "PS", "PD", "NG"):
            first.set_parameter(parameter, sum(finger.parameter(parameter) for finger in fingers))
        first.set_property(PLACES, [[finger.trans.disp.x, finger.trans.disp.y] for finger in fingers])
        for finger in fingers[1:]:
            circuit.remove_device(finger)


def places(device):
    """Where each finger of a combined MOS sits, or where any other device sits, in um."""
    found = device.property(PLACES)
    if found is None:
        return [(device.trans.disp.x, device.trans.disp.y)]
    return [tuple(place) for place in found]


# ----------------------------------------------------------------- cross-reference

@dataclass
class Instance:
    name: str
    model: str
    nets: tuple
    sizes: dict          # w and l in metres, ng a count
    device: db.Device = field(default=None, repr=False, compare=False)

    def line(self):
        return f"{self.name} {' '.join(self.nets)} {self.model} {_size_text(self.sizes)}"


@dataclass
class Extraction:
    name: str
    ports: list
    instances: list
    nets: dict = field(repr=False)           # schematic net name to the layout's net
    l2n: db.LayoutToNetlist = field(repr=False)


def micron(value):
    return f"{value * 1e6:.4f}".rstrip("0").rstrip(".") + "u"


def _size_text(sizes):
    return " ".join(f"{key}={value}" if key == "ng" else f"{key}={micron(value)}" for key, value in sizes.items())


def _sizes(device):
    model = device.device_class().name
    found = {}
    for key, parameter in SIZES[model]:
        value = device.parameter(parameter)
        found[key] = round(value) if parameter == "NG" else value * 1e-6
    return found


def _described(device, schematic=None):
    if device is None:
        return "nothing"
    sizes = _size_text(_sizes(device))
    if schematic is not None:
        return f"{schematic.spelled('X' + device.name)} ({device.device_class().name} {sizes})"
    place = device.trans.disp
    return f"{device.device_class().name} {sizes} at ({place.x:g}, {place.y:g}) um"


def _net_name(net, schematic=None):
    if net is None:
        return "nothing"
    if schematic is not None:
        return schematic.spelled(net.name)
    return net.name or f"unlabelled net {net.expanded_name()}"


def _labels(net):
    return {label.upper() for label in (net.name or "").split(",") if label}


def _pin_ports(circuit, schematic):
    """A pin on the layout net labelled with each port's name, in the schematic's order."""
    problems = []
    for port in schematic.ports:
        found = [net for net in circuit.each_net() if port.upper() in _labels(net)]
        if len(found) != 1:
            problems.append(f"port {port} is labelled on {len(found)} layout nets, where it needs one")
            continue
        circuit.connect_pin(circuit.create_pin(port), found[0])
    if problems:
        raise ExtractError(f"{schematic.name}: " + "; ".join(problems))


def cross_reference(l2n, circuit, schematic):
    """Each layout device and net under its schematic name, or ExtractError naming what does not match."""
    _pin_ports(circuit, schematic)
    comparer = db.NetlistComparer()
    comparer.same_circuits(circuit, schematic.circuit)
    layout = circuit.netlist()
    for model in MODELS:
        ours, theirs = layout.device_class_by_name(model), schematic.netlist.device_class_by_name(model)
        if ours is not None and theirs is not None:
            comparer.same_device_classes(ours, theirs)
    reference = db.NetlistCrossReference()
    matched = comparer.compare(layout, schematic.netlist, reference)

    problems = []
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    for pair in reference.each_circuit_pair():
        for found in reference.each_device_pair(pair):
            if found.status() not in good:
                problems.append(f"device {_described(found.second(), schematic)} against layout "
                                f"{_described(found.first())}")
        for found in reference.each_net_pair(pair):
            if found.status() not in good:
                problems.append(f"net {_net_name(found.second(), schematic)} against layout "
                                f"{_net_name(found.first())}")
    if not matched and not problems:
        problems.append("the comparer matched no circuit pair")
    if problems:
        more = f"; and {len(problems) - SHOWN} more" if len(problems) > SHOWN else ""
        raise ExtractError(f"{schematic.name}: the layout does not match the schematic: "
                           + "; ".join(problems[:SHOWN]) + more)

    # labels that name another schematic net
    names = {net.name.upper() for net in schematic.circuit.each_net()}
    for net in circuit.each_net():
        other = reference.other_net_for(net)
        for label in sorted(_labels(net) & names):
            if other is None or other.name.upper() != label:
                problems.append(f"layout label {schematic.spelled(label)} lies on schematic net "
                                f"{_net_name(other, schematic)}")
    if problems:
        raise ExtractError(f"{schematic.name}: " + "; ".join(problems))

    # S and D, like the ends of an rppd, come out of the layout either way
    # round; the schematic's order is kept where the swap is all that differs.
    instances = []
    for wanted in schematic.circuit.each_device():
        device = reference.other_device_for(wanted)
        kind = device.device_class()
        model = kind.name
        nets = [schematic.spelled(reference.other_net_for(device.net_for_terminal(kind.terminal_id(terminal))).name)
                for terminal in TERMINALS[model]]
        drawn = [schematic.spelled(wanted.net_for_terminal(wanted.device_class().terminal_id(terminal)).name)
                 for terminal in TERMINALS[model]]
        if model in MOS and [nets[2], nets[1], nets[0], nets[3]] == drawn:
            nets = drawn
        if model == "rppd" and [nets[1], nets[0], nets[2]] == drawn:
            nets = drawn
        instances.append(Instance(schematic.spelled(f"X{wanted.name}"), model, tuple(nets), _sizes(device), device))
    nets = {schematic.spelled(net.name): reference.other_net_for(net) for net in schematic.circuit.each_net()}
    return Extraction(schematic.name, schematic.ports, instances, nets, l2n)


# ----------------------------------------------------------------- cells

def extract(gds, name, schematic_path):
    """Devices of cell name in a GDS file, one a schematic device, under the schematic's names."""
    schematic = read_schematic(schematic_path, name)
    layout, cell = read_cell(gds, name)
    l2n, circuit = extract_layout(layout, cell)
    return cross_reference(l2n, circuit, schematic)


def spice(extraction, source):
    lines = [f"* {extraction.name}.spice   devices of {extraction.name} extracted from its layout",
             f"* Generated by bafle/devices.py from {source}; do not edit.",
             f".subckt {extraction.name} {' '.join(extraction.ports)}"]
    lines += [instance.line() for instance in extraction.instances]
    lines.append(f".ends {extraction.name}")
    return "\n".join(lines) + "\n"
