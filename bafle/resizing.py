# =============================================================================
# resizing.py   LNA bias and RF searched over corners and mismatch
# =============================================================================

import concurrent.futures
import dataclasses
import math
import multiprocessing
import os
from pathlib import Path

import numpy as np

from bafle import bias, extract, gmid, headroom, lna, mismatch, sizing, spiral, spread, synthesis, targets
from bafle import design as designs

ROOT = Path(__file__).resolve().parent.parent

# Bias variables beside the spirals and RF elements of sizing.py
CURRENT_RANGES = {"first_current": (3.0e-3, 6.0e-3), "second_current": (3.0e-3, 6.0e-3)}
GM_ID_RANGES = {"m1": (8.0, 18.0), "m1c": (10.0, 20.0), "m2": (8.0, 18.0), "m3": (10.0, 20.0)}
REPLICA_FINGERS = (2, 12)
CODES = (44, bias.CODE_MAX)
STEP = 0.01                 # ln of a part's strength for the one-sided differences of the search
S22_WEIGHT = 0.01           # per dB of S22, once every target is met
FRONT_FLOOR_DB = 4.0        # least S21 shown on the front's plot

# Differential evolution
SPREAD = 0.15               # sigma of ln(value) around the start in the first population, relative for gm/ID
MUTATION = (0.3, 0.8)
RECOMBINATION = 0.7
NO_DESIGN = 1e6             # value to minimize of a trial that gives no design


class ResizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Candidate:
    values: dict            # the trial's variables
    choices: bias.Choices
    spirals: dict
    design: bias.Design
    figures: dict           # case: {figure: value}
    least: tuple            # case, figure and margin of the least margin
    s22_db: float           # greatest S22 at tt


# ----------------------------------------------------------------- one trial

def ranges(start=None, span=None):
    """Each variable's least and greatest value and whether it is whole, within span of start where given."""
    found = {name: (low, high, False) for name, (low, high) in
             {**sizing.SPIRAL_RANGES, **sizing.ELEMENT_RANGES, **CURRENT_RANGES}.items()}
    found.update({f"gm_id_{name}": (low, high, False) for name, (low, high) in GM_ID_RANGES.items()})
    found.update(m4=(*sizing.M4_FINGERS, True), replica_fingers=(*REPLICA_FINGERS, True), code=(*CODES, True))
    if span is None:
        return found
    if isinstance(span, bool) or not isinstance(span, (int, float)) or not 1 < span < 10:
        raise ResizingError(f"span must be a number above 1 and below 10, got {span!r}")
    if not start or set(start) != set(found):
        raise ResizingError("a span needs a first trial with every variable")
    narrowed = {}
    for name, (low, high, whole) in found.items():
        if whole:
            step = max(1, round(start[name] * (span - 1)))
            narrowed[name] = (max(low, start[name] - step), min(high, start[name] + step), True)
        else:
            narrowed[name] = (max(low, start[name] / span), min(high, start[name] * span), False)
    return narrowed


def suggest(trial, bounds=None):
    """One trial's variables: spirals, elements and currents on logarithmic ranges, gm/ID on linear ones."""
    values = {}
    for name, (low, high, whole) in (bounds or ranges()).items():
        if whole:
            values[name] = trial.suggest_int(name, int(low), int(high))
        else:
            values[name] = trial.suggest_float(name, low, high, log=not name.startswith("gm_id_"))
    return values


def with_bias(choices, values):
    """Choices with one trial's elements, currents, gm/ID, replica fingers and nominal code."""
    choices = sizing.with_values(choices, values)
    devices = dict(choices.devices)
    for name in GM_ID_RANGES:
        kind, length, finger, _ = devices[name]
        devices[name] = (kind, length, finger, float(values[f"gm_id_{name}"]))
    return dataclasses.replace(choices, devices=devices, first_current=values["first_current"],
                               second_current=values["second_current"],
                               replica_fingers=int(values["replica_fingers"]), code=int(values["code"]))


