#!/usr/bin/env python3
# =============================================================================
# lna_dc_post.py   least headroom of the LNA dc bench
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*(hrfs|hr)_(\w+?)_mv\s*=\s*(\S+)\s*$")
COUNT = re.compile(rf"^\s*headroom_devices\s*=\s*(\S+)\s*$")


class PostError(ValueError):
    pass


def read(text):
    """The per-device headroom at ibias_nom and at full scale, in mV, from the bench's output."""
    sets = {"hr": {}, "hrfs": {}}
    count = None
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            group, device, value = match.groups()
            if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise PostError(f"{group}_{device}_mv is not a number: {value!r}")
            if device in sets[group]:
                raise PostError(f"{group}_{device}_mv is printed twice")
            sets[group][device] = float(value)
            continue
        match = COUNT.match(line)
        if match:
            if count is not None:
                raise PostError("headroom_devices is printed twice")
            if not re.fullmatch(r"\d+", match.group(1)):
                raise PostError(f"headroom_devices is not a whole number: {match.group(1)!r}")
            count = int(match.group(1))
    if count is None:
        raise PostError("the bench printed no headroom_devices line")
    for group, values in sets.items():
        if len(values) != count:
            raise PostError(f"the bench printed {len(values)} {group}_ lines, not {count}")
    if count == 0 or set(sets["hr"]) != set(sets["hrfs"]):
        raise PostError("the nominal and full-scale lines do not name the same devices")
    return sets["hr"], sets["hrfs"]


def least(values):
    """The device with the least headroom, and that headroom."""
    if not values:
        raise PostError("there is no headroom to take the least of")
    device = min(values, key=lambda name: (values[name], name))
    return device, values[device]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        if not log.is_file():
            raise PostError(f"{log} is missing")
        nominal, full = read(log.read_text(errors="replace"))
    except PostError as error:
        print(f"lna_dc_post: {error}", file=sys.stderr)
        return 1
    for name, values in (("headroom_min_mv", nominal), ("headroom_full_scale_mv", full)):
        device, value = least(values)
        print(f"{name} = {value:.6g}")
        print(f"{name} is set by {device.upper()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
