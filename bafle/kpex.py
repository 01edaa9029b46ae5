# =============================================================================
# kpex.py   klayout-pex capacitance of the block, net by net
# =============================================================================

import collections
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = "ihp-sg13g2"
SUBSTRATE = "substrate"
HEADER = ("Device", "Net1", "Net2", "Capacitance [fF]", "Resistance [Ω]")

_SPIRAL_PORT = re.compile(r"L[AB](\$\d+)?")
_UNNAMED = re.compile(r"\$\d+")
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_MAPPING_ERROR = "The device model mappings of the tech info are missing or invalid for these LVS device classes:"
_MAPPING_ITEM = re.compile(r"\s+- (\S+) \(.*\): .*")


class KpexError(RuntimeError):
    pass


# ----------------------------------------------------------------- run

def executable(kpex=None):
    path = Path(kpex or os.environ.get("BAFLE_KPEX") or ROOT / "build" / "kpex" / "bin" / "kpex")
    if not path.is_file() or not os.access(path, os.X_OK):
        raise KpexError(f"no kpex executable at {path} (install it with 'make kpex' or set BAFLE_KPEX)")
    return path


def _unmapped_classes(log):
    """Device classes kpex names in its closing device-mapping error, or None when the log has no such error."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == _MAPPING_ERROR]
    if not starts:
        return None
    classes = []
    for line in lines[starts[-1] + 1:]:
        match = _MAPPING_ITEM.fullmatch(line)
        if not match:
            break
        classes.append(match.group(1))
    return classes


def run(gds, schematic, cell, out_dir, kpex=None, threads=1, timeout=900):
    """Run the kpex 2.5D engine in CC mode on one cell and return the path of its CSV.

    The MIM capacitors are black-boxed, because their plate-to-plate capacitance is the model's.
    kpex 0.6.12 ends with exit code 1 on a cell holding spirals, because its technology maps no device
    class to the inductor. That ending is accepted only when the log names the inductor class alone and
    the CSV was written.
    """
    program = executable(kpex)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KpexError("PDK_ROOT is not set, so kpex cannot find the ihp-sg13g2 kit")
    if not (Path(root) / PDK).is_dir():
        raise KpexError(f"the {PDK} kit is missing under PDK_ROOT={root}")
    for path in (gds, schematic):
        if not Path(path).is_file():
            raise KpexError(f"{path} is missing")

    # stale results
    out_dir = Path(out_dir)
    folder = out_dir / f"{Path(gds).stem}__{cell}"
    csv = folder / f"{cell}_k25d_pex_netlist.csv"
    log = folder / "kpex_plain.log"
    for path in (csv, log):
        path.unlink(missing_ok=True)

    # extraction
    out_dir.mkdir(parents=True, exist_ok=True)
    command = [str(program), "extract", "--pdk", PDK, "--gds", str(gds), "--schematic", str(schematic),
               "--cell", cell, "--2.5D", "--mode", "CC", "--blackbox", "y", "--out-dir", str(out_dir),
               "--threads", str(threads)]
    try:
        done = subprocess.run(command, env=dict(os.environ, PDK=PDK), capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise KpexError(f"kpex did not finish {cell} within {timeout} s") from None
    except OSError as error:
        raise KpexError(f"kpex cannot be started: {error}") from None
    output = out_dir / "kpex.out"
    output.write_text(done.stdout + done.stderr)

    # ending
    if done.returncode != 0:
        classes = _unmapped_classes(log.read_text()) if log.is_file() else None
        if done.returncode != 1 or classes != ["inductor"] or "Traceback" in done.stderr:
            raise KpexError(f"kpex exited {done.returncode} on {cell}; see {output}")
    if not csv.is_file():
        raise KpexError(f"kpex wrote no {csv.name} for {cell}; see {output}")
    return csv


# ----------------------------------------------------------------- CSV

def _value(text, where):
    if not _NUMBER.fullmatch(text):
        raise KpexError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise KpexError(f"{where}: {text} is not a finite value of zero or more")
    return value


def read_csv(text):
    """Capacitances in farads of the CC-mode CSV, keyed by the unordered pair of kpex net names."""
    lines = text.splitlines()
    if not lines or tuple(field.strip() for field in lines[0].lstrip("\ufeff").split(";")) != HEADER:
        raise KpexError(f"line 1: expected the header '{';'.join(HEADER)}'")
    pairs = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        where = f"line {number}"
        fields = [field.strip() for field in line.split(";")]
        if len(fields) != len(HEADER):
            raise KpexError(f"{where}: expected {len(HEADER)} fields, got '{line}'")
        if not all(fields[:3]):
            raise KpexError(f"{where}: a device or net name is empty in '{line}'")
        device, first, second, capacitance, resistance = fields
        if resistance:
            raise KpexError(f"{where}: resistor row '{line}' in a capacitance-only extraction")
        if not device.startswith("C") or not capacitance:
            raise KpexError(f"{where}: '{line}' is not a capacitor row")
        if first == second:
            raise KpexError(f"{where}: both ends on net {first}")
        key = frozenset((first, second))
        if key in pairs:
            raise KpexError(f"{where}: the pair {first}, {second} is listed twice")
        pairs[key] = _value(capacitance, where) * 1e-15
    if not pairs:
        raise KpexError("the CSV holds no capacitance")
    return pairs


# ----------------------------------------------------------------- net names

def schematic_nets(text, cell):
    """Every net of one subcircuit of a SPICE schematic, ports first."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    nets, inside = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            nets, inside = [word for word in words[2:] if "=" not in word], True
        elif keyword.startswith(".ends") and inside:
            return list(dict.fromkeys(nets))
        elif inside:
            nodes = [word for word in words[1:] if "=" not in word]
            count = {"x": len(nodes) - 1, "m": 4, "r": 2, "c": 2, "l": 2, "d": 2}.get(keyword[0])
            if count is None or count < 1 or len(nodes) < count:
                raise KpexError(f"cannot read the nets of '{line.strip()}' in {cell}")
            nets.extend(nodes[:count])
    raise KpexError(f"the schematic has no complete subcircuit {cell}")


