# =============================================================================
# test_gmid.py   gm/ID tables against ngspice and by hand
# =============================================================================

import dataclasses
import hashlib
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bafle import gmid, ngspice

BOLTZMANN = 1.380649e-23
SMALL = gmid.Sweep(lengths=(0.13e-6, 0.5e-6), vsb=(0.0, 0.3, 0.6), vgs=(0.0, 1.2, 0.1), vds=(0.05, 1.2, 0.115),
                   finger_widths=(2e-6,))


@pytest.fixture(scope="session")
def tables(root):
    built, _ = gmid.build_tables(root / "build" / "gmid", jobs=2)
    return built


# ----------------------------------------------------------------- ngspice at one bias

def reference_deck(device, corner, length, finger_width, fingers, vgs, vds, vsb, high_frequency):
    """Operating point and gate capacitance from the AC gate current, then unity current gain and drain noise."""
    process, temp = gmid.CORNERS[corner]
    model = gmid.MODELS[device]
    sign = -1 if device == "pmos" else 1
    device_name = f"@n.xm1.n{model}"
    lines = [
        f"* gmid_reference.sp   {model} at one bias",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f"VG g 0 dc {sign * vgs:.9g} ac 1",
        f"VD d 0 dc {sign * vds:.9g}",
        f"VB b 0 dc {-sign * vsb:.9g}",
        f"XM1 d g 0 b {model} w={finger_width * fingers * 1e6:.6g}u l={length * 1e6:.6g}u ng={fingers}",
        "HSENSE out 0 VD 1",
        f".save all {device_name}[ids] {device_name}[gm]",
        ".control",
        "op",
        f"let id = abs({device_name}[ids])",
        f"let gm = abs({device_name}[gm])",
        "print id gm",
        "ac lin 1 10meg 10meg",
        "let cgg = abs(imag(vg#branch)) / (2 * pi * 10e6)",
        "print cgg"]
    if high_frequency:
        lines += ["ac dec 50 1g 1t",
                  "let h21 = mag(vd#branch / vg#branch)",
                  "meas ac unity when h21=1 fall=1",
                  "noise v(out) VG lin 1 5g 5g",
                  "let sid = onoise_spectrum ^ 2",
                  "print sid"]
    return "\n".join(lines + [".endc", ".end", ""])


def reference(folder, *bias, high_frequency=False):
    deck = reference_deck(*bias, high_frequency)
    names = ["id", "gm", "cgg"] + (["unity", "sid"] if high_frequency else [])
    return ngspice.results(ngspice.run(deck, folder, "gmid_reference.sp"), names)


BIASES = [
    ("nmos", "tt_27", 0.13e-6, 2e-6, 7, 0.537, 0.433, 0.27),
    ("pmos", "tt_27", 0.13e-6, 5e-6, 3, 0.611, 0.517, 0.13),
    ("nmos", "ss_m40", 0.2e-6, 1e-6, 23, 0.571, 0.283, 0.41),
    ("pmos", "ff_85", 0.5e-6, 2e-6, 1, 0.493, 0.871, 0.55),
    ("nmos", "ss_85", 1.0e-6, 5e-6, 4, 0.349, 1.137, 0.07),
]


@pytest.mark.parametrize("device, corner, length, finger_width, fingers, vgs, vds, vsb", BIASES,
                         ids=[f"{bias[0]}_{bias[1]}" for bias in BIASES])
def test_off_grid_point_against_ngspice(tables, tmp_path, device, corner, length, finger_width, fingers, vgs, vds,
                                        vsb):
    found = reference(tmp_path / "reference", device, corner, length, finger_width, fingers, vgs, vds, vsb)
    width = finger_width * fingers
    point = tables[device, corner].operating_point(length, finger_width, vds, vsb, vgs=vgs, width=width)
    for name in ("id", "gm", "cgg"):
        table = getattr(point, name)
        assert table == pytest.approx(found[name], rel=0.02), f"{name}: table {table:.5g}, ngspice {found[name]:.5g}"


