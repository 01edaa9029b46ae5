#!/usr/bin/env python3
# =============================================================================
# lna_supply_post.py   supply-to-output gain of the supply bench
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafle import rf  # noqa: E402


def figures(band_text):
    band = rf.read_wrdata(band_text, ("v(out)", "v(vdd)"))
    return {"supply_gain_max_db": rf.supply_gain_max_db(band["frequency"], band["v(out)"], band["v(vdd)"])}


def main(argv):
    return rf.post_main(argv, "lna_supply_post", ("supply_band.txt",), figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
