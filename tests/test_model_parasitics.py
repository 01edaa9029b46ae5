# =============================================================================
# test_model_parasitics.py   extracted parasitics on the small-signal model
# =============================================================================

import math
import shutil

import numpy as np
import pytest

from bafle import bench, bias, design, gmid, lna, rf, sizing, spiral

CAPACITOR = 49e-15          # F, across d1 and o1
SERIES = 0.5                # ohm, under M1's source
S21_DB = 0.2                # model against ngspice, least S21 over 3.1-10.6 GHz
MU = 0.002                  # model against ngspice, mu_min over 0.1-30 GHz
CHANGE_DB = 0.03            # model against ngspice, change from the plain schematic

ACROSS = lna.Parasitics(across={("d1", "o1"): CAPACITOR})
GROUNDED = lna.Parasitics(ground={"d1": CAPACITOR, "o1": CAPACITOR})
UNDER_SOURCE = lna.Parasitics(series={("m1", "s1"): SERIES})


# ----------------------------------------------------------------- model and benches

@pytest.fixture(scope="module")
def model(root, stack):
    tables, _ = gmid.build_tables(root / "build" / "gmid", jobs=2)
    data = design.load(root / "design" / "lna.toml")
    sizes, spirals = design.lna_sizes(data), design.spiral_table(data)
    choices = bias.with_design(bias.read_choices(design.load(root / "design" / "lna_sizing.toml")), sizes)
    sized = bias.size(choices, tables, *(spiral.dc_resistance(spirals[name], stack) for name in ("l2", "l4", "ls")))
    gamma = gmid.noise_coefficient(tables[("nmos", "tt_27")], root / "build" / "gmid" / "nmos_tt_27")

    def predict(load=None, frequency=None, design=sized, point=None):
        return lna.predict(sizes, spirals, stack, tables, design, choices, gamma=gamma, load=load,
                           frequency=frequency, point=point)
    predict.sized = sized
    predict.point = bias.operating_point(sized, tables, "tt_27", choices.vdd)
    return predict


def _figures(predict, load=None, **options):
    found = sizing.band_figures(predict(load, **options))
    found["mu_min"] = lna.mu_min(predict(load, frequency=lna.stability_frequencies(), **options))
    return found


def _simulated(root, folder, bench_script, edit=None, extra=None, noise=True):
    """The sp and noise figures of the committed benches at tt on an edited copy of the schematic."""
    for name in bench.LNA_FILES + ("benches/lna_sp.sp", "benches/lna_noise.sp"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, folder / name)
    path = folder / "netlist" / "lna.spice"
    text = path.read_text()
    if edit:
        assert edit[0] in text
        text = text.replace(*edit)
    if extra:
        text = text.replace(".ends lna", f"{extra}\n.ends lna")
    path.write_text(text)

    bench.run("benches/lna_sp.sp", bench.Corner(), folder / "sp", root=folder)
    found = bench_script("lna_sp_post").figures((folder / "sp" / "sp_band.txt").read_text(),
                                                (folder / "sp" / "sp_wide.txt").read_text())
    if noise:
        bench.run("benches/lna_noise.sp", bench.Corner(), folder / "noise", root=folder)
        found.update(bench_script("lna_noise_post").figures((folder / "noise" / "noise_band.txt").read_text()))
    return found


@pytest.fixture(scope="module")
def simulated(root, tmp_path_factory, bench_script):
    """ngspice on the plain schematic, with the capacitor across d1 and o1, and with the resistor under M1."""
    plain = tmp_path_factory.mktemp("plain")
    return {"plain": _simulated(root, plain, bench_script),
            "points": rf.read_wrdata((plain / "sp" / "sp_wide.txt").read_text(), ())["frequency"],
            "across": _simulated(root, tmp_path_factory.mktemp("across"), bench_script,
                                 extra=f"Cx d1 o1 {CAPACITOR * 1e15:g}f", noise=False),
            "series": _simulated(root, tmp_path_factory.mktemp("series"), bench_script,
                                 edit=("XM1 d1 g1 s1 vss", "XM1 d1 g1 s1x vss"), extra=f"Rx s1x s1 {SERIES:g}")}


@pytest.fixture(scope="module")
def predicted(model):
    found = {"plain": _figures(model), "across": _figures(model, ACROSS), "grounded": _figures(model, GROUNDED),
             "series": _figures(model, UNDER_SOURCE),
             "in the bias only": _figures(model, design=lna.biased_design(model.sized, UNDER_SOURCE))}
    found["left out"] = found["plain"]
    return found


def _change(figures, case, figure):
    return figures[case][figure] - figures["plain"][figure]


# ----------------------------------------------------------------- a capacitor across two nets

def _holds_absolute(predicted, simulated, case):
    return (abs(predicted[case]["s21_min_db"] - simulated["across"]["s21_min_db"]) <= S21_DB
            and abs(predicted[case]["mu_min"] - simulated["across"]["mu_min"]) <= MU)


