#!/usr/bin/env python3
# =============================================================================
# lna_noise_post.py   noise figure of the noise bench at 290 K
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafle import rf  # noqa: E402


def figures(text):
    columns = rf.read_wrdata(text, ("inoise_spectrum",))
    inside = rf.in_band(columns["frequency"])
    noise = columns["inoise_spectrum"]
    if noise.dtype.kind == "c":
        raise rf.RfError("the input-referred noise came as a complex column")
    figure = rf.noise_figure_db(noise[inside])
    return {"nf_max_db": float(figure.max()), "nf_min_db": float(figure.min())}


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "noise_band.txt"
    try:
        if not path.is_file():
            raise rf.RfError(f"{path} is missing")
        result = figures(path.read_text())
    except rf.RfError as error:
        print(f"lna_noise_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
