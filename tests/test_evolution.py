# =============================================================================
# test_evolution.py   differential evolution of the LNA sizing
# =============================================================================

import math
import os
import re
import tomllib

import numpy as np
import pytest

from bafle import bench, cli, design, mismatch, resizing, sizing, synthesis, targets
from bafle.resizing import ResizingError
from bafle.sizing import SizingError

RELAXED = {"s21_min": ("min", -60), "flatness": ("max", 100), "s11_max": ("max", 0), "nf_max": ("max", 60),
           "idd": ("max", 20)}


@pytest.fixture(scope="module")
def context(root):
    """The committed design as the first trial, and what a trial needs at tt and its 3-sigma point."""
    arguments = cli.parser().parse_args(["--build", str(root / "build"), "margins"])
    choices, _, tables, _ = cli._sized(arguments)
    limits = design.load(arguments.limits)
    found = mismatch.characterise(root / "build", jobs=2)
    chosen = sizing.read_chosen(design.load(arguments.choices))
    return {"choices": choices, "tables": tables, "stack": cli._stack(arguments),
            "gammas": {"tt_27": cli._gamma(arguments, tables, "tt_27")},
            "corners": {"tt": bench.corners(limits)["tt"]},
            "mismatch_data": ({kind: mismatch.fitted(found.fits[kind], found.kit[kind]) for kind in found.fits},
                              found.length_tables),
            "aims": targets.read_targets(design.load(arguments.sizing), limits),
            "start": resizing.start_values(sizing.with_chosen(choices, chosen), chosen)}


def _evolve(context, workers, population=6, generations=2, seed=13):
    return resizing.evolve(context["choices"], context["tables"], context["stack"], context["gammas"],
                           context["corners"], context["mismatch_data"], context["aims"], population, generations,
                           seed, workers, start=context["start"])


# ----------------------------------------------------------------- first population

def test_the_first_member_is_the_committed_design_and_every_member_lies_in_the_ranges(context):
    start, bounds = context["start"], resizing.ranges()
    members = resizing.first_population(start, 48, np.random.default_rng(13))
    assert len(members) == 48
    assert members[0] == start
    for member in members:
        assert set(member) == set(bounds)
        for name, (low, high, whole) in bounds.items():
            assert low <= member[name] <= high, name
            assert isinstance(member[name], int) == whole, name
    assert len({member["code"] for member in members}) > 1


def test_the_first_population_spreads_by_its_sigma():
    bounds = resizing.ranges()
    start = {name: (round(math.sqrt(low * high)) if whole else (low + high) / 2 if name.startswith("gm_id_")
                    else math.sqrt(low * high)) for name, (low, high, whole) in bounds.items()}
    members = resizing.first_population(start, 400, np.random.default_rng(13), bounds)[1:]
    logs = np.log([member["rf"] / start["rf"] for member in members])
    ratios = np.array([member["gm_id_m2"] / start["gm_id_m2"] for member in members]) - 1
    assert np.std(logs) == pytest.approx(resizing.SPREAD, rel=0.1)
    assert np.std(ratios) == pytest.approx(resizing.SPREAD, rel=0.1)


def test_the_seed_alone_sets_the_first_population(context):
    start = context["start"]
    first, again, other = (resizing.first_population(start, 6, np.random.default_rng(seed)) for seed in (13, 13, 14))
    assert first == again
    assert other[0] == first[0]
    assert all(ours != theirs for ours, theirs in zip(first[1:], other[1:]))


def test_coordinates_return_the_start(context):
    bounds = resizing.ranges()
    vector = resizing.encoded(context["start"], bounds)
    assert vector[list(bounds).index("l1")] == pytest.approx(math.log(context["start"]["l1"]))
    back = resizing.decoded(vector, bounds)
    assert back == pytest.approx(context["start"], rel=1e-12)
    assert all(back[name] == context["start"][name] for name in ("m4", "replica_fingers", "code"))


