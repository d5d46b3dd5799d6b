"""The LNA-only testbench, against which the sizer's LNA model is compared at one corner."""

import math
import numbers
from pathlib import Path

import numpy as np

from . import decks, ngspice, spectrum
from .decks import spice_number
from .design import MIN_FINGER_WIDTH_UM, MIN_LENGTH_UM

ANALYSES = ("op", "match", "noise", "twotone")
TEMPLATE = "lna_bench.sp.j2"
OUTPUT = "bench.txt"

# MATCH
CENTRE_HZ = 915e6  # also where the inductor Q is stated
BAND_START_HZ = 902e6
BAND_STOP_HZ = 928e6
BAND_POINTS = 27
SPOT_MHZ = (902, 915, 928)

# TWO TONES
TONES_HZ = (915e6, 916e6)
IM3_HZ = (914e6, 917e6)  # below the lower tone and above the upper one
TONE_DBM = -35.0
SETTLE_S = 0.2e-6
WINDOW_S = 1e-6
STEP_S = 10e-12  # step bound and linearize grid

# An IM3 product this far under its tone is numerical noise of the run or of the 9 digits
# of wrdata, and would report an IIP3 of +35 dBm or more that no device gives.
IM3_FLOOR_DBC = -140.0

TITLES = {
    "op": "LNA operating point",
    "match": "LNA input match, 902 MHz to 928 MHz",
    "noise": "LNA noise figure at 915 MHz, noiseless 50 ohm source",
    "twotone": "LNA two-tone test, 915 MHz and 916 MHz at -35 dBm each",
}
FIGURES = {
    "op": ("id_m1_ua", "v_rf_in", "v_cascode", "v_lna_out", "idd_ma"),
    "match": ("points",),
    "noise": ("h", "onoise"),
    "twotone": ("samples",),
}
OUTPUTS = {"op": (), "match": (OUTPUT,), "noise": (), "twotone": (OUTPUT,)}

# VALUES
FETS = ("m1", "m2")
FET_KEYS = ("fingers", "finger_width_um", "length_um")
GEOMETRY_KEYS = ("w_um", "l_um")
PACKAGE_KEYS = ("bond_nh", "bond_ohm", "lead_pf", "pad_pf", "downbond_nh", "downbond_ohm")
KEYS = ("m1", "m2", "mb_fingers", "iref_ua", "vcas_v", "decoupling", "rl", "rb", "cex", "cmix_ff", "cwire_ff",
        "rg_ohm", "lg_nh", "ls_nh", "q", "cb_pf", "package", "esd_in_um", "esd_deg_um")
POSITIVE = ("iref_ua", "lg_nh", "ls_nh", "q", "cb_pf", "esd_in_um", "esd_deg_um")
NOT_NEGATIVE = ("cmix_ff", "cwire_ff", "rg_ohm")
PACKAGE_POSITIVE = ("bond_nh", "bond_ohm", "downbond_nh", "downbond_ohm")


class BenchError(Exception):
    pass


# CHECKS OF THE VALUES

