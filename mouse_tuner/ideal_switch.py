"""The ideal-switch bench, which reproduces the 2/pi conversion factor of a commutated mixer."""

import math
from pathlib import Path

from . import decks, ngspice, spectrum
from .decks import spice_number

FORMS = ("double", "single")

# TONES AND WINDOW
RF_HZ = 915e6
LO_HZ = 913e6
IF_HZ = 2e6
SETTLE_S = 0.2e-6
WINDOW_S = 1e-6
SAMPLE_S = 10e-12  # linearize grid

# Edge and step were chosen against the 0.02 dB limit. A 5 ps edge costs 0.0003 dB of the
# LO fundamental, and a 1 ps step bound keeps the interpolation error below 0.0002 dB.
LO_EDGE_S = 5e-12
STEP_BOUND_S = 1e-12

# CIRCUIT
RD_OHM = 1e3
BIAS_A = 100e-6  # of each transconductor branch
RF_AMPLITUDE_V = 10e-3
VDD_V = 1.2

WAVEFORM = "waveform.txt"
RF_COLUMN = 0
IF_COLUMN = 1


class BenchError(Exception):
    pass


def _check_gm_rd(gm_rd):
    if isinstance(gm_rd, bool) or not isinstance(gm_rd, (int, float)) or not math.isfinite(gm_rd) or gm_rd <= 0:
        raise BenchError(f"gm*RD must be a positive number, not {gm_rd!r}")


def _scaled(value):
    for exponent, suffix in ((9, "g"), (6, "meg"), (3, "k"), (0, ""), (-3, "m"), (-6, "u"), (-9, "n"), (-12, "p")):
        if abs(value) >= 10.0**exponent * (1 - 1e-9):
            return spice_number(value / 10.0**exponent) + suffix
    return spice_number(value)


def deck(form, gm_rd=1.0):
    if form not in FORMS:
        raise BenchError(f"the ideal-switch bench has the forms {', '.join(FORMS)}, not {form!r}")
    _check_gm_rd(gm_rd)
    template = f"ideal_switch_{form}.sp.j2"
    return decks.render(
        template,
        source=template,
        gm_rd=spice_number(gm_rd),
        rd=_scaled(RD_OHM),
        i0=_scaled(BIAS_A),
        vdd=_scaled(VDD_V),
        rf_amplitude=_scaled(RF_AMPLITUDE_V),
        rf_frequency=_scaled(RF_HZ),
        lo_frequency=_scaled(LO_HZ),
        lo_edge=_scaled(LO_EDGE_S),
        sample=_scaled(SAMPLE_S),
        settle=_scaled(SETTLE_S),
        stop=_scaled(SETTLE_S + WINDOW_S),
        step_bound=_scaled(STEP_BOUND_S),
        waveform=WAVEFORM,
    )


def simulate(text, folder):
    """Run one deck in folder and return its printed values and waveform."""
    folder = Path(folder)
    try:
        done = ngspice.run(text, folder, outputs=(WAVEFORM,), figures=("samples",))
        wave = spectrum.read_wrdata(folder / WAVEFORM)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    except spectrum.SpectrumError as error:
        raise BenchError(str(error)) from None
    if wave.time.size != done.printed["samples"]:
        raise BenchError(f"{folder / WAVEFORM}: {wave.time.size} samples, but ngspice printed "
                         f"samples = {done.printed['samples']:g}")
    return done.printed, wave


def _tones(wave):
    return {
        "rf": spectrum.amplitude(wave, RF_HZ, SETTLE_S, WINDOW_S, RF_COLUMN),
        "if": spectrum.amplitude(wave, IF_HZ, SETTLE_S, WINDOW_S, IF_COLUMN),
        "lo": spectrum.amplitude(wave, LO_HZ, SETTLE_S, WINDOW_S, IF_COLUMN),
    }


def hand(gm_rd=1.0):
    """Figures of section 5.7 for ideal square switching."""
    _check_gm_rd(gm_rd)
    gm = gm_rd / RD_OHM
    return {
        "gain_db": 20 * math.log10(2 / math.pi * gm_rd),
        "single_lo_mv": 1e3 * 4 / math.pi * BIAS_A * RD_OHM,
        "single_lo_if_dbc": 20 * math.log10(2 * BIAS_A / (gm * RF_AMPLITUDE_V)),
    }


def run(workdir, gm_rd=1.0):
    """Run both forms under workdir and return the figures of the bench."""
    workdir = Path(workdir)
    expected = hand(gm_rd)

    tones = {}
    for form in FORMS:
        _, wave = simulate(deck(form, gm_rd), workdir / form)
        try:
            tones[form] = _tones(wave)
        except spectrum.SpectrumError as error:
            raise BenchError(str(error)) from None

    double, single = tones["double"], tones["single"]
    try:
        return {
            "rf_mv": 1e3 * double["rf"],
            "hand_gain_db": expected["gain_db"],
            "switching_gain_db": spectrum.ratio_db(double["if"], double["rf"]),
            "double_if_mv": 1e3 * double["if"],
            "double_lo_if_dbc": spectrum.ratio_db(double["lo"], double["if"]),
            "single_gain_db": spectrum.ratio_db(single["if"], single["rf"]),
            "single_if_mv": 1e3 * single["if"],
            "hand_single_lo_mv": expected["single_lo_mv"],
            "single_lo_mv": 1e3 * single["lo"],
            "hand_single_lo_if_dbc": expected["single_lo_if_dbc"],
            "single_lo_if_dbc": spectrum.ratio_db(single["lo"], single["if"]),
        }
    except spectrum.SpectrumError as error:
        raise BenchError(f"{workdir}: {error}") from None
