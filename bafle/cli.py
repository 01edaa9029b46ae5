# =============================================================================
# cli.py   the bafle command
# =============================================================================

import argparse
import sys
import time
from pathlib import Path

from . import bench, gmid, lna, ngspice, rf, synthesis, targets
from . import bias as biases, budget as budgets, design as designs, extract as extraction, headroom as headrooms
from . import kpex as kpexes, mismatch as mismatches, netlist as netlists, parasitics, plots as reports
from . import resizing as resizings
from . import sizing as sizings, spiral as spirals, spread as spreads, stack as stacks, tolerance as tolerances
from .files import Outputs
from .layout import block as blocks, floorplan as floorplans

ROOT = Path(__file__).resolve().parent.parent
FAILURES = (designs.DesignError, spirals.SpiralError, stacks.StackError, extraction.ExtractError,
            ngspice.SimulationError, budgets.BudgetError, gmid.GmidError, biases.BiasError, headrooms.HeadroomError,
            bench.BenchError, sizings.SizingError, synthesis.SynthesisError, rf.RfError, lna.ModelError,
            tolerances.ToleranceError, mismatches.MismatchError, spreads.SpreadError, targets.TargetError,
            resizings.ResizingError, blocks.BlockError, floorplans.FloorplanError, kpexes.KpexError,
            parasitics.ParasiticsError)


def _shown(path):
    """A path as the project names it, so generated files are the same in every clone."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.name


def _spirals(arguments):
    return designs.spiral_table(designs.load(arguments.design), source=_shown(arguments.design))


def _stack(arguments):
    return stacks.read_stack(arguments.stack or stacks.default_stack_path())


def _sizes(arguments):
    return designs.lna_sizes(designs.load(arguments.design), _shown(arguments.design))


def _inductor_model(arguments, stack):
    """inductor2.lib from the stack and the metal's tc1 of the sizing file."""
    stack_name = Path(arguments.stack).name if arguments.stack else "sg13g2_typ.itf"
    choices = biases.read_choices(designs.load(arguments.sizing), _shown(arguments.sizing))
    return netlists.inductor_model(stack, stack_name, choices.metal_tc1, _shown(arguments.sizing))


def _write(files):
    outputs = Outputs()
    for path, text in files.items():
        outputs.text(path, text)
    for path in outputs.commit():
        print(f"wrote {path}")


# ----------------------------------------------------------------- verbs

def do_netlist(arguments):
    table, stack = _spirals(arguments), _stack(arguments)
    _write(netlists.views(table, _sizes(arguments), _shown(arguments.design), _inductor_model(arguments, stack),
                          arguments.netlists, arguments.benches, arguments.models))


def do_layout(arguments):
    for path in blocks.write_views(_spirals(arguments), _sizes(arguments), arguments.gds, _shown(arguments.design)):
        print(f"wrote {path}")


def do_extract(arguments):
    table, stack = _spirals(arguments), _stack(arguments)
    files = {}
    for name in table:
        cell = designs.cell_name(name)
        text, *_ = extraction.spiral_netlist(cell, Path(arguments.gds) / f"{cell}.gds", stack)
        files[Path(arguments.pex) / f"{cell}.spice"] = text
    choices = biases.read_choices(designs.load(arguments.sizing), _shown(arguments.sizing))
    block = extraction.block_netlist(Path(arguments.gds) / "lna.gds", "lna", Path(arguments.netlists) / "lna.spice",
                                     stack, arguments.netlists, "lna.gds", tc1=choices.metal_tc1)
    files[Path(arguments.pex) / "lna.spice"] = block.text
    _write(files)
    tables = extraction.rf_tables(block, stack, Path(arguments.netlists) / "lna.spice", _sizes(arguments),
                                  Path(arguments.build) / "nodes")
    budget = extraction.format_budget_rows(extraction.budget_rows(block, stack))
    print("\n\n".join((*tables, budget)))