def net_name(raw, schematic_nets):
    """The schematic net of one kpex net name, or the substrate for VSUBS."""
    known = {name.casefold(): name for name in schematic_nets}
    parts = [part.strip() for part in raw.split(",")]
    if not all(parts):
        raise KpexError(f"net name '{raw}' has an empty part")

    # The kit's LVS deck labels the spiral terminals LA and LB, and kpex joins those labels into the
    # net names. They name no schematic net, so they are dropped here.
    names = [part for part in parts if not _SPIRAL_PORT.fullmatch(part)]
    if not names or any(_UNNAMED.fullmatch(name) for name in names):
        raise KpexError(f"unlabelled net {raw}")
    unknown = [name for name in names if name != "VSUBS" and name.casefold() not in known]
    if unknown:
        raise KpexError(f"net {raw}: {', '.join(unknown)} is not a schematic net")
    mapped = sorted({SUBSTRATE if name == "VSUBS" else known[name.casefold()] for name in names})
    if len(mapped) != 1:
        raise KpexError(f"net {raw} names more than one schematic net ({', '.join(mapped)})")
    return mapped[0]


def theirs(pairs, schematic_nets):
    """{net: {partner: farads}} from the CSV pairs, filled in both directions."""
    table = collections.defaultdict(lambda: collections.defaultdict(float))
    for key, farads in pairs.items():
        if len(key) != 2:
            raise KpexError(f"the pair {', '.join(sorted(key))} does not hold two nets")
        first, second = sorted(key)
        one, other = net_name(first, schematic_nets), net_name(second, schematic_nets)
        if one == other:
            raise KpexError(f"the nets {first} and {second} are both {one}")
        table[one][other] += farads
        table[other][one] += farads
    return {net: dict(partners) for net, partners in table.items()}


# ----------------------------------------------------------------- comparison

@dataclasses.dataclass(frozen=True)
class Row:
    net:        str
    partner:    str
    own:        float
    theirs:     float
    difference: float
    passes:     bool

    @property
    def relative(self):
        if self.theirs > 0:
            return abs(self.difference) / self.theirs
        return 0.0 if self.difference == 0 else math.inf


Greatest = collections.namedtuple("Greatest", "absolute relative")


def _checked(side, name):
    for net, partners in side.items():
        for partner, farads in partners.items():
            if not isinstance(farads, (int, float)) or not math.isfinite(farads) or farads < 0:
                raise KpexError(f"{name} capacitance {net} to {partner} is {farads!r}")


def compare(own, theirs, nets, partner_floor=2e-15, relative=0.25, absolute=5e-15):
    """One row per RF net and partner, the substrate part always and other partners above the floor."""
    nets = sorted(set(nets))
    if not nets:
        raise KpexError("no nets to compare")
    _checked(own, "own")
    _checked(theirs, "kpex")
    for side, name in ((own, "own extraction"), (theirs, "kpex extraction")):
        missing = [net for net in nets if net not in side]
        if missing:
            raise KpexError(f"the {name} has no net {', '.join(missing)}")
        grounded = [net for net in nets if SUBSTRATE not in side[net]]
        if grounded:
            raise KpexError(f"the {name} has no substrate part for {', '.join(grounded)}")

    rows = []
    for net in nets:
        ours, others = own[net], theirs[net]
        partners = {partner for side in (ours, others) for partner, farads in side.items()
                    if farads > partner_floor}
        for partner in sorted(partners | {SUBSTRATE}, key=lambda name: (name != SUBSTRATE, name)):
            mine, kpex = ours.get(partner, 0.0), others.get(partner, 0.0)
            difference = mine - kpex
            rows.append(Row(net, partner, mine, kpex, difference,
                            abs(difference) <= max(relative * kpex, absolute)))
    return rows


def greatest(rows):
    """The rows of the greatest absolute and the greatest relative difference."""
    if not rows:
        raise KpexError("no rows to compare")
    return Greatest(max(rows, key=lambda row: abs(row.difference)), max(rows, key=lambda row: row.relative))


def format_rows(rows):
    top = greatest(rows)
    table = [("net", "partner", "own fF", "kpex fF", "diff fF", "rel %", "")]
    for row in rows:
        table.append((row.net, row.partner, f"{row.own * 1e15:.3f}", f"{row.theirs * 1e15:.3f}",
                      f"{row.difference * 1e15:+.3f}", f"{row.relative * 100:.1f}",
                      "pass" if row.passes else "FAIL"))
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    lines = ["  ".join(text.ljust(width) if column < 2 else text.rjust(width)
                       for column, (text, width) in enumerate(zip(line, widths))).rstrip() for line in table]
    failing = sum(not row.passes for row in rows)
    lines.append(f"{len(rows) - failing} of {len(rows)} parts pass")
    lines.append(f"greatest difference {top.absolute.difference * 1e15:+.3f} fF "
                 f"({top.absolute.net} to {top.absolute.partner}), "
                 f"greatest relative {top.relative.relative * 100:.1f} % "
                 f"({top.relative.net} to {top.relative.partner})")
    return "\n".join(lines)
