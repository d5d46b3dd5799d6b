"""The gm/ID lookup tables of the sizer, swept in ngspice."""

import json
import math
import os
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, ngspice
from .decks import spice_number

KIT_PREFIX = "sky130_fd_pr__"
POLARITY = {"nfet_01v8_lvt": 1, "pfet_01v8_lvt": -1}
DEVICES = tuple(POLARITY)
CORNERS = ("tt", "ss", "ff")

# AXES
L_UM = (0.35, 0.5, 0.7, 1.0)
VGS_V = tuple(float(value) for value in np.round(np.arange(127) * 0.01, 2))
VDS_V = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.26)
VSB_V = (0.0, 0.2, 0.4, 0.6, 0.8)
TERMINALS = "dgsb"

# TABLE DEVICE
WIDTH_UM = 10.0
FINGERS = 2
DIFFUSION_AREA_UM = 0.145  # per um of width, for ad and as
DIFFUSION_END_UM = 0.29  # added to each finger for pd and ps
DIFFUSION_RULE = "ad = as = 0.145*W um^2, pd = ps = nf*(W/nf + 0.29) um, as in a long array of fingers"

AC_HZ = 1e6
NOISE_HZ = 915e6

SCALARS = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CGB", "CDD", "STH")
MATRICES = ("GMAT", "CMAT")
AXES = ("L", "VGS", "VDS", "VSB")

# SLICE FOR THE TESTS
SLICE_DEVICE = "nfet_01v8_lvt"
SLICE_L_UM = (0.35,)
SLICE_VGS_V = (0.20, 0.90)  # first and last
SLICE_VDS_V = (0.2, 0.3, 0.5, 0.6, 0.7, 0.8, 1.0)
SLICE_VSB_V = (0.0, 0.4, 0.8)

AXIS_TOLERANCE = 1e-6  # V or um

# Lines that ngspice writes around every analysis, skipped by the parser
_CHATTER = re.compile(r"^(Doing analysis at TEMP|Using SPARSE|Using KLU|No\. of Data Rows|"
                      r"Reference value|Note: Simulation executed)")
_MARKER = re.compile(r"^table (\S+) (\S+) (\S+)(?: (\S+))?$")
_VALUE = re.compile(r"^(\S+) = (\S+)$")
_CURRENT = re.compile(r"^vd_(\d+)_g#branch$")
_BRANCH = re.compile(r"^v([dgsb])_(\d+)_([dgsb])#branch$")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Axes:
    lengths: tuple = L_UM
    vgs: tuple = VGS_V
    vds: tuple = VDS_V
    vsb: tuple = VSB_V

    @property
    def shape(self):
        return (len(self.vgs), len(self.vds), len(self.vsb))

    def points(self):
        return [(index, vds, vsb) for index, (vds, vsb) in
                enumerate((vds, vsb) for vds in self.vds for vsb in self.vsb)]


@dataclass(frozen=True)
class Sweep:
    current: np.ndarray  # DC current into the drain, A
    admittance: np.ndarray  # complex Y[i, j] = I_i/V_j of the whole device, A/V
    noise: np.ndarray  # drain noise, A/sqrt(Hz)


def full_name(device):
    if device not in POLARITY:
        raise TableError(f"no tables for {device!r}; the devices are {', '.join(DEVICES)}")
    return KIT_PREFIX + device


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.npz"


# DECK

def deck(device, length, corner, axes=Axes(), indices=None):
    """The sweep of one length, over every (VDS, VSB) point or only those in indices."""
    name = full_name(device)
    steps = len(axes.vgs)
    step = axes.vgs[1] - axes.vgs[0] if steps > 1 else 0.01
    if steps > 1 and not np.allclose(np.diff(axes.vgs), step, rtol=0, atol=1e-9):
        raise TableError("the VGS axis must be evenly spaced")

    polarity = POLARITY[device]
    points = []
    for index, vds, vsb in axes.points():
        if indices is not None and index not in indices:
            continue
        source = polarity * vsb
        points.append({
            "index": index,
            "vds": spice_number(vds),
            "vsb": spice_number(vsb),
            "d": spice_number(source + polarity * vds),
            "g": spice_number(source),
            "s": spice_number(source),
            "b": "0",
        })

    return decks.render(
        "tables.sp.j2",
        device=name,
        corner=corner.name,
        models=ngspice.model_lines(corner),
        points=points,
        terminals=TERMINALS,
        polarity=polarity,
        length=spice_number(length),
        width=spice_number(WIDTH_UM),
        fingers=FINGERS,
        area=spice_number(DIFFUSION_AREA_UM * WIDTH_UM),
        perimeter=spice_number(FINGERS * (WIDTH_UM / FINGERS + DIFFUSION_END_UM)),
        steps=steps,
        vgs_start=spice_number(axes.vgs[0]),
        vgs_step=spice_number(step),
        ac_hz=spice_number(AC_HZ),
        noise_hz=spice_number(NOISE_HZ),
    )