def do_compare(arguments):
    stack = _stack(arguments)
    choices = biases.read_choices(designs.load(arguments.sizing), _shown(arguments.sizing))
    gds, schematic = Path(arguments.gds) / "lna.gds", Path(arguments.netlists) / "lna.spice"
    block = extraction.block_netlist(gds, "lna", schematic, stack, arguments.netlists, "lna.gds",
                                     tc1=choices.metal_tc1)
    rows = extraction.kpex_rows(block, gds, schematic, "lna", Path(arguments.build) / "kpex-run")
    print("capacitance of the RF nodes, own extraction against klayout-pex 2.5D, the spirals' windings and the "
          "MIMs' own capacitance aside")
    print(kpexes.format_rows(rows))


def do_parasitics(arguments):
    stack, gds = _stack(arguments), Path(arguments.gds) / "lna.gds"
    block = extraction.block_netlist(gds, "lna", Path(arguments.netlists) / "lna.spice", stack, arguments.netlists,
                                     "lna.gds")
    _write({Path(arguments.parasitics): parasitics.text(parasitics.fit(block), _shown(gds))})
    coefficients = parasitics.read(arguments.parasitics)
    rows = parasitics.node_rows(block, stack, _sizes(arguments), coefficients, _shown(arguments.design))
    print(parasitics.format_coefficients(coefficients))
    print()
    print("device metal and MIM plates of the RF nodes, the block's own extraction against the fit")
    print(parasitics.format_node_rows(rows))


def do_report(arguments):
    table, stack = _spirals(arguments), _stack(arguments)
    library = Path(arguments.models) / "inductor2.lib"
    if not library.is_file():
        raise ngspice.SimulationError(f"{library} is missing; run bafle netlist first")
    rows = spirals.spiral_rows(table, stack, library, Path(arguments.build) / "report" / "spirals")
    print(spirals.format_rows(rows))


def _number(name, text):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise budgets.BudgetError(f"{name} must be a number, got {text!r}") from None


def do_budget(arguments):
    values = {"system_nf_db": _number("--system-nf", arguments.system_nf),
              "switch_loss_db": _number("--switch-loss", arguments.switch_loss),
              "filter_loss_db": _number("--filter-loss", arguments.filter_loss),
              "mixer_nf_db": _number("--mixer-nf", arguments.mixer_nf)}
    gains = [budgets.LNA_GAIN_DB, 12.0, 11.0, 10.0]
    if arguments.gain is not None:
        gains = [_number("--gain", arguments.gain)]
    for line in budgets.allowed_lines(gains, **values):
        print(line)


def do_tables(arguments):
    jobs = _whole("--jobs", arguments.jobs)
    started = time.monotonic()
    tables, ran = gmid.build_tables(Path(arguments.build) / "gmid", jobs=jobs)
    print(gmid.format_tables(tables, ran, time.monotonic() - started, jobs))


def _whole(name, text):
    try:
        return int(text)
    except (TypeError, ValueError):
        raise gmid.GmidError(f"{name} must be a whole number, got {text!r}") from None


# ----------------------------------------------------------------- sizing and headroom

def _sized(arguments, committed=False):
    """The sizing choices, the spirals, the tables and the sized bias.

    With committed, the element values, M4 and the spirals are those of the design file, so the
    bias is the one that the committed design draws.
    """
    source = _shown(arguments.sizing)
    data = designs.load(arguments.sizing)
    choices = biases.read_choices(data, source)
    table = designs.spiral_table(data, source=source)
    if committed:
        choices = biases.with_design(choices, _sizes(arguments))
        table = _spirals(arguments)
    stack = _stack(arguments)
    tables, _ = gmid.build_tables(Path(arguments.build) / "gmid", jobs=2)
    sized = biases.size(choices, tables, spirals.dc_resistance(table["l2"], stack),
                        spirals.dc_resistance(table["l4"], stack), spirals.dc_resistance(table["ls"], stack))
    return choices, table, tables, sized


def do_headroom(arguments):
    choices, _, tables, sized = _sized(arguments, committed=True)
    rows, form = biases.study(sized, tables)
    point = biases.operating_point(sized, tables, biases.TABLE_CORNERS["tt"], choices.vdd)
    simulated = netlists.simulated_point(_sizes(arguments), Path(arguments.build) / "report" / "lna_op")
    print(headrooms.format_point(sized, point, simulated, netlists.BIAS_NODES))
    print()
    print(headrooms.format_brief(rows, form) if arguments.brief
          else headrooms.format_study(rows, form, biases.DECIDING))


