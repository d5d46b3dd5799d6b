"""Figures of the front end's sign-off benches, read from the files their ngspice decks write."""

import math
import numbers
import os
import tomllib
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import frontend_bench as bench, lna_bench, spectrum

BENCHES = ("convert", "twotone", "switching", "match", "noise", "startup")
FOLDER_VARIABLE = "SIGNOFF_DIR"
DESIGN = "design/frontend.toml"

# TONES AND WINDOWS
LO_HZ = bench.LO_HZ
IF_HZ = 2e6  # from 915 MHz
IF_HIGH_HZ = 10e6  # from 923 MHz
RF_DBM = bench.CONVERT_DBM
SETTLE_S = bench.SETTLE_S  # tstart of every transient bench
WINDOW_S = bench.CONVERT_WINDOW_S
STEP_S = bench.CONVERT_STEP_S  # 22 samples per LO period

# The LO makes 456.5 periods in WINDOW_S, so its bin is read over the 456 that fit.
LO_PERIODS = 456

# TWO-TONE TEST
TWOTONE_DBM = bench.TWOTONE_DBM
TWOTONE_WINDOW_S = bench.TWOTONE_WINDOW_S
TWOTONE_STEP_S = bench.TWOTONE_STEP_S
IF_TONES_HZ = (2e6, 3e6)  # from 915 and 916 MHz
IF_IM3_HZ = (1e6, 4e6)  # from 914 and 917 MHz

# FREQUENCY SWEEPS
SWEEP_START_HZ = bench.SWEEP_START_HZ
SWEEP_STEP_HZ = 1e6
SWEEP_POINTS = bench.SWEEP_POINTS
CENTRE_HZ = 915e6
BAND_HZ = (902e6, 928e6)
FREQUENCY_TOLERANCE_HZ = 1.0

# START-UP RULE
RUN_S = bench.STARTUP_STOP_S
STARTUP_STEP_S = bench.STARTUP_STEP_S
SETTLE_BAND = 0.05  # of the final current
FINAL_S = 5e-6
FLOOR_FRACTION = 0.5  # of the lowest predicted supply current
CORNERS = ("tt", "ss", "ff")


class FigureError(Exception):
    pass


@contextmanager
def _about(path):
    try:
        yield
    except (spectrum.SpectrumError, lna_bench.BenchError) as error:
        message = str(error)
        raise FigureError(message if str(path) in message else f"{path}: {message}") from None


# FILES

def _read(path, vectors):
    with _about(path):
        wave = spectrum.read_wrdata(path)
    if len(wave.columns) != len(vectors):
        raise FigureError(f"{path}: the vectors should be {', '.join(vectors)}, "
                          f"but the file holds {len(wave.columns)}")
    return wave


def _transient(path, vectors, start, step, length):
    wave = _read(path, vectors)
    tolerance = spectrum.GRID_TOLERANCE * step
    if abs(wave.start - start) > tolerance:
        raise FigureError(f"{path}: the time grid starts at {wave.start:.12g} s, not at {start:.12g} s")
    if abs(wave.step - step) > spectrum.STEP_TOLERANCE * step:
        raise FigureError(f"{path}: the time step is {wave.step:.12g} s, not {step:.12g} s")
    if wave.time.size - 1 < round(length / step):
        raise FigureError(f"{path}: the time grid ends at {wave.stop:.12g} s, before the window's end "
                          f"at {start + length:.12g} s")
    return wave


def _window(wave, length, step):
    """The length as a whole number of the file's own steps.

    The decks give the step to 10 digits, which over the 20086 steps of the convert window already
    takes two thirds of the DFT's grid tolerance, so the window is counted in samples instead.
    """
    return round(length / step) * wave.step