# LOG

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text} is not a finite number")
    return value


def _complex(text, where):
    parts = text.split(",")
    if len(parts) != 2:
        raise TableError(f"{where}: {text!r} is not a complex number")
    return complex(_number(parts[0], where), _number(parts[1], where))


def _store(array, filled, key, value, what, where):
    if filled[key]:
        raise TableError(f"{where}: {what} is given twice")
    array[key] = value
    filled[key] = True


def parse(log, axes, where="log"):
    """The currents, admittances and noise printed by one sweep, checked complete. A sweep run
    as several decks is given as the list of their logs."""
    shape = axes.shape
    pairs = len(axes.vds) * len(axes.vsb)
    current = np.zeros(shape)
    admittance = np.zeros(shape + (4, 4), dtype=complex)
    noise = np.zeros(shape)
    current_filled = np.zeros(shape, dtype=bool)
    admittance_filled = np.zeros(shape + (4, 4), dtype=bool)
    noise_filled = np.zeros(shape, dtype=bool)

    def place(pair, line):
        if not 0 <= pair < pairs:
            raise TableError(f"{line}: point {pair} is beyond the {pairs} (VDS, VSB) points of the sweep")
        return divmod(pair, len(axes.vsb))

    lines = []
    for part, text in enumerate([log] if isinstance(log, str) else log):
        name = where if isinstance(log, str) else f"{where} deck {part}"
        lines += [(f"{name} line {number}", text, number == 1) for number, text in enumerate(text.splitlines(), 1)]

    section = None
    for line, text, first in lines:
        if first:
            section = None
        text = text.strip()
        marker = _MARKER.match(text)
        if marker:
            kind, step, vgs, pair = marker.groups()
            if kind not in ("op", "ac", "noise") or (pair is None) != (kind != "noise"):
                raise TableError(f"{line}: can't read the marker {text!r}")
            step = round(_number(step, line))
            if not 0 <= step < len(axes.vgs):
                raise TableError(f"{line}: VGS step {step} is beyond the {len(axes.vgs)} steps of the sweep")
            if abs(_number(vgs, line) - axes.vgs[step]) > AXIS_TOLERANCE:
                raise TableError(f"{line}: VGS step {step} ran at {vgs} V, not {axes.vgs[step]:g} V")
            section = (kind, step, place(round(_number(pair, line)), line) if pair is not None else None)
            continue
        if section is None or not text or _CHATTER.match(text):
            continue

        value = _VALUE.match(text)
        if not value:
            raise TableError(f"{line}: can't read {text!r}")
        name, figure = value.groups()
        kind, step, point = section
        if kind == "op" and (match := _CURRENT.match(name)):
            key = (step, *place(int(match[1]), line))
            _store(current, current_filled, key, -_number(figure, line), f"the drain current of {key}", line)
        elif kind == "ac" and (match := _BRANCH.match(name)):
            terminal, pair, copy = match.groups()
            key = (step, *place(int(pair), line), TERMINALS.index(terminal), TERMINALS.index(copy))
            _store(admittance, admittance_filled, key, -_complex(figure, line), f"the admittance at {key}", line)
        elif kind == "noise" and name == "onoise_spectrum":
            key = (step, *point)
            _store(noise, noise_filled, key, _number(figure, line), f"the noise of {key}", line)
        else:
            raise TableError(f"{line}: {name} is not expected in the {kind} part of the sweep")

    for what, filled in (("drain current", current_filled), ("admittance", admittance_filled),
                         ("noise", noise_filled)):
        if not filled.all():
            missing = tuple(int(index) for index in np.argwhere(~filled)[0])
            vgs, vds, vsb = axes.vgs[missing[0]], axes.vds[missing[1]], axes.vsb[missing[2]]
            raise TableError(f"{where}: {np.count_nonzero(~filled)} {what} values are missing, the first at "
                             f"VGS = {vgs:g} V, VDS = {vds:g} V, VSB = {vsb:g} V")
    return Sweep(current, admittance, noise)