def test_ft_and_gamma_against_a_second_simulation(tables, tmp_path):
    # The AC current gain (gm - jw Cdg) / (jw Cgg) falls to one at gm / (2 pi sqrt(Cgg^2 - Cdg^2)),
    # which lies about 11% above the table's fT = gm / (2 pi Cgg) at this bias. gamma from PSP's
    # sid is held against the drain noise current of a noise analysis at 5 GHz, where the gate
    # resistance and flicker noise add a few percent, so 10% is allowed there.
    found = reference(tmp_path / "reference", "nmos", "tt_27", 0.13e-6, 2e-6, 5, 0.55, 0.6, 0.0, high_frequency=True)
    point = tables["nmos", "tt_27"].operating_point(0.13e-6, 2e-6, 0.6, 0.0, vgs=0.55, width=10e-6)
    unity = point.ft * point.cgg / math.sqrt(point.cgg ** 2 - point.cdg ** 2)
    assert unity == pytest.approx(found["unity"], rel=0.03)
    gamma = found["sid"] / (4 * BOLTZMANN * 300.15 * found["gm"])
    assert point.gamma == pytest.approx(gamma, rel=0.10)


def test_ft_by_hand(tables):
    # ngspice's operating point of two 5 um fingers at 0.13 um, VGS = VDS = 0.6 V (tt, 27 C) gives
    # ID = 257.3 uA, gm = 2.486 mS and a gate capacitance of 14.16 fF with overlap, so
    # fT = 2.486e-3 / (2 pi 14.16e-15) = 27.94 GHz and gm/ID = 2.486e-3 / 257.3e-6 = 9.66 /V.
    point = tables["nmos", "tt_27"].operating_point(0.13e-6, 5e-6, 0.6, 0.0, vgs=0.6, width=10e-6)
    assert point.id == pytest.approx(257.3e-6, rel=1e-3)
    assert point.gm == pytest.approx(2.486e-3, rel=1e-3)
    assert point.cgg == pytest.approx(14.16e-15, rel=1e-3, abs=0)
    assert point.ft == pytest.approx(27.94e9, rel=2e-3)
    assert point.gm_id == pytest.approx(9.66, rel=1e-3)
    assert point.fingers == 2


# ----------------------------------------------------------------- look-up

def test_gm_id_and_density_look_ups_invert(tables):
    table = tables["nmos", "ss_85"]
    point = table.operating_point(0.3e-6, 2e-6, 0.5, 0.2, gm_id=14.0, current=2e-3)
    assert point.gm_id == pytest.approx(14.0, rel=1e-4)
    assert point.id == pytest.approx(2e-3, rel=1e-9)
    again = table.operating_point(0.3e-6, 2e-6, 0.5, 0.2, width=point.width, current=2e-3)
    assert again.vgs == pytest.approx(point.vgs, abs=1e-5)
    scaled = table.operating_point(0.3e-6, 2e-6, 0.5, 0.2, vgs=point.vgs, width=2 * point.width)
    assert scaled.id == pytest.approx(4e-3, rel=1e-4) and scaled.gm == pytest.approx(2 * point.gm, rel=1e-4)


def test_body_effect_raises_vth_and_vgs(tables):
    table = tables["nmos", "tt_27"]
    flat = table.operating_point(0.13e-6, 5e-6, 0.6, 0.0, gm_id=10.0, current=1e-3)
    lifted = table.operating_point(0.13e-6, 5e-6, 0.6, 0.6, gm_id=10.0, current=1e-3)
    assert lifted.vth > flat.vth + 0.03 and lifted.vgs > flat.vgs + 0.03


def test_slow_cold_corner_is_slower_than_fast_cold(tables):
    slow = tables["nmos", "ss_m40"].current_density(0.13e-6, 1e-6, 0.6, 0.0, 0.5)
    fast = tables["nmos", "ff_m40"].current_density(0.13e-6, 1e-6, 0.6, 0.0, 0.5)
    assert fast > 1.5 * slow


@pytest.mark.parametrize("arguments, words", [
    ({"vds": 1.3501}, "vds 1.3501 V is outside"),
    ({"vds": 0.0499}, "vds 0.0499 V is outside"),
    ({"vsb": 1.0001}, "vsb 1.0001 V is outside the nmos table's 0 to 1 V at tt_27"),
    ({"vgs": 1.2001}, "vgs 1.2001 V is outside"),
    ({"length": 0.15e-6}, "length 0.15 um is not a swept length"),
    ({"length": 2e-6}, "length 2 um is not a swept length"),
    ({"finger_width": 3e-6}, "finger_width 3 um is not a swept finger_width"),
])
def test_look_up_outside_the_table_fails(tables, arguments, words):
    bias = dict({"length": 0.13e-6, "finger_width": 2e-6, "vds": 0.6, "vsb": 0.0, "vgs": 0.6, "width": 1e-6}, **arguments)
    with pytest.raises(gmid.GmidError, match=words):
        tables["nmos", "tt_27"].operating_point(**bias)


