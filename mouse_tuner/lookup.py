"""Lookup in the gm/ID tables at a gate voltage, a gm/ID or a current density."""

import json
import math
import zipfile
import zlib
from functools import lru_cache
from pathlib import Path

import numpy as np

from .spectrum import BOLTZMANN

AXES = ("L", "VGS", "VDS", "VSB")
UNITS = {"L": "um", "VGS": "V", "VDS": "V", "VSB": "V"}
QUANTITIES = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CGB", "CDD", "STH")
MATRICES = ("GMAT", "CMAT")
DERIVED = ("GM_ID", "ID_W", "FT", "GAMMA")
NOT_NEGATIVE = ("ID", "CGG", "STH")

INFO_TEXT = ("device", "corner", "process", "command")
INFO_POSITIVE = ("vdd", "width_um", "finger_width_um", "ac_hz", "noise_hz")
INFO_PRESENT = ("res", "cap")

EDGE_TOLERANCE = 1e-9  # V or um
STENCIL = 4  # points of the cubic along VGS
HALF_WINDOW = 3  # points each side of a node in the derivative fit
FIT_DEGREE = 4
SOLVER_STEPS = 100
SOLVER_TOLERANCE = 1e-13  # of the target

ZERO_CELSIUS = 273.15


class TableError(Exception):
    pass


class OutsideTable(TableError):
    def __init__(self, message, quantity, value, low, high):
        super().__init__(message)
        self.quantity = quantity
        self.value = value
        self.low = low
        self.high = high


def _text(value):
    return f"{value:.10g}"


def _number(name, value):
    if isinstance(value, bool):
        raise TableError(f"{name} must be a number, not {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{name} must be finite, not {value}")
    return value


# READING

def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            magic = stream.read(4)
    except FileNotFoundError:
        raise TableError(f"{path}: no table, the file does not exist") from None
    except OSError as error:
        raise TableError(f"{path}: can't read the table ({error.strerror})") from None
    if not magic.startswith(b"PK"):
        raise TableError(f"{path}: not a .npz archive")

    wanted = AXES + QUANTITIES + MATRICES + ("INFO",)
    try:
        with np.load(path, allow_pickle=False) as archive:
            missing = [name for name in wanted if name not in archive.files]
            if missing:
                raise TableError(f"{path}: no array {', '.join(missing)} in the table")
            arrays = {name: archive[name] for name in wanted}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: can't read the .npz archive ({error})") from None

    info = _info(path, arrays.pop("INFO"))
    axes = {name: _axis(path, name, arrays.pop(name)) for name in AXES}
    shape = tuple(axes[name].size for name in AXES)
    for name in QUANTITIES + MATRICES:
        arrays[name] = _values(path, name, arrays[name], shape + ((4, 4) if name in MATRICES else ()), axes)
    return Table(path, info, axes, arrays)


