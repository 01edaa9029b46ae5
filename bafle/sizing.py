# =============================================================================
# sizing.py   RF elements of the LNA chosen with optuna
# =============================================================================

import dataclasses
import math
import re
import tomllib

import numpy as np

from bafle import bias, gmid, headroom, lna, netlist, rf, spiral, synthesis
from bafle import design as designs

# Free variables: name, least, greatest. Inductances in henry are synthesised into spirals.
SPIRAL_RANGES = {"l1": (0.2e-9, 2.5e-9), "lg": (0.5e-9, 4.0e-9), "ls": (0.1e-9, 1.0e-9),
                 "l2": (0.8e-9, 6.0e-9), "l3": (0.3e-9, 3.0e-9), "l4": (0.3e-9, 4.0e-9)}
ELEMENT_RANGES = {"rf": (150.0, 1500.0), "r1": (20.0, 160.0), "r2": (20.0, 150.0), "cc1": (0.3e-12, 4e-12),
                  "cf": (0.2e-12, 4e-12), "cc2": (0.3e-12, 4e-12), "c4": (0.05e-12, 3e-12), "cc3": (0.5e-12, 5e-12)}
M4_FINGERS = (1, 40)

# Room that the sizer leaves at tt for the corners and mismatch, in the unit of each figure
ROOM = {"s21_min_db": 1.5, "flatness_db": 0.5, "s11_max_db": 1.5, "nf_max_db": 0.7}
PREDICTED = tuple(ROOM) + ("idd_ma",)
ROUNDING = 1e-6


class SizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Sized:
    choices: bias.Choices
    spirals: dict
    design: bias.Design
    sizes: dict
    point: bias.OperatingPoint
    response: lna.Response
    figures: dict


# ----------------------------------------------------------------- one candidate

def band_figures(response):
    result = rf.band_figures(response.frequency, response.s11, response.s21, response.s22)
    result["nf_max_db"] = float(np.max(response.nf_db[rf.in_band(response.frequency)]))
    return result


def compared_figures(predicted, simulated):
    """Band figures of the model's response and of ngspice's, keyed model and ngspice."""
    return {"model": band_figures(predicted), "ngspice": band_figures(simulated)}


def evaluate(choices, spirals, tables, stack, gamma):
    """Size the bias for these elements and spirals, and predict the LNA at tt."""
    design = bias.size(choices, tables, spiral.dc_resistance(spirals["l2"], stack),
                       spiral.dc_resistance(spirals["l4"], stack), spiral.dc_resistance(spirals["ls"], stack))
    point = bias.operating_point(design, tables, bias.TABLE_CORNERS["tt"], choices.vdd)
    sizes = designs.sizes_table(design, choices)
    response = lna.predict(sizes, spirals, stack, tables, design, choices, gamma=gamma, point=point)
    figures = band_figures(response)
    figures["idd_ma"] = point.idd * 1e3
    return Sized(choices, spirals, design, sizes, point, response, figures)


# ----------------------------------------------------------------- rows of the specification

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str         # the bench figure without its bench, as the model names it
    sense: str          # min or max
    limit: float

    def margin(self, value):
        """How far a value lies inside the limit; negative where it misses."""
        return value - self.limit if self.sense == "min" else self.limit - value


def rows(limits):
    """The binding single-run rows of a limits table that the model predicts, and those it does not."""
    predicted, other = [], []
    for entry in limits.get("spec", []):
        if entry.get("stretch") or entry.get("samples"):
            continue
        figure = str(entry.get("figure", "")).split(".")[-1]
        for sense in ("min", "max"):
            if sense in entry:
                limit = entry[sense]
                if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
                    raise SizingError(f"row {entry.get('name')!r} has a {sense} that is not a number: {limit!r}")
                row = Row(str(entry.get("name")), figure, sense, float(limit))
                (predicted if figure in PREDICTED else other).append(row)
    if not predicted:
        raise SizingError("the limits hold no row that the model predicts")
    return predicted, other


def targets(predicted):
    """The rows with the room of ROOM taken off, as the search aims at them."""
    result = []
    for row in predicted:
        if row.figure not in ROOM:
            continue
        room = ROOM[row.figure]
        result.append((row.figure, row.sense, row.limit + room if row.sense == "min" else row.limit - room))
    return tuple(result)