def linear_points(evaluate, sigmas, senses, points=spread.POINT, step=STEP):
    """Each figure at its own 3-sigma point, taken linearly from one-sided differences."""
    nominal = evaluate({})
    slopes = {name: evaluate({name: math.exp(step)}) for name in sigmas}
    found = {}
    for figure, sense in senses.items():
        gradient = {name: (slopes[name][figure] - nominal[figure]) / step for name in sigmas}
        total = spread.sigma(gradient, sigmas)
        found[figure] = nominal[figure] + (points * total if sense == "max" else -points * total)
    return found


def cases(choices, spirals, tables, stack, gammas, corners, mismatch_data, load=None):
    """The sized design and every targeted figure at each corner and at its 3-sigma point at tt.

    gammas is keyed by gm/ID table, corners by name, and mismatch_data holds the fitted
    coefficients and the length tables by device kind. load is a lna.Parasitics, as lna.build
    takes it.
    """
    design = bias.size(choices, tables, spiral.dc_resistance(spirals["l2"], stack),
                       spiral.dc_resistance(spirals["l4"], stack), spiral.dc_resistance(spirals["ls"], stack))
    _, form = bias.study(design, tables)
    if form != headroom.TWO_BRANCH:
        raise bias.BiasError("the headroom study passes the three-high stack, which the template does not draw")
    sizes = designs.sizes_table(design, choices)
    figures = {}
    for name, corner in corners.items():
        figures[name] = targets.corner_figures(design, sizes, spirals, stack, tables, choices,
                                               gammas[lna.table_corner(corner)], corner, load)
    bias.check_code(choices.code, figures["tt"]["idd_ma"] * 1e-3)
    coefficients, length_tables = mismatch_data
    point = bias.operating_point(design, tables, "tt_27", choices.vdd)
    sigmas = spread.device_sigmas(design, point, coefficients, length_tables)
    slopes = spread.length_slopes(design, point, length_tables)
    evaluate = spread.lna_figures(design, sizes, spirals, stack, tables, choices, gammas["tt_27"], slopes=slopes,
                                  load=load)
    senses = {figure: ("min" if figure == "s21_min_db" else "max") for figure in targets.SPREAD_FIGURES}
    figures[targets.SPREAD_CASE] = linear_points(evaluate, sigmas, senses)
    return design, sizes, figures


def score(least, s22_db):
    """The search's value: the least margin, and past every target a little for S22."""
    value = least if least < 1 else 1 + S22_WEIGHT * -s22_db
    return round(value / sizing.ROUNDING) * sizing.ROUNDING


def candidate(values, choices, library, tables, stack, gammas, corners, mismatch_data, aims, load=None):
    """The candidate of one trial's values, or None where it gives no design."""
    try:
        spirals = {name: library.synthesize(values[name]).spiral for name in sizing.SPIRAL_RANGES}
        trial_choices = with_bias(choices, values)
        design, _, figures = cases(trial_choices, spirals, tables, stack, gammas, corners, mismatch_data, load)
    except (synthesis.SynthesisError, bias.BiasError, gmid.GmidError, lna.ModelError, spread.SpreadError,
            headroom.HeadroomError):
        return None
    least = targets.least(targets.margins(figures, aims))
    tt = figures["tt"]
    return Candidate(values, trial_choices, spirals, design, figures, least, tt.get("s22_max_db", 0.0))


# ----------------------------------------------------------------- search

