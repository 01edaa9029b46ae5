#!/usr/bin/env python3
# =============================================================================
# lna_sp_post.py   band figures and stability of the sp bench
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafle import rf  # noqa: E402

NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def figures(band_text, wide_text):
    band = rf.read_wrdata(band_text, NAMES + ("nf",))
    wide = rf.read_wrdata(wide_text, NAMES)
    result = rf.band_figures(band["frequency"], band["s_1_1"], band["s_2_1"], band["s_2_2"])
    result["mu_min"] = rf.mu_min(wide["frequency"], *(wide[name] for name in NAMES))
    inside = rf.in_band(band["frequency"])
    result["nf_sp_max_db"] = float(band["nf"].real[inside].max())
    return result


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        texts = []
        for name in ("sp_band.txt", "sp_wide.txt"):
            path = folder / name
            if not path.is_file():
                raise rf.RfError(f"{path} is missing")
            texts.append(path.read_text())
        result = figures(*texts)
    except rf.RfError as error:
        print(f"lna_sp_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
