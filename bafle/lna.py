# =============================================================================
# lna.py   small-signal model of the whole LNA
# =============================================================================

import dataclasses
import math
from pathlib import Path

import numpy as np

from bafle import bench, bias, gmid, passives, rf, spiral

PORT = 50.0
TYPICAL = bench.Corner()

# Spirals: name, first node, second node. vdd is an AC ground in every bench.
SPIRALS = (("l1", "n1", "g1"), ("lg", "g1", "gcold"), ("ls", "s1", "0"), ("l2", "n2", "o1"),
           ("l3", "n3", "g2"), ("l4", "n4", "o2"))
RESISTORS = (("rb", "ibias", "gcold"), ("rf", "o1", "nf"), ("rg2", "vr", "g2"), ("r1", "0", "n4"), ("r2", "0", "n2"))
CAPACITORS = (("cc1", "in", "n1"), ("cg", "gcold", "0"), ("cf", "nf", "g1"), ("cc2", "o1", "n3"),
              ("cg2", "vr", "0"), ("cc3", "o2", "out"), ("ck", "vc", "0"), ("cg3", "vg3", "0"),
              ("cg4", "vg4", "0"), ("c4", "f4", "g2"))
# Signal devices: drain, gate, source. M4 works in triode at zero VDS.
GATE_CAPACITANCES = {"cgs", "cgd", "cgg", "cdg", "cdd", "csg", "css"}
DEVICES = (("m1", "d1", "g1", "s1"), ("m1c", "o1", "vc", "d1"), ("m2", "d2", "g2", "0"),
           ("m3", "o2", "vg3", "d2"))
M4 = ("o2", "f4", "vg4")
# Bias nodes: the diode that sets each, and the resistor under it
DIODES = (("ibias", "mb", None), ("vc", "mk", "rk"), ("vr", "mr", None), ("vg3", "mg3", "rg3"), ("vg4", "mg4", None))
STABILITY_POINTS = 300              # the sp bench's 100 MHz steps over rf.STABILITY_BAND


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Parasitics:
    """Extracted parasitics held on the model, each keyed by the nets and elements of the model.

    ground holds farads from a net to AC ground, across farads between two nets, and series the
    ohms between an element's terminal on a net and that net.
    """
    ground: dict = dataclasses.field(default_factory=dict)
    across: dict = dataclasses.field(default_factory=dict)
    series: dict = dataclasses.field(default_factory=dict)


# ----------------------------------------------------------------- elements

@dataclasses.dataclass(frozen=True)
class Branch:
    """A two-terminal admittance y(omega) from a to b that is noisy as a passive part at temperature T."""
    name: str
    a: str
    b: str
    admittance: object
    noisy: bool = True


@dataclasses.dataclass(frozen=True)
class Transconductance:
    """Current gm (v(plus) - v(minus)) from drain to source, with drain noise 4 k T gamma gm."""
    name: str
    drain: str
    source: str
    plus: str
    minus: str
    gm: float
    gamma: float = 0.0


@dataclasses.dataclass(frozen=True)
class Transcapacitance:
    """Current j omega c v(control) out of node, an entry of a device's capacitance matrix with no mirror image."""
    name: str
    node: str
    control: str
    capacitance: float


@dataclasses.dataclass(frozen=True)
class Model:
    branches: tuple
    sources: tuple
    temperature: float          # K, of every noisy part
    nodes: tuple
    couplings: tuple = ()


def _capacitor(value):
    return lambda omega: 1j * omega * value


def _conductance(value):
    return lambda omega: value + 0j * omega


def _spiral(model):
    return lambda omega: 1 / spiral.series_impedance(model, omega)