def shortfall(figures, targets):
    """How far each row misses its target, zero where it is met."""
    misses = {}
    for name, sense, limit in targets:
        value = figures[name]
        misses[name] = max(0.0, limit - value) if sense == "min" else max(0.0, value - limit)
    return misses


def cost(figures, targets):
    """Sum of the shortfalls, then a little reward for gain and noise once every row is met."""
    misses = shortfall(figures, targets)
    value = sum(misses.values()) - 0.02 * figures["s21_min_db"] + 0.02 * figures["nf_max_db"]
    return round(value / ROUNDING) * ROUNDING


def check_supply(predicted, design, tables):
    # IDD follows from the bias alone, so a supply row that it misses ends the sizing before the search
    point = bias.operating_point(design, tables, bias.TABLE_CORNERS["tt"], design.choices.vdd)
    for row in predicted:
        if row.figure == "idd_ma" and row.margin(point.idd * 1e3) < 0:
            raise SizingError(f"row {row.name} cannot be met: the bias draws {point.idd * 1e3:.2f} mA "
                              f"against {row.sense} {row.limit:g}, whatever the RF elements")


def check_rows(predicted, figures):
    """Refuses the search's best where it misses a row, naming the row that it misses furthest."""
    misses = [row for row in predicted if row.margin(figures[row.figure]) < 0]
    if misses:
        worst = min(misses, key=lambda row: row.margin(figures[row.figure]) / max(abs(row.limit), 1.0))
        raise SizingError(f"row {worst.name} cannot be met: best {figures[worst.figure]:.2f} "
                          f"against {worst.sense} {worst.limit:g}; no design was written")


def with_values(choices, values):
    """Choices with the elements and M4's fingers of one trial."""
    elements = dict(choices.elements)
    elements.update({name: values[name] for name in ELEMENT_RANGES})
    devices = dict(choices.devices)
    kind, length, finger, _ = devices["m4"]
    devices["m4"] = (kind, length, finger, int(values["m4"]))
    return dataclasses.replace(choices, elements=elements, devices=devices)


# ----------------------------------------------------------------- search

METHODS = ("tpe", "de")
LEAST = {"trials": 1, "seed": 0, "population": 5, "generations": 1, "workers": 1}
MAX_WORKERS = 8
NEEDED = {"tpe": ("trials", "seed"), "de": ("seed", "population", "generations", "workers")}


@dataclasses.dataclass(frozen=True)
class Search:
    method: str             # tpe or de
    trials: int             # candidates evaluated, population x (generations + 1) for de
    seed: int
    population: int = 0
    generations: int = 0
    workers: int = 1
    layout: bool = False    # every trial drawn and extracted, de only


def search_settings(data, trials=None, seed=None, method=None, population=None, generations=None, workers=None,
                    layout=None):
    """The search's method and settings, those given or else the sizing file's [search] values.

    Every setting that is given is checked, and those of the method chosen must be given.
    """
    table = data.get("search")
    if not isinstance(table, dict):
        raise SizingError("the sizing file has no table [search]")
    method = table.get("method", "tpe") if method is None else method
    if method not in METHODS:
        raise SizingError(f"search.method must be one of {', '.join(METHODS)}, got {method!r}")
    given = {"trials": trials, "seed": seed, "population": population, "generations": generations,
             "workers": workers}
    values = {}
    for key, value in given.items():
        value = table.get(key) if value is None else value
        if value is None and key not in NEEDED[method]:
            continue
        if isinstance(value, str) and re.fullmatch(r"-?\d+", value.strip()):
            value = int(value)
        if isinstance(value, bool) or not isinstance(value, int):
            raise SizingError(f"{key} must be a whole number, got {value!r}")
        if value < LEAST[key] or (key == "workers" and value > MAX_WORKERS):
            bounds = f"from 1 to {MAX_WORKERS}" if key == "workers" else f"of at least {LEAST[key]}"
            raise SizingError(f"{key} must be a whole number {bounds}, got {value!r}")
        values[key] = value
    layout = table.get("layout", False) if layout is None else layout
    if not isinstance(layout, bool):
        raise SizingError(f"search.layout must be true or false, got {layout!r}")
    if method == "tpe":
        if layout:
            raise SizingError("search.layout draws every trial in the evolution only; set method = \"de\"")
        return Search("tpe", values["trials"], values["seed"])
    return Search("de", values["population"] * (values["generations"] + 1), values["seed"], values["population"],
                  values["generations"], values["workers"], layout)


