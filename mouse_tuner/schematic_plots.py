"""Plots of the front end's schematic benches from a finished signoff run, for the documents."""

import math
import numbers
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import figures, ngspice, plot, spectrum

COMMAND = "mouse-tuner plots"
S11_SPEC = "s11_band"
NOISE_SPEC = "noise_figure"
FEEDTHROUGH_SPEC = "lo_feedthrough"
HISTOGRAM_CORNER = "ff"
BIN_DB = 2.0
COMMIT = re.compile(r"[0-9a-f]{7,40}")
S11_FILE = "frontend_s11.svg"
NOISE_FILE = "frontend_noise.svg"
FEEDTHROUGH_FILE = f"frontend_feedthrough_{HISTOGRAM_CORNER}.svg"


class PlotError(Exception):
    pass


@dataclass(frozen=True)
class Limits:
    s11_db: float
    nf_db: float
    feedthrough_dbc: float
    samples: int


@dataclass(frozen=True)
class Spread:
    worst: float
    worst_sample: int
    median: float


@dataclass(frozen=True)
class Plots:
    files: dict  # SVG text by file name
    feedthrough: dict  # lo_if_dbc of samples 1, 2, ... by corner
    spreads: dict  # Spread by corner


# LIMITS

def limits(path=ngspice.LIMITS):
    """The upper limits of S11, noise figure and LO feedthrough, and the feedthrough's sample count."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PlotError(f"{path}: no limits file") from None
    except OSError as error:
        raise PlotError(f"{path}: can't read the limits file ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: can't parse the limits file ({error})") from None

    rows = data.get("spec")
    rows = {row.get("name"): row for row in rows if isinstance(row, dict)} if isinstance(rows, list) else {}

    def entry(name, key):
        if name not in rows or key not in rows[name]:
            raise PlotError(f"{path}: spec {name} has no {key}")
        value = rows[name][key]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise PlotError(f"{path}: spec {name} has {key} = {value!r}, not a number")
        return value

    samples = entry(FEEDTHROUGH_SPEC, "samples")
    if samples != int(samples) or samples < 1:
        raise PlotError(f"{path}: spec {FEEDTHROUGH_SPEC} has samples = {samples!r}, not a count")
    return Limits(float(entry(S11_SPEC, "max")), float(entry(NOISE_SPEC, "max")),
                  float(entry(FEEDTHROUGH_SPEC, "max")), int(samples))


# CURVES

def _bench(spec_folder, bench, corner):
    folder = Path(spec_folder) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no {bench} run at {corner}")
    return folder


def s11_curves(spec_folder):
    """Frequencies in MHz and S11 in dB, by corner."""
    curves = {}
    for corner in figures.CORNERS:
        path = _bench(spec_folder, "match", corner) / "match.txt"
        try:
            wave = figures._sweep(path, ("zin_re", "zin_im"))
            s11 = [spectrum.s11_db(complex(real, imaginary)) for real, imaginary in zip(*wave.columns)]
        except (figures.FigureError, spectrum.SpectrumError) as error:
            raise PlotError(str(error) if str(path) in str(error) else f"{path}: {error}") from None
        curves[corner] = (list(wave.time / 1e6), s11)
    return curves


def noise_curves(spec_folder):
    """Frequencies in MHz and the noise figure in dB, by corner."""
    curves = {}
    for corner in figures.CORNERS:
        try:
            frequency, figure = figures.noise_figure_curve(_bench(spec_folder, "noise", corner))
        except figures.FigureError as error:
            raise PlotError(str(error)) from None
        curves[corner] = (list(frequency / 1e6), list(figure))
    return curves


# FEEDTHROUGH

def feedthrough(spec_folder, corner, samples):
    """lo_if_dbc of mismatch samples 1 to samples at the corner, in sample order."""
    folder = Path(spec_folder) / "convert"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no convert runs")

    # A sample beyond the count points to a limits file that does not match the run.
    found = {path.name for path in folder.glob(f"{corner}_sample_*") if path.is_dir()}
    expected = {f"{corner}_sample_{number}" for number in range(1, samples + 1)}
    missing = sorted(expected - found, key=lambda name: int(name.rsplit("_", 1)[1]))
    if missing:
        raise PlotError(f"{folder}: {len(missing)} of the {samples} samples at {corner} are missing "
                        f"({', '.join(missing[:5])}{', ...' if len(missing) > 5 else ''})")
    extra = sorted(found - expected)
    if extra:
        raise PlotError(f"{folder}: {', '.join(extra)} lies outside the {samples} samples of the limits file")

    values = []
    for number in range(1, samples + 1):
        try:
            measured = figures.main_figures("convert", folder / f"{corner}_sample_{number}")
        except figures.FigureError as error:
            raise PlotError(str(error)) from None
        values.append(measured["lo_if_dbc"])
    return values


def spread(values):
    """The highest value with its sample number (from 1), and the median."""
    values = [float(value) for value in values]
    if not values:
        raise PlotError("no feedthrough sample to take the worst and median of")
    for number, value in enumerate(values, 1):
        if not math.isfinite(value):
            raise PlotError(f"the feedthrough of sample {number} is {value}")
    worst = max(values)
    return Spread(worst, values.index(worst) + 1, statistics.median(values))


# PLOTS

def header(signoff_folder, commit):
    if not COMMIT.fullmatch(commit):
        raise PlotError(f"the commit must be 7 to 40 lower-case hex digits, not {commit!r}")

    # An XML comment can't hold a double hyphen, so such a folder name would break every SVG.
    if "--" in str(signoff_folder):
        raise PlotError(f"{signoff_folder}: a folder name with -- can't go in the SVG's comment")
    return (f"<!-- Generated by `{COMMAND}` from {signoff_folder} (signoff run at commit {commit}); "
            f"do not edit. -->\n")


def build(signoff_folder, commit, limits_path=ngspice.LIMITS):
    first_line = header(signoff_folder, commit)
    bounds = limits(limits_path)
    spec_folder = Path(signoff_folder) / "spec"
    if not spec_folder.is_dir():
        raise PlotError(f"{spec_folder}: no spec runs, the signoff run is missing or not finished")

    s11 = s11_curves(spec_folder)
    noise = noise_curves(spec_folder)
    values = {corner: feedthrough(spec_folder, corner, bounds.samples) for corner in figures.CORNERS}
    spreads = {corner: spread(found) for corner, found in values.items()}

    files = {}
    try:
        files[S11_FILE] = plot.lines(
            "Input match of the front end", "frequency (MHz)", "S11 (dB)", s11,
            references=[(f"limit {bounds.s11_db:g} dB", bounds.s11_db)])
        files[NOISE_FILE] = plot.lines(
            "LNA noise figure, output loaded by the mixer", "frequency (MHz)", "noise figure (dB)", noise,
            references=[(f"limit {bounds.nf_db:g} dB", bounds.nf_db)])
        chosen = spreads[HISTOGRAM_CORNER]
        files[FEEDTHROUGH_FILE] = plot.histogram(
            f"LO feedthrough at {HISTOGRAM_CORNER}, {bounds.samples} mismatch samples",
            "913 MHz at the IF relative to the 2 MHz IF (dBc)", "samples", values[HISTOGRAM_CORNER], BIN_DB,
            note=f"worst {chosen.worst:.2f} dBc (sample {chosen.worst_sample}), median {chosen.median:.2f} dBc",
            references=[(f"limit {bounds.feedthrough_dbc:g} dBc", bounds.feedthrough_dbc)])
    except ValueError as error:
        raise PlotError(str(error)) from None
    return Plots({name: first_line + text for name, text in files.items()}, values, spreads)


def report(plots):
    rows = ["LO feedthrough over the mismatch samples (dBc)",
            f"{'corner':<8}{'worst':>9}{'sample':>8}{'median':>9}"]
    for corner, found in plots.spreads.items():
        rows.append(f"{corner:<8}{found.worst:>9.2f}{found.worst_sample:>8}{found.median:>9.2f}")
    return "\n".join(rows)