def test_width_below_one_finger_fails(tables):
    table = tables["nmos", "tt_27"]
    assert table.operating_point(0.13e-6, 2e-6, 0.6, 0.0, vgs=0.6, width=2e-6).fingers == pytest.approx(1)
    with pytest.raises(gmid.GmidError, match="width 1.99 um is less than one finger of 2 um"):
        table.operating_point(0.13e-6, 2e-6, 0.6, 0.0, vgs=0.6, width=1.99e-6)
    with pytest.raises(gmid.GmidError, match="less than one finger"):
        table.operating_point(0.13e-6, 5e-6, 0.6, 0.0, gm_id=10.0, current=1e-6)


def test_look_up_at_the_table_edges_passes(tables):
    table = tables["pmos", "ff_m40"]
    for vds, vsb, vgs in ((1.35, 1.0, 1.2), (0.05, 0.0, 0.0)):
        assert table.operating_point(1e-6, 1e-6, vds, vsb, vgs=vgs, width=1e-6).id > 0


def test_gm_id_or_density_beyond_the_table_fails(tables):
    table = tables["nmos", "tt_27"]
    with pytest.raises(gmid.GmidError, match="gm_id 60 /V is outside"):
        table.operating_point(0.13e-6, 5e-6, 0.6, 0.0, gm_id=60.0, current=1e-3)
    with pytest.raises(gmid.GmidError, match="gm_id 0.5 /V is outside"):
        table.operating_point(0.13e-6, 5e-6, 0.6, 0.0, gm_id=0.5, current=1e-3)
    with pytest.raises(gmid.GmidError, match="current density .* is outside"):
        table.operating_point(0.13e-6, 5e-6, 0.6, 0.0, width=1e-6, current=1.0)


@pytest.mark.parametrize("arguments, words", [
    ({"vgs": 0.6, "gm_id": 10.0, "width": 1e-6}, "not both"),
    ({"vgs": 0.6, "width": 1e-6, "current": 1e-4}, "not both"),
    ({"vgs": 0.6}, "a width or a current is missing"),
    ({"vgs": 0.6, "width": -1e-6}, "width must be positive"),
    ({"vgs": 0.6, "width": "wide"}, "width must be a number"),
    ({"vgs": float("nan"), "width": 1e-6}, "vgs must be finite"),
    ({"vgs": 0.6, "width": 1e-6, "vds": None}, "vds is missing"),
    ({"gm_id": -3.0, "current": 1e-3}, "gm_id must be positive"),
    ({"vgs": 0.6, "width": [1e-6, 2e-6]}, "width must be one number"),
    ({"vgs": 0.6, "width": 1e-6, "vsb": -1e-9}, "vsb must be zero or positive"),
])
def test_bad_look_up_input_fails_by_name(tables, arguments, words):
    bias = dict({"length": 0.13e-6, "finger_width": 2e-6, "vds": 0.6, "vsb": 0.0}, **arguments)
    with pytest.raises(gmid.GmidError, match=words):
        tables["nmos", "tt_27"].operating_point(**bias)


# ----------------------------------------------------------------- gm/ID branch

def synthetic_table(peak_index):
    """A table whose gm/ID rises to a peak at one VGS point and falls after it."""
    vgs, vds = SMALL.axis("vgs"), SMALL.axis("vds")
    shape = (len(SMALL.lengths), len(SMALL.finger_widths), len(SMALL.vsb), len(vds), len(vgs))
    gm_id = np.interp(np.arange(len(vgs)), [0, peak_index, len(vgs) - 1], [10.0, 30.0, 2.0])
    ids = np.broadcast_to(np.exp(np.arange(len(vgs))), shape)
    data = {quantity: np.ones(shape) for quantity in gmid.QUANTITIES + gmid.PAIRED}
    data.update(ids=ids, gm=ids * gm_id)
    return gmid.Table("nmos", "tt_27", data, SMALL), vgs