@pytest.mark.parametrize("size", [4, 5.0, True, "6"])
def test_a_population_under_five_or_not_whole_is_refused(context, size):
    with pytest.raises(ResizingError, match="population must be a whole number of at least 5"):
        resizing.first_population(context["start"], size, np.random.default_rng(13))
    assert len(resizing.first_population(context["start"], 5, np.random.default_rng(13))) == 5


def test_a_first_trial_without_every_variable_is_refused(context):
    start = dict(context["start"])
    del start["code"]
    for given in (start, None):
        with pytest.raises(ResizingError, match="first trial with every variable"):
            resizing.first_population(given, 6, np.random.default_rng(13))


@pytest.mark.parametrize("generations, workers, seed, words", [(0, 1, 13, "generations"), (1, 0, 13, "workers"),
                                                               (1, 1, -1, "seed"), (1.5, 1, 13, "generations")])
def test_garbled_evolution_settings_are_refused(generations, workers, seed, words):
    with pytest.raises(ResizingError, match=f"{words} must be a whole number of at least"):
        resizing.evolve(None, None, None, None, None, None, None, 6, generations, seed, workers)


def test_a_trial_without_a_design_counts_as_a_large_finite_value():
    assert math.isfinite(resizing.NO_DESIGN)
    assert resizing._value(None) == resizing.NO_DESIGN
    assert resizing._value(resizing.Candidate({}, None, {}, None, {}, ("tt", "s21_min_db", -50.0), -3.0)) < 1e3


# ----------------------------------------------------------------- a short evolution

@pytest.fixture(scope="module")
def evolved(context):
    return {workers: _evolve(context, workers) for workers in (1, 3)}


def test_one_worker_and_three_record_the_same_candidates(evolved):
    (best_one, found_one), (best_three, found_three) = evolved[1], evolved[3]
    assert sorted(found_one) == sorted(found_three)
    for number in found_one:
        ours, theirs = found_one[number], found_three[number]
        assert (ours.values, ours.least, ours.s22_db, ours.figures) == (theirs.values, theirs.least,
                                                                        theirs.s22_db, theirs.figures)
    assert best_one.choices == best_three.choices
    texts = [sizing.choices_text(best, 18, 13, len(found), "sizing", True, "de")
             for best, found in evolved.values()]
    assert texts[0] == texts[1]


def test_the_evaluations_run_over_three_populations_from_the_start(context, evolved):
    # most members near the committed design fail the PMOS headroom at ss_m40, so few give a design
    _, found = evolved[1]
    assert found[0].values == pytest.approx(context["start"], rel=1e-12)
    assert max(found) < 6 * 3
    assert any(number >= 6 for number in found)


def test_the_best_is_the_greatest_score_recorded(evolved):
    best, found = evolved[1]
    assert resizing.best(found) is best
    assert all(resizing.score(item.least[2], item.s22_db) <= resizing.score(best.least[2], best.s22_db)
               for item in found.values())
    assert resizing.front(resizing.front_points(found))


# ----------------------------------------------------------------- settings of the sizing file

def _table(**changes):
    table = {"method": "de", "trials": 300, "seed": 13, "population": 48, "generations": 26, "workers": 2}
    table.update(changes)
    return {"search": {key: value for key, value in table.items() if value is not None}}


def test_the_committed_sizing_file_runs_tpe_and_holds_the_evolution(root):
    data = design.load(root / "design" / "lna_sizing.toml")
    assert sizing.search_settings(data) == sizing.Search("tpe", 300, 13)
    assert sizing.search_settings(data, method="de") == sizing.Search("de", 48 * 27, 13, 48, 26, 2)
    assert sizing.search_settings(data, method="de", population="20", generations="14", workers="1") == \
        sizing.Search("de", 300, 13, 20, 14, 1)