def _sweep(path, vectors):
    wave = _read(path, vectors)
    if wave.time.size != SWEEP_POINTS:
        raise FigureError(f"{path}: {wave.time.size} frequencies, expected {SWEEP_POINTS}")
    expected = SWEEP_START_HZ + SWEEP_STEP_HZ * np.arange(SWEEP_POINTS)
    error = np.abs(wave.time - expected)
    worst = int(np.argmax(error))
    if error[worst] > FREQUENCY_TOLERANCE_HZ:
        raise FigureError(f"{path}: frequency {worst} is {wave.time[worst]:.12g} Hz, not {expected[worst]:.12g} Hz "
                          f"(expected {SWEEP_START_HZ / 1e6:g} MHz to "
                          f"{expected[-1] / 1e6:g} MHz in {SWEEP_STEP_HZ / 1e6:g} MHz steps)")
    return wave


def _index(hertz):
    return round((hertz - SWEEP_START_HZ) / SWEEP_STEP_HZ)


# CONVERSION

def _gain_db(if_amplitude):
    return spectrum.ratio_db(if_amplitude, spectrum.emf_amplitude(RF_DBM) / 2)


def convert_figures(folder):
    path = Path(folder) / "convert.txt"
    wave = _transient(path, ("if_out", "idd"), SETTLE_S, STEP_S, WINDOW_S)
    window = _window(wave, WINDOW_S, STEP_S)
    with _about(path):
        low = spectrum.amplitude(wave, IF_HZ, SETTLE_S, window)
        high = spectrum.amplitude(wave, IF_HIGH_HZ, SETTLE_S, window)
        lo = spectrum.amplitude(wave, LO_HZ, SETTLE_S, _window(wave, LO_PERIODS / LO_HZ, STEP_S))

        # The 0 Hz bin is the mean over exactly the samples of the IF bins.
        idd = spectrum.phasor(wave, 0.0, SETTLE_S, window, column=1).real
        if not idd > 0:
            raise FigureError(f"{path}: the mean supply current is {1e3 * idd:.6g} mA, "
                              f"expected a current into the block")
        return {
            "gain_db": _gain_db(low),
            "if_droop_db": spectrum.ratio_db(high, low),
            "lo_if_dbc": spectrum.ratio_db(lo, low),
            "idd_ma": 1e3 * idd,
            "if_2mhz_mv": 1e3 * low,
            "if_10mhz_mv": 1e3 * high,
            "lo_if_uv": 1e6 * lo,
        }


def twotone_figures(folder):
    path = Path(folder) / "twotone.txt"
    wave = _transient(path, ("if_out",), SETTLE_S, TWOTONE_STEP_S, TWOTONE_WINDOW_S)
    window = _window(wave, TWOTONE_WINDOW_S, TWOTONE_STEP_S)
    with _about(path):
        fund_low, fund_high = (spectrum.amplitude(wave, tone, SETTLE_S, window) for tone in IF_TONES_HZ)
        im3_low, im3_high = (spectrum.amplitude(wave, tone, SETTLE_S, window) for tone in IF_IM3_HZ)
        low = lna_bench.iip3_dbm(TWOTONE_DBM, fund_low, im3_low)
        high = lna_bench.iip3_dbm(TWOTONE_DBM, fund_high, im3_high)
        return {
            "iip3_dbm": lna_bench.worse_iip3(low, high),
            "iip3_low_dbm": low,
            "iip3_high_dbm": high,
            "if_2mhz_mv": 1e3 * fund_low,
            "if_3mhz_mv": 1e3 * fund_high,
            "im3_1mhz_uv": 1e6 * im3_low,
            "im3_4mhz_uv": 1e6 * im3_high,
        }


def switching_figures(folder):
    gains = {}
    for case in ("full", "low"):
        path = Path(folder) / f"switching_{case}.txt"
        wave = _transient(path, ("if_out",), SETTLE_S, STEP_S, WINDOW_S)
        with _about(path):
            gains[case] = _gain_db(spectrum.amplitude(wave, IF_HZ, SETTLE_S, _window(wave, WINDOW_S, STEP_S)))
    return {
        "gain_full_db": gains["full"],
        "gain_low_db": gains["low"],
        "lo_margin_db": gains["full"] - gains["low"],
    }


# SWEEPS