def new_study(seed):
    """optuna's multivariate TPE in its multi-objective form: the least margin up, IDD at tt down."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    return optuna.create_study(directions=["maximize", "minimize"],
                               sampler=optuna.samplers.TPESampler(seed=seed, multivariate=True))


def start_values(choices, chosen, gm_ids=None):
    """The committed design's variables, as the search's first trial: the sizing file's bias, the chosen
    spirals' Wheeler inductances and elements, and gm_ids where the sizing file gives fingers, each held
    inside its range."""
    def inside(value, bounds):
        return min(max(value, bounds[0]), bounds[1])

    values = {name: inside(spiral.wheeler_inductance(chosen.spirals[name]), bounds)
              for name, bounds in sizing.SPIRAL_RANGES.items()}
    values.update({name: inside(chosen.elements[name], bounds) for name, bounds in sizing.ELEMENT_RANGES.items()})
    values["m4"] = chosen.m4_fingers
    values.update({name: inside(getattr(choices, name), bounds) for name, bounds in CURRENT_RANGES.items()})
    for name, bounds in GM_ID_RANGES.items():
        size = choices.devices[name][3]
        given = size if isinstance(size, float) else (gm_ids or {}).get(name, sum(bounds) / 2)
        values[f"gm_id_{name}"] = inside(given, bounds)
    values["replica_fingers"] = int(inside(choices.replica_fingers, REPLICA_FINGERS))
    values["code"] = int(inside(choices.code, CODES))
    return values


def search(choices, tables, stack, gammas, corners, mismatch_data, aims, trials, seed, library=None, start=None,
           span=None, load=None):
    """A fixed number of trials from a fixed seed, the first at start where it is given, and every
    variable within span of start where span is given. load is held on the model in every trial.

    Returns the best candidate and every candidate by trial.
    """
    bounds = ranges(start, span)

    # a garbled load is refused here, because every trial would otherwise drop it as no design
    lna.load_branches(load)
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise ResizingError(f"trials must be a whole number of at least 1, got {trials!r}")
    library = library or synthesis.Library(stack)
    study = new_study(seed)
    if start:
        study.enqueue_trial(start)
    found = {}

    def objective(trial):
        item = candidate(suggest(trial, bounds), choices, library, tables, stack, gammas, corners, mismatch_data,
                         aims, load)
        if item is None:
            return -math.inf, math.inf
        found[trial.number] = item
        return score(item.least[2], item.s22_db), item.figures["tt"]["idd_ma"]

    study.optimize(objective, n_trials=trials)
    if not found:
        raise ResizingError(f"none of the {trials} trials gave a design")
    return best(found), found


# ----------------------------------------------------------------- differential evolution

def logarithmic(bounds):
    """The variables that the evolution moves as ln(value): all but gm/ID and the whole numbers."""
    return {name: not whole and not name.startswith("gm_id_") for name, (_, _, whole) in bounds.items()}


def encoded(values, bounds):
    logs = logarithmic(bounds)
    return np.array([math.log(values[name]) if logs[name] else float(values[name]) for name in bounds])


def decoded(vector, bounds):
    logs = logarithmic(bounds)
    values = {}
    for (name, (_, _, whole)), item in zip(bounds.items(), vector):
        values[name] = int(round(item)) if whole else math.exp(item) if logs[name] else float(item)
    return values


def first_population(start, size, generator, bounds=None):
    """The start and size - 1 members drawn around it, each clipped to the ranges: log-normal, normal
    for gm/ID, and rounded for the whole numbers."""
    bounds = bounds or ranges()
    if not start or set(start) != set(bounds):
        raise ResizingError("the evolution needs a first trial with every variable")
    if isinstance(size, bool) or not isinstance(size, int) or size < 5:
        raise ResizingError(f"the population must be a whole number of at least 5, got {size!r}")
    steps = generator.normal(0.0, SPREAD, (size - 1, len(bounds)))
    members = [dict(start)]
    for row in steps:
        member = {}
        for (name, (low, high, whole)), step in zip(bounds.items(), row):
            value = start[name] * (1 + step) if name.startswith("gm_id_") else start[name] * math.exp(step)
            value = min(max(round(value) if whole else value, low), high)
            member[name] = int(value) if whole else float(value)
        members.append(member)
    return members


_HELD = {}


def _hold(context):
    _HELD["context"] = context


def _held_candidate(vector):
    return _candidate_of(_HELD["context"], vector)


def _candidate_of(context, vector):
    """The candidate of one vector and, where it gives none, why: on the held load, or on its own block's
    extraction in the worker's run folder under layout."""
    bounds, arguments, load, layout = context
    values = decoded(vector, bounds)
    if layout is None:
        item = candidate(values, *arguments, load)
        return item, None if item is not None else "no design on the model"
    from . import trial

    return trial.candidate(values, *arguments, Path(layout) / f"worker-{os.getpid()}")