def do_size(arguments):
    source, data, limits = _shown(arguments.sizing), designs.load(arguments.sizing), designs.load(arguments.limits)
    settings = sizings.search_settings(data, arguments.trials, arguments.seed, arguments.method, arguments.population,
                                       arguments.generations, arguments.workers, arguments.layout or None)
    predicted = sizings.rows(limits)[0]
    choices, _, tables, sized = _sized(arguments)
    sizings.check_supply(predicted, sized, tables)
    aims, corners = targets.read_targets(data, limits, source), bench.corners(limits, _shown(arguments.limits))
    stack, (start, span), started = _stack(arguments), sizings.search_start(data), time.monotonic()
    if settings.method == "de" and start is None:
        raise resizings.ResizingError("the evolution draws its first population around search.start, and the "
                                      "sizing file names none")
    gammas, mismatch_data, first = resizings.prepared(choices, sized, tables, arguments.build, corners, stack, start)
    load = resizings.fixed_load(data, stack)
    refused = {}
    if settings.method == "de":
        layout = Path(arguments.build) / "search" if settings.layout else None
        best, found = resizings.evolve(choices, tables, stack, gammas, corners, mismatch_data, aims,
                                       settings.population, settings.generations, settings.seed, settings.workers,
                                       start=first, load=None if layout else load, layout=layout, refused=refused)
        counted = f"evaluations ({settings.population} by {settings.generations + 1} populations, " \
                  f"{settings.workers} workers{', each drawn and extracted' if layout else ''})"
    else:
        best, found = resizings.search(choices, tables, stack, gammas, corners, mismatch_data, aims, settings.trials,
                                       settings.seed, start=first, span=span, load=load)
        counted = "trials"
    print(f"{len(found)} of {settings.trials} {counted} gave a design in {time.monotonic() - started:.0f} s "
          f"(seed {settings.seed})\n" + targets.format_margins(best.figures, aims))
    reasons = {}
    for reason in refused.values():
        key = reason if reason.startswith("no block") else reason.split(":")[0]
        reasons[key] = reasons.get(key, 0) + 1
    for key, count in sorted(reasons.items()):
        print(f"{count} evaluations gave {key}")
    sizings.check_rows(predicted, best.figures["tt"])
    chosen_text, text, design = sizings.chosen_files(best, settings.trials, settings.seed, len(found), choices,
                                                     tables, stack, source, _shown(arguments.choices),
                                                     bias_chosen=True, method=settings.method)
    _write({Path(arguments.choices): chosen_text, Path(arguments.design): text})
    front = resizings.plot_front(found, Path(arguments.choices).with_name("lna_front.png"))
    print(f"wrote {front}\nibias_nom {design.ibias_nom * 1e6:.1f} uA, full scale "
          f"{design.ibias_full_scale * 1e6:.1f} uA, code {best.choices.code}")


def do_design(arguments):
    source = _shown(arguments.sizing)
    choices = biases.read_choices(designs.load(arguments.sizing), source)
    chosen = sizings.read_chosen(designs.load(arguments.choices), _shown(arguments.choices))
    tables, _ = gmid.build_tables(Path(arguments.build) / "gmid", jobs=2)
    text, _ = sizings.rebuild(choices, chosen, tables, _stack(arguments), source, _shown(arguments.choices))
    _write({Path(arguments.design): text})


def _gamma(arguments, tables, key):
    """The drain noise coefficient of the NMOS at one gm/ID table's process and temperature."""
    return gmid.noise_coefficient(tables[("nmos", key)], Path(arguments.build) / "gmid" / f"nmos_{key}")


def _rf_prediction(arguments, name="tt"):
    """The model's response at a locked corner for the committed design, and ngspice's sp and noise benches."""
    corner = bench.corner(designs.load(arguments.limits), name, _shown(arguments.limits))
    choices, table, tables, sized = _sized(arguments, committed=True)
    return lna.compared(_sizes(arguments), table, _stack(arguments), tables, sized, choices, corner,
                        _gamma(arguments, tables, lna.table_corner(corner)), Path(arguments.build) / "report" / name)