@pytest.mark.parametrize("peak_index", [2, 9])
def test_gm_id_look_up_takes_the_branch_after_the_peak(peak_index):
    # 20 /V is met once on either side of the peak, and only the strong-inversion side is wanted,
    # with the peak early in the sweep and late in it.
    table, vgs = synthetic_table(peak_index)
    found = table.vgs_for_gm_id(0.13e-6, 2e-6, 0.6, 0.0, 20.0)
    assert found > vgs[peak_index]
    rising = np.interp(20.0, [10.0, 30.0], [vgs[0], vgs[peak_index]])
    assert abs(found - rising) > 0.05


# ----------------------------------------------------------------- cache and sweep output

def test_tables_are_cached_and_rebuilt_when_the_sweep_changes(tmp_path):
    _, ran = gmid.build_tables(tmp_path, jobs=1, devices=("nmos",), corners=("tt_27",), sweep=SMALL)
    assert ran == [("nmos", "tt_27")]
    _, ran = gmid.build_tables(tmp_path, jobs=1, devices=("nmos",), corners=("tt_27",), sweep=SMALL)
    assert ran == []
    wider = dataclasses.replace(SMALL, vsb=(0.0, 0.2, 0.6))
    tables, ran = gmid.build_tables(tmp_path, jobs=1, devices=("nmos",), corners=("tt_27",), sweep=wider)
    assert ran == [("nmos", "tt_27")]
    assert list(tables["nmos", "tt_27"].vsb) == [0.0, 0.2, 0.6]


def test_unreadable_cache_is_swept_again(tmp_path):
    gmid.build_tables(tmp_path, jobs=1, devices=("nmos",), corners=("tt_27",), sweep=SMALL)
    (tmp_path / "nmos_tt_27" / "table.npz").write_bytes(b"not a table")
    tables, ran = gmid.build_tables(tmp_path, jobs=1, devices=("nmos",), corners=("tt_27",), sweep=SMALL)
    assert ran == [("nmos", "tt_27")]
    assert tables["nmos", "tt_27"].operating_point(0.13e-6, 2e-6, 0.6, 0.0, vgs=0.6, width=2e-6).id > 0


def test_a_changed_kit_model_is_swept_again(tmp_path, monkeypatch):
    gmid.build_tables(tmp_path, jobs=1, devices=("nmos",), corners=("tt_27",), sweep=SMALL)
    changed = tmp_path / "sg13g2_moslv_parm.lib"
    changed.write_text("* a model file that differs from the kit's\n")
    files = gmid.kit_model_files()
    monkeypatch.setattr(gmid, "kit_model_files", lambda: files[:-1] + [changed])
    _, ran = gmid.build_tables(tmp_path, jobs=1, devices=("nmos",), corners=("tt_27",), sweep=SMALL)
    assert ran == [("nmos", "tt_27")]


def test_definition_hash_follows_every_model_file(tmp_path):
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text("one")
    second.write_text("two")
    digest = gmid.definition_hash("deck", [first, second])
    assert gmid.definition_hash("deck", [first, second]) == digest
    assert gmid.definition_hash("deck", [second, first]) != digest
    assert gmid.definition_hash("deck 2", [first, second]) != digest
    second.write_text("three")
    assert gmid.definition_hash("deck", [first, second]) != digest


def test_missing_kit_model_files_fail(tmp_path, monkeypatch):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(gmid.GmidError, match="cornerMOSlv.lib"):
        gmid.kit_model_files()
    with pytest.raises(gmid.GmidError, match="model files are missing"):
        gmid.build_tables(tmp_path / "build", jobs=1, devices=("nmos",), corners=("tt_27",), sweep=SMALL)


def small_output(tmp_path):
    folder = tmp_path / "nmos_tt_27"
    ngspice.run(gmid.sweep_deck("nmos", "tt_27", SMALL), folder, "gmid_nmos_tt_27.sp")
    return (folder / "sweep.txt").read_text()