def match_figures(folder):
    path = Path(folder) / "match.txt"
    wave = _sweep(path, ("zin_re", "zin_im"))
    resistance, reactance = wave.columns
    with _about(path):
        s11 = [spectrum.s11_db(complex(real, imaginary)) for real, imaginary in zip(resistance, reactance)]
        band = s11[_index(BAND_HZ[0]):_index(BAND_HZ[1]) + 1]
        centre = _index(CENTRE_HZ)
        return {
            "s11_db": s11[centre],
            "s11_band_db": spectrum.worse(band, "max"),
            "s11_902_db": s11[_index(902e6)],
            "s11_928_db": s11[_index(928e6)],
            "zin_re_915": float(resistance[centre]),
            "zin_im_915": float(reactance[centre]),
        }


def _noise(folder):
    folder = Path(folder)
    noise = _sweep(folder / "noise.txt", ("onoise",))
    gain = _sweep(folder / "noise_gain.txt", ("h",))
    differ = np.abs(noise.time - gain.time)
    worst = int(np.argmax(differ))
    if differ[worst] > FREQUENCY_TOLERANCE_HZ:
        raise FigureError(f"{noise.source} and {gain.source}: frequency {worst} is {noise.time[worst]:.12g} Hz "
                          f"in one and {gain.time[worst]:.12g} Hz in the other")

    # Refuse a negative h rather than let noise_figure_db take its magnitude, because it points to a deck error.
    onoise, h = noise.columns[0], gain.columns[0]
    figure = np.empty(SWEEP_POINTS)
    for index, hertz in enumerate(noise.time):
        try:
            if h[index] < 0:
                raise spectrum.SpectrumError(f"h is {h[index]:.6g}, a magnitude can't be negative")
            figure[index] = spectrum.noise_figure_db(onoise[index], h[index])
        except spectrum.SpectrumError as error:
            raise FigureError(f"{noise.source} and {gain.source}: at {hertz:.12g} Hz, {error}") from None
    return noise.time.copy(), figure, onoise, h


def noise_figure_curve(folder):
    """Frequencies in Hz and the noise figure in dB at each, for plots."""
    frequency, figure, _, _ = _noise(folder)
    return frequency, figure


def noise_figures(folder):
    _, figure, onoise, h = _noise(folder)
    centre = _index(CENTRE_HZ)
    return {"nf_db": figure[centre], "onoise_915": onoise[centre], "h_915": h[centre]}


# START-UP

def supply_floor_a(design=DESIGN):
    """The start-up floor: half the lowest supply current predicted over tt, ss and ff, in amperes."""
    path = Path(design)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FigureError(f"{path}: no design file, the start-up floor can't be set") from None
    except OSError as error:
        raise FigureError(f"{path}: can't read the design file ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: can't parse the design file ({error})") from None

    currents = []
    for corner in CORNERS:
        key = f"prediction.{corner}.supply_current_ma"
        table = data.get("prediction")
        table = table.get(corner) if isinstance(table, dict) else None
        if not isinstance(table, dict) or "supply_current_ma" not in table:
            raise FigureError(f"{path}: no {key}")
        value = table["supply_current_ma"]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise FigureError(f"{path}: {key} must be a positive number, not {value!r}")
        currents.append(float(value))
    return FLOOR_FRACTION * 1e-3 * min(currents)


