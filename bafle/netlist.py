# =============================================================================
# netlist.py   schematic netlists and the spiral model from templates
# =============================================================================

from pathlib import Path

import jinja2

from . import bench
from . import design as designs
from . import ngspice
from . import rf
from . import spiral as spirals
from . import stack as stacks
from .values import positive

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def _um(value):
    return f"{value * 1e6:.6g}"


def spiral_netlist(name, spiral, source, scale=None):
    """The spiral's cell; a scale of its Wheeler inductance goes on the instance as lscale only when given."""
    cell = designs.cell_name(name)
    lscale = None if scale is None else _number(float(positive("inductance scale", scale, spirals.SpiralError)))
    return _environment().get_template("spiral.spice.j2").render(
        cell=cell, name=name, source=source, w=_um(spiral.width), s=_um(spiral.space), d=_um(spiral.diameter),
        nr_r=spiral.turns, lscale=lscale)


def inductor_model(stack, stack_name, metal_tc1, tc_source):
    """models/inductor2.lib from the stack, with the metal's tc1 and the file that gives it."""
    spirals.metal_factor(spirals.NOMINAL_TEMP, metal_tc1)
    f1, f2 = spirals.SKIN_FIT
    values = {
        "rsh2": stack.sheet("TopMetal2"), "rsh1": stack.sheet("TopMetal1"), "rvia": stack.via_resistance("TopVia2"),
        "thick2": stack.thickness("TopMetal2"), "cplate": stack.permittance("TopMetal2"),
        "cfringe": stacks.fringe_per_length(stack, "TopMetal2"), "cover": stack.between("TopMetal1", "TopMetal2"),
        "smin": spirals.MIN_SPACE, "smargin": spirals.SPACE_MARGIN, "fmargin": spirals.FEED_GAP_MARGIN,
        "margin": spirals.MARGIN, "vsize": spirals.VIA_SIZE, "vspace": spirals.VIA_SPACE,
        "vencl": spirals.VIA_ENCLOSURE, "f1": f1, "f2": f2,
    }
    text = {key: f"{value:.6e}" for key, value in values.items()}
    return _environment().get_template("inductor2.lib.j2").render(
        stack=stack_name, f1_ghz=f"{f1 / 1e9:g}", f2_ghz=f"{f2 / 1e9:g}", tcmetal=f"{metal_tc1:.6e}",
        tc_source=tc_source, **text)


# ----------------------------------------------------------------- LNA

def _number(value):
    return f"{value:.6g}"


def lna_design(design, choices, spiral_table, source, form, gm_ids, idd, notes):
    """design/lna.toml from a sized bias.Design, with each device's predicted gm/ID and IDD at tt, and
    the comment lines of notes."""
    spirals_out = [{"name": name, "w": _number(item.width * 1e6), "s": _number(item.space * 1e6),
                    "d": _number(item.diameter * 1e6), "nr_r": item.turns} for name, item in spiral_table.items()]
    table = designs.sizes_table(design, choices, gm_ids)
    devices = [{"name": name, **{key: _number(value) if isinstance(value, float) else value
                                 for key, value in item.items()}} for name, item in table["device"].items()]
    resistors = [{"name": name, **{key: _number(value) for key, value in item.items()}}
                 for name, item in table["resistor"].items()]
    capacitors = [{"name": name, **{key: _number(value) if isinstance(value, float) else value
                                    for key, value in item.items()}} for name, item in table["capacitor"].items()]
    # full scale from ibias_nom as written, so that the file's two currents give the code exactly
    nominal = _number(design.ibias_nom * 1e6)
    full_scale = float(nominal) * design.ibias_full_scale / design.ibias_nom
    return _environment().get_template("lna.toml.j2").render(
        source=source, vdd=_number(choices.vdd), form=form, ibias_nom_ua=nominal,
        ibias_full_scale_ua=f"{full_scale:.12g}", code=choices.code,
        mirror_ratio=design.mirror_ratio, idd_nom_ma=_number(designs.stepped(idd * 1e3, designs.IDD_STEP_MA)),
        notes=notes, spirals=spirals_out, devices=devices, resistors=resistors, capacitors=capacitors)


CELLS = {"lna": "schematic of the LNA and its bias input",
         "lna_bias": "the LNA's bias input alone, for the DAC's benches"}


