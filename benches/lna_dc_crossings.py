#!/usr/bin/env python3
# =============================================================================
# lna_dc_crossings.py   dc bench at the corner crossings, outside CI
# =============================================================================

import concurrent.futures
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bafle import bench, ngspice  # noqa: E402
BUILD = ROOT / "build" / "crossings"

# name: process, VDD, temperature, rppd and cap_cmim corner
LOCKED = {
    "tt":            ("tt", 1.2, 27, "typ", "typ"),
    "slow_hot":      ("ss", 1.08, 85, "wcs", "wcs"),
    "slow_cold":     ("ss", 1.08, -40, "wcs", "wcs"),
    "fast_cold":     ("ff", 1.32, -40, "bcs", "bcs"),
}
CROSSINGS = {
    "ss_hot_high":   ("ss", 1.32, 85, "wcs", "wcs"),
    "ff_cold_low":   ("ff", 1.08, -40, "bcs", "bcs"),
    "sf_cold_low":   ("sf", 1.08, -40, "typ", "typ"),
    "sf_hot_low":    ("sf", 1.08, 85, "typ", "typ"),
    "fs_cold_low":   ("fs", 1.08, -40, "typ", "typ"),
    "fs_hot_low":    ("fs", 1.08, 85, "typ", "typ"),
    "ss_cold_bcs":   ("ss", 1.08, -40, "bcs", "bcs"),
    "ff_hot_low":    ("ff", 1.08, 85, "typ", "typ"),
    "ff_hot_wcs":    ("ff", 1.32, 85, "wcs", "wcs"),
}


def _post():
    spec = importlib.util.spec_from_file_location("lna_dc_post", ROOT / "benches" / "lna_dc_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(item):
    name, values = item
    corner = bench.Corner(*values)
    output = bench.run("benches/lna_dc.sp", corner, BUILD / name)
    post = _post()
    nominal, full = post.read(output)
    figures = ngspice.results(output, ["idd_ma", "mirror_ratio", "v(ibias)"])
    return name, corner, figures, post.least(nominal), post.least(full)


def main(argv):
    corners = LOCKED if "--locked" in argv[1:] else CROSSINGS
    print(f"{'corner':<14}{'proc':<6}{'VDD':>6}{'T C':>6}{'R, C':>6}{'IDD mA':>9}{'N':>8}{'V(ibias)':>10}"
          f"{'headroom mV':>13}{'':<6}{'full scale mV':>15}")
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for name, corner, figures, (device, least), (device_fs, least_fs) in pool.map(run, corners.items()):
            failed |= least < 0 or least_fs < 0
            print(f"{name:<14}{corner.process:<6}{corner.vdd:>6.2f}{corner.temp:>6g}{corner.res:>6}"
                  f"{figures['idd_ma']:>9.2f}{figures['mirror_ratio']:>8.2f}{figures['v(ibias)']:>10.3f}"
                  f"{least:>13.1f} {device.upper():<5}{least_fs:>15.1f} {device_fs.upper()}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