@pytest.mark.parametrize("changes, words", [
    ({"method": "nokit"}, "search.method must be one of tpe, de, got 'nokit'"),
    ({"method": 1}, "search.method must be one of tpe, de"),
    ({"population": 4}, "population must be a whole number of at least 5, got 4"),
    ({"population": None}, "population must be a whole number, got None"),
    ({"generations": 0}, "generations must be a whole number of at least 1"),
    ({"workers": 0}, "workers must be a whole number from 1 to 8, got 0"),
    ({"workers": 9}, "workers must be a whole number from 1 to 8, got 9"),
    ({"workers": 2.0}, "workers must be a whole number, got 2.0"),
    ({"seed": -1}, "seed must be a whole number of at least 0"),
    ({"method": "tpe", "trials": 0}, "trials must be a whole number of at least 1"),
    ({"method": "tpe", "population": "many"}, "population must be a whole number, got 'many'"),
])
def test_garbled_search_settings_are_refused(changes, words):
    with pytest.raises(SizingError, match=re.escape(words)):
        sizing.search_settings(_table(**changes))


@pytest.mark.parametrize("changes, found", [
    ({"population": 5, "workers": 1}, sizing.Search("de", 135, 13, 5, 26, 1)),
    ({"workers": 8, "generations": 1}, sizing.Search("de", 96, 13, 48, 1, 8)),
    ({"method": None, "population": None}, sizing.Search("tpe", 300, 13)),
])
def test_settings_at_their_limits_are_taken(changes, found):
    assert sizing.search_settings(_table(**changes)) == found


# ----------------------------------------------------------------- the choices of an evolution

def _chosen_text(root, method):
    text = (root / "design" / "lna_choices.toml").read_text()
    return text.replace("[search]\n", f'[search]\nmethod  = "{method}"\n')


def test_choices_of_an_evolution_read_back_with_their_method(root):
    assert sizing.read_chosen(tomllib.loads(_chosen_text(root, "de")), "choices").method == "de"
    assert sizing.read_chosen(design.load(root / "design" / "lna_choices.toml"), "choices").method == "tpe"


@pytest.mark.parametrize("text, words", [
    (lambda root: _chosen_text(root, "nokit"), "search.method must be one of tpe, de, got 'nokit'"),
    (lambda root: _chosen_text(root, "de").split("# " + "-" * 65 + " bias")[0],
     "the evolution chooses the bias, but the file has no table [bias]"),
])
def test_garbled_choices_of_an_evolution_are_refused(root, text, words):
    with pytest.raises(SizingError, match=re.escape(words)):
        sizing.read_chosen(tomllib.loads(text(root)), "choices")


# ----------------------------------------------------------------- the size verb

def _relaxed(root, path):
    text = (root / "signoff" / "lna.limits.toml").read_text()
    for name, (sense, value) in RELAXED.items():
        pattern = rf'(name\s*=\s*"{name}"\n(?:(?!\[\[).*\n)*?{sense}\s*=\s*).*'
        text, count = re.subn(pattern, rf"\g<1>{value}", text, count=1)
        assert count == 1, name
    path.write_text(text)
    return path


def _size(root, folder, sizing_path, *options):
    return cli.main(["--build", str(root / "build"), "--design", str(folder / "lna.toml"), "--choices",
                     str(folder / "lna_choices.toml"), "--sizing", str(sizing_path), "size", "--limits",
                     str(_relaxed(root, folder / "limits.toml")), *options])


def test_size_by_evolution_writes_a_design_that_rebuilds(root, tmp_path, capsys):
    code = _size(root, tmp_path, root / "design" / "lna_sizing.toml", "--method", "de", "--population", "5",
                 "--generations", "1", "--workers", "2")
    out = capsys.readouterr().out
    assert code == 0
    assert re.search(r"\d+ of 10 evaluations \(5 by 2 populations, 2 workers\) gave a design", out)
    chosen = (tmp_path / "lna_choices.toml").read_text()
    assert 'method  = "de"\ntrials  = 10\nseed    = 13' in chosen
    assert "chosen by scipy's differential evolution in 10" in (tmp_path / "lna.toml").read_text()

    again = tmp_path / "rebuilt.toml"
    assert cli.main(["--build", str(root / "build"), "--design", str(again), "--choices",
                     str(tmp_path / "lna_choices.toml"), "design"]) == 0
    assert again.read_text() == (tmp_path / "lna.toml").read_text()


