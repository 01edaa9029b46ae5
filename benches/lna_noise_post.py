#!/usr/bin/env python3
# =============================================================================
# lna_noise_post.py   noise figure of the noise bench at 290 K
# =============================================================================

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
    return rf.post_main(argv, "lna_noise_post", ("noise_band.txt",), figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