def lna_netlist(sizes, source, cell="lna"):
    """netlist/lna.spice, or netlist/lna_bias.spice, from the checked tables of design/lna.toml."""
    if cell not in CELLS:
        raise designs.DesignError(f"the LNA template draws {' and '.join(CELLS)}, not {cell!r}")
    devices = {name: {"w": _number(item["finger_um"] * item["fingers"]), "l": _number(item["l_um"]),
                      "ng": item["fingers"]} for name, item in sizes["device"].items()}
    resistors = {name: {"w": _number(item["w_um"]), "l": _number(item["l_um"])}
                 for name, item in sizes["resistor"].items()}
    capacitors = {name: {"w": _number(item["w_um"]), "l": _number(item["l_um"]), "instances": item["instances"]}
                  for name, item in sizes["capacitor"].items()}
    return _environment().get_template("lna.spice.j2").render(
        cell=cell, title=CELLS[cell], source=source, d=devices, r=resistors, c=capacitors)


# Stacked and bias devices whose VDS the dc bench holds above VDSsat: name and instance path.
# Each VDS is the device's own, read inside it, so that on an extraction with resistance the
# wiring's IR drops count against it. M4 is left out, because it works in triode at zero VDS
# by design.
DC_DEVICES = (
    ("m1", "xdut.xm1"), ("m1c", "xdut.xm1c"), ("m2", "xdut.xm2"), ("m3", "xdut.xm3"),
    ("mb", "xdut.xmb"), ("mbc", "xdut.xmbc"), ("mn", "xdut.xmn"), ("mnc", "xdut.xmnc"),
    ("mr", "xdut.xmr"), ("mrc", "xdut.xmrc"), ("mk", "xdut.xmk"), ("mg3", "xdut.xmg3"), ("mg4", "xdut.xmg4"),
    ("mp1", "xdut.xmp1"), ("mp2", "xdut.xmp2"), ("mp3", "xdut.xmp3"), ("mp4", "xdut.xmp4"), ("mp5", "xdut.xmp5"),
)


BIAS_NODES = (("ibias", "ibias"), ("vc", "xdut.vc"), ("vr", "xdut.vr"), ("vg3", "xdut.vg3"), ("vg4", "xdut.vg4"),
              ("d1", "xdut.d1"), ("d2", "xdut.d2"))


def _voltage(net):
    return "0" if net == "0" else f"v({net})"


def lna_dc_bench(sizes, source):
    """benches/lna_dc.sp; the model gives a PMOS's VDS as a magnitude, as it gives its VDSsat."""
    devices = []
    for name, path in DC_DEVICES:
        kind = sizes["device"][name]["kind"]
        model = f"n.{path}.nsg13_lv_{kind}"
        devices.append({"name": name, "model": model, "vds": f"abs(@{model}[vds])"})
    return _environment().get_template("lna_dc.sp.j2").render(
        source=source, ibias_nom=f"{sizes['ibias_nom_ua']:.6g}u",
        ibias_full_scale=f"{sizes['ibias_full_scale_ua']:.9g}u", devices=devices)