def test_size_by_evolution_without_a_start_writes_nothing(root, tmp_path, capsys):
    sizing_path = tmp_path / "sizing.toml"
    sizing_path.write_text(re.sub(r"\n(start|span)\s*=.*", "", (root / "design" / "lna_sizing.toml").read_text()))
    assert _size(root, tmp_path, sizing_path, "--method", "de") != 0
    assert "draws its first population around search.start" in capsys.readouterr().err
    assert not (tmp_path / "lna.toml").exists()


# ----------------------------------------------------------------- every trial drawn and extracted

@pytest.fixture(scope="module")
def committed_load(committed_extraction, stack):
    from bafle import extract, lna

    held, _ = lna.held_load(extract.wiring_load(committed_extraction.text, stack=stack))
    return held


def _drawn_alike(load, refusals=0):
    """A stand-in for drawing a trial's block: the committed block's load, the first refusals draws refused."""
    from bafle import trial
    from bafle.layout import block

    calls = []

    def draw(text, stack, folder):
        calls.append(folder)
        if len(calls) <= refusals:
            raise block.BlockError("XCC1: no room for the strap of port PLUS (in)")
        folder.mkdir(parents=True, exist_ok=True)
        return trial.Drawn(folder, load, 0.0)
    return draw


def test_a_trial_on_its_block_takes_that_blocks_load(context, committed_load, monkeypatch, tmp_path):
    from bafle import trial

    monkeypatch.setattr(trial, "draw", _drawn_alike(committed_load))
    values, library = context["start"], synthesis.Library(context["stack"])
    arguments = (context["choices"], library, context["tables"], context["stack"], context["gammas"],
                 context["corners"], context["mismatch_data"], context["aims"])
    item, reason = trial.candidate(values, *arguments, tmp_path)
    held = resizing.candidate(values, *arguments, committed_load)
    assert reason is None
    assert item.figures == held.figures


def test_an_evolution_on_drawn_blocks_records_why_a_trial_gave_no_design(context, committed_load, monkeypatch,
                                                                          tmp_path):
    from bafle import trial

    start = context["start"]
    monkeypatch.setattr(trial, "draw", _drawn_alike(committed_load, refusals=1))
    refused = {}
    _, found = resizing.evolve(context["choices"], context["tables"], context["stack"], context["gammas"],
                               context["corners"], context["mismatch_data"], context["aims"], 5, 1, 13, 1,
                               start=start, layout=tmp_path, refused=refused)
    assert set(found).isdisjoint(refused)
    assert sorted(set(found) | set(refused)) == list(range(10))
    # the start is evaluated first, and its draw is the one refused
    assert refused[0].startswith("no block: XCC1: no room for the strap of port PLUS (in) (")
    assert all(reason.startswith("no design") for number, reason in refused.items() if number)
    assert (tmp_path / f"worker-{os.getpid()}").is_dir()


def test_a_held_load_beside_drawn_blocks_is_refused(context, committed_load, tmp_path):
    with pytest.raises(ResizingError, match="carries its own load"):
        resizing.evolve(context["choices"], context["tables"], context["stack"], context["gammas"],
                        context["corners"], context["mismatch_data"], context["aims"], 5, 1, 13, 1,
                        start=context["start"], load=committed_load, layout=tmp_path)


@pytest.mark.parametrize("changes, words", [({"method": "tpe", "layout": True}, "evolution only"),
                                            ({"layout": "yes"}, "true or false")])
def test_a_drawn_search_by_tpe_or_a_garbled_layout_setting_is_refused(changes, words):
    with pytest.raises(SizingError, match=words):
        sizing.search_settings(_table(**changes))


def test_the_layout_setting_reaches_the_evolution():
    assert sizing.search_settings(_table(layout=True)).layout is True
    assert sizing.search_settings(_table()).layout is False