def do_rf(arguments):
    name = arguments.corner
    if name == "all":
        rows, _ = sizings.rows(designs.load(arguments.limits))
        figures = {corner: sizings.compared_figures(*_rf_prediction(arguments, corner))
                   for corner in bench.corners(designs.load(arguments.limits), _shown(arguments.limits))}
        print("LNA at every locked corner over 3.1-10.6 GHz: the small-signal model, then ngspice on "
              "netlist/lna.spice")
        print(reports.format_corners(rows, figures))
        return
    predicted, simulated = _rf_prediction(arguments, name)
    corner = bench.corner(designs.load(arguments.limits), name, _shown(arguments.limits))
    rows, _ = sizings.rows(designs.load(arguments.limits))
    print(reports.format_corner(name, corner, rows, predicted, simulated))
    build = Path(arguments.build)
    for path in reports.touchstone(simulated, build / f"lna_{name}.s2p"), reports.plot(predicted, simulated, rows,
                                                                                       build / f"lna_{name}.png"):
        print(f"wrote {path}")


# ----------------------------------------------------------------- mismatch

def mismatch_spreads(arguments, found=None):
    choices, table, tables, sized = _sized(arguments, committed=True)
    rows, _ = sizings.rows(designs.load(arguments.limits))
    return spreads.mismatch_spreads(sized, _sizes(arguments), table, _stack(arguments), tables, choices,
                                    _gamma(arguments, tables, "tt_27"), {row.figure: row.sense for row in rows},
                                    arguments.build, arguments.design, found)


def do_mismatch(arguments):
    found, point, sigmas, figures = mismatch_spreads(arguments)
    print("\n".join(mismatches.report(arguments.build, found=found)))
    print()
    print(spreads.format_spreads(point, sigmas, figures))


def do_margins(arguments):
    limits, sizing = designs.load(arguments.limits), designs.load(arguments.sizing)
    choices, table, tables, sized = _sized(arguments, committed=True)
    figures = {name: targets.corner_figures(sized, _sizes(arguments), table, _stack(arguments), tables, choices,
                                            _gamma(arguments, tables, lna.table_corner(corner)), corner)
               for name, corner in bench.corners(limits, _shown(arguments.limits)).items()}
    figures[targets.SPREAD_CASE] = targets.spread_points(mismatch_spreads(arguments)[3])
    print(targets.format_margins(figures, targets.read_targets(sizing, limits, _shown(arguments.sizing))))


# ----------------------------------------------------------------- tolerance

def do_tolerance(arguments):
    source = _shown(arguments.design)
    sizes = _sizes(arguments)
    stack = _stack(arguments)
    model_text = _inductor_model(arguments, stack)
    cases = tolerances.chosen_cases(arguments.case)
    choices, table, tables, sized = _sized(arguments, committed=True)
    rows = tolerances.case_rows(cases, sizes, table, stack, tables, sized, choices, _gamma(arguments, tables, "tt_27"),
                                model_text, arguments.benches, Path(arguments.build) / "tolerance", source)
    print("LNA at tt over 3.1-10.6 GHz with every spiral's Wheeler L and every rppd's R scaled: ngspice on the "
          f"netlists under {_shown(Path(arguments.build) / 'tolerance')}, then the small-signal model")
    print(tolerances.format_tolerance(rows))


# ----------------------------------------------------------------- entry