def device_point(table, size, point, strength=1.0, capacitance=None):
    """Small-signal parameters of a device at its operating point, from the gm/ID tables.

    strength scales the device's current at that bias, as a mismatch of its threshold would.
    The drawn width is kept and the device is read at the gate voltage that carries the scaled
    current, so that its capacitances stay those of the drawn device. capacitance scales named
    capacitances that hold the gate's overlap (cgs, cgd, cgg, cdg, cdd, csg, css), as an error
    of the drawn length moves them.
    """
    length, finger = size["l_um"] * 1e-6, size["finger_um"] * 1e-6
    width = finger * size["fingers"]
    if strength == 1.0:
        item = table.operating_point(length, finger, point.vds, point.vsb, vgs=point.vgs, width=width)
    else:
        density = table.current_density(length, finger, point.vds, point.vsb, point.vgs)
        item = table.operating_point(length, finger, point.vds, point.vsb, width=width,
                                     current=strength * density * width)
    if not capacitance:
        return item
    unknown = sorted(set(capacitance) - GATE_CAPACITANCES)
    if unknown:
        raise ModelError(f"{unknown[0]} is not a gate capacitance ({', '.join(sorted(GATE_CAPACITANCES))})")
    return dataclasses.replace(item, **{name: getattr(item, name) * scale for name, scale in capacitance.items()})


def _device_point(tables, table, name, size, point, strength=1.0, capacitance=None):
    try:
        return device_point(tables[(size["kind"], table)], size, point, strength, capacitance)
    except gmid.GmidError as error:
        raise ModelError(f"{name.upper()}: {error}") from None


def table_corner(corner):
    """The gm/ID table of a corner's process and temperature."""
    try:
        return gmid.corner_key(corner.process, corner.temp)
    except gmid.GmidError as error:
        raise ModelError(str(error)) from None


def resistance(item, corner=TYPICAL):
    return passives.rppd_resistance(item["w_um"] * 1e-6, item["l_um"] * 1e-6, corner.res, corner.temp)


def capacitance(item, corner=TYPICAL):
    return item["instances"] * passives.cmim_capacitance(item["w_um"] * 1e-6, item["l_um"] * 1e-6, corner.cap,
                                                         corner.temp)


def resistor_scales(sizes, corner=TYPICAL):
    """Each bias resistor at a corner against typ and 27 C, from its own body and heads."""
    return {name: resistance(sizes["resistor"][name], corner) / resistance(sizes["resistor"][name])
            for name in bias.SCALED_RESISTORS}


# ----------------------------------------------------------------- assembly

def signal_device(name, drain, gate, source, item, gamma):
    """Branches, sources and couplings of a saturated device, its capacitances behind its gate resistance."""
    if not item.rg > 0:
        raise ModelError(f"{name.upper()}: the table gives no gate resistance")
    inner = f"{gate}_{name}"
    branches = [Branch(f"{name}_rg", gate, inner, _conductance(1 / item.rg)),
                Branch(f"{name}_gs", inner, source, _capacitor(item.cgs), False),
                Branch(f"{name}_gd", inner, drain, _capacitor(item.cgd), False),
                Branch(f"{name}_gb", inner, "0", _capacitor(max(item.cgg - item.cgs - item.cgd, 0.0)), False),
                Branch(f"{name}_db", drain, "0", _capacitor(item.cjd), False),
                Branch(f"{name}_sb", source, "0", _capacitor(item.cjs), False),
                Branch(f"{name}_ds", drain, source, _conductance(item.gds), False)]
    sources = [Transconductance(name, drain, source, inner, source, item.gm, gamma)]
    if source != "0":
        sources.append(Transconductance(f"{name}_b", drain, source, "0", source, item.gmb))

    # The branches mirror the gate row onto the drain and source rows. In saturation cdg lies
    # above cgd and csg below cgs, by 13 to 29 % in M1 and M1C, so the rest of each row is added.
    rows = ((drain, ((inner, -(item.cdg - item.cgd)), (drain, item.cdd - item.cgd), (source, -item.cds))),
            (source, ((inner, -(item.csg - item.cgs)), (drain, -item.csd), (source, item.css - item.cgs))))
    couplings = [Transcapacitance(f"{name}_{node}_{control}", node, control, value)
                 for node, row in rows if node != "0" for control, value in row if control != "0"]
    return branches, sources, couplings


