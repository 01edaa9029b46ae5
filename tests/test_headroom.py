# =============================================================================
# test_headroom.py   saturation and gate conditions of the LNA stack
# =============================================================================

import math

import numpy as np
import pytest

from bafle import headroom
from bafle.headroom import HeadroomError

MV = 1e-3
M3_SATURATION = "M3 saturation"
M3_GATE = "VD1 + VDS2 + VGS3 + margin under VDD"


# ----------------------------------------------------------------- drive level

def test_two_tones_of_minus_30_dbm_peak_at_20_mv():
    # 1 uW into 50 ohm is sqrt(2 * 1e-6 * 50) = 10 mV a tone, and the two tones add at the peak.
    assert headroom.input_peak(-30) == pytest.approx(0.02, rel=1e-12)
    assert headroom.input_peak(-30, tones=1) == pytest.approx(0.01, rel=1e-12)


def test_swing_scales_the_input_peak_by_the_gain():
    assert headroom.swing(-30, 16) == pytest.approx(0.02 * 10 ** (16 / 20), rel=1e-12)
    assert headroom.swing(-30, 0) == pytest.approx(0.02, rel=1e-12)


@pytest.mark.parametrize("floor, peak, expected", [(0.05, 0.02, 0.05), (0.02, 0.05, 0.05),
                                                   (0.05, 0.126, 0.126), (0.126, 0.05, 0.126)])
def test_margin_takes_the_larger_of_floor_and_swing(floor, peak, expected):
    assert headroom.margin(floor, peak) == pytest.approx(expected, rel=1e-12)


# ----------------------------------------------------------------- single conditions

# A feed at 1.2 V less 0.1 V of |VDSsat| and 0.05 V of margin leaves 1.05 V for the gate.
LIMITS = {"saturation": (lambda x: headroom.saturation("M1", x, 0.19, 0.05), 0.24, "M1 saturation"),
          "below":      (lambda x: headroom.below("VD1 + VGS2 under VDD", x, 1.0, "VD1 + VGS2"), 1.0,
                         "VD1 + VGS2 under VDD"),
          "feed":       (lambda x: headroom.feed("VG3", x, 1.2, 0.1, 0.05), 1.05, "VG3 under its PMOS feed")}


@pytest.mark.parametrize("slack", [1 * MV, -1 * MV])
@pytest.mark.parametrize("kind", LIMITS)
def test_condition_either_side_of_its_limit(kind, slack):
    make, limit, name = LIMITS[kind]
    condition = make(limit + slack if kind == "saturation" else limit - slack)
    assert condition.name == name
    assert condition.slack == pytest.approx(slack, abs=1e-9)
    assert condition.slack_mv == pytest.approx(slack / MV, abs=1e-6)
    assert condition.holds == (slack > 0)


# ----------------------------------------------------------------- three-high stack

def review_stack():
    # ss, -40 C, 1.08 V, 8.3 mA. VD1 = VDS2 = 0.19 + 0.05 = 0.24 V, which leaves M3 with
    # 1.08 - 0.48 - drop; M3 needs 0.24 V and should keep 0.15 V spare, so R1 drops 0.21 V.
    vdd, current = 1.08, 8.3e-3
    load_drop = vdd - 0.24 - 0.24 - (0.19 + 0.05) - 0.15
    r1 = load_drop / current
    assert r1 == pytest.approx(25.3, abs=0.05)
    conditions = headroom.stack_conditions(vdd, (0.19, 0.19, 0.19), (0.05, 0.05, 0.05), 0.65, 0.715,
                                           r1 * current, 0.0, (0.1, 0.1), 0.05)
    return {condition.name: condition for condition in conditions}


def test_review_stack_saturates_m3_with_150_mv_spare():
    saturation = review_stack()[M3_SATURATION]
    assert saturation.slack_mv == pytest.approx(150, abs=1)
    assert saturation.holds


def test_review_stack_fails_on_the_gate_of_m3():
    # VG3 = 0.24 + 0.24 + 0.715 = 1.195 V, and 1.08 - 1.195 - 0.05 = -0.165 V.
    gate = review_stack()[M3_GATE]
    assert gate.slack == pytest.approx(1.08 - 1.195 - 0.05, abs=1e-9)
    assert gate.slack_mv == pytest.approx(-165, abs=1)
    assert not gate.holds