def _info(path, entry):
    if entry.shape != () or entry.dtype.kind not in "US":
        raise TableError(f"{path}: INFO must be one JSON string, not an array of {entry.dtype} "
                         f"and shape {entry.shape}")
    text = entry.item()
    if isinstance(text, bytes):
        text = text.decode("utf-8", errors="replace")
    try:
        info = json.loads(text)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: INFO is not valid JSON ({error})") from None
    if not isinstance(info, dict):
        raise TableError(f"{path}: INFO must be a JSON object, not {type(info).__name__}")

    missing = [key for key in INFO_TEXT + INFO_POSITIVE + INFO_PRESENT + ("temp_c", "fingers") if key not in info]
    if missing:
        raise TableError(f"{path}: INFO has no {', '.join(missing)}")
    for key in INFO_TEXT:
        if not isinstance(info[key], str) or not info[key].strip():
            raise TableError(f"{path}: INFO {key} must be a non-empty string, not {info[key]!r}")
    for key in INFO_POSITIVE + ("temp_c",):
        value = info[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{path}: INFO {key} must be a finite number, not {value!r}")
        if key != "temp_c" and value <= 0:
            raise TableError(f"{path}: INFO {key} must be positive, not {value!r}")
    if info["temp_c"] <= -ZERO_CELSIUS:
        raise TableError(f"{path}: INFO temp_c is {info['temp_c']!r}, at or below absolute zero")
    fingers = info["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise TableError(f"{path}: INFO fingers must be a whole number of 1 or more, not {fingers!r}")
    return info


def _axis(path, name, values):
    if values.ndim != 1 or values.size == 0:
        raise TableError(f"{path}: the {name} axis must be a 1-D array with points, not of shape {values.shape}")
    if values.dtype.kind not in "fiu":
        raise TableError(f"{path}: the {name} axis must hold numbers, not {values.dtype}")
    values = values.astype(float)
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise TableError(f"{path}: the {name} axis is {values[bad[0]]} at point {bad[0]}")
    steps = np.flatnonzero(np.diff(values) <= 0)
    if steps.size:
        point = steps[0] + 1
        raise TableError(f"{path}: the {name} axis does not increase at point {point} "
                         f"({_text(values[point - 1])} {UNITS[name]} then {_text(values[point])} {UNITS[name]})")
    if name == "VGS" and values.size < STENCIL:
        raise TableError(f"{path}: the VGS axis has {values.size} points, the lookup needs {STENCIL} or more")
    values.flags.writeable = False
    return values


def _where(axes, index):
    return ", ".join(f"{name} {_text(axes[name][position])} {UNITS[name]}" for name, position in zip(AXES, index))


def _values(path, name, values, shape, axes):
    if values.shape != shape:
        raise TableError(f"{path}: {name} has shape {values.shape}, the axes make it {shape}")
    if values.dtype.kind not in "fiu":
        raise TableError(f"{path}: {name} must hold numbers, not {values.dtype}")
    values = values.astype(float)
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        index = tuple(bad[0])
        extra = f", entry {tuple(int(i) for i in index[4:])}" if len(index) > 4 else ""
        raise TableError(f"{path}: {name} is {values[index]} at {_where(axes, index[:4])}{extra}")
    if name in NOT_NEGATIVE:
        bad = np.argwhere(values < 0)
        if bad.size:
            index = tuple(bad[0])
            raise TableError(f"{path}: {name} is negative ({values[index]:.6g}) at {_where(axes, index)}")
    values.flags.writeable = False
    return values


# LOOKUP

class Table:
    def __init__(self, source, info, axes, arrays):
        self.source = str(source)
        self.info = info
        self.axes = axes
        self._arrays = arrays
        self._column = lru_cache(maxsize=512)(self._interpolated_column)

    def __repr__(self):
        return f"Table({self.source!r})"

    @property
    def device(self):
        return self.info["device"]

    @property
    def corner(self):
        return self.info["corner"]

    @property
    def temp_c(self):
        return float(self.info["temp_c"])

    def _outside(self, name, value, low, high, unit, note=""):
        low, high = float(low), float(high)
        note = f", {note}" if note else ""
        return OutsideTable(f"{name} = {_text(value)} {unit} is outside the table, {_text(low)} {unit} to "
                            f"{_text(high)} {unit}{note} ({self.source})", name, value, low, high)

    def _clamped(self, name, value, low=None, high=None, note=""):
        value = _number(name, value)
        axis = self.axes[name]
        low = axis[0] if low is None else low
        high = axis[-1] if high is None else high
        if not low - EDGE_TOLERANCE <= value <= high + EDGE_TOLERANCE:
            raise self._outside(name, value, low, high, UNITS[name], note)
        return min(max(value, low), high)

    def _nodes(self, name, value):
        """The one or two points of an axis around value, with their linear weights."""
        axis = self.axes[name]
        index = int(np.searchsorted(axis, value, side="right")) - 1
        if axis[index] == value:
            return ((index, 1.0),)
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return ((index, 1.0 - fraction), (index + 1, fraction))

    def _interpolated_column(self, name, length, vds, vsb):
        array = self._arrays[name]
        column = 0.0
        for i, length_weight in self._nodes("L", self._clamped("L", length)):
            for j, vds_weight in self._nodes("VDS", self._clamped("VDS", vds)):
                for k, vsb_weight in self._nodes("VSB", self._clamped("VSB", vsb)):
                    column = column + length_weight * vds_weight * vsb_weight * array[i, :, j, k]
        column = np.array(column)
        column.flags.writeable = False
        return column

    def _bias(self, length, vds, vsb):
        return _number("L", length), _number("VDS", vds), _number("VSB", vsb)

    def _cubic(self, vgs):
        """The start of the four VGS points nearest vgs and the cubic's weights on them."""
        axis = self.axes["VGS"]
        index = int(np.searchsorted(axis, vgs, side="right")) - 1
        start = min(max(index - 1, 0), axis.size - STENCIL)
        points = axis[start:start + STENCIL]
        weights = np.ones(STENCIL)
        for i in range(STENCIL):
            for j in range(STENCIL):
                if i != j:
                    weights[i] *= (vgs - points[j]) / (points[i] - points[j])
        return start, weights

    def _along(self, column, vgs):
        start, weights = self._cubic(vgs)
        return np.tensordot(weights, column[start:start + STENCIL], axes=1)

    def _stored(self, name, length, vgs, vds, vsb):
        return self._along(self._column(name, length, vds, vsb), vgs)

    def at(self, name, L, VGS, VDS, VSB=0.0):
        if name not in QUANTITIES + DERIVED:
            raise TableError(f"no quantity {name!r} in a table, the names are {', '.join(QUANTITIES + DERIVED)}")
        length, vds, vsb = self._bias(L, VDS, VSB)
        vgs = self._clamped("VGS", VGS)
        if name in QUANTITIES:
            return float(self._stored(name, length, vgs, vds, vsb))

        def value(quantity):
            return float(self._stored(quantity, length, vgs, vds, vsb))

        def ratio(top, bottom, denominator):
            if bottom <= 0:
                raise TableError(f"{name} is undefined at L {_text(length)} um, VGS {_text(vgs)} V, "
                                 f"VDS {_text(vds)} V, VSB {_text(vsb)} V, because {denominator} is "
                                 f"{bottom:.6g} there ({self.source})")
            return top / bottom

        if name == "ID_W":
            return value("ID")
        if name == "GM_ID":
            return ratio(value("GM"), value("ID"), "ID")
        if name == "FT":
            return ratio(value("GM"), value("CGG"), "CGG") / (2 * math.pi)
        return ratio(value("STH"), value("GM"), "GM") / (4 * BOLTZMANN * (self.temp_c + ZERO_CELSIUS))

    def matrix(self, L, VGS, VDS, VSB=0.0):
        length, vds, vsb = self._bias(L, VDS, VSB)
        vgs = self._clamped("VGS", VGS)
        return tuple(np.array(self._stored(name, length, vgs, vds, vsb)) for name in MATRICES)

    # INVERSION ALONG VGS

    def _solve(self, function, target, start):
        """VGS in [axis[start], axis[start + 1]] where function, which crosses target there, equals it."""
        axis = self.axes["VGS"]
        low, high = float(axis[start]), float(axis[start + 1])
        low_error, high_error = function(low) - target, function(high) - target
        best = min((abs(low_error), low), (abs(high_error), high))

        # Illinois false position, with bisection when a step would leave the bracket
        side = 0
        for _ in range(SOLVER_STEPS):
            if best[0] <= SOLVER_TOLERANCE * abs(target) or not low < 0.5 * (low + high) < high:
                break
            middle = (low * high_error - high * low_error) / (high_error - low_error)
            if not low < middle < high:
                middle = 0.5 * (low + high)
            error = function(middle) - target
            best = min(best, (abs(error), middle))
            if (error > 0) == (low_error > 0):
                low, low_error = middle, error
                if side == -1:
                    high_error /= 2
                side = -1
            else:
                high, high_error = middle, error
                if side == 1:
                    low_error /= 2
                side = 1
        return best[1]

    def _bias_text(self, length, vds, vsb):
        return f"L {_text(length)} um, VDS {_text(vds)} V, VSB {_text(vsb)} V"

    def _vgs_at_gm_id(self, target, length, vds, vsb):
        axis = self.axes["VGS"]
        gm = self._column("GM", length, vds, vsb)
        current = self._column("ID", length, vds, vsb)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, gm / np.where(current > 0, current, 1.0), -np.inf)
        peak = int(np.argmax(ratio))
        if not np.isfinite(ratio[peak]):
            raise TableError(f"ID is 0 over the whole VGS axis at {self._bias_text(length, vds, vsb)} "
                             f"({self.source})")

        branch = ratio[peak:]
        blocked = np.flatnonzero(current[peak:] <= 0)
        if blocked.size:
            raise TableError(f"ID is 0 at VGS {_text(axis[peak + blocked[0]])} V, above the gm/ID peak, at "
                             f"{self._bias_text(length, vds, vsb)} ({self.source})")
        rises = np.flatnonzero(np.diff(branch) >= 0)
        if rises.size:
            point = peak + rises[0]
            raise TableError(f"gm/ID does not fall monotonically above its peak at VGS {_text(axis[peak])} V: "
                             f"{branch[rises[0]]:.6g} S/A at VGS {_text(axis[point])} V, then "
                             f"{branch[rises[0] + 1]:.6g} S/A at {_text(axis[point + 1])} V, at "
                             f"{self._bias_text(length, vds, vsb)} ({self.source})")
        if not branch[-1] <= target <= branch[0]:
            raise self._outside("gm/ID", target, branch[-1], branch[0], "S/A",
                                f"at {self._bias_text(length, vds, vsb)}")

        below = int(np.flatnonzero(branch <= target)[0])
        if branch[below] == target:
            return float(axis[peak + below])
        return self._solve(lambda vgs: float(self._along(gm, vgs) / self._along(current, vgs)), target,
                           peak + below - 1)

    def _vgs_at_id_w(self, target, length, vds, vsb):
        axis = self.axes["VGS"]
        current = self._column("ID", length, vds, vsb)
        falls = np.flatnonzero(np.diff(current) <= 0)
        start = int(falls[-1]) + 1 if falls.size else 0
        rising = current[start:]
        note = f"at {self._bias_text(length, vds, vsb)}"

        # Below the top of the part that does not rise, a current density has two gate voltages.
        low = rising[0]
        if start:
            low = max(low, float(np.max(current[:start])))
            note += f", and ID does not rise with VGS below {_text(axis[start])} V"
        if not (low < target if start else low <= target) or target > rising[-1]:
            raise self._outside("ID/W", target, low, rising[-1], "A/um", note)

        above = int(np.flatnonzero(rising >= target)[0])
        if rising[above] == target:
            return float(axis[start + above])
        return self._solve(lambda vgs: float(self._along(current, vgs)), target, start + above - 1)

    def vgs(self, L, VDS, VSB=0.0, gm_id=None, id_w=None):
        if (gm_id is None) == (id_w is None):
            raise TableError("give exactly one of gm_id and id_w")
        length, vds, vsb = self._bias(L, VDS, VSB)
        if gm_id is not None:
            return self._vgs_at_gm_id(_number("gm/ID", gm_id), length, vds, vsb)
        return self._vgs_at_id_w(_number("ID/W", id_w), length, vds, vsb)

    def at_gm_id(self, name, gm_id, L, VDS, VSB=0.0):
        return self.at(name, L, self.vgs(L, VDS, VSB, gm_id=gm_id), VDS, VSB)

    def at_id_w(self, name, id_w, L, VDS, VSB=0.0):
        return self.at(name, L, self.vgs(L, VDS, VSB, id_w=id_w), VDS, VSB)

    # DERIVATIVES

    def derivatives(self, L, VGS, VDS, VSB=0.0):
        """gm, gm2 and gm3 per um, the last two as the first and second derivative of GM along VGS.

        A quartic is fitted by least squares to GM over the seven points around each of the two
        nodes next to VGS, and the derivatives of the two fits at VGS are blended linearly, so
        they are continuous in VGS.
        """
        length, vds, vsb = self._bias(L, VDS, VSB)
        axis = self.axes["VGS"]
        if axis.size < 2 * HALF_WINDOW + 1:
            raise TableError(f"the VGS axis has {axis.size} points, derivatives need "
                             f"{2 * HALF_WINDOW + 1} or more ({self.source})")
        vgs = self._clamped("VGS", VGS, axis[HALF_WINDOW], axis[-1 - HALF_WINDOW],
                            f"where the derivative window of {HALF_WINDOW} points each side fits")

        gm = self._column("GM", length, vds, vsb)
        scale = float(axis[1] - axis[0])
        slopes = np.zeros(2)
        for node, weight in self._nodes("VGS", vgs):
            window = slice(node - HALF_WINDOW, node + HALF_WINDOW + 1)
            offsets = (axis[window] - vgs) / scale
            basis = np.vander(offsets, FIT_DEGREE + 1, increasing=True)
            coefficients = np.linalg.lstsq(basis, gm[window], rcond=None)[0]
            slopes += weight * np.array([coefficients[1] / scale, 2 * coefficients[2] / scale**2])
        return float(self._along(gm, vgs)), float(slopes[0]), float(slopes[1])