# QUANTITIES

def quantities(sweep, device):
    """Per-um table arrays of one length, with the pfet given as magnitudes."""
    current = POLARITY[device] * sweep.current / WIDTH_UM
    if np.any(current <= 0):
        raise TableError(f"the drain current of the {device} is not positive everywhere "
                         f"(least {current.min():.3g} A/um)")
    conductance = sweep.admittance.real / WIDTH_UM
    capacitance = sweep.admittance.imag / (2 * math.pi * AC_HZ) / WIDTH_UM
    d, g, s, b = range(4)
    return {
        "ID": current,
        "GM": conductance[..., d, g],
        "GDS": conductance[..., d, d],
        "GMB": conductance[..., d, b],
        "CGG": capacitance[..., g, g],
        "CGS": -capacitance[..., g, s],
        "CGD": -capacitance[..., g, d],
        "CGB": -capacitance[..., g, b],
        "CDD": capacitance[..., d, d],
        "STH": sweep.noise**2 / WIDTH_UM,
        "GMAT": conductance,
        "CMAT": capacitance,
    }


def info(device, corner, kit, command):
    return {
        "command": command,
        "device": full_name(device),
        "corner": corner.name,
        "process": corner.process,
        "temp_c": corner.temp,
        "vdd": corner.vdd,
        "res": corner.res,
        "cap": corner.cap,
        "width_um": WIDTH_UM,
        "fingers": FINGERS,
        "finger_width_um": WIDTH_UM / FINGERS,
        "diffusion": DIFFUSION_RULE,
        "ac_hz": AC_HZ,
        "noise_hz": NOISE_HZ,
        "kit": str(kit),
        "terminals": "d g s b",
        "per": "um of total width; pfet voltages and currents as magnitudes",
    }


def assemble(device, logs, axes, where):
    """Table arrays of one device and corner from the logs of its lengths, in axis order."""
    per_length = [quantities(parse(log, axes, f"{where} L = {length:g} um"), device)
                  for length, log in zip(axes.lengths, logs)]
    arrays = {name: np.stack([table[name] for table in per_length]) for name in SCALARS + MATRICES}
    arrays.update(L=np.array(axes.lengths, dtype=float), VGS=np.array(axes.vgs, dtype=float),
                  VDS=np.array(axes.vds, dtype=float), VSB=np.array(axes.vsb, dtype=float))
    return arrays


def save(path, device, logs, axes, description):
    """Parse the logs of one device and corner and write its table, or write nothing."""
    arrays = assemble(device, logs, axes, f"{device} at {description['corner']}")
    write(path, arrays, description)
    return path


def write(path, arrays, description):
    """Write one table through a temporary file in the same folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=".npz")
    try:
        with os.fdopen(handle, "wb") as stream:
            np.savez_compressed(stream, INFO=np.array(json.dumps(description)), **arrays)
        os.chmod(temporary, 0o644)  # mkstemp leaves the file private
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


# RUNS

def _check_tools():
    try:
        kit = ngspice.kit_folder()
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    return kit


def _corners(names):
    try:
        known = ngspice.corners()
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    for name in names:
        if name not in known:
            raise TableError(f"no corner {name!r} in {ngspice.LIMITS}; the corners are {', '.join(known)}")
    return [known[name] for name in names]


def run_folder(out, device, corner, length, index=None):
    folder = Path(out) / "runs" / f"{device}_{corner}_L{spice_number(length)}"
    return folder if index is None else folder / f"point{index}"


def _reported(folder):
    """The error lines of a run's log, which run_all leaves out of its message."""
    log = Path(folder) / ngspice.LOG
    if not log.is_file():
        return []
    lines = []
    for text in log.read_text().splitlines():
        try:
            ngspice.check_log(text, folder)
        except ngspice.SimulationError:
            lines.append(text.strip())
    return lines


def simulate(jobs, parallel=None):
    """Logs of (deck, folder) sweeps, run several at a time."""
    try:
        runs = ngspice.run_all([(text, folder, (), ()) for text, folder in jobs], parallel=parallel)
    except ngspice.SimulationError as error:
        failed = [f"{folder}: {' | '.join(lines)}" for _, folder in jobs if (lines := _reported(folder))]
        raise TableError("\n".join([str(error), *failed])) from None
    return [run.log for run in runs]


