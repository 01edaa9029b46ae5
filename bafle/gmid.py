# =============================================================================
# gmid.py   gm/ID tables from ngspice sweeps of the kit devices
# =============================================================================

import concurrent.futures
import dataclasses
import hashlib
import io
import math
import os
import shutil
import tempfile
import zipfile
from pathlib import Path

import jinja2
import numpy as np

from . import ngspice
from .files import Outputs
from .values import positive

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
BOLTZMANN = 1.380649e-23
MAX_JOBS = 4

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = {"tt_27": ("tt", 27), "ss_m40": ("ss", -40), "ss_85": ("ss", 85), "ff_m40": ("ff", -40),
           "ff_85": ("ff", 85)}

# PSP operating-point values read from every device. cgsol and cgdol are the overlap
# capacitances, which PSP leaves out of its intrinsic ones, and cjd and cjs the junctions.
# cdd, cds, csg, csd and css complete the drain and source rows, which are not the gate
# row's mirror image in a saturated device. rg is the gate's RINT resistance.
CAPACITANCES = ("cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "cgsol", "cgdol", "cjd", "cjs")
QUANTITIES = ("ids", "gm", "gmb", "gds", "vdss", "vth", "sid", "rg") + CAPACITANCES

# Diffusion of the kit's sg13_lv_nmos and sg13_lv_pmos when no as, ad, ps or pd is given
DIFFUSION_END = 0.34e-6         # z1, outer source or drain
DIFFUSION_SHARED = 0.38e-6      # z2, between two fingers
FINGER_MIN = 0.15e-6
PAIRED = tuple(f"pair_{quantity}" for quantity in CAPACITANCES)

# each capacitance of the table with the overlaps that it takes in
OVERLAPS = {"cgg": ("cgg", "cgsol", "cgdol"), "cgs": ("cgs", "cgsol"), "cgd": ("cgd", "cgdol"), "cdg": ("cdg", "cgdol"),
            "cdd": ("cdd", "cgdol"), "cds": ("cds",), "csg": ("csg", "cgsol"), "csd": ("csd",),
            "css": ("css", "cgsol")}


class GmidError(ValueError):
    pass


def corner_key(process, temp):
    """The table of a process at a temperature, such as ss_85; a corner without a table fails."""
    for key, (swept_process, swept_temp) in CORNERS.items():
        if swept_process == process and swept_temp == temp:
            return key
    raise GmidError(f"no gm/ID table is swept at process {process!r} and {temp!r} C "
                    f"(tables: {', '.join(CORNERS)})")


# ----------------------------------------------------------------- sweep definition

@dataclasses.dataclass(frozen=True)
class Sweep:
    lengths: tuple = (0.13e-6, 0.2e-6, 0.3e-6, 0.5e-6, 1.0e-6)
    vsb: tuple = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)     # past M4's 0.687 V at R1 of 143 ohm
    vgs: tuple = (0.0, 1.2, 0.025)         # start, stop, step
    vds: tuple = (0.05, 1.35, 0.05)         # up to the fast corner's 1.32 V
    finger_widths: tuple = (1e-6, 2e-6, 5e-6)

    def axis(self, name):
        start, stop, step = getattr(self, name)
        count = int(round((stop - start) / step)) + 1
        return np.round(start + step * np.arange(count), 9)


SWEEP = Sweep()


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def sweep_deck(device, corner, sweep=SWEEP):
    if device not in MODELS:
        raise GmidError(f"device {device!r} is not one of {', '.join(MODELS)}")
    if corner not in CORNERS:
        raise GmidError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    process, temp = CORNERS[corner]
    devices = [{"index": f"{i}_{k}_{j}", "length": f"{length * 1e6:.6g}", "width": f"{finger * 1e6:.6g}",
                "pair": f"{2 * finger * 1e6:.6g}", "vsb": f"{vsb:.6g}"}
               for i, length in enumerate(sweep.lengths) for k, finger in enumerate(sweep.finger_widths)
               for j, vsb in enumerate(sweep.vsb)]
    text = {f"{name}_{part}": f"{value:.6g}" for name in ("vgs", "vds")
            for part, value in zip(("start", "stop", "step"), getattr(sweep, name))}
    return _environment().get_template("gmid_sweep.sp.j2").render(
        device=device, corner=corner, model=MODELS[device], process=process, temp=temp, pmos=device == "pmos",
        devices=devices, quantities=QUANTITIES, capacitances=CAPACITANCES, **text)