def test_review_stack_bias_gates_by_hand():
    # VG2 = 0.24 + 0.65 = 0.89 V against 1.08 V, and against 1.08 - 0.1 - 0.05 = 0.93 V of feed.
    conditions = review_stack()
    assert conditions["VD1 + VGS2 under VDD"].slack == pytest.approx(0.19, abs=1e-9)
    assert conditions["VG2 under its PMOS feed"].slack == pytest.approx(0.04, abs=1e-9)
    assert conditions["VG3 under its PMOS feed"].slack == pytest.approx(0.93 - 1.195, abs=1e-9)


@pytest.mark.parametrize("vdsat, margins", [((0.19, 0.19), (0.05,) * 3), ((0.19,) * 3, (0.05,) * 4),
                                            ((), (0.05,) * 3)])
def test_stack_refuses_other_than_three_values(vdsat, margins):
    with pytest.raises(HeadroomError):
        headroom.stack_conditions(1.08, vdsat, margins, 0.65, 0.715, 0.21, 0.0, (0.1, 0.1), 0.05)


def test_stack_refuses_one_number_for_three():
    with pytest.raises(HeadroomError):
        headroom.stack_conditions(1.08, 0.19, (0.05,) * 3, 0.65, 0.715, 0.21, 0.0, (0.1, 0.1), 0.05)


# ----------------------------------------------------------------- two branches

def branch_point(m3_vds=0.30):
    devices = {"M1":  (0.30, 0.19, 0.05),
               "M1C": (0.35, 0.15, 0.05),
               "M2":  (0.30, 0.19, 0.05),
               "M3":  (m3_vds, 0.19, 0.05),
               "MB":  (0.40, 0.19, 0.05)}
    feeds = {"VC": (0.80, 0.10), "VG3": (0.90, 0.10)}
    return headroom.TwoBranchPoint(vdd=1.08, cascode_gate=0.80, cascode_margin=0.05,
                                   third_gate=0.90, third_margin=0.05, bias_margin=0.05,
                                   devices=devices, feeds=feeds)


def test_two_branch_lists_every_condition():
    conditions = {condition.name: condition for condition in headroom.two_branch_conditions(branch_point())}
    expected = {f"{name} saturation" for name in ("M1", "M1C", "M2", "M3", "MB")}
    expected |= {"VD1 + VGS1C + margin under VDD", "VDS2 + VGS3 + margin under VDD",
                 "VC under its PMOS feed", "VG3 under its PMOS feed"}
    assert set(conditions) == expected
    assert not headroom.failed(conditions.values())

    # 1.08 - (0.80 + 0.05) for M1C's gate, 1.08 - 0.1 - 0.05 - 0.90 for VG3's feed
    assert conditions["VD1 + VGS1C + margin under VDD"].slack == pytest.approx(0.23, abs=1e-9)
    assert conditions["VG3 under its PMOS feed"].slack == pytest.approx(0.03, abs=1e-9)


def test_two_branch_device_just_past_its_limit_fails():
    misses = headroom.failed(headroom.two_branch_conditions(branch_point(m3_vds=0.239)))
    assert [condition.name for condition in misses] == [M3_SATURATION]
    assert misses[0].slack == pytest.approx(-1 * MV, abs=1e-9)


# ----------------------------------------------------------------- verdict

def passing():
    return [headroom.below("VD1 + VGS2 under VDD", 0.9, 1.08, "VD1 + VGS2"),
            headroom.saturation("M3", 0.45, 0.19, 0.05)]


def with_gate(slack):
    return passing() + [headroom.below(M3_GATE, 1.08 - slack, 1.08, "VD1 + VDS2 + VGS3 + margin")]


@pytest.mark.parametrize("first, second", [(0.02, 0.01), (0.01, 0.02)])
def test_least_picks_the_smaller_slack(first, second):
    conditions = [headroom.below("first", 1.0 - first, 1.0, "a"), headroom.below("second", 1.0 - second, 1.0, "b")]
    chosen = headroom.least(conditions)
    assert chosen.name == ("second" if second < first else "first")
    assert chosen.slack == pytest.approx(0.01, abs=1e-12)


