#!/usr/bin/env python3
# =============================================================================
# lna_iip3_post.py   IIP3 from the two-tone beat of the iip3 bench
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafle import rf  # noqa: E402


def figures(beat_text):
    beat = rf.read_wrdata(beat_text, ("v(src)", "v(out)"), scale="time")
    return rf.intermodulation(beat["time"], beat["v(src)"], beat["v(out)"])


def main(argv):
    return rf.post_main(argv, "lna_iip3_post", ("iip3_beat.txt",), figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