def kit_model_files():
    """The kit files that a sweep's numbers depend on: its .spiceinit, the 1.2 V MOS libraries and PSP."""
    spiceinit = ngspice.kit_spiceinit()
    folder = spiceinit.parent
    files = [spiceinit, folder / "models" / "cornerMOSlv.lib", *sorted((folder / "models").glob("sg13g2_moslv_*.lib")),
             *sorted((folder / "osdi").glob("psp103*.osdi"))]
    missing = [str(path) for path in files if not path.is_file()]
    if missing or len(files) < 4:
        raise GmidError(f"the kit's MOS model files are missing: {', '.join(missing) or folder}")
    return files


def definition_hash(deck, model_files=None):
    """Hash of the rendered deck and the kit's model files, so a change to either sweeps again."""
    digest = hashlib.sha256(deck.encode())
    for path in kit_model_files() if model_files is None else model_files:
        digest.update(Path(path).name.encode())
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()[:16]


def diffusion(width, fingers):
    """Source and drain area and perimeter (as, ad, ps, pd) that the kit's subcircuit gives a device."""
    if isinstance(fingers, bool) or not float(fingers).is_integer() or fingers < 1:
        raise GmidError(f"fingers must be a whole number of at least 1, got {fingers!r}")
    ng = int(fingers)
    finger = max(width / ng, FINGER_MIN)
    z1, z2 = DIFFUSION_END, DIFFUSION_SHARED
    if ng % 2:
        area = finger * (z1 + (ng - 1) / 2 * z2)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * z1 + max(0, (ng - 2) / 2) * z2)
    drain_area = finger * z2 / 2 * ng
    source_perimeter = 2 * (finger * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2)
    drain_perimeter = (finger + z2) * ng
    return source_area, drain_area, source_perimeter, drain_perimeter


# ----------------------------------------------------------------- reading a sweep

