# =============================================================================
# ngspice.py   running ngspice decks in their own folders
# =============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

from .files import Outputs

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*({NUMBER})\s*$")


class SimulationError(RuntimeError):
    pass


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"the kit's .spiceinit is missing at {path}")
    return path


def run(deck, folder, name="deck.sp", steps=None):
    """Run one deck in batch mode with one thread, the kit's .spiceinit beside it, and return its output.

    The copy of the .spiceinit ends with 'set num_threads=1': OMP_NUM_THREADS alone leaves
    ngspice 45 running the kit's OSDI devices on more than one thread. The deck, the .spiceinit
    and ngspice.out are each written under a temporary name and renamed, so a reader never finds
    a part of one; files that the deck itself writes (wrdata) are ngspice's, and a caller that
    reads them while another process may run in the same folder gives each run a folder of its own.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = Outputs()
    inputs.text(folder / ".spiceinit", kit_spiceinit().read_text() + "\nset num_threads=1\n")
    inputs.text(folder / name, deck)
    inputs.commit()
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    log = Outputs()
    log.text(folder / "ngspice.out", output)
    log.commit()
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {folder / name}; see {folder / 'ngspice.out'}")
    for line in output.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "fatal" in line.lower():
            raise SimulationError(f"ngspice reported '{line.strip()}' on {folder / name}")
    return output


def results(output, names):
    """Values printed as 'name = number'; every name asked for must be there exactly once."""
    found = {}
    for line in output.splitlines():
        match = RESULT.match(line)
        if match:
            key = match.group(1).lower()
            if key in found:
                raise SimulationError(f"ngspice printed {key} twice")
            found[key] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"ngspice did not print {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