def build(sizes, spirals, stack, tables, point, corner=TYPICAL, gamma=None, inductance_scale=1.0, metal_tc1=None,
          strengths=None, capacitances=None, load=None):
    """The LNA's small-signal model at an operating point of bias.operating_point.

    sizes are the checked tables of design/lna.toml, spirals the Spiral of each inductor, corner
    a bench.Corner and gamma the drain noise coefficient of the corner's process and temperature
    from gmid.noise_coefficient. inductance_scale scales every spiral's Wheeler inductance, as
    lscale does in inductor2, and metal_tc1 sets the spirals' resistance away from 27 C.
    strengths scales a device's current at its bias and capacitances its gate capacitances, for
    a mismatch sample. load is a Parasitics on the model's own nets and elements, such as the
    wiring of an extracted block. A series resistance moves every branch, source and coupling of
    the element's terminal onto an inner node behind it.
    """
    table = table_corner(corner)
    if gamma is None or not 0 < gamma < 10:
        raise ModelError(f"the drain noise coefficient is missing or out of range, got {gamma!r}")
    strengths, capacitances = strengths or {}, capacitances or {}
    parasitics, inner = _parasitic_parts(load)
    branches, sources = [], []

    def at(element, net):
        return inner.get((element, net), net)

    for name, a, b in SPIRALS:
        if name not in spirals:
            raise ModelError(f"spiral {name} is missing")
        model = spiral.pi_model(spirals[name], stack, inductance_scale=inductance_scale, temperature=corner.temp,
                                metal_tc1=metal_tc1)
        a, b = at(name, a), at(name, b)
        branches.append(Branch(name, a, b, _spiral(model)))
        branches.append(Branch(f"{name}_a", a, "0", _capacitor(model.shunt), False))
        branches.append(Branch(f"{name}_b", b, "0", _capacitor(model.shunt), False))
        branches.append(Branch(f"{name}_x", a, b, _capacitor(model.across), False))
    for name, a, b in RESISTORS:
        branches.append(Branch(name, at(name, a), at(name, b),
                               _conductance(1 / resistance(sizes["resistor"][name], corner))))
    for name, a, b in CAPACITORS:
        branches.append(Branch(name, at(name, a), at(name, b),
                               _capacitor(capacitance(sizes["capacitor"][name], corner)), False))

    def look(name):
        size = sizes["device"][name]
        return _device_point(tables, table, name, size, point.devices[name], strengths.get(name, 1.0),
                             capacitances.get(name))

    # signal devices
    couplings = []
    for name, drain, gate, source in DEVICES:
        parts = signal_device(name, at(name, drain), at(name, gate), at(name, source), look(name), gamma)
        branches += parts[0]
        sources += parts[1]
        couplings += parts[2]

    # M4 at zero VDS: a channel conductance, taken at the table's least VDS, and half of Cgg on each side
    m4 = sizes["device"]["m4"]
    m4_point = point.devices.get("m4")
    if m4_point is None:
        raise ModelError("the operating point holds no M4")
    item = _device_point(tables, table, "m4", m4, m4_point)
    source, drain, gate = (at("m4", net) for net in M4)
    branches += [Branch("m4_ds", source, drain, _conductance(item.gds)),
                 Branch("m4_gs", gate, source, _capacitor(item.cgg / 2), False),
                 Branch("m4_gd", gate, drain, _capacitor(item.cgg / 2), False),
                 Branch("m4_db", drain, "0", _capacitor(item.cjd), False),
                 Branch("m4_sb", source, "0", _capacitor(item.cjs), False)]

    # bias nodes: the diodes' small-signal conductance, with RK and RG3 under MK and MG3
    resistors = {name: resistance(sizes["resistor"][name], corner) for name in ("rk", "rg3")}
    for node, name, under in DIODES:
        conductance = look(name).gm
        if under:
            conductance = 1 / (1 / conductance + resistors[under])
        branches.append(Branch(f"{name}_diode", at(name, node), "0", _conductance(conductance)))
        branches.append(Branch(f"{name}_gate", at(name, node), "0", _capacitor(look(name).cgg), False))

    branches += parasitics
    nodes = sorted(({node for item in branches for node in (item.a, item.b)} |
                    {node for item in sources for node in (item.drain, item.source, item.plus, item.minus)})
                   - {"0"})
    for port in ("in", "out"):
        if port not in nodes:
            raise ModelError(f"the model has no node {port}")
    return Model(tuple(branches), tuple(sources), corner.temp + 273.15, tuple(nodes), tuple(couplings))