def test_a_capacitor_across_two_nets_follows_ngspice(predicted, simulated):
    assert _holds_absolute(predicted, simulated, "across")


@pytest.mark.xfail(strict=True, reason="the grounded form lies 0.16 dB and 0.0007 from ngspice on this design, "
                                       "inside 0.2 dB and 0.002, because the model's own +0.14 dB on the plain "
                                       "schematic covers most of the form's 0.29 dB fall and mu_min sits at "
                                       "0.1 GHz, where the capacitor moves nothing")
def test_the_grounded_form_misses_ngspice(predicted, simulated):
    assert not _holds_absolute(predicted, simulated, "grounded")


def test_the_change_of_s21_follows_ngspice_with_the_capacitor_across(predicted, simulated):
    error = _change(predicted, "across", "s21_min_db") - _change(simulated, "across", "s21_min_db")
    assert abs(error) <= CHANGE_DB


def test_the_change_of_s21_misses_ngspice_with_the_capacitor_grounded(predicted, simulated):
    error = _change(predicted, "grounded", "s21_min_db") - _change(simulated, "across", "s21_min_db")
    assert abs(error) > CHANGE_DB


# ----------------------------------------------------------------- a resistor under M1's source

# The change from the plain schematic is compared, which takes out the model's own offset there
# (+0.14 dB of S21, -0.03 dB of NF). The rest was 0.012 dB on both figures, and 0.03 dB stays under
# half of the least miss below (0.07 dB of NF with the resistor in the bias only).

@pytest.mark.parametrize("figure", ["s21_min_db", "nf_max_db"])
def test_a_series_resistance_follows_ngspice(predicted, simulated, figure):
    assert _change(simulated, "series", figure) == pytest.approx(_change(predicted, "series", figure),
                                                                  abs=CHANGE_DB)


@pytest.mark.parametrize("figure", ["s21_min_db", "nf_max_db"])
@pytest.mark.parametrize("case", ["left out", "in the bias only"])
def test_a_model_without_the_series_resistance_misses_ngspice(predicted, simulated, case, figure):
    assert abs(_change(predicted, case, figure) - _change(simulated, "series", figure)) > CHANGE_DB


def test_a_series_resistance_under_m1_joins_ls_in_its_bias(model):
    shifted = lna.biased_design(model.sized, lna.Parasitics(series={("m1", "s1"): 0.3, ("ls", "s1"): 0.2}))
    assert shifted.source_resistance == pytest.approx(model.sized.source_resistance + 0.5, abs=1e-12)
    assert lna.biased_design(model.sized, GROUNDED) is model.sized


# ----------------------------------------------------------------- stamping

@pytest.fixture(scope="module")
def built(model):
    """The Model that predict solves, at the committed design's own operating point."""
    def build(load=None):
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(lna, "solve", lambda item, frequency: item)
            return model(load, point=model.point)
    return build


def _parts(item, element):
    found = []
    for part in item.branches + item.sources + item.couplings:
        if (part.name == element or part.name.startswith(element + "_")) and "_series_" not in part.name:
            found.append(part)
    return found


def _nodes(part):
    names = ("a", "b", "drain", "source", "plus", "minus", "node", "control")
    return {getattr(part, name) for name in names if hasattr(part, name)}


@pytest.mark.parametrize("element, net", sorted((element, net) for element, terminals in lna.elements().items()
                                                for net in terminals if net != "0"))
def test_a_series_resistance_moves_every_part_of_the_terminal(built, element, net):
    plain = sum(net in _nodes(part) for part in _parts(built(), element))
    item = built(lna.Parasitics(series={(element, net): 1.0}))
    inner = f"{net}@{element}"
    assert plain > 0
    assert not any(net in _nodes(part) for part in _parts(item, element))
    assert sum(inner in _nodes(part) for part in _parts(item, element)) == plain
    (resistor,) = [part for part in item.branches if part.name == f"{element}_series_{net}"]
    assert (resistor.a, resistor.b, resistor.noisy) == (net, inner, True)
    assert resistor.admittance(1e9) == pytest.approx(1.0)


def test_a_series_resistance_on_a_grounded_source_moves_the_source_and_leaves_the_body(built):
    item = built(lna.Parasitics(series={("m2", "0"): 1.0}))
    parts = {part.name: part for part in _parts(item, "m2")}
    assert parts["m2_sb"].a == "0@m2" and parts["m2_gs"].b == "0@m2"
    assert parts["m2_db"].b == "0" and parts["m2_gb"].b == "0"
    (resistor,) = [part for part in item.branches if part.name == "m2_series_0"]
    assert (resistor.a, resistor.b) == ("0", "0@m2")


def test_a_zero_series_resistance_leaves_the_model_unchanged(model):
    plain, zero = model(), model(lna.Parasitics(series={("m1", "s1"): 0.0}))
    for name in ("s11", "s21", "s12", "s22", "noise_factor"):
        assert np.array_equal(getattr(plain, name), getattr(zero, name))