def _startup_arrays(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size < 2 or current.shape != time.shape:
        raise FigureError(f"the start-up needs two samples or more of time and current, not {time.size} "
                          f"times and {current.size} currents")
    for name, values in (("time", time), ("current", current)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise FigureError(f"the start-up {name} is {values[bad[0]]} at sample {bad[0]}")
    if np.any(np.diff(time) <= 0):
        raise FigureError("the start-up time does not increase")
    return time, current


def final_current(time, current, final_s=FINAL_S):
    """Mean of the current over the samples in the last final_s of the run."""
    time, current = _startup_arrays(time, current)
    if not (math.isfinite(final_s) and 0 < final_s <= time[-1] - time[0]):
        raise FigureError(f"the final stretch must be positive and lie within the run of "
                          f"{time[-1] - time[0]:.6g} s, not {final_s!r} s")
    tolerance = spectrum.GRID_TOLERANCE * (time[-1] - time[0]) / (time.size - 1)
    return float(np.mean(current[time >= time[-1] - final_s - tolerance]))


def settle_time(time, current, floor_a, band=SETTLE_BAND, final_s=FINAL_S, origin_s=0.0):
    """Seconds from origin_s to the last sample more than band away from the final current.

    A final current under floor_a counts as never started and gives the run length from origin_s.
    """
    time, current = _startup_arrays(time, current)
    if isinstance(floor_a, bool) or not isinstance(floor_a, numbers.Real) or not (math.isfinite(floor_a)
                                                                                   and floor_a > 0):
        raise FigureError(f"the start-up floor must be a positive current, not {floor_a!r}")
    if not (math.isfinite(band) and 0 < band < 1):
        raise FigureError(f"the settling band must lie between 0 and 1, not {band!r}")
    if not (math.isfinite(origin_s) and time[0] <= origin_s <= time[-1]):
        raise FigureError(f"the origin must lie within the run, {time[0]:.6g} s to {time[-1]:.6g} s, "
                          f"not {origin_s!r} s")

    final = final_current(time, current, final_s)
    if final < floor_a:
        return float(time[-1] - origin_s)

    tolerance = spectrum.GRID_TOLERANCE * (time[-1] - time[0]) / (time.size - 1)
    outside = np.flatnonzero((time >= origin_s - tolerance) & (np.abs(current - final) > band * final))
    return float(time[outside[-1]] - origin_s) if outside.size else 0.0


def startup_figures(folder, design=DESIGN, run_s=RUN_S, origin_s=0.0):
    """The start-up figures of a run of run_s, the settling time counted from origin_s (the end of a
    slow ramp)."""
    path = Path(folder) / "startup.txt"
    wave = _transient(path, ("idd",), 0.0, STARTUP_STEP_S, run_s)
    floor = supply_floor_a(design)
    try:
        settle = settle_time(wave.time, wave.columns[0], floor, origin_s=origin_s)
        final = final_current(wave.time, wave.columns[0])
    except FigureError as error:
        raise FigureError(f"{path}: {error}") from None
    return {"settle_us": 1e6 * settle, "final_ma": 1e3 * final, "floor_ma": 1e3 * floor}


# BENCHES

def bench_folder(folder=None, environ=None):
    """The folder given, else the one named by SIGNOFF_DIR."""
    environ = os.environ if environ is None else environ
    chosen = folder if folder is not None else environ.get(FOLDER_VARIABLE)
    if not chosen:
        raise FigureError(f"no bench folder, give --folder or set {FOLDER_VARIABLE}")
    path = Path(chosen)
    if not path.is_dir():
        raise FigureError(f"{path}: the bench folder does not exist")
    return path


def main_figures(bench, folder, design=DESIGN):
    """The figures of one finished bench run, in the order they are printed."""
    folder = Path(folder)
    if bench not in BENCHES:
        raise FigureError(f"the benches are {', '.join(BENCHES)}, not {bench!r}")
    if not folder.is_dir():
        raise FigureError(f"{folder}: the bench folder does not exist")
    if bench == "startup":
        found = startup_figures(folder, design)
    else:
        reader = {"convert": convert_figures, "twotone": twotone_figures, "switching": switching_figures,
                  "match": match_figures, "noise": noise_figures}[bench]
        found = reader(folder)
    return {name: float(value) for name, value in found.items()}


def print_figures(figures):
    """The name = value lines of the figures; a value that is not a number fails."""
    if not figures:
        raise FigureError("no figures to print")
    lines = []
    for name, value in figures.items():
        if not isinstance(name, str) or not name.isidentifier():
            raise FigureError(f"{name!r} can't be a figure name")
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or math.isnan(value):
            raise FigureError(f"figure {name} is {value!r}, not a number")
        lines.append(f"{name} = {value:.9g}")
    return "\n".join(lines)
