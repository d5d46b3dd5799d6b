"""The front end's testbenches for signoff, rendered from the design point."""

import math
from dataclasses import asdict

from . import decks, lna, spectrum
from .decks import spice_number
from .design import DesignError

BENCHES = ("match", "noise", "convert", "twotone", "switching", "startup")
TEMPLATE = "frontend_bench.sp.j2"

# SIGNALS
LO_HZ = 913e6
LO_V = 0.25
LO_LOW_V = 0.177
CONVERT_TONES_HZ = (915e6, 923e6)
CONVERT_DBM = -40.0
TWOTONE_HZ = (915e6, 916e6)
TWOTONE_DBM = -35.0

# TIME AXES
# The convert grid puts 913 x 22 samples in the 0.5 us window, so that 456 LO periods are
# exactly 912 x 22 of them and the step stays under 25 ps.
SETTLE_S = 0.2e-6
CONVERT_WINDOW_S = 0.5e-6
CONVERT_STEP_S = CONVERT_WINDOW_S / (913 * 22)
TWOTONE_WINDOW_S = 1e-6
TWOTONE_STEP_S = 25e-12
RAMP_S = 10e-6
STARTUP_STOP_S = 60e-6
STARTUP_STEP_S = 10e-9

# AC SWEEP
SWEEP_START_HZ = 880e6
SWEEP_STOP_HZ = 950e6
SWEEP_POINTS = 71

# Node voltages of the stack that the convert bench prints at its operating point, for the
# headroom at ss
OPERATING_POINT = (
    ("op_cascode_v", "v(xfe.xlna.cascode) - v(vss)"),
    ("op_lna_out_v", "v(xfe.lna_out) - v(vss)"),
    ("op_tail_v", "v(xfe.tail) - v(vss)"),
    ("op_pair_source_v", "v(xfe.s_p) - v(vss)"),
    ("op_pair_gate_v", "v(xfe.g_p) - v(vss)"),
    ("op_quad_source_v", "v(xfe.x_p) - v(vss)"),
    ("op_quad_gate_v", "v(xfe.lo_gp) - v(vss)"),
    ("op_if_v", "v(if_p) - v(vss)"),
    ("op_idd_ma", "-i(VDD) * 1e3"),
)

TITLES = {
    "match": "Front end input match, 880 MHz to 950 MHz",
    "noise": "Front end noise figure at lna_out, noiseless 50 ohm source",
    "convert": "Front end conversion, 915 MHz and 923 MHz at -40 dBm, LO 913 MHz",
    "twotone": "Front end two-tone test, 915 MHz and 916 MHz at -35 dBm each, LO 913 MHz",
    "switching": "Front end conversion at 0.25 V and 0.177 V of LO",
    "startup": "Front end start-up from a 10 us supply ramp, LO off",
}


def _mega(hertz):
    return spice_number(hertz / 1e6) + "meg"


def _seconds(value):
    return f"{value:.10g}"


def _esd(side):
    return {"area": spice_number(side * side), "perim": spice_number(4 * side)}


def _tones(frequencies):
    return [_mega(value) for value in frequencies]


def deck(design, bench, package="nominal", lg_scale=1.0, ls_scale=1.0, ramp_s=RAMP_S, stop_s=None, probes=(),
         control=None):
    """One bench as an ngspice deck for signoff, which supplies the models, vdd and the cells.

    probes adds nets to the front end's instance, for a netlist written with those probe ports,
    and control replaces the analyses of the .control block. Both serve comparison runs.
    """
    if bench not in BENCHES:
        raise DesignError(f"the front end has the benches {', '.join(BENCHES)}, not {bench!r}")
    tables = design.tables or {}
    for name in ("match", "drawn"):
        if name not in tables:
            raise DesignError(f"{design.path}: the [{name}] table is missing")
    match, drawn = tables["match"], tables["drawn"]
    try:
        lg_nh = float(match["lg_nh"]) * lg_scale
        ls_nh = float(match["ls_nh"]) * ls_scale
        cb_pf = float(match["cb_pf"])
        esd_in, esd_deg = float(drawn["esd_in_um"]), float(drawn["esd_deg_um"])
    except KeyError as error:
        raise DesignError(f"{design.path}: {error.args[0]} is missing") from None
    if package not in lna.PACKAGES:
        raise DesignError(f"the package is one of {', '.join(lna.PACKAGES)}, not {package!r}")

    values = {
        "bench": bench,
        "title": TITLES[bench],
        "source": design.path.as_posix(),
        "options": "",
        "cb_pf": spice_number(cb_pf),
        "lg_nh": spice_number(lg_nh),
        "ls_nh": spice_number(ls_nh),
        # the inductors' loss at the stated Q, as a series resistance at 915 MHz
        "rlg_ohm": spice_number(2 * math.pi * lna.F0_HZ * lg_nh * 1e-9 / lna.Q),
        "rls_ohm": spice_number(2 * math.pi * lna.F0_HZ * ls_nh * 1e-9 / lna.Q),
        "package": {key: spice_number(value) for key, value in asdict(lna.PACKAGES[package]).items()},
        "esd_in": _esd(esd_in),
        "esd_deg": _esd(esd_deg),
        "rf_tones": [],
        "rf_amplitude": "0",
        "lo_on": bench not in ("match", "noise", "startup"),
        "lo": _mega(LO_HZ),
        "lo_amplitude": spice_number(LO_V),
        "lo_low_amplitude": spice_number(LO_LOW_V),
        "points": SWEEP_POINTS,
        "start": _mega(SWEEP_START_HZ),
        "stop": _mega(SWEEP_STOP_HZ),
        "operating_point": OPERATING_POINT,
        "probes": list(probes),
        "control": control.strip("\n") if control else None,
    }
    if bench in ("convert", "switching"):
        tones = CONVERT_TONES_HZ if bench == "convert" else CONVERT_TONES_HZ[:1]
        values.update(rf_tones=_tones(tones), rf_amplitude=f"{spectrum.emf_amplitude(CONVERT_DBM):.9g}",
                      step=_seconds(CONVERT_STEP_S), start=_seconds(SETTLE_S),
                      stop=_seconds(SETTLE_S + CONVERT_WINDOW_S))
    elif bench == "twotone":
        values.update(rf_tones=_tones(TWOTONE_HZ), rf_amplitude=f"{spectrum.emf_amplitude(TWOTONE_DBM):.9g}",
                      step=_seconds(TWOTONE_STEP_S), start=_seconds(SETTLE_S),
                      stop=_seconds(SETTLE_S + TWOTONE_WINDOW_S))
    elif bench == "startup":
        values.update(ramp=_seconds(ramp_s), step=_seconds(STARTUP_STEP_S),
                      stop=_seconds(stop_s if stop_s is not None else STARTUP_STOP_S))
    return decks.render(TEMPLATE, **values)


def decks_of(design):
    """Every bench by file name under benches/."""
    return {f"{bench}.sp": deck(design, bench) for bench in BENCHES}