def test_least_of_nothing_is_refused():
    with pytest.raises(HeadroomError):
        headroom.least([])


FORMS = {headroom.STACK:      ({"slow_cold": 0.01, "slow_hot": 0.02}, {"slow_cold": -0.02, "slow_hot": 0.03}),
         headroom.TWO_BRANCH: ({"slow_cold": -0.165, "slow_hot": 0.02}, {"slow_cold": 0.01, "slow_hot": 0.03})}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("form", FORMS)
def test_verdict_form_whatever_the_order_of_corners(form, reverse):
    stack, branch = ({corner: with_gate(slack) for corner, slack in table.items()} for table in FORMS[form])
    if reverse:
        stack, branch = dict(reversed(stack.items())), dict(reversed(branch.items()))
    assert headroom.verdict(stack, branch) == form


def test_verdict_names_the_miss_when_both_forms_fail():
    stack = {"slow_cold": with_gate(-0.165), "slow_hot": passing()}
    branch = {"slow_cold": passing(), "slow_hot": with_gate(-0.03)}
    with pytest.raises(HeadroomError, match=r"VD1 \+ VDS2 \+ VGS3 \+ margin under VDD at slow_hot by 30 mV"):
        headroom.verdict(stack, branch)


def test_verdict_miss_does_not_follow_the_order_of_corners():
    stack = {"slow_cold": with_gate(-0.165), "slow_hot": passing()}
    branch = {"slow_cold": with_gate(-0.02), "slow_hot": with_gate(-0.04)}
    messages = []
    for table in (branch, dict(reversed(branch.items()))):
        with pytest.raises(HeadroomError) as caught:
            headroom.verdict(stack, table)
        messages.append(str(caught.value))
    assert messages[0] == messages[1]


@pytest.mark.parametrize("stack, branch", [({}, {"tt": []}), ({"tt": []}, {}), ({}, {})])
def test_verdict_refuses_an_empty_study(stack, branch):
    with pytest.raises(HeadroomError):
        headroom.verdict(stack, branch)


# ----------------------------------------------------------------- garbled inputs

GARBLED = {
    "tone none":        lambda: headroom.input_peak(None),
    "tone string":      lambda: headroom.input_peak("-30"),
    "tone nan":         lambda: headroom.input_peak(math.nan),
    "tone inf":         lambda: headroom.input_peak(math.inf),
    "tone array":       lambda: headroom.input_peak(np.array([-30.0, -20.0])),
    "tones zero":       lambda: headroom.input_peak(-30, tones=0),
    "tones bool":       lambda: headroom.input_peak(-30, tones=True),
    "gain nan":         lambda: headroom.swing(-30, math.nan),
    "floor none":       lambda: headroom.margin(None, 0.02),
    "swing string":     lambda: headroom.margin(0.05, "0.02"),
    "vdsat negative":   lambda: headroom.saturation("M1", 0.3, -0.19, 0.05),
    "vdsat array":      lambda: headroom.saturation("M1", 0.3, np.array([0.19, 0.2]), 0.05),
    "vds inf":          lambda: headroom.saturation("M1", math.inf, 0.19, 0.05),
    "limit nan":        lambda: headroom.below("VG2", 0.9, math.nan, "VG2"),
    "vdd none":         lambda: headroom.feed("VG3", 0.9, None, 0.1, 0.05),
    "stack vdsat none": lambda: headroom.stack_conditions(1.08, (0.19, None, 0.19), (0.05,) * 3, 0.65,
                                                          0.715, 0.21, 0.0, (0.1, 0.1), 0.05),
    "stack vgs3 nan":   lambda: headroom.stack_conditions(1.08, (0.19,) * 3, (0.05,) * 3, 0.65,
                                                          math.nan, 0.21, 0.0, (0.1, 0.1), 0.05),
}


@pytest.mark.parametrize("case", GARBLED, ids=list(GARBLED))
def test_garbled_input_is_refused(case):
    with pytest.raises(HeadroomError):
        GARBLED[case]()