def parse_sweep(text, device, sweep=SWEEP):
    """Columns of wrdata as arrays of shape (length, finger width, vsb, vds, vgs), magnitudes for either device."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise GmidError("the sweep output is empty")
    header = lines[0].split()
    vgs, vds = sweep.axis("vgs"), sweep.axis("vds")
    rows = len(vgs) * len(vds)
    if len(lines) - 1 != rows:
        raise GmidError(f"the sweep output holds {len(lines) - 1} rows, not {rows}")
    try:
        values = np.array(" ".join(lines[1:]).split(), dtype=float)
    except ValueError as error:
        raise GmidError(f"the sweep output has a line that is not numbers: {error}") from None
    if values.size != rows * len(header) or any(len(line.split()) != len(header) for line in lines[1:]):
        raise GmidError("the sweep output has rows with missing or extra values")
    values = values.reshape(rows, len(header))
    if not np.all(np.isfinite(values)):
        raise GmidError("the sweep output has values that are not finite")
    columns = {name.lower(): values[:, k] for k, name in enumerate(header)}

    # v(g) and v(d) carry the sweep order, so a change of order in ngspice shows here
    sign = -1.0 if device == "pmos" else 1.0
    for name, axis, order in (("v(g)", vgs, "vgs"), ("v(d)", vds, "vds")):
        if name not in columns:
            raise GmidError(f"the sweep output has no {name} column")
        grid = np.tile(axis, len(vds)) if order == "vgs" else np.repeat(axis, len(vgs))
        if not np.allclose(sign * columns[name], grid, atol=1e-6):
            raise GmidError(f"the sweep's {name} does not follow the {order} axis")

    model = MODELS[device]
    shape = (len(sweep.lengths), len(sweep.finger_widths), len(sweep.vsb), len(vds), len(vgs))
    data = {}
    for key, instance, quantity in ([(quantity, "xm", quantity) for quantity in QUANTITIES] +
                                    [(f"pair_{quantity}", "xn", quantity) for quantity in CAPACITANCES]):
        stacked = []
        for i in range(len(sweep.lengths)):
            for k in range(len(sweep.finger_widths)):
                for j in range(len(sweep.vsb)):
                    name = f"@n.{instance}{i}_{k}_{j}.n{model}[{quantity}]"
                    if name not in columns:
                        raise GmidError(f"the sweep output has no {name} column")
                    stacked.append(columns[name].reshape(len(vds), len(vgs)))
        data[key] = np.array(stacked).reshape(shape)
    for quantity in ("ids", "gm", "gmb", "gds", "vdss", "vth"):
        data[quantity] = np.abs(data[quantity])
    return data


# ----------------------------------------------------------------- tables

@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    device: str
    corner: str
    length: float
    finger_width: float
    width: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    cgg: float
    cgs: float
    cgd: float
    cdg: float
    vdss: float
    vth: float
    gamma: float
    gmb: float = 0.0
    cjd: float = 0.0        # drain and source junctions to the bulk
    cjs: float = 0.0
    cdd: float = 0.0        # drain and source rows, overlaps in, junctions out
    cds: float = 0.0
    csg: float = 0.0
    csd: float = 0.0
    css: float = 0.0
    rg: float = 0.0         # gate resistance

    @property
    def fingers(self):
        return self.width / self.finger_width

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def gm_gds(self):
        return self.gm / self.gds

    @property
    def ft(self):
        return self.gm / (2 * math.pi * self.cgg)


class Table:
    """Look-up in one device's sweep at one corner, interpolated in VSB, VDS and VGS at a swept geometry.

    The kit's model scales its currents exactly with the number of fingers but not with the
    finger width, so a table row holds one length and one finger width. Its overlap capacitance
    also holds a part that comes once for each device, which is split off from the sweep's pair
    of one-finger and two-finger devices. log(ID/W) and log(gds/W) are interpolated rather than
    ID and gds, because both change by decades across the VGS axis.
    """

    def __init__(self, device, corner, data, sweep=SWEEP):
        self.device, self.corner, self.sweep = device, corner, sweep
        self._indices = {}
        self.lengths, self.finger_widths = np.array(sweep.lengths), np.array(sweep.finger_widths)
        self.vsb, self.vds, self.vgs = np.array(sweep.vsb), sweep.axis("vds"), sweep.axis("vgs")
        temp = CORNERS[corner][1] + 273.15
        width = self.finger_widths[None, :, None, None, None]
        if np.any(data["ids"] <= 0) or np.any(data["gds"] <= 0):
            raise GmidError(f"the {device} sweep at {corner} holds a drain current or gds that is not positive")
        self.fields = {
            "log_id": np.log(data["ids"] / width),
            "gm_id": data["gm"] / data["ids"],
            "log_gds": np.log(data["gds"] / width),
            "vdss": data["vdss"],
            "vth": data["vth"],
            "gamma": data["sid"] / (4 * BOLTZMANN * temp * np.maximum(data["gm"], 1e-30)),
            "gmb_id": data["gmb"] / data["ids"],
            "rg_width": data["rg"] * width,
        }

        # The drain junction splits into area and perimeter parts from the one-finger and two-finger
        # devices. Their sources differ only by a factor of two, so the source junction takes the
        # drain's split, scaled to the source's own reading at its bias.
        for name in ("cjd_area", "cjd_perimeter", "cjs_scale"):
            self.fields[name] = np.empty_like(data["cjd"])
        for k, finger in enumerate(self.finger_widths):
            (source_area, area1, source_perimeter, perimeter1), (_, area2, _, perimeter2) = \
                diffusion(finger, 1), diffusion(2 * finger, 2)
            one, two = data["cjd"][:, k], data["pair_cjd"][:, k]
            determinant = area1 * perimeter2 - area2 * perimeter1
            area = (one * perimeter2 - two * perimeter1) / determinant
            perimeter = (area1 * two - area2 * one) / determinant
            self.fields["cjd_area"][:, k], self.fields["cjd_perimeter"][:, k] = area, perimeter
            self.fields["cjs_scale"][:, k] = data["cjs"][:, k] / (area * source_area + perimeter * source_perimeter)
        for name, parts in OVERLAPS.items():
            one = sum(data[part] for part in parts)
            two = sum(data[f"pair_{part}"] for part in parts)
            self.fields[name] = (two - one) / width
            self.fields[f"{name}_device"] = 2 * one - two

    # ------------------------------------------------------------- checks

    def _geometry(self, length, finger_width):
        length, finger_width = _number("length", length), _number("finger_width", finger_width)
        known = self._indices.get((length, finger_width))
        if known is not None:
            return known
        indices = []
        for name, value, axis in (("length", length, self.lengths), ("finger_width", finger_width,
                                                                       self.finger_widths)):
            matches = np.flatnonzero(np.isclose(axis, value, rtol=1e-6, atol=0))
            if matches.size == 0:
                swept = ", ".join(f"{item * 1e6:g}" for item in axis)
                raise GmidError(f"{name} {value * 1e6:g} um is not a swept {name} ({swept} um)")
            indices.append(int(matches[0]))
        self._indices[length, finger_width] = tuple(indices)
        return tuple(indices)

    def _inside(self, name, value, axis):
        value = _number(name, value, zero=True)
        if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            raise GmidError(f"{name} {value:g} V is outside the {self.device} table's {axis[0]:g} to "
                            f"{axis[-1]:g} V at {self.corner}")
        return value

    def _bias(self, length, finger_width, vds, vsb):
        index = self._geometry(length, finger_width)
        return index, self._inside("vds", vds, self.vds), self._inside("vsb", vsb, self.vsb)

    def _curve(self, name, index, vsb, vds):
        """A field along the VGS axis at one VSB and VDS, bilinear in those two.

        Linear interpolation of this curve in VGS gives the same value as trilinear
        interpolation of the whole grid, at a fraction of its cost.
        """
        field = self.fields[name][index]
        weights = []
        for value, axis in ((vsb, self.vsb), (vds, self.vds)):
            upper = int(min(max(np.searchsorted(axis, value, side="right"), 1), len(axis) - 1))
            fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
            weights.append((upper - 1, upper, fraction))
        (i0, i1, a), (j0, j1, b) = weights
        return ((1 - a) * (1 - b) * field[i0, j0] + (1 - a) * b * field[i0, j1] + a * (1 - b) * field[i1, j0]
                + a * b * field[i1, j1])

    def _value(self, name, index, vsb, vds, vgs):
        return float(np.interp(vgs, self.vgs, self._curve(name, index, vsb, vds)))

    # ------------------------------------------------------------- look-up

    def current_density(self, length, finger_width, vds, vsb, vgs):
        """ID/W in A/m."""
        index, vds, vsb = self._bias(length, finger_width, vds, vsb)
        vgs = self._inside("vgs", vgs, self.vgs)
        return math.exp(self._value("log_id", index, vsb, vds, vgs))

    def vgs_for_gm_id(self, length, finger_width, vds, vsb, gm_id):
        """VGS at which gm/ID is reached, on the branch from its peak towards strong inversion."""
        index, vds, vsb = self._bias(length, finger_width, vds, vsb)
        gm_id = _number("gm_id", gm_id)
        curve = self._curve("gm_id", index, vsb, vds)
        peak = int(np.argmax(curve))
        falling = curve[peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise GmidError(f"gm_id {gm_id:g} /V is outside the table's {falling[-1]:.3g} to {falling[0]:.3g} /V "
                            f"at L {length * 1e6:g} um, VDS {vds:g} V, VSB {vsb:g} V")
        crossing = peak + int(np.flatnonzero(falling <= gm_id)[0])
        if crossing == peak:
            return float(self.vgs[peak])
        return _crossing(self.vgs, curve, crossing, gm_id)

    def vgs_for_density(self, length, finger_width, vds, vsb, density):
        index, vds, vsb = self._bias(length, finger_width, vds, vsb)
        target = math.log(_number("current density", density))
        curve = self._curve("log_id", index, vsb, vds)
        if not curve[0] <= target <= curve[-1]:
            raise GmidError(f"current density {density:g} A/m is outside the table's {math.exp(curve[0]):.3g} to "
                            f"{math.exp(curve[-1]):.3g} A/m")
        crossing = max(int(np.flatnonzero(curve >= target)[0]), 1)
        return _crossing(self.vgs, curve, crossing, target)

    def operating_point(self, length, finger_width, vds, vsb, vgs=None, gm_id=None, width=None, current=None):
        """The device at a bias, set by VGS or by gm/ID, scaled to a width or to a current.

        With neither VGS nor gm/ID, the width and the current together set the bias.
        """
        if vgs is not None and gm_id is not None:
            raise GmidError("give vgs or gm_id, not both")
        if width is not None and current is not None and (vgs is not None or gm_id is not None):
            raise GmidError("with vgs or gm_id, give a width or a current, not both")
        if width is None and current is None:
            raise GmidError("a width or a current is missing")
        if width is not None:
            width = _number("width", width)
        if current is not None:
            current = _number("current", current)

        if vgs is None and gm_id is None:
            vgs = self.vgs_for_density(length, finger_width, vds, vsb, current / width)
        elif gm_id is not None:
            vgs = self.vgs_for_gm_id(length, finger_width, vds, vsb, gm_id)
        density = self.current_density(length, finger_width, vds, vsb, vgs)
        if width is None:
            width = current / density
        current = density * width
        if width < finger_width * (1 - 1e-9):
            raise GmidError(f"width {width * 1e6:.4g} um is less than one finger of {finger_width * 1e6:g} um")

        index, vds, vsb = self._bias(length, finger_width, vds, vsb)
        vgs = float(vgs)
        field = {name: self._value(name, index, vsb, vds, vgs) for name in self.fields}
        source_area, drain_area, source_perimeter, drain_perimeter = diffusion(
            width, max(1, round(width / float(self.finger_widths[index[1]]))))
        return OperatingPoint(
            device=self.device, corner=self.corner, length=float(self.lengths[index[0]]),
            finger_width=float(self.finger_widths[index[1]]), width=width, vgs=vgs, vds=vds, vsb=vsb, id=current,
            gm=field["gm_id"] * current, gds=math.exp(field["log_gds"]) * width,
            vdss=field["vdss"], vth=field["vth"], gamma=field["gamma"], gmb=field["gmb_id"] * current,
            cjd=field["cjd_area"] * drain_area + field["cjd_perimeter"] * drain_perimeter,
            cjs=field["cjs_scale"] * (field["cjd_area"] * source_area + field["cjd_perimeter"] * source_perimeter),
            rg=field["rg_width"] / width, **{name: field[name] * width + field[f"{name}_device"] for name in OVERLAPS})


def _crossing(axis, curve, upper, target):
    """Where the straight piece of a curve between upper - 1 and upper reaches the target."""
    low, high = curve[upper - 1], curve[upper]
    if high == low:
        return float(axis[upper - 1])
    return float(axis[upper - 1] + (target - low) / (high - low) * (axis[upper] - axis[upper - 1]))


def _number(name, value, zero=False):
    # plain floats are the solvers' every call, so they skip the array checks
    if type(value) is float and math.isfinite(value) and (value > 0 or zero and value == 0):
        return value
    checked = positive(name, value, GmidError, zero)
    if np.ndim(checked) != 0:
        raise GmidError(f"{name} must be one number, got {value!r}")
    return float(checked)


# ----------------------------------------------------------------- building and caching

def cached(path, digest, names=QUANTITIES + PAIRED):
    """The stored arrays of a run, or None when there are none, they are stale or they can't be read.

    A cache file that can't be read is run again rather than trusted or reported, because it
    is only a copy of what ngspice gives.
    """
    path = Path(path)
    if not path.is_file():
        return None
    try:
        with np.load(path) as stored:
            if str(stored["definition"]) != digest:
                return None
            return {name: stored[name] for name in names}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
        return None


def store(path, digest, arrays):
    """Arrays of a run written as the cache that cached reads, keyed by the run's digest.

    The file is written under a temporary name beside path and renamed into place, so a reader in
    another process finds the old file or the whole new one, never a part.
    """
    buffer = io.BytesIO()
    np.savez(buffer, definition=np.array(digest), **arrays)
    outputs = Outputs()
    outputs.data(Path(path), buffer.getvalue())
    outputs.commit()


def run_folder(folder):
    """A new folder of this process's own inside folder, for one ngspice run's deck, .spiceinit, log and output.

    Two processes that build in one folder at once each run ngspice in a folder of their own, so
    neither reads a file that the other is still writing.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(dir=folder, prefix=f".run-{os.getpid()}-"))