def parser():
    top = argparse.ArgumentParser(prog="bafle", description="Sizing, drawing and extraction of the bafle blocks.")
    top.add_argument("--design", default=str(ROOT / "design" / "lna.toml"))
    top.add_argument("--sizing", default=str(ROOT / "design" / "lna_sizing.toml"))
    top.add_argument("--choices", default=str(ROOT / "design" / "lna_choices.toml"))
    top.add_argument("--stack", default=None, help="ITF stack file (default: the kit's sg13g2_typ.itf)")
    top.add_argument("--build", default=str(ROOT / "build"))
    top.add_argument("--netlists", default=str(ROOT / "netlist"))
    top.add_argument("--models", default=str(ROOT / "models"))
    top.add_argument("--benches", default=str(ROOT / "benches"))
    top.add_argument("--gds", default=None)
    top.add_argument("--pex", default=None)
    verbs = top.add_subparsers(dest="verb", required=True)
    for name, function, text in (("netlist", do_netlist, "render schematic netlists and the spiral model"),
                                 ("layout", do_layout, "draw the spiral cells and the block"),
                                 ("extract", do_extract, "extract the drawn spirals and the block"),
                                 ("compare", do_compare, "compare the block's extraction with klayout-pex"),
                                 ("report", do_report, "print the spiral table")):
        verb = verbs.add_parser(name, help=text)
        verb.set_defaults(function=function)
    verb = verbs.add_parser("parasitics", help="fit the device metal and MIM plates of the extracted block per "
                                               "unit size and write design/lna_parasitics.toml")
    verb.add_argument("--parasitics", default=str(parasitics.DEFAULT_PATH))
    verb.set_defaults(function=do_parasitics)
    verb = verbs.add_parser("size", help="size the bias, choose the RF elements with optuna's TPE or scipy's "
                                         "differential evolution, write design/lna_choices.toml and "
                                         "design/lna.toml")
    verb.add_argument("--limits", default=str(ROOT / "signoff" / "lna.limits.toml"))
    for option, text in (("--method", "tpe or de"), ("--trials", "trials of TPE"), ("--seed", "seed of the search"),
                         ("--population", "members of each population of the evolution"),
                         ("--generations", "generations of the evolution after its first population"),
                         ("--workers", "processes of the evolution")):
        verb.add_argument(option, default=None, help=f"{text} (default: the sizing file's)")
    verb.add_argument("--layout", action="store_true",
                      help="draw and extract every trial of the evolution (default: the sizing file's)")
    verb.set_defaults(function=do_size)
    verb = verbs.add_parser("design", help="rebuild design/lna.toml from the sizing file, the search's choices "
                                           "and the gm/ID tables, without the search")
    verb.set_defaults(function=do_design)
    verb = verbs.add_parser("rf", help="print the model's and ngspice's S-parameters and NF at a corner, with "
                                       "the plot")
    verb.add_argument("--limits", default=str(ROOT / "signoff" / "lna.limits.toml"))
    verb.add_argument("--corner", default="tt", help="a corner of the limits file, or all (default: tt)")
    verb.set_defaults(function=do_rf)
    verb = verbs.add_parser("tolerance", help="print the LNA at tt with every spiral's L and every rppd's R "
                                              "scaled by ten percent, by ngspice and by the model")
    verb.add_argument("--case", default=None, help="one case beside nominal (default: all seven)")
    verb.set_defaults(function=do_tolerance)
    for name, function, text in (("mismatch", do_mismatch, "fit the kit's mismatch, check the MB to M1 mirror and "
                                                           "print each figure at its own 3-sigma point"),
                                 ("margins", do_margins, "print every targeted row at every corner and 3-sigma "
                                                         "point against the design's own targets")):
        verb = verbs.add_parser(name, help=text)
        verb.add_argument("--limits", default=str(ROOT / "signoff" / "lna.limits.toml"))
        verb.set_defaults(function=function)
    verb = verbs.add_parser("headroom", help="print the operating point, the headroom study and its verdict")
    verb.add_argument("--brief", action="store_true", help="only the least slack of each form at each corner")
    verb.set_defaults(function=do_headroom)
    verb = verbs.add_parser("budget", help="print the LNA noise figure that the ECMA-368 budget allows")
    verb.add_argument("--gain", default=None, help="LNA gain in dB, such as a measured S21")
    verb.add_argument("--system-nf", default=str(budgets.SYSTEM_NF_DB))
    verb.add_argument("--switch-loss", default=str(budgets.SWITCH_LOSS_DB))
    verb.add_argument("--filter-loss", default=str(budgets.FILTER_LOSS_DB))
    verb.add_argument("--mixer-nf", default=str(budgets.MIXER_NF_DB))
    verb.set_defaults(function=do_budget)
    verb = verbs.add_parser("tables", help="sweep the kit's 1.2 V devices into gm/ID tables under build/gmid")
    verb.add_argument("--jobs", default="2", help=f"ngspice runs at a time, 1 to {gmid.MAX_JOBS}")
    verb.set_defaults(function=do_tables)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    arguments.gds = arguments.gds or str(Path(arguments.build) / "gds")
    arguments.pex = arguments.pex or str(Path(arguments.build) / "pex")
    try:
        arguments.function(arguments)
    except FAILURES as error:
        print(f"bafle {arguments.verb}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