def test_sweep_output_is_checked(tmp_path):
    text = small_output(tmp_path)
    lines = text.splitlines()
    assert gmid.parse_sweep(text, "nmos", SMALL)["ids"].shape == (2, 1, 3, 11, 13)

    with pytest.raises(gmid.GmidError, match="is empty"):
        gmid.parse_sweep("", "nmos", SMALL)
    with pytest.raises(gmid.GmidError, match="holds 142 rows, not 143"):
        gmid.parse_sweep("\n".join(lines[:-1]), "nmos", SMALL)
    with pytest.raises(gmid.GmidError, match="not numbers"):
        gmid.parse_sweep("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]), "nmos", SMALL)
    with pytest.raises(gmid.GmidError, match="missing or extra values"):
        gmid.parse_sweep("\n".join(lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:]), "nmos", SMALL)
    with pytest.raises(gmid.GmidError, match="has no @n.xm0_0_0"):
        gmid.parse_sweep(text.replace("@n.xm0_0_0.nsg13_lv_nmos[gm]", "@n.xm0_0_0.nsg13_lv_nmos[gx]", 1), "nmos",
                         SMALL)
    with pytest.raises(gmid.GmidError, match="has no @n.xn1_0_2"):
        gmid.parse_sweep(text.replace("@n.xn1_0_2.nsg13_lv_nmos[cdg]", "@n.xn1_0_2.nsg13_lv_nmos[cgd]", 1), "nmos",
                         SMALL)
    with pytest.raises(gmid.GmidError, match="does not follow the vgs axis"):
        gmid.parse_sweep(text, "nmos", dataclasses.replace(SMALL, vgs=(0.05, 1.25, 0.1)))
    with pytest.raises(gmid.GmidError, match="does not follow"):
        gmid.parse_sweep(text, "pmos", SMALL)


def test_sweep_with_swapped_axes_is_refused(tmp_path):
    text = small_output(tmp_path)
    header, *rows = text.splitlines()
    grid = np.array([row.split() for row in rows if row.strip()], dtype=float)
    vgs, vds = SMALL.axis("vgs"), SMALL.axis("vds")
    swapped = grid.reshape(len(vds), len(vgs), -1).transpose(1, 0, 2).reshape(len(rows), -1)
    text = "\n".join([header] + [" ".join(f"{value:.9e}" for value in row) for row in swapped])
    with pytest.raises(gmid.GmidError, match="does not follow the vgs axis"):
        gmid.parse_sweep(text, "nmos", SMALL)


# ----------------------------------------------------------------- builds at once in one folder

# One table built in a process of its own at the sweep whose repr is given, printing a hash of the
# table's fields and whether it swept.
BUILDER = """
import hashlib, sys
from bafle import gmid
sweep = eval(sys.argv[2], {"Sweep": gmid.Sweep})
tables, ran = gmid.build_tables(sys.argv[1], jobs=1, devices=("nmos",), corners=("tt_27",), sweep=sweep)
digest = hashlib.sha256()
for name, field in sorted(tables["nmos", "tt_27"].fields.items()):
    digest.update(name.encode() + field.tobytes())
print(digest.hexdigest(), len(ran))
"""


def fields_hash(table):
    digest = hashlib.sha256()
    for name, field in sorted(table.fields.items()):
        digest.update(name.encode() + field.tobytes())
    return digest.hexdigest()


