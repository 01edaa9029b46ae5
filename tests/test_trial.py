# =============================================================================
# test_trial.py   a search trial drawn and extracted in its own folder
# =============================================================================

import re
import tomllib

import pytest

from bafle import bias, design, extract, gmid, lna, resizing, sizing, synthesis, trial
from bafle.layout import block


@pytest.fixture(scope="module")
def tables(root):
    found, _ = gmid.build_tables(root / "build" / "gmid", jobs=2)
    return found


@pytest.fixture(scope="module")
def committed(root):
    choices = bias.read_choices(design.load(root / "design" / "lna_sizing.toml"), "design/lna_sizing.toml")
    chosen = sizing.read_chosen(design.load(root / "design" / "lna_choices.toml"), "design/lna_choices.toml")
    return choices, chosen


@pytest.fixture(scope="module")
def drawn(committed, tables, stack, tmp_path_factory):
    choices, chosen = committed
    text, _ = trial.design_text(sizing.with_chosen(choices, chosen), chosen.spirals, tables, stack)
    return text, trial.draw(text, stack, tmp_path_factory.mktemp("trial"))


# ----------------------------------------------------------------- the committed design as a trial

def test_the_committed_choices_give_the_committed_design(drawn, root):
    text, _ = drawn
    assert design.lna_sizes(tomllib.loads(text)) == design.lna_sizes(design.load(root / "design" / "lna.toml"))


def test_the_trial_block_gives_the_committed_blocks_load(drawn, committed_extraction, stack):
    _, result = drawn
    held, _ = lna.held_load(extract.wiring_load(committed_extraction.text, stack=stack))
    assert result.load == held
    budget = {row[1]: row[2] for row in extract.budget_rows(committed_extraction, stack)}
    assert result.routing == pytest.approx(budget["sum"], rel=1e-12, abs=0)


def test_the_trial_writes_only_into_its_own_folder(drawn):
    _, result = drawn
    written = sorted(path.name for path in result.folder.iterdir())
    assert {"lna.gds", "lna.spice", "lna_extracted.spice", trial.SOURCE} <= set(written)
    assert all(path.parent == result.folder for path in result.folder.iterdir())


# ----------------------------------------------------------------- refusals

def test_a_design_file_without_its_devices_fails(drawn, stack, tmp_path):
    text, _ = drawn
    garbled = text.replace("[device.m1]", "[device.mx]")
    with pytest.raises(design.DesignError):
        trial.draw(garbled, stack, tmp_path)


def _values(committed, tables, stack):
    choices, chosen = committed
    return resizing.start_values(choices, chosen), choices


def test_a_block_that_cannot_be_drawn_gives_no_candidate_and_says_why(committed, tables, stack, monkeypatch,
                                                                       tmp_path):
    values, choices = _values(committed, tables, stack)

    def refused(*_):
        raise block.BlockError("XM4: no room for the strap of port g (vg4)")
    monkeypatch.setattr(block, "write", refused)
    item, reason = trial.candidate(values, choices, synthesis.Library(stack), tables, stack, {}, {}, None, {},
                                   tmp_path / "worker-1")
    assert item is None
    assert reason.startswith("no block: XM4: no room for the strap of port g (vg4) (")
    (kept,) = (tmp_path / "refused").iterdir()
    assert reason.endswith(f"({kept.name})")
    assert design.lna_sizes(tomllib.loads(kept.read_text()))


def test_a_bias_that_cannot_be_sized_gives_no_candidate_and_says_why(committed, tables, stack, monkeypatch,
                                                                      tmp_path):
    values, choices = _values(committed, tables, stack)

    def refused(*_):
        raise bias.BiasError("M2 leaves no headroom")
    monkeypatch.setattr(bias, "size", refused)
    item, reason = trial.candidate(values, choices, synthesis.Library(stack), tables, stack, {}, {}, None, {},
                                   tmp_path)
    assert item is None
    assert reason == "no design: M2 leaves no headroom"
    assert not any(tmp_path.iterdir())


# ----------------------------------------------------------------- sizes the search reaches

def _with_fingers(text, device, fingers):
    changed, count = re.subn(rf"(\[device\.{device}\][^\[]*?fingers\s*=\s*)\d+", rf"\g<1>{fingers}", text)
    assert count == 1
    return changed


@pytest.mark.parametrize("m2, feeds", [(150, 120), (561, 160)])
def test_d2_stays_joined_when_a_bias_device_stands_between_m2_and_m3(drawn, stack, tmp_path, m2, feeds):
    # such trials of the first drawn search left d2 open, because the joint took the next MOS by x
    text, _ = drawn
    text = _with_fingers(text, "m2", m2)
    for name in ("mp1", "mp2", "mp3", "mp4"):
        text = _with_fingers(text, name, feeds)
    trial.draw(text, stack, tmp_path)
    netlist = (tmp_path / "lna_extracted.spice").read_text()
    assert re.search(r"^XM2 d2\S* ", netlist, re.MULTILINE)
    assert re.search(r"^XM3 o2\S* vg3\S* d2\S* ", netlist, re.MULTILINE)


def test_a_follower_whose_source_is_not_its_predecessors_drain_is_refused(drawn, root, monkeypatch):
    from bafle.layout import floorplan

    data = design.load(root / "design" / "lna.toml")
    found = floorplan.elements(design.lna_sizes(data), design.spiral_table(data))
    found["XM3"].nets["s"] = "o2"
    with pytest.raises(block.BlockError, match="XM3 follows XM2, but XM2's drain is not its source"):
        block.joints([], found)


def test_a_trial_whose_extraction_meets_a_zero_resistance_is_drawn(root, stack, tmp_path):
    text = (root / "tests" / "cases" / "trial_zero_ohm.toml").read_text()
    result = trial.draw(text, stack, tmp_path)
    assert result.routing > 0