def test_a_capacitor_across_is_stamped_between_its_nets(built):
    (branch,) = [part for part in built(ACROSS).branches if part.name.startswith("load_")]
    assert (branch.a, branch.b, branch.noisy) == ("d1", "o1", False)
    assert branch.admittance(1.0) == pytest.approx(1j * CAPACITOR, rel=1e-9, abs=0)


# ----------------------------------------------------------------- splitting and refusals

def test_a_capacitor_to_a_net_outside_the_model_goes_to_ground_on_the_drawn_net():
    held, left = lna.held_load(lna.Parasitics(ground={"o1": 1e-15},
                                              across={("o1", "vp"): 2e-15, ("vdd", "g1"): 3e-15,
                                                      ("d1", "o1"): 4e-15, ("vp", "nb"): 5e-15},
                                              series={("m1", "s1"): 0.5, ("mb", "nb"): 0.7}))
    assert held.ground == pytest.approx({"o1": 3e-15, "g1": 3e-15}, rel=1e-12, abs=0)
    assert (held.across, held.series) == ({("d1", "o1"): 4e-15}, {("m1", "s1"): 0.5})
    assert left == lna.Parasitics(across={("vp", "nb"): 5e-15}, series={("mb", "nb"): 0.7})


GARBLED = [(lna.Parasitics(across={("d1", "d1"): 1e-15}), "twice"),
           (lna.Parasitics(across={("d1",): 1e-15}), "pair"),
           (lna.Parasitics(across={"d1": 1e-15}), "pair"),
           (lna.Parasitics(across={("d1", "o1"): -1e-15}), "zero or more"),
           (lna.Parasitics(across={("d1", "o1"): math.inf}), "zero or more"),
           (lna.Parasitics(across={("d1", "o1"): True}), "zero or more"),
           (lna.Parasitics(across={("d1", "o1"): "49f"}), "zero or more"),
           (lna.Parasitics(series={("m9", "s1"): 1.0}), "no element"),
           (lna.Parasitics(series={("m1", "o1"): 1.0}), "no terminal"),
           (lna.Parasitics(series={("m1", "s1"): -0.5}), "zero or more"),
           (lna.Parasitics(series={("m1", "s1"): math.nan}), "zero or more"),
           (lna.Parasitics(series={("m1", "s1"): False}), "zero or more"),
           (lna.Parasitics(series={("m1", "s1"): "0.5"}), "zero or more"),
           (lna.Parasitics(ground={3: 1e-15}), "no net name"),
           (lna.Parasitics(ground=[("o1", 1e-15)]), "not a dict"),
           ({"o1": 1e-15}, "lna.Parasitics")]
GARBLED_IDS = ["same net twice", "one net", "no pair", "negative", "infinite", "bool", "text", "unknown element",
               "not its terminal", "negative ohms", "nan ohms", "bool ohms", "text ohms", "number as net",
               "list", "plain dict"]


@pytest.mark.parametrize("load, match", GARBLED, ids=GARBLED_IDS)
def test_a_garbled_load_is_refused_when_split(load, match):
    with pytest.raises(lna.ModelError, match=match):
        lna.held_load(load)


@pytest.mark.parametrize("load, match", GARBLED + [(lna.Parasitics(across={("d1", "vp"): 1e-15}), "no net"),
                                                   (lna.Parasitics(series={("m2", "vss"): 1.0}), "no net")],
                         ids=GARBLED_IDS + ["across to a bias net", "series on ground"])
def test_a_garbled_load_is_refused_by_the_model(load, match):
    with pytest.raises(lna.ModelError, match=match):
        lna.load_branches(load)


# ----------------------------------------------------------------- stability figure

@pytest.mark.parametrize("least", [0, -1], ids=["at 0.1 GHz", "at 30 GHz"])
def test_mu_min_takes_the_least_point_of_the_sweep(least):
    frequency = lna.stability_frequencies()
    reflection = np.full(frequency.size, 0.5 + 0j)
    reflection[least] = 0.8
    zero = np.zeros(frequency.size, dtype=complex)
    response = lna.Response(frequency, zero, zero, zero, reflection, np.ones(frequency.size))
    assert lna.mu_min(response) == pytest.approx(1 / 0.8)


def test_mu_min_refuses_other_points():
    frequency = np.linspace(0.1e9, 30e9, 200)
    zero = np.zeros(frequency.size, dtype=complex)
    with pytest.raises(lna.ModelError, match="stability points"):
        lna.mu_min(lna.Response(frequency, zero, zero, zero, zero + 0.5, np.ones(frequency.size)))


def test_the_stability_points_are_the_benchs(simulated):
    assert lna.stability_frequencies() == pytest.approx(simulated["points"], rel=1e-9, abs=0)


def test_mu_min_of_the_plain_schematic_follows_ngspice(predicted, simulated):
    assert abs(predicted["plain"]["mu_min"] - simulated["plain"]["mu_min"]) <= MU