def keep_run(run, folder, names):
    """A finished run's named files renamed whole into folder, and the rest of the run removed."""
    for name in names:
        if (run / name).is_file():
            os.replace(run / name, Path(folder) / name)
    shutil.rmtree(run, ignore_errors=True)


def build_table(device, corner, folder, sweep=SWEEP):
    """One sweep in its own run folder, read back from the cache while its deck and the kit's models are unchanged.

    ngspice runs in a folder of this process's own (run_folder) and its sweep output is read only
    after ngspice has ended. The table is written under a temporary name and renamed into place, so
    a second process building in the same folder at once either reads a whole table or sweeps its own.
    Returns the table and whether ngspice ran.
    """
    folder = Path(folder)
    deck = sweep_deck(device, corner, sweep)
    digest = definition_hash(deck)
    path = folder / "table.npz"
    data = cached(path, digest)
    if data is not None:
        return Table(device, corner, data, sweep), False

    name = f"gmid_{device}_{corner}.sp"
    run = run_folder(folder)
    output = run / "sweep.txt"
    try:
        ngspice.run(deck, run, name)
        if not output.is_file():
            raise GmidError(f"ngspice wrote no sweep output in {run}")
        try:
            data = parse_sweep(output.read_text(), device, sweep)
        except GmidError as error:
            raise GmidError(f"{output}: {error}") from None
        table = Table(device, corner, data, sweep)
    except BaseException:
        output.unlink(missing_ok=True)      # the run's deck and log stay for the error
        raise
    store(path, digest, data)
    keep_run(run, folder, (".spiceinit", name, "ngspice.out"))
    return table, True