def new_study(seed):
    """An optuna study of the search: multivariate TPE from a fixed seed, quiet."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    return optuna.create_study(direction="minimize",
                               sampler=optuna.samplers.TPESampler(seed=seed, multivariate=True))


def suggest(trial):
    """One trial's values of the free variables, on logarithmic ranges."""
    values = {name: trial.suggest_float(name, low, high, log=True) for name, (low, high) in SPIRAL_RANGES.items()}
    values.update({name: trial.suggest_float(name, low, high, log=True)
                   for name, (low, high) in ELEMENT_RANGES.items()})
    values["m4"] = trial.suggest_int("m4", *M4_FINGERS)
    return values


def candidate(values, choices, library, tables, stack, gamma):
    """The sized candidate of one trial's values, or None where it gives no design."""
    try:
        spirals = {name: library.synthesize(values[name]).spiral for name in SPIRAL_RANGES}
        return evaluate(with_values(choices, values), spirals, tables, stack, gamma)
    except (synthesis.SynthesisError, bias.BiasError, gmid.GmidError, lna.ModelError):
        return None


# ----------------------------------------------------------------- the search's choices

CHOICE_DIGITS = 6


def _chosen_number(value):
    return float(f"{value:.{CHOICE_DIGITS}g}")


def choices_text(sized, trials, seed, finished, source, bias_chosen=False, method="tpe"):
    """design/lna_choices.toml: the values that the search chose, each to CHOICE_DIGITS digits.

    With bias_chosen the branch currents, the replica's fingers, the nominal code and the gm/ID
    of M1, M1C, M2 and M3 are written too. The method is written only for the evolution, and a
    file without one comes from TPE.
    """
    method_line = [] if method == "tpe" else [f'method  = "{method}"']
    lines = ["# " + "=" * 77, "# lna_choices.toml   LNA elements chosen by the search", "# " + "=" * 77,
             f"# Generated by `bafle size` from {source} and the gm/ID tables; do not edit.",
             "# `bafle design` rebuilds design/lna.toml from these values without the search.", "",
             "[search]", *method_line, f"trials  = {trials}", f"seed    = {seed}", f"designs = {finished}"
             "          # trials that gave a design", "",
             "# " + "-" * 65 + " spirals"]
    for name, item in sized.spirals.items():
        lines += ["", f"[spiral.{name}]"]
        lines += [f"{key:<4} = {value:g}" for key, value in (("w", item.width * 1e6), ("s", item.space * 1e6),
                                                               ("d", item.diameter * 1e6))]
        lines.append(f"nr_r = {item.turns}")
    lines += ["", "# " + "-" * 65 + " elements", "# Resistors in ohm, capacitors in farad.", "", "[element]"]
    for name in ELEMENT_RANGES:
        lines.append(f"{name:<4} = {_chosen_number(sized.choices.elements[name]):.{CHOICE_DIGITS}g}")
    lines += ["", "[device.m4]", f"fingers = {sized.choices.devices['m4'][3]}"]
    if bias_chosen:
        chosen = sized.choices
        lines += ["", "# " + "-" * 65 + " bias", "# Currents in ampere.", "", "[bias]",
                  f"first_current   = {_chosen_number(chosen.first_current):.{CHOICE_DIGITS}g}",
                  f"second_current  = {_chosen_number(chosen.second_current):.{CHOICE_DIGITS}g}",
                  f"replica_fingers = {chosen.replica_fingers}", f"nominal_code    = {chosen.code}"]
        for name in BIAS_DEVICES:
            lines += ["", f"[device.{name}]", f"gm_id = {_chosen_number(chosen.devices[name][3]):.{CHOICE_DIGITS}g}"]
    return "\n".join(lines) + "\n"


BIAS_DEVICES = ("m1", "m1c", "m2", "m3")


@dataclasses.dataclass(frozen=True)
class Chosen:
    elements: dict          # name: ohm or farad
    m4_fingers: int
    spirals: dict           # name: Spiral
    trials: int
    seed: int
    designs: int
    bias: dict = dataclasses.field(default_factory=dict)     # the search's bias, where it chose one
    method: str = "tpe"


