"""Coherent single-bin DFT and the dB, S11 and noise-figure arithmetic used by the benches and the model."""

import math
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STEP_TOLERANCE = 1e-6  # of the mean step
GRID_TOLERANCE = 1e-6  # of one step, for the window's start and length
CYCLE_TOLERANCE = 1e-6  # of one period of the tone, over the window
BOUNDS = ("min", "max")
BOLTZMANN = 1.380649e-23
T0_K = 290.0  # of the source in a noise figure
Z0_OHM = 50.0


class SpectrumError(Exception):
    pass


@dataclass(frozen=True)
class Waveform:
    source: str
    time: np.ndarray
    columns: tuple
    step: float

    @property
    def start(self):
        return float(self.time[0])

    @property
    def stop(self):
        return float(self.time[-1])


def waveform(time, *columns, source="waveform"):
    time = np.asarray(time, dtype=float)
    columns = tuple(np.asarray(column, dtype=float) for column in columns)
    if time.ndim != 1 or time.size < 2:
        raise SpectrumError(f"{source}: a waveform needs two samples or more, not {time.size}")
    if not columns:
        raise SpectrumError(f"{source}: no value column")
    for index, column in enumerate(columns):
        if column.shape != time.shape:
            raise SpectrumError(f"{source}: column {index} has {column.size} samples, "
                                f"the time axis {time.size}")

    for name, values in [("time", time)] + [(f"column {index}", column) for index, column in enumerate(columns)]:
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise SpectrumError(f"{source}: {name} is {values[bad[0]]} at sample {bad[0]}")

    steps = np.diff(time)
    backwards = np.flatnonzero(steps <= 0)
    if backwards.size:
        sample = backwards[0] + 1
        raise SpectrumError(f"{source}: time does not increase at sample {sample} "
                            f"({time[sample - 1]:.15g} s then {time[sample]:.15g} s)")

    step = (time[-1] - time[0]) / (time.size - 1)
    deviation = np.abs(steps - step) / step
    worst = int(np.argmax(deviation))
    if deviation[worst] > STEP_TOLERANCE:
        raise SpectrumError(f"{source}: the time step is not uniform, {steps[worst]:.15g} s at sample "
                            f"{worst + 1} against a mean of {step:.15g} s (run linearize before wrdata)")
    return Waveform(source, time, columns, float(step))


def read_wrdata(path):
    """A waveform written by ngspice's wrdata, as pairs of columns: time value [time value ...]."""
    path = Path(path)
    try:
        with open(path) as stream:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)  # numpy warns on an empty file
                data = np.loadtxt(stream, dtype=float, comments=None, ndmin=2)
    except FileNotFoundError:
        raise SpectrumError(f"{path}: no waveform, the file does not exist") from None
    except OSError as error:
        raise SpectrumError(f"{path}: can't read the waveform ({error.strerror})") from None
    except ValueError as error:
        raise SpectrumError(f"{path}: can't parse the waveform ({error})") from None

    if data.size == 0:
        raise SpectrumError(f"{path}: the waveform is empty")
    if data.shape[1] % 2:
        raise SpectrumError(f"{path}: {data.shape[1]} columns, expected pairs of time and value")

    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time, equal_nan=True):
            raise SpectrumError(f"{path}: time column {column} differs from the first")
    return waveform(time, *(data[:, column] for column in range(1, data.shape[1], 2)), source=str(path))


def _whole(value, tolerance, what):
    whole = round(value)
    if abs(value - whole) > tolerance:
        raise SpectrumError(f"{what} is {value:.12g}, not a whole number")
    return int(whole)