def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise BenchError(f"{key} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise BenchError(f"{key} must be finite, not {value}")
    return float(value)


def _positive(value, key):
    value = _number(value, key)
    if value <= 0:
        raise BenchError(f"{key} must be positive, not {value:g}")
    return value


def _not_negative(value, key):
    value = _number(value, key)
    if value < 0:
        raise BenchError(f"{key} must not be negative, not {value:g}")
    return value


def _fingers(value, key):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise BenchError(f"{key} must be a whole number of 1 or more, not {value!r}")
    return int(value)


def _table(values, key, keys):
    if not isinstance(values, dict):
        raise BenchError(f"{key} must be a table of {', '.join(keys)}, not {values!r}")
    missing = [name for name in keys if name not in values]
    if missing:
        raise BenchError(f"{key} has no {', '.join(f'{key}.{name}' for name in missing)}")
    unknown = sorted(set(values) - set(keys))
    if unknown:
        raise BenchError(f"{key} has unknown keys: {', '.join(f'{key}.{name}' for name in unknown)}")
    return values


def _fet(values, key):
    _table(values, key, FET_KEYS)
    fingers = _fingers(values["fingers"], f"{key}.fingers")
    width = _positive(values["finger_width_um"], f"{key}.finger_width_um")
    length = _positive(values["length_um"], f"{key}.length_um")
    if width < MIN_FINGER_WIDTH_UM:
        raise BenchError(f"{key}.finger_width_um = {width:g} is under the {MIN_FINGER_WIDTH_UM} um "
                         f"that sky130_fd_pr__nfet_01v8_lvt has a model for")
    if length < MIN_LENGTH_UM:
        raise BenchError(f"{key}.length_um = {length:g} is under the {MIN_LENGTH_UM} um that the front end allows")
    return fingers, width, length


def _geometry(values, key):
    _table(values, key, GEOMETRY_KEYS)
    return {name: _positive(values[name], f"{key}.{name}") for name in GEOMETRY_KEYS}


def check(values):
    """The values as floats and fingers, or BenchError naming the first bad key."""
    if not isinstance(values, dict):
        raise BenchError(f"the values must be a table, not {type(values).__name__}")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise BenchError(f"the values have no {', '.join(missing)}")
    unknown = sorted(set(values) - set(KEYS))
    if unknown:
        raise BenchError(f"the values have unknown keys: {', '.join(unknown)}")

    checked = {key: _fet(values[key], key) for key in FETS}
    checked["mb_fingers"] = _fingers(values["mb_fingers"], "mb_fingers")
    checked["vcas_v"] = _number(values["vcas_v"], "vcas_v")
    for key in POSITIVE:
        checked[key] = _positive(values[key], key)
    for key in NOT_NEGATIVE:
        checked[key] = _not_negative(values[key], key)
    for key in ("rl", "rb", "decoupling"):
        checked[key] = _geometry(values[key], key)
    checked["cex"] = None if values["cex"] is None else _geometry(values["cex"], "cex")

    package = _table(values["package"], "package", PACKAGE_KEYS)
    checked["package"] = {
        key: (_positive if key in PACKAGE_POSITIVE else _not_negative)(package[key], f"package.{key}")
        for key in PACKAGE_KEYS
    }
    return checked


# DECKS

def _fet_line(fingers, finger_width, length):
    width = fingers * finger_width
    return {
        "w": spice_number(width),
        "l": spice_number(length),
        "nf": fingers,
        "ad": spice_number(0.145 * width),
        "pd": spice_number(fingers * (width / fingers + 0.29)),
    }


def _esd(side):
    return {"area": spice_number(side * side), "perim": spice_number(4 * side)}


def _loss(inductance_nh, q):
    return spice_number(2 * math.pi * CENTRE_HZ * inductance_nh * 1e-9 / q)


def _mega(hertz):
    return spice_number(hertz / 1e6) + "meg"


def deck(values, analysis, corner):
    if analysis not in ANALYSES:
        raise BenchError(f"the LNA bench has the analyses {', '.join(ANALYSES)}, not {analysis!r}")
    checked = check(values)
    try:
        models = ngspice.model_lines(corner)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None

    m1_fingers, finger_width, length = checked["m1"]
    package = checked["package"]
    cex = checked["cex"]
    return decks.render(
        TEMPLATE,
        analysis=analysis,
        title=f"{TITLES[analysis]}, corner {corner.name}",
        models=models.rstrip("\n"),
        m1=_fet_line(*checked["m1"]),
        m2=_fet_line(*checked["m2"]),
        mb=_fet_line(checked["mb_fingers"], finger_width, length),
        m1_gate="m1_gate" if checked["rg_ohm"] > 0 else "rf_in",
        rg_ohm=spice_number(checked["rg_ohm"]) if checked["rg_ohm"] > 0 else None,
        cex=None if cex is None else {key: spice_number(value) for key, value in cex.items()},
        rl={key: spice_number(value) for key, value in checked["rl"].items()},
        rb={key: spice_number(value) for key, value in checked["rb"].items()},
        iref_ua=spice_number(checked["iref_ua"]),
        vcas_v=spice_number(checked["vcas_v"]),
        decoupling={key: spice_number(value) for key, value in checked["decoupling"].items()},
        cmix_ff=spice_number(checked["cmix_ff"]),
        cwire_ff=spice_number(checked["cwire_ff"]),
        cb_pf=spice_number(checked["cb_pf"]),
        lg_nh=spice_number(checked["lg_nh"]),
        ls_nh=spice_number(checked["ls_nh"]),
        rlg_ohm=_loss(checked["lg_nh"], checked["q"]),
        rls_ohm=_loss(checked["ls_nh"], checked["q"]),
        package={key: spice_number(value) for key, value in package.items()},
        esd_in=_esd(checked["esd_in_um"]),
        esd_deg=_esd(checked["esd_deg_um"]),
        band={"points": BAND_POINTS, "start": _mega(BAND_START_HZ), "stop": _mega(BAND_STOP_HZ)},
        frequency=_mega(CENTRE_HZ),
        tones=[_mega(tone) for tone in TONES_HZ],
        tone_amplitude=f"{spectrum.emf_amplitude(TONE_DBM):.9g}",
        step=spice_number(STEP_S / 1e-12) + "p",
        stop=spice_number((SETTLE_S + WINDOW_S) / 1e-6) + "u",
        output=OUTPUT,
    )


# ARITHMETIC

def iip3_dbm(p_dbm, fund, im3):
    """IIP3 of one side from the tone power and the amplitudes of its fundamental and IM3 product."""
    for name, value in (("fundamental", fund), ("IM3 product", im3)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"the {name} amplitude must be positive, not {value}")
    if not math.isfinite(p_dbm):
        raise BenchError(f"the tone power must be finite, not {p_dbm}")
    dbc = 20 * math.log10(im3 / fund)
    if dbc < IM3_FLOOR_DBC:
        raise BenchError(f"the IM3 product is {dbc:.1f} dBc, under the {IM3_FLOOR_DBC:g} dBc floor "
                         f"of the simulation, so no IIP3 can be read")
    return p_dbm - dbc / 2


def worse_iip3(low, high):
    try:
        return spectrum.worse((low, high), "min")
    except spectrum.SpectrumError as error:
        raise BenchError(f"IIP3 of the two sides: {error}") from None


# FIGURES OF EACH ANALYSIS

def twotone_figures(wave, p_dbm=TONE_DBM, start=SETTLE_S, length=WINDOW_S):
    """IIP3 on both sides of a two-tone output waveform."""
    try:
        fund_low, fund_high = (spectrum.amplitude(wave, tone, start, length) for tone in TONES_HZ)
        im3_low, im3_high = (spectrum.amplitude(wave, tone, start, length) for tone in IM3_HZ)
    except spectrum.SpectrumError as error:
        raise BenchError(str(error)) from None
    low = iip3_dbm(p_dbm, fund_low, im3_low)
    high = iip3_dbm(p_dbm, fund_high, im3_high)
    return {
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "iip3_dbm": worse_iip3(low, high),
        "fund_915_mv": 1e3 * fund_low,
        "fund_916_mv": 1e3 * fund_high,
        "im3_914_uv": 1e6 * im3_low,
        "im3_917_uv": 1e6 * im3_high,
    }


def _match_figures(folder, printed):
    path = folder / OUTPUT
    try:
        wave = spectrum.read_wrdata(path)
    except spectrum.SpectrumError as error:
        raise BenchError(str(error)) from None
    if len(wave.columns) != 3:
        raise BenchError(f"{path}: {len(wave.columns)} vectors, expected Zin real, Zin imaginary and gain")
    if wave.time.size != BAND_POINTS or printed["points"] != BAND_POINTS:
        raise BenchError(f"{path}: {wave.time.size} frequencies (ngspice printed points = {printed['points']:g}), "
                         f"expected {BAND_POINTS}")
    expected = np.linspace(BAND_START_HZ, BAND_STOP_HZ, BAND_POINTS)
    if np.max(np.abs(wave.time - expected)) > 1.0:
        raise BenchError(f"{path}: the frequencies are not {BAND_START_HZ / 1e6:g} MHz to "
                         f"{BAND_STOP_HZ / 1e6:g} MHz in 1 MHz steps")

    resistance, reactance, gain = wave.columns
    zin = resistance + 1j * reactance
    s11 = [spectrum.s11_db(value) for value in zin]
    figures = {}
    for mhz in SPOT_MHZ:
        index = int(np.argmin(np.abs(wave.time - mhz * 1e6)))
        figures[f"zin_re_{mhz}"] = float(resistance[index])
        figures[f"zin_im_{mhz}"] = float(reactance[index])
        figures[f"s11_db_{mhz}"] = s11[index]
    figures["s11_band_db"] = max(s11)
    centre = int(np.argmin(np.abs(wave.time - CENTRE_HZ)))
    if not gain[centre] > 0:
        raise BenchError(f"{path}: the gain at {CENTRE_HZ / 1e6:g} MHz is {gain[centre]}, not positive")
    figures["gain_db"] = 20 * math.log10(gain[centre])
    return figures


def _twotone_figures(folder, printed):
    path = folder / OUTPUT
    try:
        wave = spectrum.read_wrdata(path)
    except spectrum.SpectrumError as error:
        raise BenchError(str(error)) from None
    if wave.time.size != printed["samples"]:
        raise BenchError(f"{path}: {wave.time.size} samples, but ngspice printed samples = {printed['samples']:g}")
    if len(wave.columns) != 1:
        raise BenchError(f"{path}: {len(wave.columns)} vectors, expected the output alone")
    return twotone_figures(wave)


def figures(analysis, folder, printed):
    """The figures of one finished run, from its printed values and output files."""
    folder = Path(folder)
    try:
        if analysis == "op":
            return {name: printed[name] for name in FIGURES["op"]}
        if analysis == "match":
            return _match_figures(folder, printed)
        if analysis == "noise":
            return {"h_915": printed["h"], "onoise_915": printed["onoise"],
                    "nf_db": spectrum.noise_figure_db(printed["onoise"], printed["h"])}
        if analysis == "twotone":
            return _twotone_figures(folder, printed)
    except KeyError as error:
        raise BenchError(f"{folder}: ngspice printed no {error.args[0]} value") from None
    except (BenchError, spectrum.SpectrumError) as error:
        message = str(error)
        raise BenchError(message if str(folder) in message else f"{folder}: {message}") from None
    raise BenchError(f"the LNA bench has the analyses {', '.join(ANALYSES)}, not {analysis!r}")


# RUNS

def measure(texts, workdir):
    """Run decks by analysis, each in workdir/<analysis>/ and several at once, and return every figure."""
    workdir = Path(workdir)
    for analysis in texts:
        if analysis not in ANALYSES:
            raise BenchError(f"the LNA bench has the analyses {', '.join(ANALYSES)}, not {analysis!r}")
    folders = {analysis: workdir / analysis for analysis in texts}
    jobs = [(text, folders[analysis], OUTPUTS[analysis], FIGURES[analysis]) for analysis, text in texts.items()]
    try:
        runs = ngspice.run_all(jobs)
    except ngspice.SimulationError as error:
        message = str(error)
        if not any(str(folder) in message for folder in folders.values()):
            message = f"{', '.join(str(folder) for folder in folders.values())}: {message}"
        raise BenchError(message) from None

    found = {}
    for analysis, done in zip(texts, runs):
        found.update(figures(analysis, done.folder, done.printed))
    return found


def run(values, corner, workdir, analyses=ANALYSES):
    """Render and run the analyses of the LNA bench at one corner and return their figures."""
    analyses = tuple(analyses)
    if not analyses:
        raise BenchError("no analysis to run")
    return measure({analysis: deck(values, analysis, corner) for analysis in analyses}, workdir)
