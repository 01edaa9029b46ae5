# =============================================================================
# targets.py   LNA design margins over corners and mismatch
# =============================================================================

import dataclasses
import math

import numpy as np

from bafle import bias, headroom, lna, rf, sizing

# Figures that carry a design target, and the points of the model's sweep for mu
FIGURES = ("s21_min_db", "flatness_db", "s11_max_db", "nf_max_db", "mu_min", "idd_ma", "headroom_min_mv",
           "headroom_full_scale_mv")
SPREAD_FIGURES = ("s21_min_db", "flatness_db", "s11_max_db", "nf_max_db", "idd_ma")
WIDE_POINTS = 120
SPREAD_CASE = "tt 3 sigma"


class TargetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Target:
    row: str
    figure: str
    sense: str          # min or max
    limit: float        # the specification's
    target: float       # the design's own, inside the limit

    def margin(self, value):
        """The value's distance inside the limit over the target's, so 1 meets the target and 0 the limit."""
        if self.sense == "min":
            return (value - self.limit) / (self.target - self.limit)
        return (self.limit - value) / (self.limit - self.target)


# ----------------------------------------------------------------- reading

def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TargetError(f"{where} must be a number, got {value!r}")
    return float(value)


def read_targets(sizing_data, limits_data, source="sizing"):
    """The [target] table of the sizing file against the binding rows of the limits file."""
    table = sizing_data.get("target")
    if not isinstance(table, dict):
        raise TargetError(f"{source}: missing table [target]")
    unknown = sorted(set(table) - set(FIGURES))
    if unknown:
        raise TargetError(f"{source}: target.{unknown[0]} is not a figure with a design target")
    rows = {}
    for entry in limits_data.get("spec", []):
        if entry.get("stretch") or entry.get("samples"):
            continue
        figure = str(entry.get("figure", "")).split(".")[-1]
        for sense in ("min", "max"):
            if sense in entry and figure in FIGURES:
                rows[figure] = (str(entry.get("name")), sense, _number(f"row {entry.get('name')}.{sense}",
                                                                          entry[sense]))
    found = {}
    for figure in FIGURES:
        if figure not in rows:
            raise TargetError(f"the limits hold no binding row of {figure}")
        if figure not in table:
            raise TargetError(f"{source}: target has no key {figure}")
        name, sense, limit = rows[figure]
        value = _number(f"{source}: target.{figure}", table[figure])
        if (value <= limit) if sense == "min" else (value >= limit):
            raise TargetError(f"{source}: target.{figure} {value:g} does not lie inside row {name}'s "
                              f"{sense} {limit:g}")
        found[figure] = Target(name, figure, sense, limit, value)
    return found


# ----------------------------------------------------------------- picking the least

def least(margins):
    """The case and figure of the least margin in {case: {figure: margin}}; ties go to the first met."""
    pick = None
    for case, figures in margins.items():
        for figure, value in figures.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise TargetError(f"the margin of {figure} at {case} must be a number, got {value!r}")
            if pick is None or value < pick[2]:
                pick = (case, figure, value)
    if pick is None:
        raise TargetError("no margin is given")
    return pick


def margins(figures, targets):
    """{case: {figure: margin}} from {case: {figure: value}}, for the figures that each case gives."""
    found = {}
    for case, values in figures.items():
        found[case] = {figure: targets[figure].margin(value) for figure, value in values.items()
                       if figure in targets}
    return found


# ----------------------------------------------------------------- the model at a corner

def corner_figures(design, sizes, spirals, stack, tables, choices, gamma, corner, load=None):
    """Every targeted figure that the model gives at a bench.Corner, with a lna.Parasitics load where given."""
    design = lna.biased_design(design, load)
    table = lna.table_corner(corner)
    scales = lna.resistor_scales(sizes, corner)
    point = bias.operating_point(design, tables, table, corner.vdd, resistor_scales=scales)
    full = bias.operating_point(design, tables, table, corner.vdd, design.ibias_full_scale, scales)
    response = lna.predict(sizes, spirals, stack, tables, design, choices, corner, gamma=gamma, point=point, load=load)
    found = sizing.band_figures(response)
    low, high = rf.STABILITY_BAND
    wide = lna.predict(sizes, spirals, stack, tables, design, choices, corner, gamma=gamma, point=point,
                       frequency=np.geomspace(low, high, WIDE_POINTS), load=load)
    found["mu_min"] = rf.mu_min(wide.frequency, wide.s11, wide.s21, wide.s12, wide.s22, points=WIDE_POINTS)
    found["idd_ma"] = point.idd * 1e3
    for name, at in (("headroom_min_mv", point), ("headroom_full_scale_mv", full)):
        conditions = headroom.two_branch_conditions(bias.two_branch_point(design, at, with_margins=False))
        found[name] = headroom.least(conditions).slack_mv
    return {figure: found[figure] for figure in FIGURES + ("s22_max_db",)}


def spread_points(figures):
    """Each spread figure at its own 3-sigma point, from spread.spreads."""
    return {figure: figures[figure].at_point for figure in SPREAD_FIGURES if figure in figures}


# ----------------------------------------------------------------- report

def format_margins(figures, targets):
    """A table of every targeted figure at every case, with its margin, and the least of each row."""
    found = margins(figures, targets)
    cases = list(figures)
    lines = ["Each targeted row by the model at every corner and at each figure's own 3-sigma point at tt, against "
             "the design's own targets",
             f"{'row':<22}{'limit':>10}{'target':>9}" + "".join(f"{case:>14}" for case in cases)
             + f"{'least margin':>16}"]
    for figure, item in targets.items():
        cells = "".join(f"{figures[case][figure]:>14.3f}" if figure in figures[case] else f"{'':>14}"
                        for case in cases)
        row_margins = {case: {figure: found[case][figure]} for case in cases if figure in found[case]}
        case, _, value = least(row_margins)
        lines.append(f"{item.row:<22}{item.sense + ' ' + format(item.limit, 'g'):>10}{item.target:>9g}{cells}"
                     f"{value:>10.2f} {case}")
    case, figure, value = least(found)
    lines.append(f"least margin {value:.2f} of the design's own ({figure} at {case}); 1 meets the target, "
                 f"0 the limit")
    return "\n".join(lines)

