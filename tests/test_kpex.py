# =============================================================================
# test_kpex.py   the klayout-pex comparison, net by net
# =============================================================================

import os
import sys
from pathlib import Path

import gdstk
import pytest

from bafle import kpex
from bafle.kpex import KpexError
from bafle.layout.layers import LAYERS

CASES = Path(__file__).resolve().parent / "cases"
NETS = ("in", "out", "vdd", "vss", "ibias", "g1", "o1")
FF = 1e-15


def _one(own, theirs, partner="substrate"):
    """The row of one part of g1, own and kpex values in fF, beside a substrate part of 1 fF."""
    rows = kpex.compare({"g1": {"substrate": FF, partner: own * FF}},
                        {"g1": {"substrate": FF, partner: theirs * FF}}, ["g1"])
    assert len(rows) == (1 if partner == "substrate" else 2)
    return rows[-1]


# ----------------------------------------------------------------- limits

@pytest.mark.parametrize("theirs, own, passes", [
    (100.0, 124.9, True),
    (100.0, 125.1, False),
    (100.0, 75.1,  True),
    (100.0, 74.9,  False),
    (10.0,  14.9,  True),
    (10.0,  15.1,  False),
    (10.0,  5.1,   True),
    (10.0,  4.9,   False),
])
def test_a_part_passes_within_the_greater_of_25_percent_and_5_ff(theirs, own, passes):
    row = _one(own, theirs)
    assert row.passes is passes
    assert row.difference == pytest.approx((own - theirs) * FF, rel=1e-9, abs=0)


def test_a_coupling_part_has_the_same_limits_as_the_substrate_part():
    assert _one(124.9, 100.0, partner="o1").passes
    assert not _one(125.1, 100.0, partner="o1").passes
    assert not _one(4.9, 10.0, partner="o1").passes


def test_partners_above_2_ff_on_either_side_are_compared_and_the_substrate_always():
    own = {"g1": {"substrate": 0.5 * FF, "o1": 2.1 * FF, "vdd": 1.9 * FF, "in": 0.0}}
    theirs = {"g1": {"substrate": 0.4 * FF, "in": 2.1 * FF, "vdd": 1.9 * FF}}
    rows = kpex.compare(own, theirs, ["g1"])
    assert [(row.partner, row.own, row.theirs) for row in rows] == [
        ("substrate", 0.5 * FF, 0.4 * FF),
        ("in",        0.0,      2.1 * FF),
        ("o1",        2.1 * FF, 0.0),
    ]


def test_a_partner_at_the_floor_on_both_sides_is_left_out():
    rows = kpex.compare({"g1": {"substrate": FF, "o1": 2 * FF}}, {"g1": {"substrate": FF, "o1": 1.9 * FF}}, ["g1"])
    assert [row.partner for row in rows] == ["substrate"]


@pytest.mark.parametrize("swap", [False, True])
def test_the_greatest_difference_is_picked_whichever_side_is_larger(swap):
    own = {"g1": {"substrate": 100 * FF, "o1": 12 * FF}, "o1": {"substrate": 50 * FF, "g1": 12 * FF}}
    theirs = {"g1": {"substrate": 130 * FF, "o1": 6 * FF}, "o1": {"substrate": 51 * FF, "g1": 6 * FF}}
    if swap:
        own, theirs = theirs, own
    rows = kpex.compare(own, theirs, ["o1", "g1"])
    assert [(row.net, row.partner) for row in rows] == [("g1", "substrate"), ("g1", "o1"),
                                                         ("o1", "substrate"), ("o1", "g1")]
    top = kpex.greatest(rows)
    assert (top.absolute.net, top.absolute.partner) == ("g1", "substrate")
    assert abs(top.absolute.difference) == pytest.approx(30 * FF, rel=1e-9, abs=0)
    assert (top.relative.net, top.relative.partner) == ("g1", "o1")
    assert top.relative.relative == pytest.approx(1.0 if not swap else 0.5)
    assert "(g1 to substrate)" in kpex.format_rows(rows).splitlines()[-1]


def test_the_table_lists_every_part_in_ff_with_its_verdict():
    rows = kpex.compare({"g1": {"substrate": 100 * FF}}, {"g1": {"substrate": 130 * FF}}, ["g1"])
    lines = kpex.format_rows(rows).splitlines()
    assert lines[1].split() == ["g1", "substrate", "100.000", "130.000", "-30.000", "23.1", "pass"]
    assert lines[-2] == "1 of 1 parts pass"
    assert lines[-1].startswith("greatest difference -30.000 fF")