def read_chosen(data, source="choices"):
    """The search's choices from design/lna_choices.toml, every value checked."""
    def whole(where, value, least):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise SizingError(f"{source}: {where} must be a whole number of at least {least}, got {value!r}")
        return value

    search = data.get("search")
    if not isinstance(search, dict):
        raise SizingError(f"{source}: missing table [search]")
    counts = {}
    for key, least in (("trials", 1), ("seed", 0), ("designs", 1)):
        if key not in search:
            raise SizingError(f"{source}: search has no key {key}")
        counts[key] = whole(f"search.{key}", search[key], least)
    if counts["designs"] > counts["trials"]:
        raise SizingError(f"{source}: {counts['designs']} designs from {counts['trials']} trials")
    method = search.get("method", "tpe")
    if method not in METHODS:
        raise SizingError(f"{source}: search.method must be one of {', '.join(METHODS)}, got {method!r}")
    if method == "de" and "bias" not in data:
        raise SizingError(f"{source}: the evolution chooses the bias, but the file has no table [bias]")

    elements = data.get("element")
    if not isinstance(elements, dict):
        raise SizingError(f"{source}: missing table [element]")
    unknown = sorted(set(elements) - set(ELEMENT_RANGES))
    if unknown:
        raise SizingError(f"{source}: element.{unknown[0]} is not chosen by the search")
    values = {}
    for name in ELEMENT_RANGES:
        if name not in elements:
            raise SizingError(f"{source}: element has no key {name}")
        value = elements[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{source}: element.{name} must be a positive number, got {value!r}")
        values[name] = float(value)

    device = data.get("device", {}).get("m4") if isinstance(data.get("device"), dict) else None
    if not isinstance(device, dict) or "fingers" not in device:
        raise SizingError(f"{source}: missing device.m4.fingers")
    fingers = whole("device.m4.fingers", device["fingers"], 1)
    try:
        spirals = designs.spiral_table(data, source=source)
    except designs.DesignError as error:
        raise SizingError(str(error)) from None
    return Chosen(values, fingers, spirals, counts["trials"], counts["seed"], counts["designs"],
                  _chosen_bias(data, source, whole), method)


def _chosen_bias(data, source, whole):
    """The [bias] table and the gm/ID of M1, M1C, M2 and M3, all or none."""
    table = data.get("bias")
    if table is None:
        extra = [name for name in BIAS_DEVICES if "gm_id" in data.get("device", {}).get(name, {})]
        if extra:
            raise SizingError(f"{source}: device.{extra[0]}.gm_id is given without a table [bias]")
        return {}
    if not isinstance(table, dict):
        raise SizingError(f"{source}: bias must be a table")
    found = {}
    for key in ("first_current", "second_current"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{source}: bias.{key} must be a positive number, got {value!r}")
        found[key] = float(value)
    found["replica_fingers"] = whole("bias.replica_fingers", table.get("replica_fingers"), 1)
    found["code"] = whole("bias.nominal_code", table.get("nominal_code"), 1)
    for name in BIAS_DEVICES:
        value = data.get("device", {}).get(name, {}).get("gm_id")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{source}: device.{name}.gm_id must be a positive number, got {value!r}")
        found[f"gm_id_{name}"] = float(value)
    return found


def with_chosen(choices, chosen):
    values = dict(chosen.elements)
    values["m4"] = chosen.m4_fingers
    choices = with_values(choices, values)
    if not chosen.bias:
        return choices
    devices = dict(choices.devices)
    for name in BIAS_DEVICES:
        kind, length, finger, _ = devices[name]
        devices[name] = (kind, length, finger, chosen.bias[f"gm_id_{name}"])
    return dataclasses.replace(choices, devices=devices, first_current=chosen.bias["first_current"],
                               second_current=chosen.bias["second_current"],
                               replica_fingers=chosen.bias["replica_fingers"], code=chosen.bias["code"])


REBUILD_NOTES = ("Cg, RB, the bias devices, RK and RG3 follow from the bias equations. The",
                 "spirals, Rf, R1, R2, CC1, Cf, CC2, CC3, C4 and M4 are those of",
                 "{chosen}, chosen by optuna's TPE in {trials} trials from seed {seed}",
                 "with the small-signal model at tt as the objective. RG2, Cb, Cdec and the",
                 "bypass caps are the sizing file's values. gm/ID is given to 0.01 and IDD",
                 "to 1 uA, so that the table's last digits cannot change the file.")
BIAS_NOTES = ("Cg, RB, the bias devices, RK and RG3 follow from the bias equations. The",
              "spirals, Rf, R1, R2, CC1, Cf, CC2, CC3, C4, M4, both branch currents, the",
              "gm/ID of M1, M1C, M2 and M3, the replica's fingers and the nominal code are",
              "those of {chosen}, chosen by optuna's multi-objective TPE in {trials}",
              "trials from seed {seed}, with the least margin to the design's own targets",
              "at every corner and 3-sigma point as the objective. RG2, Cb, Cdec and the",
              "bypass caps are the sizing file's values. gm/ID is given to 0.01 and IDD",
              "to 1 uA, so that the table's last digits cannot change the file.")
EVOLUTION_NOTES = ("Cg, RB, the bias devices, RK and RG3 follow from the bias equations. The",
                   "spirals, Rf, R1, R2, CC1, Cf, CC2, CC3, C4, M4, both branch currents, the",
                   "gm/ID of M1, M1C, M2 and M3, the replica's fingers and the nominal code are",
                   "those of {chosen}, chosen by scipy's differential evolution in {trials}",
                   "evaluations from seed {seed}, with the least margin to the design's own",
                   "targets at every corner and 3-sigma point as the objective. RG2, Cb, Cdec",
                   "and the bypass caps are the sizing file's values. gm/ID is given to 0.01 and",
                   "IDD to 1 uA, so that the table's last digits cannot change the file.")


def rebuild(choices, chosen, tables, stack, source, chosen_source):
    """design/lna.toml from the sizing choices, the search's choices and the gm/ID tables.

    Returns the text and the sized design. Every number that the tables set is printed
    coarsely enough that a difference in their last digits, as between two machines,
    leaves the text unchanged.
    """
    notes = EVOLUTION_NOTES if chosen.method == "de" else BIAS_NOTES if chosen.bias else REBUILD_NOTES
    notes = tuple(line.format(chosen=chosen_source, trials=chosen.trials, seed=chosen.seed) for line in notes)
    text, design, point = design_file(with_chosen(choices, chosen), chosen.spirals, tables, stack, source, notes)
    bias.check_code(bias.nominal_code(design.ibias_nom, design.ibias_full_scale), point.idd)
    return text, design


def design_file(choices, spirals, tables, stack, source, notes=()):
    """design/lna.toml of choices and spirals with the comment lines of notes, its sized design and its
    operating point at tt."""
    design = bias.size(choices, tables, spiral.dc_resistance(spirals["l2"], stack),
                       spiral.dc_resistance(spirals["l4"], stack), spiral.dc_resistance(spirals["ls"], stack))
    point = bias.operating_point(design, tables, bias.TABLE_CORNERS["tt"], choices.vdd)
    _, form = bias.study(design, tables)
    if form != headroom.TWO_BRANCH:
        raise bias.BiasError("the headroom study passes the three-high stack, which the template does not draw")
    text = netlist.lna_design(design, choices, spirals, source, form,
                              {name: item.gm_id for name, item in point.devices.items()}, point.idd, notes)
    return text, design, point


def search_start(data):
    """The choices file that the sizing file's [search] names as the first trial and the span around it,
    each None where it is not given."""
    start, span = data.get("search", {}).get("start"), data.get("search", {}).get("span")
    if start is not None and not (isinstance(start, str) and start.endswith(".toml")):
        raise SizingError(f"search.start must name a choices file, got {start!r}")
    if span is not None and (start is None or isinstance(span, bool) or not isinstance(span, (int, float))
                             or not 1 < span < 10):
        raise SizingError(f"search.span must be a number above 1 and below 10 beside a start, got {span!r}")
    return start, span


def chosen_files(best, trials, seed, finished, choices, tables, stack, source, chosen_source, bias_chosen=False,
                 method="tpe"):
    """The text of design/lna_choices.toml, and design/lna.toml rebuilt from it with its sized design."""
    # the choices are written as the file keeps them, and the design is rebuilt from that file
    chosen_text = choices_text(best, trials, seed, finished, source, bias_chosen, method)
    chosen = read_chosen(tomllib.loads(chosen_text), chosen_source)
    text, design = rebuild(choices, chosen, tables, stack, source, chosen_source)
    return chosen_text, text, design
