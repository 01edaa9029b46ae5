# =============================================================================
# spread.py   LNA figures at their own 3-sigma mismatch points
# =============================================================================

import dataclasses
import math

from bafle import bias, lna, mismatch, sizing

# Devices whose mismatch sets a branch current: MB to M1, MN into MP1 and its outputs, MR to M2
MIRROR_DEVICES = ("mb", "m1", "mn", "mp1", "mp2", "mp3", "mp4", "mp5", "mr", "m2")
STEP = 0.01                 # ln of a device's strength for the central differences
POINT = 3.0                 # sigmas


class SpreadError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Spread:
    figure: str
    sense: str              # min or max: the side on which the figure's row is missed
    nominal: float
    sigma: float
    shifts: dict            # device: ln of its strength at the figure's 3-sigma point
    at_point: float         # the figure with the model run at that point


def _checked_sigmas(sigmas):
    if not sigmas:
        raise SpreadError("no device sigma is given")
    for name, value in sigmas.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SpreadError(f"the sigma of {name} must be a finite number of zero or more, got {value!r}")
    return dict(sigmas)


def gradients(evaluate, names, step=STEP):
    """d figure / d ln(strength) of each named device, by central differences of evaluate.

    evaluate takes {device: strength} and returns {figure: value}.
    """
    if not step > 0:
        raise SpreadError(f"the step must be positive, got {step!r}")
    found = {}
    for name in names:
        up, down = evaluate({name: math.exp(step)}), evaluate({name: math.exp(-step)})
        for figure in up:
            if figure not in down:
                raise SpreadError(f"figure {figure} is missing from one side of {name}'s difference")
            found.setdefault(figure, {})[name] = (up[figure] - down[figure]) / (2 * step)
    return found


def sigma(gradient, sigmas):
    """A figure's sigma: its gradient against every device's sigma, summed in quadrature."""
    sigmas = _checked_sigmas(sigmas)
    missing = [name for name in gradient if name not in sigmas]
    if missing:
        raise SpreadError(f"no sigma is given for {', '.join(missing)}")
    return math.sqrt(sum((gradient[name] * sigmas[name]) ** 2 for name in gradient))


def worst_shifts(gradient, sigmas, sense, points=POINT):
    """Each device's shift at the point, points sigmas out, where a linear figure moves furthest towards its row.

    For a figure with a least value (sense min) the point lowers it, for one with a greatest value
    (sense max) it raises it. Every device moves by its sigma squared times its gradient over the
    figure's sigma, so a device shared by two branches is counted once.
    """
    if sense not in ("min", "max"):
        raise SpreadError(f"sense must be min or max, got {sense!r}")
    total = sigma(gradient, sigmas)
    if total == 0:
        return {name: 0.0 for name in gradient}
    sign = -1.0 if sense == "min" else 1.0
    return {name: sign * points * sigmas[name] ** 2 * gradient[name] / total for name in gradient}


def spreads(evaluate, sigmas, senses, points=POINT, step=STEP):
    """Each figure of senses ({figure: min or max}) at nominal, its sigma and its value at its own point."""
    sigmas = _checked_sigmas(sigmas)
    nominal = evaluate({})
    missing = [figure for figure in senses if figure not in nominal]
    if missing:
        raise SpreadError(f"the model gives no {', '.join(missing)}")
    found = gradients(evaluate, tuple(sigmas), step)
    result = {}
    for figure, sense in senses.items():
        shifts = worst_shifts(found[figure], sigmas, sense, points)
        value = evaluate({name: math.exp(shift) for name, shift in shifts.items()})[figure]
        result[figure] = Spread(figure, sense, nominal[figure], sigma(found[figure], sigmas), shifts, value)
    return result


def worst(values, sense):
    """The key whose value lies furthest towards a row of this sense (the least for min, the greatest for max).

    Ties go to the first key, so the pick does not depend on the order of equal values.
    """
    if sense not in ("min", "max"):
        raise SpreadError(f"sense must be min or max, got {sense!r}")
    if not values:
        raise SpreadError("no value is given")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpreadError(f"the value at {name} must be a finite number, got {value!r}")
    pick = min if sense == "min" else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


# ----------------------------------------------------------------- the LNA

LENGTH = ".length"           # suffix of the variable that holds a device's length error


def _bias(design, point, length_tables, name):
    if name not in design.devices or name not in point.devices:
        raise SpreadError(f"{name} is not a device of the design and its operating point")
    device, at = design.devices[name], point.devices[name]
    if device.kind not in length_tables:
        raise SpreadError(f"no length table of the {device.kind}")
    return length_tables[device.kind], device.length, device.finger_width, at.vds, at.vsb, at.vgs


def length_slopes(design, point, length_tables, names=MIRROR_DEVICES):
    """dln/dL of each named device's current and gate capacitances at its operating point, VGS held."""
    found = {}
    for name in names:
        found[name] = mismatch.length_slopes(*_bias(design, point, length_tables, name))
        found[name]["id"] = mismatch.length_sensitivity(*_bias(design, point, length_tables, name))
    return found