def test_two_processes_build_one_empty_folder_at_once(root, tmp_path):
    # Before the private run folders, the second of two builds unlinked or rewrote the first one's
    # sweep.txt, and the first stopped with "the sweep output holds 506 rows, not 1323" at the full
    # sweep, or with no sweep.txt left to remove. SMALL met that in five trials out of five.
    builds = [subprocess.Popen([sys.executable, "-c", BUILDER, str(tmp_path), repr(SMALL)], cwd=root,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(2)]
    results = [build.communicate(timeout=600) + (build.returncode,) for build in builds]
    for out, err, code in results:
        assert code == 0, err[-2000:]
    digests = [out.split()[0] for out, _, _ in results]
    assert digests[0] == digests[1]
    assert sum(int(out.split()[1]) for out, _, _ in results) >= 1

    tables, ran = gmid.build_tables(tmp_path, jobs=1, devices=("nmos",), corners=("tt_27",), sweep=SMALL)
    assert ran == [] and fields_hash(tables["nmos", "tt_27"]) == digests[0]
    assert not list((tmp_path / "nmos_tt_27").glob(".run-*"))
    assert not list((tmp_path / "nmos_tt_27").glob(".table.npz.*"))


def test_half_written_files_beside_the_final_names_are_never_read(tmp_path, monkeypatch):
    # A whole table, its sweep output and its drain noise, to cut in half and to compare with.
    whole, _ = gmid.build_tables(tmp_path / "whole", jobs=1, devices=("nmos",), corners=("tt_27",), sweep=SMALL)
    gamma = gmid.noise_coefficient(whole["nmos", "tt_27"], tmp_path / "whole" / "nmos_tt_27")
    text = small_output(tmp_path / "output")
    table_bytes = (tmp_path / "whole" / "nmos_tt_27" / "table.npz").read_bytes()
    noise_bytes = (tmp_path / "whole" / "nmos_tt_27" / "drain_noise.npz").read_bytes()

    # What a second build leaves while it writes: its table and drain noise under their temporary
    # names, its sweep output in its run folder, and a sweep output where builds once wrote it.
    folder = tmp_path / "build" / "nmos_tt_27"
    half_output = "\n".join(text.splitlines()[:len(text.splitlines()) // 2])
    planted = {folder / ".table.npz.half": table_bytes[:len(table_bytes) // 2],
               folder / ".drain_noise.npz.half": noise_bytes[:len(noise_bytes) // 2],
               folder / f".run-{os.getpid()}-half" / "sweep.txt": half_output.encode(),
               folder / "sweep.txt": half_output.encode()}
    for path, content in planted.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(content)
    assert gmid.cached(folder / ".table.npz.half", "any") is None
    with pytest.raises(gmid.GmidError, match="rows, not 143"):
        gmid.parse_sweep(half_output, "nmos", SMALL)

    # every file that the build opens through np.load or Path.read_text
    read = []
    real_load, real_read_text = np.load, Path.read_text

    def load(path, *rest, **options):
        read.append(Path(path))
        return real_load(path, *rest, **options)

    def read_text(path, *rest, **options):
        read.append(path)
        return real_read_text(path, *rest, **options)

    monkeypatch.setattr(np, "load", load)
    monkeypatch.setattr(Path, "read_text", read_text)
    tables, ran = gmid.build_tables(tmp_path / "build", jobs=1, devices=("nmos",), corners=("tt_27",), sweep=SMALL)
    assert ran == [("nmos", "tt_27")]
    assert gmid.noise_coefficient(tables["nmos", "tt_27"], folder) == gamma
    assert not set(planted) & set(read)
    assert any(path.name == "sweep.txt" and path.parent.name.startswith(f".run-{os.getpid()}-") for path in read)

    assert fields_hash(tables["nmos", "tt_27"]) == fields_hash(whole["nmos", "tt_27"])
    assert all(path.read_bytes() == content for path, content in planted.items())
    assert sorted(path.name for path in folder.glob(".run-*")) == [f".run-{os.getpid()}-half"]
    assert gmid.cached(folder / "table.npz", gmid.definition_hash(gmid.sweep_deck("nmos", "tt_27", SMALL))) is not None
    _, ran = gmid.build_tables(tmp_path / "build", jobs=1, devices=("nmos",), corners=("tt_27",), sweep=SMALL)
    assert ran == []


@pytest.mark.parametrize("arguments, words", [
    ({"jobs": 0}, "jobs must be a whole number from 1 to 4"),
    ({"jobs": 5}, "jobs must be a whole number from 1 to 4"),
    ({"jobs": True}, "jobs must be"),
    ({"devices": ("bjt",)}, "device 'bjt' is not one of nmos, pmos"),
    ({"corners": ("nokit_27",)}, "corner 'nokit_27' is not one of"),
])
def test_bad_build_input_fails_by_name(tmp_path, arguments, words):
    with pytest.raises(gmid.GmidError, match=words):
        gmid.build_tables(tmp_path, **dict({"jobs": 1, "sweep": SMALL}, **arguments))
    assert not any(tmp_path.iterdir())


def test_a_known_geometry_does_not_let_an_unswept_one_through(tables):
    table = tables["nmos", "tt_27"]
    table.operating_point(0.13e-6, 2e-6, 0.6, 0.0, vgs=0.6, width=2e-6)
    with pytest.raises(gmid.GmidError, match="length 0.131 um is not a swept length"):
        table.operating_point(0.131e-6, 2e-6, 0.6, 0.0, vgs=0.6, width=2e-6)
    with pytest.raises(gmid.GmidError, match="finger_width must be finite"):
        table.operating_point(0.13e-6, math.nan, 0.6, 0.0, vgs=0.6, width=2e-6)
