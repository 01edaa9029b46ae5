# =============================================================================
# test_lna_dc_post.py   least headroom read from the dc bench log
# =============================================================================

import os
import subprocess

import pytest

NOMINAL = {"m1": 212.4, "m2": 87.25, "m3": 143.0}
FULL_SCALE = {"m1": 180.0, "m2": 31.5, "m3": 96.75}


# ----------------------------------------------------------------- helpers

@pytest.fixture(scope="module")
def post(bench_script):
    return bench_script("lna_dc_post")


def log_lines(nominal=NOMINAL, full=FULL_SCALE, count=None):
    lines = ["Circuit: * lna_dc.sp   dc operating point of the LNA",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"hr_{device}_mv = {value}" for device, value in nominal.items()]
    lines += [f"hrfs_{device}_mv = {value}" for device, value in full.items()]
    lines.append(f"headroom_devices = {len(nominal) if count is None else count}")
    return lines


def run(post, capsys, folder, lines=None):
    if lines is not None:
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    code = post.main(["lna_dc_post.py", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    found = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.startswith("headroom_"):
            found[name] = float(value)
    return found


def reordered(values, first):
    return {first: values[first], **{device: value for device, value in values.items() if device != first}}


# ----------------------------------------------------------------- clean logs

@pytest.mark.parametrize("place", ["first", "last"])
def test_least_device_is_found_wherever_it_sits(post, capsys, tmp_path, place):
    nominal, full = reordered(NOMINAL, "m2"), reordered(FULL_SCALE, "m2")
    if place == "last":
        nominal, full = dict(reversed(nominal.items())), dict(reversed(full.items()))
    assert list(nominal)[0 if place == "first" else -1] == "m2"

    code, out, err = run(post, capsys, tmp_path, log_lines(nominal, full))
    assert code == 0, err
    assert figures(out) == {"headroom_min_mv": 87.25, "headroom_full_scale_mv": 31.5}
    assert "headroom_min_mv is set by M2" in out
    assert "headroom_full_scale_mv is set by M2" in out


@pytest.mark.parametrize("value", [0.0, -0.001])
def test_zero_and_negative_headroom_are_reported_not_judged(post, capsys, tmp_path, value):
    nominal = dict(NOMINAL, m3=value)
    code, out, err = run(post, capsys, tmp_path, log_lines(nominal))
    assert code == 0, err
    assert figures(out)["headroom_min_mv"] == value
    assert "headroom_min_mv is set by M3" in out


# ----------------------------------------------------------------- garbled logs

def garbled():
    clean = log_lines()
    return {
        "no count line":       clean[:-1],
        "count disagrees":     log_lines(count=4),
        "device twice":        clean + ["hr_m2_mv = 90.0"],
        "device not in hrfs":  log_lines(full={"m1": 180.0, "m2": 31.5, "mb": 96.75}),
        "value nan":           log_lines(nominal=dict(NOMINAL, m1="nan")),
        "value abc":           log_lines(full=dict(FULL_SCALE, m3="abc")),
        "count twice":         clean + ["headroom_devices = 3"],
        "count zero":          clean[:2] + ["headroom_devices = 0"],
    }


@pytest.mark.parametrize("case", list(garbled()))
def test_garbled_log_is_refused(post, capsys, tmp_path, case):
    code, out, err = run(post, capsys, tmp_path, garbled()[case])
    assert code == 1
    assert err.startswith("lna_dc_post: ")
    assert "headroom_" not in out


def test_missing_log_is_refused(post, capsys, tmp_path):
    code, out, err = run(post, capsys, tmp_path)
    assert code == 1
    assert "run.log is missing" in err
    assert out == ""


# ----------------------------------------------------------------- standalone run

def test_script_runs_alone_on_signoff_dir(root, tmp_path):
    signoff, elsewhere = tmp_path / "signoff", tmp_path / "elsewhere"
    signoff.mkdir()
    elsewhere.mkdir()
    (signoff / "run.log").write_text("\n".join(log_lines()) + "\n")

    done = subprocess.run(["python3", str(root / "benches" / "lna_dc_post.py")], cwd=elsewhere,
                          env=dict(os.environ, SIGNOFF_DIR=str(signoff)), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"headroom_min_mv": 87.25, "headroom_full_scale_mv": 31.5}