@pytest.mark.parametrize("side", ["own", "theirs"])
def test_a_net_missing_from_either_side_fails(side):
    table = {"own": {"g1": {"substrate": FF}, "o1": {"substrate": FF}},
             "theirs": {"g1": {"substrate": FF}, "o1": {"substrate": FF}}}
    del table[side]["o1"]
    with pytest.raises(KpexError, match="no net o1"):
        kpex.compare(table["own"], table["theirs"], ["g1", "o1"])


@pytest.mark.parametrize("side", ["own", "theirs"])
def test_a_net_without_a_substrate_part_fails(side):
    table = {"own": {"g1": {"substrate": FF, "o1": 3 * FF}}, "theirs": {"g1": {"substrate": FF, "o1": 3 * FF}}}
    del table[side]["g1"]["substrate"]
    with pytest.raises(KpexError, match="no substrate part for g1"):
        kpex.compare(table["own"], table["theirs"], ["g1"])


def test_no_nets_and_a_negative_own_value_fail():
    with pytest.raises(KpexError, match="no nets"):
        kpex.compare({}, {}, [])
    with pytest.raises(KpexError, match="own capacitance g1 to substrate"):
        kpex.compare({"g1": {"substrate": -FF}}, {"g1": {"substrate": FF}}, ["g1"])


# ----------------------------------------------------------------- CSV

def test_the_small_csv_reads_in_farads_by_unordered_pair():
    pairs = kpex.read_csv((CASES / "kpex_small.csv").read_text())
    assert len(pairs) == 7
    assert pairs[frozenset(("g1", "LB,vss"))] == pytest.approx(12.5 * FF, rel=1e-9, abs=0)
    assert pairs[frozenset(("LB,vss", "VSUBS"))] == pytest.approx(773.497 * FF, rel=1e-9, abs=0)
    assert pairs[frozenset(("vdd", "o1"))] == 0.0


@pytest.mark.parametrize("line, words", [
    ("C8;g1;in;1.0",       "line 9: expected 5 fields"),
    ("C8;g1;in;1.0;;",     "line 9: expected 5 fields"),
    ("C8;g1;;1.0;",        "line 9: a device or net name is empty"),
    ("C8;g1;in;1.o;",      "line 9: '1.o' is not a number"),
    ("C8;g1;in;-0.5;",     "line 9: -0.5 is not a finite value"),
    ("C8;g1;in;nan;",      "line 9: 'nan' is not a number"),
    ("C8;g1;in;inf;",      "line 9: 'inf' is not a number"),
    ("C8;g1;in;1_0;",      "line 9: '1_0' is not a number"),
    ("C8;g1;in;1e999;",    "line 9: 1e999 is not a finite value"),
    ("R1;g1;in;;12.5",     "line 9: resistor row"),
    ("C8;g1;in;1.0;12.5",  "line 9: resistor row"),
    ("C8;g1;in;;",         "line 9: .* is not a capacitor row"),
    ("C8;g1;g1;1.0;",      "line 9: both ends on net g1"),
    ("C8;o1;g1;1.0;",      "line 9: the pair o1, g1 is listed twice"),
])
def test_a_bad_csv_line_fails_naming_it(line, words):
    text = (CASES / "kpex_small.csv").read_text() + line + "\n"
    with pytest.raises(KpexError, match=words):
        kpex.read_csv(text)


def test_a_csv_without_its_header_or_without_rows_fails():
    lines = (CASES / "kpex_small.csv").read_text().splitlines()
    with pytest.raises(KpexError, match="line 1: expected the header"):
        kpex.read_csv("\n".join(lines[1:]))
    with pytest.raises(KpexError, match="line 1: expected the header"):
        kpex.read_csv("")
    with pytest.raises(KpexError, match="no capacitance"):
        kpex.read_csv(lines[0] + "\n")


# ----------------------------------------------------------------- net names

@pytest.mark.parametrize("raw, net", [
    ("g1",        "g1"),
    ("LB,vss",    "vss"),
    ("LA,g1",     "g1"),
    ("LA$2,o1",   "o1"),
    ("VSUBS",     "substrate"),
])
def test_kpex_names_map_to_schematic_nets(raw, net):
    assert kpex.net_name(raw, NETS) == net