def phasor(wave, frequency, start, length, column=0):
    """Complex peak amplitude of the tone at frequency over [start, start + length], with no window.

    The cosine phase is referred to the window's start, so A*cos(2*pi*f*(t - start) + p) reads
    back as A*exp(j*p).
    """
    where = wave.source
    if not math.isfinite(frequency) or frequency < 0:
        raise SpectrumError(f"{where}: frequency must be 0 Hz or more, not {frequency}")
    if not math.isfinite(length) or length <= 0:
        raise SpectrumError(f"{where}: the window length must be positive, not {length}")
    if not math.isfinite(start):
        raise SpectrumError(f"{where}: the window start must be finite, not {start}")
    if not 0 <= column < len(wave.columns):
        raise SpectrumError(f"{where}: no column {column}, the waveform has {len(wave.columns)}")

    # Reading a leaky bin would give a plausible wrong figure, so the window must be coherent.
    cycles = _whole(frequency * length, CYCLE_TOLERANCE,
                    f"{where}: {frequency:.9g} Hz over a {length:.9g} s window, the number of periods")
    first = _whole((start - wave.start) / wave.step, GRID_TOLERANCE,
                   f"{where}: the window start {start:.12g} s, in samples from {wave.start:.12g} s")
    samples = _whole(length / wave.step, GRID_TOLERANCE,
                     f"{where}: the window length {length:.12g} s, in steps of {wave.step:.12g} s")

    if first < 0 or first + samples > wave.time.size - 1:
        raise SpectrumError(f"{where}: the window {start:.12g} s to {start + length:.12g} s lies outside "
                            f"the waveform, {wave.start:.12g} s to {wave.stop:.12g} s")
    if 2 * cycles >= samples:
        raise SpectrumError(f"{where}: {frequency:.9g} Hz is at or above half the sample rate "
                            f"of {1 / wave.step:.9g} Hz")

    values = wave.columns[column][first:first + samples]
    turns = (cycles * np.arange(samples, dtype=np.int64)) % samples  # exact, to keep the phase free of rounding
    total = np.sum(values * np.exp(-2j * np.pi * turns / samples))
    return complex(total / samples if cycles == 0 else 2 * total / samples)


def amplitude(wave, frequency, start, length, column=0):
    """Peak amplitude of the tone at frequency (the mean, at 0 Hz)."""
    return abs(phasor(wave, frequency, start, length, column))


def ratio_db(value, reference):
    for name, number in (("amplitude", value), ("reference", reference)):
        if not math.isfinite(number) or number <= 0:
            raise SpectrumError(f"the {name} of a dB ratio must be positive, not {number}")
    return 20 * math.log10(value / reference)


def worse(values, bound):
    """The value nearest failing a row with a min bound (the lowest) or a max bound (the highest)."""
    if bound not in BOUNDS:
        raise SpectrumError(f"bound must be one of {', '.join(BOUNDS)}, not {bound!r}")
    values = [float(value) for value in values]
    if not values:
        raise SpectrumError("no value to pick the worse from")
    for value in values:
        if math.isnan(value):
            raise SpectrumError("can't pick the worse of values that include NaN")
    return min(values) if bound == "min" else max(values)


# PORT ARITHMETIC

def s11_db(zin, z0=Z0_OHM):
    """S11 of zin against z0 in dB, -inf for an exact match."""
    zin = complex(zin)
    if not (math.isfinite(zin.real) and math.isfinite(zin.imag)):
        raise SpectrumError(f"Zin must be finite, not {zin}")
    if zin + z0 == 0:
        raise SpectrumError(f"Zin = {zin} is the negative of the {z0:g} ohm reference")
    gamma = abs((zin - z0) / (zin + z0))
    return -math.inf if gamma == 0 else 20 * math.log10(gamma)


def emf_amplitude(dbm, source_ohm=Z0_OHM):
    """EMF amplitude of a source whose available power is dbm."""
    if not math.isfinite(dbm):
        raise SpectrumError(f"the available power must be finite, not {dbm}")
    return 2 * math.sqrt(2 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def noise_figure_db(onoise, gain, source_ohm=Z0_OHM, t0=T0_K):
    """Noise figure from the added output noise density (V/sqrt(Hz)) and the gain from the source EMF."""
    gain = abs(gain)
    if not math.isfinite(onoise) or onoise < 0:
        raise SpectrumError(f"the output noise must be finite and not negative, not {onoise}")
    if not math.isfinite(gain) or gain <= 0:
        raise SpectrumError(f"the gain from the source must be positive, not {gain}")
    return 10 * math.log10(1 + onoise**2 / (gain**2 * 4 * BOLTZMANN * t0 * source_ohm))