def lna_op_deck(sizes):
    """A deck that prints ID, VGS, VDS and VDSsat of every device that the dc bench holds."""
    lines = ["* lna_op.sp   operating point of the LNA's stacked and bias devices", "Vdd vdd 0 {vdd}",
             f"Ibias 0 ibias dc {sizes['ibias_nom_ua']:.6g}u", "Rsource in 0 50", "Rload out 0 50",
             "Xdut in out vdd 0 ibias lna", ".control", "op"]
    for name, path in DC_DEVICES:
        for part in ("ids", "vgs", "vds", "vdss"):
            label = "id" if part == "ids" else part
            kind = sizes["device"][name]["kind"]
            lines.append(f"let {name}_{label} = abs(@n.{path}.nsg13_lv_{kind}[{part}])")
            lines.append(f"print {name}_{label}")
    for label, net in BIAS_NODES:
        lines += [f"let node_{label} = {_voltage(net)}", f"print node_{label}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_point(sizes, folder):
    """ID, VGS, VDS and VDSsat of every stacked and bias device from ngspice at tt."""
    deck = lna_op_deck(sizes)
    output = bench.run_text(deck, bench.Corner(), folder, "lna_op.sp")
    names = [f"{name}_{part}" for name, *_ in DC_DEVICES for part in ("id", "vgs", "vds", "vdss")]
    names += [f"node_{label}" for label, _ in BIAS_NODES]
    return ngspice.results(output, names)


def lna_rf_bench(template, sizes, source):
    """benches/lna_sp.sp or benches/lna_noise.sp, fed at ibias_nom."""
    return _environment().get_template(template).render(source=source, ibias_nom=f"{sizes['ibias_nom_ua']:.6g}u")


# Two-tone bench: beats to settle before the one saved, 2 ps samples (83 a period at 6 GHz)
IIP3_SETTLE_BEATS = 4
IIP3_STEP = 2e-12
IIP3_RELTOL = 1e-5


def lna_iip3_bench(sizes, source):
    """benches/lna_iip3.sp, two tones of rf.TONE_DBM each from a 50 ohm source, fed at ibias_nom."""
    low, high = rf.TONES
    beat = 1 / (high - low)
    return _environment().get_template("lna_iip3.sp.j2").render(
        source=source, ibias_nom=f"{sizes['ibias_nom_ua']:.6g}u", tone_dbm=f"{rf.TONE_DBM:g}",
        tone=_number(rf.source_amplitude(rf.TONE_DBM)), low=f"{low / 1e9:g}g", high=f"{high / 1e9:g}g",
        step=f"{IIP3_STEP * 1e12:g}p", settle_beats=IIP3_SETTLE_BEATS, settle=f"{IIP3_SETTLE_BEATS * beat * 1e9:g}n",
        stop=f"{(IIP3_SETTLE_BEATS + 1) * beat * 1e9:g}n", reltol=f"{IIP3_RELTOL:g}")


def lna_supply_bench(sizes, source):
    """benches/lna_supply.sp, an AC volt on vdd with both ports in 50 ohm, fed at ibias_nom."""
    low, high = rf.SUPPLY_BAND
    return _environment().get_template("lna_supply.sp.j2").render(
        source=source, ibias_nom=f"{sizes['ibias_nom_ua']:.6g}u", points=rf.SUPPLY_POINTS,
        low=f"{low / 1e6:g}meg", high=f"{high / 1e6:g}meg", band=f"{low / 1e6:g}-{high / 1e6:g} MHz")


# ----------------------------------------------------------------- views

def views(spiral_table, sizes, source, model_text, netlist_folder, bench_folder, model_folder):
    """{path: text} of every netlist, bench and model file that the design gives, in the order they are written."""
    netlist_folder, bench_folder, model_folder = Path(netlist_folder), Path(bench_folder), Path(model_folder)
    files = {netlist_folder / f"{designs.cell_name(name)}.spice": spiral_netlist(name, spiral, source)
             for name, spiral in spiral_table.items()}
    for cell in CELLS:
        files[netlist_folder / f"{cell}.spice"] = lna_netlist(sizes, source, cell)
    files[bench_folder / "lna_dc.sp"] = lna_dc_bench(sizes, source)
    for name in ("lna_sp", "lna_noise"):
        files[bench_folder / f"{name}.sp"] = lna_rf_bench(f"{name}.sp.j2", sizes, source)
    files[bench_folder / "lna_iip3.sp"] = lna_iip3_bench(sizes, source)
    files[bench_folder / "lna_supply.sp"] = lna_supply_bench(sizes, source)
    files[model_folder / "inductor2.lib"] = model_text
    return files


MOS_CAPACITANCES = ("cgg", "cdd", "css", "cjd", "cjs")

# Each MOS's terminal capacitances and its drain current, and the supply current
MOS_PARTS = MOS_CAPACITANCES + ("ids",)


def lna_point_deck(sizes, devices):
    """A deck that prints the terminal capacitances and current of the given MOS, (instance, kind) each, and IDD."""
    lines = ["* lna_caps.sp   terminal capacitances of the LNA's MOS at the operating point", "Vdd vdd 0 {vdd}",
             f"Ibias 0 ibias dc {sizes['ibias_nom_ua']:.6g}u", "Rsource in 0 50", "Rload out 0 50",
             "Xdut in out vdd 0 ibias lna", ".control", "op", "let idd = -i(vdd)", "print idd"]
    for instance, kind in devices:
        for part in MOS_PARTS:
            lines.append(f"let {instance}_{part} = abs(@n.xdut.{instance}.nsg13_lv_{kind}[{part}])")
            lines.append(f"print {instance}_{part}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_points(sizes, devices, folder):
    """cgg, cdd, css, cjd, cjs and ids of each MOS from ngspice at tt, keyed by (instance, part), and ("vdd", "idd")."""
    output = bench.run_text(lna_point_deck(sizes, devices), bench.Corner(), folder, "lna_caps.sp")
    names = [f"{instance}_{part}" for instance, _ in devices for part in MOS_PARTS]
    values = ngspice.results(output, names + ["idd"])
    found = {(instance, part): values[f"{instance}_{part}"] for instance, _ in devices for part in MOS_PARTS}
    found[("vdd", "idd")] = values["idd"]
    return found