@pytest.mark.parametrize("raw, words", [
    ("$101",          r"unlabelled net \$101"),
    ("LA,LB",         "unlabelled net LA,LB"),
    ("LA$4",          r"unlabelled net LA\$4"),
    ("LB,$7",         "unlabelled net"),
    ("LB,vss,g1",     "net LB,vss,g1 names more than one schematic net"),
    ("VSUBS,vss",     "names more than one schematic net"),
    ("nokit",         "nokit is not a schematic net"),
    ("LB,,vss",       "empty part"),
])
def test_unlabelled_unknown_and_doubled_names_fail(raw, words):
    with pytest.raises(KpexError, match=words):
        kpex.net_name(raw, NETS)


def test_theirs_sums_pairs_of_the_same_nets_in_both_directions():
    table = kpex.theirs(kpex.read_csv((CASES / "kpex_small.csv").read_text()), NETS)
    assert table["g1"] == pytest.approx({"vss": 12.5 * FF, "substrate": 40 * FF, "o1": 1.75 * FF}, rel=1e-9, abs=0)
    assert table["o1"] == pytest.approx({"g1": 1.75 * FF, "vdd": 0.0, "substrate": 3.226 * FF}, rel=1e-9, abs=0)
    assert table["substrate"]["vss"] == pytest.approx(773.497 * FF, rel=1e-9, abs=0)
    assert table["vdd"] == {"o1": 0.0}


def test_theirs_fails_on_an_unlabelled_net_or_two_nets_of_one_name():
    with pytest.raises(KpexError, match=r"unlabelled net \$101"):
        kpex.theirs({frozenset(("$101", "g1")): FF}, NETS)
    with pytest.raises(KpexError, match="both vss"):
        kpex.theirs({frozenset(("LB,vss", "vss")): FF}, NETS)


def test_the_schematic_nets_of_the_block_are_read_with_its_ports_first(root):
    nets = kpex.schematic_nets((root / "netlist" / "lna.spice").read_text(), "lna")
    assert nets[:5] == ["in", "out", "vdd", "vss", "ibias"]
    assert {"g1", "o1", "n1", "g2", "o2", "gcold", "vc"} <= set(nets)
    assert len(nets) == len(set(nets))
    with pytest.raises(KpexError, match="no complete subcircuit nokit"):
        kpex.schematic_nets((root / "netlist" / "lna.spice").read_text(), "nokit")


# ----------------------------------------------------------------- running kpex

FAKE = """#!{python}
import os, sys
from pathlib import Path
words = sys.argv[1:]
cell = words[words.index("--cell") + 1]
folder = Path(words[words.index("--out-dir") + 1]) / f"{{cell}}__{{cell}}"
folder.mkdir(parents=True, exist_ok=True)
(folder.parent / "call").write_text(" ".join(words) + "\\n" + os.environ.get("PDK", ""))
{body}
"""

MAPPING = ("The device model mappings of the tech info are missing or invalid for these LVS device classes:\\n"
           "  - inductor (6 devices): no mapping\\n")
CSV = "(folder / f'{cell}_k25d_pex_netlist.csv').write_text('Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\\n')"
LOG = "(folder / 'kpex_plain.log').write_text('{text}')"


def _fake(folder, *lines):
    path = folder / "kpex"
    path.write_text(FAKE.format(python=sys.executable, body="\n".join(lines)))
    path.chmod(0o755)
    return path


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """An empty layout and schematic for a stand-in kpex, with a stand-in kit folder."""
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (tmp_path / "cell.gds").write_bytes(b"")
    (tmp_path / "cell.spice").write_text(".subckt cell a\n.ends cell\n")
    return tmp_path / "cell.gds", tmp_path / "cell.spice"


def test_the_inductor_mapping_ending_is_accepted_with_the_csv(tmp_path, inputs):
    program = _fake(tmp_path, CSV, LOG.format(text=MAPPING), "sys.exit(1)")
    csv = kpex.run(*inputs, "cell", tmp_path / "out", kpex=program)
    assert csv == tmp_path / "out" / "cell__cell" / "cell_k25d_pex_netlist.csv"
    call, pdk = (tmp_path / "out" / "call").read_text().splitlines()
    assert "--2.5D --mode CC --blackbox y" in call and "--threads 1" in call
    assert pdk == "ihp-sg13g2"