def build_tables(folder, jobs=2, devices=tuple(MODELS), corners=tuple(CORNERS), sweep=SWEEP):
    """Every device at every corner, at most `jobs` ngspice runs at a time, one thread each."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= MAX_JOBS:
        raise GmidError(f"jobs must be a whole number from 1 to {MAX_JOBS}, got {jobs!r}")
    pairs = [(device, corner) for device in devices for corner in corners]
    for device, corner in pairs:
        sweep_deck(device, corner, sweep)
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pair: pool.submit(build_table, *pair, folder / f"{pair[0]}_{pair[1]}", sweep) for pair in pairs}
        done = {pair: future.result() for pair, future in futures.items()}
    return {pair: table for pair, (table, _) in done.items()}, sorted(pair for pair, (_, ran) in done.items() if ran)


def format_tables(tables, ran, elapsed, jobs):
    """Every table at one bias, whether it was swept or read from the cache, and the time that the sweeps took."""
    length, finger, vds, vsb, gm_id = 0.13e-6, 2e-6, 0.6, 0.0, 10.0
    lines = [f"L {length * 1e6:g} um, {finger * 1e6:g} um fingers, |VDS| {vds:g} V, |VSB| {vsb:g} V, "
             f"gm/ID {gm_id:g} /V",
             f"{'device':<8}{'corner':<8}{'|VGS| V':>9}{'ID/W uA/um':>12}{'fT GHz':>9}{'gm/gds':>9}{'gamma':>8}  table"]
    for (device, corner), table in sorted(tables.items()):
        point = table.operating_point(length, finger, vds, vsb, gm_id=gm_id, width=10 * finger)
        state = "swept" if (device, corner) in ran else "cached"
        lines.append(f"{device:<8}{corner:<8}{point.vgs:>9.3f}{point.id / point.width:>12.2f}{point.ft / 1e9:>9.1f}"
                     f"{point.gm_gds:>9.1f}{point.gamma:>8.2f}  {state}")
    lines.append(f"{len(ran)} of {len(tables)} tables swept in {elapsed:.1f} s with {jobs} ngspice runs at a time")
    return "\n".join(lines)


# ----------------------------------------------------------------- drain noise

@dataclasses.dataclass(frozen=True)
class NoiseProbe:
    length: float = 0.13e-6
    finger_width: float = 2e-6
    fingers: int = 10
    vds: float = 0.3
    gm_id: float = 12.0
    load: float = 10.0


NOISE_PROBE = NoiseProbe()


def noise_deck(corner, vgs, probe=NOISE_PROBE):
    if corner not in CORNERS:
        raise GmidError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    process, temp = CORNERS[corner]
    return _environment().get_template("drain_noise.sp.j2").render(
        corner=corner, model=MODELS["nmos"], process=process, temp=temp, vgs=f"{vgs:.6f}", vds=f"{probe.vds:g}",
        width=f"{probe.finger_width * probe.fingers * 1e6:.6g}", length=f"{probe.length * 1e6:.6g}",
        fingers=probe.fingers)


def noise_coefficient(table, folder, probe=NOISE_PROBE):
    """gamma = S_id / (4 k T gm) of one NMOS in saturation, from ngspice .noise at the table's corner.

    The probe is biased at its gm/ID from the table, and the coefficient is the mean over the
    band's two edges and middle. It is cached beside the table and read back while the deck and
    the kit's model files are unchanged. ngspice runs in a folder of its own and the cache is
    written under a temporary name and renamed, as in build_table.
    """
    if table.device != "nmos":
        raise GmidError("the drain noise is taken on the NMOS")
    width = probe.finger_width * probe.fingers
    vgs = table.vgs_for_gm_id(probe.length, probe.finger_width, probe.vds, 0.0, probe.gm_id)
    deck = noise_deck(table.corner, vgs, probe)
    digest = definition_hash(deck)
    folder = Path(folder)
    path = folder / "drain_noise.npz"
    stored = cached(path, digest, ("gamma",))
    if stored is not None:
        return float(stored["gamma"])

    name = f"drain_noise_{table.corner}.sp"
    run = run_folder(folder)
    output = ngspice.run(deck, run, name)
    values = ngspice.results(output, ["gm", "ids", "noise_low", "noise_mid", "noise_high"])
    if not values["gm"] > 0 or not values["ids"] > 0:
        raise GmidError(f"the noise probe at {table.corner} carries no current")
    temp = CORNERS[table.corner][1] + 273.15
    currents = [values[name] / probe.load for name in ("noise_low", "noise_mid", "noise_high")]
    gamma = float(np.mean([current ** 2 / (4 * BOLTZMANN * temp * values["gm"]) for current in currents]))
    if not 0.1 < gamma < 10:
        raise GmidError(f"the noise probe at {table.corner} gives gamma {gamma:.3g}, which no MOSFET has")
    store(path, digest, {"gamma": np.array(gamma), "width": np.array(width)})
    keep_run(run, folder, (".spiceinit", name, "ngspice.out"))
    return gamma