def _value(item):
    return NO_DESIGN if item is None else -score(item.least[2], item.s22_db)


def _value_of(found):
    return _value(found[0])


class Evaluations:
    """scipy's map for the evolution: each population's candidates, kept by evaluation number.

    The map evaluates the candidates itself and ignores scipy's function, which returns the same
    value, so that every candidate comes back beside its value. executor.map returns the results
    in the order given whatever worker took them, so the numbers follow the populations alone.
    """

    def __init__(self, context, workers):
        self.context = context
        self.found = {}
        self.refused = {}
        self.count = 0
        self.pool = None
        if workers > 1:
            # the gm/ID tables pickle to some 300 MB, so the workers are forked to inherit them
            self.pool = concurrent.futures.ProcessPoolExecutor(workers, multiprocessing.get_context("fork"),
                                                               initializer=_hold, initargs=(context,))

    def __call__(self, function, vectors):
        vectors = list(vectors)
        if self.pool is None:
            items = [_candidate_of(self.context, vector) for vector in vectors]
        else:
            items = list(self.pool.map(_held_candidate, vectors, chunksize=1))
        for item, reason in items:
            if item is not None:
                self.found[self.count] = item
            else:
                self.refused[self.count] = reason
            self.count += 1
        return [_value(item) for item, _ in items]

    def close(self):
        if self.pool is not None:
            self.pool.shutdown()


def evolve(choices, tables, stack, gammas, corners, mismatch_data, aims, population, generations, seed, workers=1,
           start=None, library=None, load=None, layout=None, refused=None):
    """scipy's differential evolution over every variable's whole range, from a first population drawn
    around start. load is held on the model in every trial, or with layout, a folder, every trial draws
    and extracts its own block in its worker's run folder there and is evaluated on that block's
    extraction. refused, a dict, takes the reason of every evaluation that gave no design.

    Each population is evaluated whole before the next is drawn, so the result depends on the seed
    alone and not on the number of workers. Returns the best candidate and every candidate by
    evaluation number.
    """
    from scipy import optimize

    lna.load_branches(load)
    for name, value, least in (("generations", generations, 1), ("workers", workers, 1), ("seed", seed, 0)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ResizingError(f"{name} must be a whole number of at least {least}, got {value!r}")
    bounds = ranges()
    generator = np.random.default_rng(seed)
    members = first_population(start, population, generator, bounds)
    logs = logarithmic(bounds)
    limits = [(math.log(low), math.log(high)) if logs[name] else (low, high)
              for name, (low, high, _) in bounds.items()]
    arguments = (choices, library or synthesis.Library(stack), tables, stack, gammas, corners, mismatch_data, aims)
    if layout is not None and load is not None:
        raise ResizingError("a trial drawn and extracted carries its own load, so none may be held as well")
    context = (bounds, arguments, load, layout)
    evaluations = Evaluations(context, workers)

    # tol 0 runs every generation unless the whole population has come to one value
    try:
        optimize.differential_evolution(
            lambda vector: _value_of(_candidate_of(context, vector)), limits, maxiter=generations,
            init=np.array([encoded(member, bounds) for member in members]), mutation=MUTATION,
            recombination=RECOMBINATION, rng=generator, tol=0.0, polish=False, updating="deferred",
            workers=evaluations, integrality=[whole for _, _, whole in bounds.values()])
    finally:
        evaluations.close()
    if refused is not None:
        refused.update(evaluations.refused)
    if not evaluations.found:
        raise ResizingError(f"none of the {evaluations.count} evaluations gave a design")
    return best(evaluations.found), evaluations.found


def best(found):
    """The candidate of the greatest least margin; ties go to the earlier trial."""
    if not found:
        raise ResizingError("no candidate is given")
    return found[min(found, key=lambda number: (-score(found[number].least[2], found[number].s22_db), number))]


def front(points):
    """The trials on the front of the least S21 (up) against IDD (down), from {trial: (s21, idd)}, by IDD."""
    for number, (gain, current) in points.items():
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (gain, current)):
            raise ResizingError(f"trial {number} has no finite S21 and IDD")
    kept = []
    for number, (gain, current) in points.items():
        beaten = any(other_gain >= gain and other_current <= current
                     and (other_gain, other_current) != (gain, current)
                     for other, (other_gain, other_current) in points.items() if other != number)
        if not beaten:
            kept.append(number)
    return sorted(kept, key=lambda number: (points[number][1], number))