@pytest.mark.parametrize("lines, words", [
    ([CSV, "sys.exit(1)"],                                          "exited 1"),
    ([CSV, LOG.format(text=MAPPING), "sys.exit(2)"],                "exited 2"),
    ([CSV, LOG.format(text=MAPPING + "  - nokit (1 devices): no mapping\\n"), "sys.exit(1)"], "exited 1"),
    ([CSV, LOG.format(text="  - inductor (6 devices): no mapping\\n"), "sys.exit(1)"],        "exited 1"),
    ([LOG.format(text=MAPPING), "sys.exit(1)"],                     "wrote no cell_k25d_pex_netlist.csv"),
    (["sys.exit(0)"],                                               "wrote no cell_k25d_pex_netlist.csv"),
    ([CSV, LOG.format(text=MAPPING), "raise SystemExit('Traceback')"], "exited 1"),
])
def test_any_other_ending_fails(tmp_path, inputs, lines, words):
    program = _fake(tmp_path, *lines)
    with pytest.raises(KpexError, match=words):
        kpex.run(*inputs, "cell", tmp_path / "out", kpex=program)


def test_a_csv_left_by_an_earlier_run_is_not_taken(tmp_path, inputs):
    stale = tmp_path / "out" / "cell__cell" / "cell_k25d_pex_netlist.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text("Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\n")
    with pytest.raises(KpexError, match="wrote no"):
        kpex.run(*inputs, "cell", tmp_path / "out", kpex=_fake(tmp_path, "sys.exit(0)"))


def test_a_run_past_its_time_fails(tmp_path, inputs):
    program = _fake(tmp_path, "import time", "time.sleep(30)")
    with pytest.raises(KpexError, match="did not finish cell within 1 s"):
        kpex.run(*inputs, "cell", tmp_path / "out", kpex=program, timeout=1)


def test_no_kpex_executable_fails(tmp_path, inputs, monkeypatch):
    with pytest.raises(KpexError, match="no kpex executable"):
        kpex.run(*inputs, "cell", tmp_path / "out", kpex=tmp_path / "nokpex")
    monkeypatch.setenv("BAFLE_KPEX", str(tmp_path / "nokpex"))
    with pytest.raises(KpexError, match=f"no kpex executable at {tmp_path / 'nokpex'}"):
        kpex.run(*inputs, "cell", tmp_path / "out")
    (tmp_path / "plain").write_text("")
    with pytest.raises(KpexError, match="no kpex executable"):
        kpex.run(*inputs, "cell", tmp_path / "out", kpex=tmp_path / "plain")


def test_no_pdk_root_or_no_kit_fails(tmp_path, inputs, monkeypatch):
    program = _fake(tmp_path, CSV, "sys.exit(0)")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KpexError, match="PDK_ROOT is not set"):
        kpex.run(*inputs, "cell", tmp_path / "out", kpex=program)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "cell.gds"))
    with pytest.raises(KpexError, match="ihp-sg13g2 kit is missing"):
        kpex.run(*inputs, "cell", tmp_path / "out", kpex=program)


# ----------------------------------------------------------------- real kpex

def _lines(path):
    """Two TopMetal2 lines 2 um wide and 500 um long, 2 um apart, labelled upper and lower."""
    cell = gdstk.Cell("lines")
    for name, y in (("lower", 0), ("upper", 4)):
        for layer in ("TopMetal2", "TopMetal2pin"):
            number, datatype = LAYERS[layer]
            width = 500 if layer == "TopMetal2" else 2
            cell.add(gdstk.rectangle((0, y), (width, y + 2), layer=number, datatype=datatype))
        number, texttype = LAYERS["TopMetal2text"]
        cell.add(gdstk.Label(name, (1, y + 1), layer=number, texttype=texttype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_kpex_extracts_two_drawn_lines_on_their_labelled_nets(tmp_path):
    """Runs the installed kpex, a few seconds here and up to two minutes on a slow machine."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for kpex"
    gds = _lines(tmp_path / "lines.gds")
    schematic = tmp_path / "lines.spice"
    schematic.write_text("* lines.spice   two TopMetal2 lines\n.subckt lines upper lower\n.ends lines\n")
    csv = kpex.run(gds, schematic, "lines", tmp_path / "out")

    nets = kpex.schematic_nets(schematic.read_text(), "lines")
    table = kpex.theirs(kpex.read_csv(csv.read_text()), nets)
    assert sorted(table) == ["lower", "substrate", "upper"]
    for net, partner in (("upper", "lower"), ("lower", "upper")):
        assert table[net][partner] > 0
        assert table[net]["substrate"] > 0