def device_sigmas(design, point, coefficients, length_tables, names=MIRROR_DEVICES, instances=None):
    """Relative sigma of each named device's current at its operating point, in two parts.

    The part under the device's name is its threshold, mobility and width mismatch, and the part
    under its name with LENGTH is the error of its drawn length. coefficients and length_tables
    are keyed by nmos and pmos; instances gives the repeated instances of a device that is split,
    one where it is not named.
    """
    instances = instances or {}
    found = {}
    for name in names:
        sensitivity = mismatch.length_sensitivity(*_bias(design, point, length_tables, name))
        device, at = design.devices[name], point.devices[name]
        if device.kind not in coefficients:
            raise SpreadError(f"no mismatch coefficients of the {device.kind}")
        count = instances.get(name, 1)
        total = mismatch.current_sigma(coefficients[device.kind], at.gm_id, device.width, device.length,
                                       sensitivity, count)
        length = mismatch.length_sigma(coefficients[device.kind], sensitivity, count)
        found[name] = math.sqrt(max(total ** 2 - length ** 2, 0.0))
        found[name + LENGTH] = length
    return found


def device_totals(sigmas):
    """Each device's whole current sigma from its two parts."""
    return {name: math.sqrt(value ** 2 + sigmas.get(name + LENGTH, 0.0) ** 2)
            for name, value in sigmas.items() if not name.endswith(LENGTH)}


def device_changes(shifts, slopes):
    """Device strengths and gate capacitance scales from the strengths of the variables of device_sigmas.

    A length error moves the current by its slope times the error, and each gate capacitance by
    that capacitance's own slope, both from length_slopes.
    """
    strengths, capacitances = {}, {}
    for variable, strength in shifts.items():
        name = variable.removesuffix(LENGTH)
        strengths[name] = strengths.get(name, 1.0) * strength
        if variable.endswith(LENGTH):
            slope = slopes.get(name, {})
            if not slope.get("id"):
                raise SpreadError(f"no length slope of {name}")
            error = math.log(strength) / slope["id"]
            capacitances[name] = {field: math.exp(value * error) for field, value in slope.items() if field != "id"}
    return strengths, capacitances


def lna_figures(design, sizes, spirals, stack, tables, choices, gamma, corner=lna.TYPICAL, slopes=None, load=None):
    """A function of the variables' strengths that gives the model's band figures and IDD at a corner.

    load is a lna.Parasitics held on the model in every evaluation.
    """
    design = lna.biased_design(design, load)
    table = lna.table_corner(corner)
    scales = lna.resistor_scales(sizes, corner)
    slopes = slopes or {}

    def evaluate(shifts):
        strengths, capacitances = device_changes(shifts, slopes)
        point = bias.operating_point(design, tables, table, corner.vdd, resistor_scales=scales, strengths=strengths)
        response = lna.predict(sizes, spirals, stack, tables, design, choices, corner, gamma=gamma, point=point,
                               strengths=strengths, capacitances=capacitances, load=load)
        figures = sizing.band_figures(response)
        figures["idd_ma"] = point.idd * 1e3
        return figures

    return evaluate


def mismatch_spreads(design, sizes, spirals, stack, tables, choices, gamma, senses, build_folder, design_path,
                     found=None):
    """The committed design's device sigmas at tt and each predicted row's figure at its own 3-sigma point."""
    point = bias.operating_point(design, tables, "tt_27", choices.vdd)
    found = found or mismatch.characterise(build_folder, jobs=2, design_path=design_path,
                                           drain_voltage=point.nodes["d1"])
    coefficients = {kind: mismatch.fitted(found.fits[kind], found.kit[kind]) for kind in found.fits}
    sigmas = device_sigmas(design, point, coefficients, found.length_tables)
    slopes = length_slopes(design, point, found.length_tables)
    evaluate = lna_figures(design, sizes, spirals, stack, tables, choices, gamma, slopes=slopes)
    return found, point, sigmas, spreads(evaluate, sigmas, senses)


def format_spreads(point, sigmas, figures):
    lines = [f"Device current sigma at tt, 27 C and {point.vdd:g} V, from the fitted A_VT and A_beta and the kit's "
             f"length and width sigmas", f"{'device':<8}{'ID uA':>9}{'gm/ID':>8}{'sigma %':>9}{'of length %':>13}"]
    for name, value in device_totals(sigmas).items():
        item = point.devices[name]
        lines.append(f"{name.upper():<8}{item.current * 1e6:>9.1f}{item.gm_id:>8.2f}{value * 100:>9.2f}"
                     f"{sigmas[name + LENGTH] * 100:>13.2f}")
    lines += ["", "Each predicted figure at tt, nominal and at its own 3-sigma point over the mirrors",
              f"{'figure':<14}{'nominal':>10}{'sigma':>8}{'3 sigma':>10}  largest moves at the point"]
    for figure, item in figures.items():
        moves = sorted(item.shifts.items(), key=lambda pair: -abs(pair[1]))[:3]
        lines.append(f"{figure:<14}{item.nominal:>10.2f}{item.sigma:>8.3f}{item.at_point:>10.2f}  "
                     + ", ".join(f"{name.upper()} {100 * (math.exp(shift) - 1):+.1f} %" for name, shift in moves))
    return "\n".join(lines)