# ----------------------------------------------------------------- parasitics

def nets():
    """The schematic's nets that the model draws as nodes, vdd and vss being its AC ground."""
    found = {node for _, a, b in SPIRALS + RESISTORS + CAPACITORS for node in (a, b)}
    found |= {node for _, *terminals in DEVICES for node in terminals}
    found |= set(M4) | {node for node, _, _ in DIODES}
    return found - {"0"}


def elements():
    """Every element of the model by name, with the nets that its terminals sit on, "0" for a supply."""
    found = {name: {a, b} for name, a, b in SPIRALS + RESISTORS + CAPACITORS}
    found.update({name: set(terminals) for name, *terminals in DEVICES})
    found["m4"] = set(M4)
    found.update({name: {node} for node, name, _ in DIODES})
    return found


def _value(value, where, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ModelError(f"the fixed load {where} must be a {unit} of zero or more, got {value!r}")
    return float(value)


def _pair(key, kind):
    if not (isinstance(key, tuple) and len(key) == 2 and all(isinstance(item, str) and item for item in key)):
        raise ModelError(f"the fixed load's {kind} entry {key!r} is not a pair of names")
    return key


def _checked(load):
    """The three parts of a Parasitics with every key and value checked, nets outside the model kept."""
    if load is None:
        load = Parasitics()
    if not isinstance(load, Parasitics):
        raise ModelError(f"a fixed load is a lna.Parasitics, got {type(load).__name__}")
    for kind in ("ground", "across", "series"):
        if not isinstance(getattr(load, kind), dict):
            raise ModelError(f"the fixed load's {kind} part is not a dict")

    ground = {}
    for net, value in load.ground.items():
        if not (isinstance(net, str) and net):
            raise ModelError(f"the fixed load names {net!r}, which is no net name")
        ground[net] = _value(value, f"on {net}", "capacitance")

    across = {}
    for key, value in load.across.items():
        first, second = _pair(key, "across")
        if first == second:
            raise ModelError(f"the fixed load names {first} twice across")
        across[key] = _value(value, f"across {first} and {second}", "capacitance")

    series, known, drawn = {}, elements(), nets()
    for key, value in load.series.items():
        element, net = _pair(key, "series")
        if element not in known:
            raise ModelError(f"the fixed load names {element!r}, which is no element of the model")
        if (net in drawn or net == "0") and net not in known[element]:
            raise ModelError(f"the fixed load names {element} on {net}, where it has no terminal")
        series[key] = _value(value, f"in series with {element} on {net}", "resistance")
    return ground, across, series


def held_load(load):
    """A Parasitics split into what the model can hold and the rest, each as a Parasitics.

    A capacitor from a drawn net to one outside the model is held to ground on the drawn net,
    because every net outside the model is a bias or supply net at AC ground.
    """
    ground, across, series = _checked(load)
    drawn = nets()
    held, left = Parasitics(), Parasitics()
    for net, value in ground.items():
        (held if net in drawn else left).ground[net] = value
    for (first, second), value in across.items():
        inside = [net for net in (first, second) if net in drawn]
        if len(inside) == 2:
            held.across[first, second] = value
        elif inside:
            held.ground[inside[0]] = held.ground.get(inside[0], 0.0) + value
        else:
            left.across[first, second] = value
    for (element, net), value in series.items():
        (held if net in drawn or net == "0" else left).series[element, net] = value
    return held, left


def _parasitic_parts(load):
    """The Branches of a Parasitics and the inner node of each terminal behind a series resistance."""
    ground, across, series = _checked(load)
    drawn = nets()
    for net in list(ground) + [net for pair in across for net in pair] + [net for _, net in series if net != "0"]:
        if net not in drawn:
            raise ModelError(f"the fixed load names {net!r}, which is no net that the model draws")

    branches, inner = [], {}
    for net, value in sorted(ground.items()):
        branches.append(Branch(f"load_{net}", net, "0", _capacitor(value), False))
    for (first, second), value in sorted(across.items()):
        branches.append(Branch(f"load_{first}_{second}", first, second, _capacitor(value), False))

    # a zero resistance leaves the terminal on its net, as no inner node is needed
    for (element, net), value in sorted(series.items()):
        if value > 0:
            inner[element, net] = f"{net}@{element}"
            branches.append(Branch(f"{element}_series_{net}", net, inner[element, net], _conductance(1 / value)))
    return branches, inner


def load_branches(load):
    """The Branches of a Parasitics: its capacitors, and a noisy resistor in front of each series terminal."""
    return _parasitic_parts(load)[0]


def biased_design(design, load):
    """The sized design with a load's series resistance under M1's source added to Ls's DC resistance.

    M1's bias is set at its gate, so the drop across a resistance under its source lowers its
    current as Ls's own resistance does. A drop across any other series resistance only moves a
    drain or a bias node, which the operating point leaves out.
    """
    _, _, series = _checked(load)
    extra = sum(series.get(key, 0.0) for key in (("m1", "s1"), ("ls", "s1")))
    if not extra:
        return design
    return dataclasses.replace(design, source_resistance=design.source_resistance + extra)


# ----------------------------------------------------------------- solving

def _matrix(model, omega):
    index = {node: k for k, node in enumerate(model.nodes)}
    size = len(model.nodes)
    matrix = np.zeros((size, size), dtype=complex)

    def stamp(row, column, value):
        if row != "0" and column != "0":
            matrix[index[row], index[column]] += value

    for item in model.branches:
        y = item.admittance(omega)
        stamp(item.a, item.a, y)
        stamp(item.b, item.b, y)
        stamp(item.a, item.b, -y)
        stamp(item.b, item.a, -y)
    for item in model.sources:
        for row, sign_row in ((item.drain, 1), (item.source, -1)):
            stamp(row, item.plus, sign_row * item.gm)
            stamp(row, item.minus, -sign_row * item.gm)
    for item in model.couplings:
        stamp(item.node, item.control, 1j * omega * item.capacitance)
    return matrix, index


@dataclasses.dataclass(frozen=True)
class Response:
    frequency: np.ndarray
    s11: np.ndarray
    s21: np.ndarray
    s12: np.ndarray
    s22: np.ndarray
    noise_factor: np.ndarray

    @property
    def nf_db(self):
        return 10 * np.log10(self.noise_factor)


def solve(model, frequency):
    """S-parameters between 50 ohm ports and the noise factor from a 50 ohm source at 290 K."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.size == 0 or np.any(frequency <= 0):
        raise ModelError("frequencies must be positive")
    s = np.zeros((4, frequency.size), dtype=complex)
    factor = np.zeros(frequency.size)
    for k, f in enumerate(frequency):
        omega = 2 * math.pi * f
        matrix, index = _matrix(model, omega)
        first, second = index["in"], index["out"]
        matrix[first, first] += 1 / PORT
        matrix[second, second] += 1 / PORT
        try:
            impedance = np.linalg.inv(matrix)
        except np.linalg.LinAlgError:
            raise ModelError(f"the model is singular at {f / 1e9:g} GHz") from None

        # a source of 1 V EMF behind 50 ohm drives 1/50 A into its port
        s[0, k] = 2 * impedance[first, first] / PORT - 1
        s[1, k] = 2 * impedance[second, first] / PORT
        s[2, k] = 2 * impedance[first, second] / PORT
        s[3, k] = 2 * impedance[second, second] / PORT - 1

        # noise at the output from every source, against the source resistor's at 290 K
        def transfer(a, b):
            return (impedance[second, index[a]] if a != "0" else 0) - (impedance[second, index[b]] if b != "0" else 0)

        thermal = 4 * rf.BOLTZMANN * model.temperature
        circuit = 0.0
        for item in model.branches:
            if item.noisy:
                circuit += abs(transfer(item.a, item.b)) ** 2 * thermal * max(item.admittance(omega).real, 0.0)
        for item in model.sources:
            if item.gamma:
                circuit += abs(transfer(item.drain, item.source)) ** 2 * thermal * item.gamma * item.gm
        reference = abs(impedance[second, first]) ** 2 * 4 * rf.BOLTZMANN * rf.T0 / PORT
        factor[k] = 1 + circuit / reference
    return Response(frequency, s[0], s[1], s[2], s[3], factor)


# ----------------------------------------------------------------- the design as drawn

def predict(sizes, spirals, stack, tables, design, choices, corner=TYPICAL, frequency=None, gamma=None, point=None,
            inductance_scale=1.0, strengths=None, capacitances=None, load=None):
    """Response of the sized design at a bench.Corner, its operating point taken from the tables.

    strengths scales each named device's current at its bias, in the operating point and in the
    small-signal model alike, and capacitances scales a device's gate capacitances. load is a
    Parasitics, as build takes it, and a point that is not given is taken on biased_design.
    """
    if gamma is None:
        raise ModelError("the drain noise coefficient is missing")
    table = table_corner(corner)
    vdd = corner.vdd
    if point is None:
        point = bias.operating_point(biased_design(design, load), tables, table, vdd,
                                     resistor_scales=resistor_scales(sizes, corner), strengths=strengths)

    # M4 sits at zero VDS, which the tables reach only at their least VDS
    points = dict(point.devices)
    points["m4"] = bias.DevicePoint(current=0.0, vgs=point.nodes["o2"] - point.nodes["vg4"], vds=0.05,
                                    vsb=max(vdd - point.nodes["o2"], 0.0), vdsat=0.0, gm_id=0.0)
    point = dataclasses.replace(point, devices=points)
    model = build(sizes, spirals, stack, tables, point, corner, gamma, inductance_scale, choices.metal_tc1, strengths,
                  capacitances, load)
    if frequency is None:
        frequency = np.linspace(rf.BAND[0], rf.BAND[1], rf.BAND_POINTS)
    return solve(model, frequency)


def stability_frequencies():
    """The points of the sp bench's stability sweep, 100 MHz apart over rf.STABILITY_BAND."""
    return np.linspace(*rf.STABILITY_BAND, STABILITY_POINTS)


def mu_min(response):
    """The least Edwards-Sinsky mu of a response taken on stability_frequencies, as lna_sp_post.py reads it."""
    expected = stability_frequencies()
    if response.frequency.shape != expected.shape or not np.allclose(response.frequency, expected, rtol=1e-9,
                                                                      atol=0):
        raise ModelError("mu_min takes a response on the sp bench's own stability points")
    return rf.mu_min(response.frequency, response.s11, response.s21, response.s12, response.s22)


def simulated(sp_folder, noise_folder):
    """ngspice's sp and noise benches, read from the files that they write, as a Response."""
    names = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
    band = rf.read_wrdata((Path(sp_folder) / "sp_band.txt").read_text(), names)
    noise = rf.read_wrdata((Path(noise_folder) / "noise_band.txt").read_text(), ("inoise_spectrum",))
    if not np.allclose(band["frequency"], noise["frequency"]):
        raise rf.RfError("the sp and noise benches were not taken on the same frequencies")
    return Response(band["frequency"], band["s_1_1"], band["s_2_1"], band["s_1_2"], band["s_2_2"],
                    rf.noise_factor(noise["inoise_spectrum"]))


def compared(sizes, spirals, stack, tables, design, choices, corner, gamma, folder):
    """The model's response at a locked corner, and ngspice's sp and noise benches run under folder."""
    predicted = predict(sizes, spirals, stack, tables, design, choices, corner, gamma=gamma)
    folder = Path(folder)
    bench.run("benches/lna_sp.sp", corner, folder / "lna_sp")
    bench.run("benches/lna_noise.sp", corner, folder / "lna_noise")
    response = simulated(folder / "lna_sp", folder / "lna_noise")
    if not np.allclose(response.frequency, predicted.frequency):
        raise rf.RfError("the benches and the model were not taken on the same frequencies")
    return predicted, response


def agreement(predicted, simulated):
    """The largest difference between the model and ngspice over the band, in dB, for S21, S11 and NF."""
    pairs = {"S21": (rf.decibels(predicted.s21), rf.decibels(simulated.s21)),
             "S11": (rf.reflection_db(predicted.s11), rf.reflection_db(simulated.s11)),
             "NF": (predicted.nf_db, simulated.nf_db)}
    return {name: float(np.max(np.abs(model - spice))) for name, (model, spice) in pairs.items()}
