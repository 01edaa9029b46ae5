#!/usr/bin/env python3
# =============================================================================
# lna_sp_post.py   band figures and stability of the sp bench
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafle import rf  # noqa: E402

NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def figures(band_text, wide_text):
    # the deck's nf column is left unread, because ngspice writes nan there for a passive two-port
    band = rf.read_wrdata(band_text, ("s_1_1", "s_2_1", "s_2_2"))
    wide = rf.read_wrdata(wide_text, NAMES)
    result = rf.band_figures(band["frequency"], band["s_1_1"], band["s_2_1"], band["s_2_2"])
    result["mu_min"] = rf.mu_min(wide["frequency"], *(wide[name] for name in NAMES))
    return result


def main(argv):
    return rf.post_main(argv, "lna_sp_post", ("sp_band.txt", "sp_wide.txt"), figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