def front_points(found):
    """Each candidate's least S21 over every case and its greatest IDD, by trial."""
    return {number: (min(figures["s21_min_db"] for figures in item.figures.values()),
                     max(figures["idd_ma"] for figures in item.figures.values()))
            for number, item in found.items()}


# ----------------------------------------------------------------- the size verb

def fixed_load(data, stack):
    """The parasitics of the extracted block that the sizing file's search.load names, as a lna.Parasitics
    on the nets that the model draws, or None where it names none. The spirals' lead capacitors count
    beyond the model's own."""
    name = data.get("search", {}).get("load")
    if name is None:
        return None
    if not (isinstance(name, str) and name.endswith(".spice")):
        raise ResizingError(f"search.load must name an extracted netlist, got {name!r}")
    path = ROOT / name
    if not path.is_file():
        raise ResizingError(f"search.load: {path} is missing; run bafle extract first")
    held, _ = lna.held_load(extract.wiring_load(path.read_text(), stack=stack))
    return held


def prepared(choices, sized, tables, build_folder, corners, stack=None, start=None):
    """The drain noise coefficient of every corner's table, the mismatch fits and length tables, and the
    first trial from the choices file start, a path under the project, where it is given."""
    folder = Path(build_folder)
    gammas = {key: gmid.noise_coefficient(tables[("nmos", key)], folder / "gmid" / f"nmos_{key}")
              for key in sorted({lna.table_corner(corner) for corner in corners.values()})}
    point = bias.operating_point(sized, tables, bias.TABLE_CORNERS["tt"], choices.vdd)
    found = mismatch.characterise(folder, jobs=2, drain_voltage=point.nodes["d1"])
    coefficients = {kind: mismatch.fitted(found.fits[kind], found.kit[kind]) for kind in found.fits}
    first = start_from(ROOT / start, choices, tables, stack, start) if start else None
    return gammas, (coefficients, found.length_tables), first


def start_from(path, choices, tables, stack, source="start"):
    """The search's first trial from a choices file, with M1's gm/ID as the design of that file draws it."""
    chosen = sizing.read_chosen(designs.load(path), source)
    drawn = sizing.with_chosen(choices, chosen)
    drops = (spiral.dc_resistance(chosen.spirals[name], stack) for name in ("l2", "l4", "ls"))
    sized = bias.size(drawn, tables, *drops)
    point = bias.operating_point(sized, tables, bias.TABLE_CORNERS["tt"], choices.vdd)
    return start_values(choices, chosen, {"m1": designs.stepped(point.devices["m1"].gm_id, designs.GM_ID_STEP)})


def plot_front(found, path):
    """The least S21 over every case against the greatest IDD, every trial and the front."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    points = front_points(found)
    kept = front(points)
    figure, axis = pyplot.subplots(figsize=(7, 4.5))
    axis.scatter([points[number][1] for number in points], [points[number][0] for number in points], s=8,
                 color="tab:gray", label="trials")
    axis.plot([points[number][1] for number in kept], [points[number][0] for number in kept], marker="o",
              color="tab:blue", label="front")
    axis.axhline(10.0, color="tab:red", linewidth=1, label="S21 row")
    axis.axvline(12.0, color="tab:red", linewidth=1, linestyle="--", label="IDD row")
    axis.set_xlabel("greatest IDD over the corners and 3-sigma point (mA)")
    axis.set_ylabel("least S21 over the corners and 3-sigma point (dB)")
    # trials far under the row are left below the frame, so that the front stays legible
    gains = [points[number][0] for number in points]
    if max(gains) > FRONT_FLOOR_DB:
        axis.set_ylim(max(min(gains), FRONT_FLOOR_DB) - 0.5, None)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path
