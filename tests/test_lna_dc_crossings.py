# =============================================================================
# test_lna_dc_crossings.py   corner crossings script of the dc bench
# =============================================================================


import pytest

from bafle import bench, ngspice

NAMED = {("ss", 1.32, 85), ("ff", 1.08, -40), ("sf", 1.08, -40), ("sf", 1.08, 85), ("fs", 1.08, -40),
         ("fs", 1.08, 85)}


@pytest.fixture(scope="module")
def crossings(bench_script):
    return bench_script("lna_dc_crossings")


def _fake(results):
    """A stand-in for one bench run, returning the least headroom given for each corner."""
    def run(item):
        name, values = item
        least, least_full = results[name]
        figures = {"idd_ma": 9.0, "mirror_ratio": 40.0, "v(ibias)": 0.6}
        return name, bench.Corner(*values), figures, ("mb", least), ("mrc", least_full)
    return run


def test_the_named_crossings_are_run(crossings):
    run = {(process, vdd, temp) for process, vdd, temp, *_ in crossings.CROSSINGS.values()}
    assert NAMED <= run


@pytest.mark.parametrize("first, second", [((5.0, 3.0), (0.0, -0.1)), ((0.0, -0.1), (5.0, 3.0))])
def test_a_negative_headroom_fails_the_run(crossings, monkeypatch, capsys, first, second):
    corners = dict(list(crossings.LOCKED.items())[:2])
    monkeypatch.setattr(crossings, "LOCKED", corners)
    names = list(corners)
    monkeypatch.setattr(crossings, "run", _fake({names[0]: first, names[1]: second}))
    assert crossings.main(["lna_dc_crossings.py", "--locked"]) == 1
    assert "-0.1" in capsys.readouterr().out


def test_every_headroom_at_zero_or_more_passes(crossings, monkeypatch):
    corners = dict(list(crossings.LOCKED.items())[:2])
    monkeypatch.setattr(crossings, "LOCKED", corners)
    monkeypatch.setattr(crossings, "run", _fake({name: (0.0, 0.0) for name in corners}))
    assert crossings.main(["lna_dc_crossings.py", "--locked"]) == 0


def test_a_failed_simulation_is_no_pass(crossings, monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    monkeypatch.setattr(crossings, "LOCKED", {"tt": ("tt", 1.2, 27, "typ", "nokit")})
    with pytest.raises(ngspice.SimulationError):
        crossings.main(["lna_dc_crossings.py", "--locked"])