def sweep(device, length, corner_name, folder, axes):
    """Table arrays of one length at one corner, run in folder (for checks against other decks)."""
    kit = _check_tools()
    corner, = _corners([corner_name])
    single = Axes((length,), axes.vgs, axes.vds, axes.vsb)
    try:
        text = deck(device, length, corner, single)
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    log, = simulate([(text, folder)])
    arrays = assemble(device, [log], single, f"{folder}")
    return arrays, info(device, corner, kit, "mouse_tuner.tables.sweep")


def build(out, devices=DEVICES, corners=CORNERS, parallel=None, command="mouse-tuner tables", axes=Axes()):
    """Run every sweep and write one table per device and corner.

    Returns the tables written and, per device and corner, the error that kept its table out.
    """
    out = Path(out)
    if parallel is not None and (isinstance(parallel, bool) or not isinstance(parallel, int) or parallel < 1):
        raise TableError(f"--parallel must be a whole number of 1 or more, not {parallel!r}")
    kit = _check_tools()
    for device in devices:
        full_name(device)
    chosen = _corners(corners)

    # One deck per (VDS, VSB) point: every .noise analysis solves the whole circuit, so a deck
    # of all 55 points took 205 s where 55 decks of one point take 19 s in all.
    groups = [(device, corner) for device in devices for corner in chosen]
    points = [index for index, _, _ in axes.points()]
    jobs = []
    try:
        for device, corner in groups:
            for length in axes.lengths:
                for index in points:
                    jobs.append((deck(device, length, corner, axes, {index}),
                                 run_folder(out, device, corner.name, length, index)))
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    point_logs = simulate(jobs, parallel)
    logs = [point_logs[start:start + len(points)] for start in range(0, len(point_logs), len(points))]

    written, failures = [], {}
    count = len(axes.lengths)
    for number, (device, corner) in enumerate(groups):
        path = table_path(out, device, corner.name)
        try:
            save(path, device, logs[number * count:(number + 1) * count], axes, info(device, corner, kit, command))
        except TableError as error:
            failures[(device, corner.name)] = str(error)
            continue
        written.append(path)
    return written, failures


# SLICE

def read(path):
    """The arrays and INFO of a table file, with its axes and shapes checked."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: can't read the table ({error})") from None
    missing = [name for name in AXES + SCALARS + MATRICES + ("INFO",) if name not in arrays]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    shape = tuple(arrays[name].size for name in AXES)
    for name in SCALARS + MATRICES:
        expected = shape + ((4, 4) if name in MATRICES else ())
        if arrays[name].shape != expected:
            raise TableError(f"{path}: {name} has the shape {arrays[name].shape}, not {expected}")
    try:
        description = json.loads(str(arrays.pop("INFO")))
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: INFO is not JSON ({error})") from None
    return arrays, description


def _indices(axis, wanted, name, path):
    indices = []
    for value in wanted:
        found = np.flatnonzero(np.abs(axis - value) <= AXIS_TOLERANCE)
        if found.size != 1:
            raise TableError(f"{path}: {name} = {value:g} is not on the axis of the table")
        indices.append(int(found[0]))
    return indices


def cut_slice(source, out, command, corners=CORNERS):
    """Write the test slice of the nfet tables in source, one file per corner beside out."""
    out = Path(out)
    cut = []
    for corner in corners:
        path = table_path(source, SLICE_DEVICE, corner)
        arrays, description = read(path)
        vgs = arrays["VGS"]
        first, last = _indices(vgs, SLICE_VGS_V, "VGS", path)
        picks = {
            "L": _indices(arrays["L"], SLICE_L_UM, "L", path),
            "VGS": list(range(first, last + 1)),
            "VDS": _indices(arrays["VDS"], SLICE_VDS_V, "VDS", path),
            "VSB": _indices(arrays["VSB"], SLICE_VSB_V, "VSB", path),
        }
        grid = np.ix_(*(picks[name] for name in AXES))
        sliced = {name: arrays[name][picks[name]] for name in AXES}
        sliced.update({name: arrays[name][grid] for name in SCALARS + MATRICES})
        description = {"command": command, **{key: value for key, value in description.items() if key != "command"},
                       "source": str(path), "source_command": description.get("command", "")}
        cut.append((out.with_name(f"{out.stem}_{corner}{out.suffix or '.npz'}"), sliced, description))

    for path, sliced, description in cut:
        write(path, sliced, description)
    return [path for path, _, _ in cut]
