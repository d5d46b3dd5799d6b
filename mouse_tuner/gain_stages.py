"""The conversion gain split into its stages, the sizer's model against probes on the convert transient."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import compare, decks, frontend_bench, ngspice, spectrum

WORKDIR = "build/gain_stages"
RESULT = "stages.txt"
CORNERS = ("tt", "ss", "ff")

# The window is 1 us so that 913, 915 and 923 MHz and both IFs all make whole periods in it.
WINDOW_S = 1e-6
STEP_S = 25e-12
RF_HZ = frontend_bench.CONVERT_TONES_HZ[0]
IF_HZ = RF_HZ - frontend_bench.LO_HZ

PROBES = ("lna_out", "g_p", "g_n", "x_p", "x_n", "lo_gp", "lo_gn")

# Zero-volt sources in series with the quad's sources and drains read the currents into it.
QUAD_LINE = "XQUAD IF_P IF_N lo_gp lo_gn x_p x_n VSS gilbert_quad"
AMMETERS = """XQUAD quad_dp quad_dn lo_gp lo_gn quad_sp quad_sn VSS gilbert_quad
VQSP x_p quad_sp 0
VQSN x_n quad_sn 0
VQDP IF_P quad_dp 0
VQDN IF_N quad_dn 0"""

PAIR = "m.xfe.xm3.msky130_fd_pr__nfet_01v8_lvt"
TAIL = "m.xfe.xm9.msky130_fd_pr__nfet_01v8_lvt"
SWITCH = "m.xfe.xquad.xm5.msky130_fd_pr__nfet_01v8_lvt"

# OPERATING POINT
PRINTED = (
    ("op_tail_v", "v(xfe.tail) - v(vss)"),
    ("op_pair_source_v", "v(xfe.s_p) - v(vss)"),
    ("op_pair_gate_v", "v(g_p) - v(vss)"),
    ("op_quad_source_v", "v(x_p) - v(vss)"),
    ("op_quad_gate_v", "v(lo_gp) - v(vss)"),
    ("op_if_v", "v(if_p) - v(vss)"),
    ("op_tail_ma", f"@{TAIL}[id] * 1e3"),
    ("op_pair_ma", f"@{PAIR}[id] * 1e3"),
    ("op_pair_gm_ms", f"@{PAIR}[gm] * 1e3"),
    ("op_pair_gmb_ms", f"@{PAIR}[gmbs] * 1e3"),
    ("op_pair_gds_ms", f"@{PAIR}[gds] * 1e3"),
    ("op_switch_gm_ms", f"@{SWITCH}[gm] * 1e3"),
    ("op_idd_ma", "-i(VDD) * 1e3"),
)

RAW = ("v(lna_out)", "v(g_p)", "v(g_n)", "v(x_p)", "v(x_n)", "v(if_p)", "v(if_n)", "v(vss)",
       "i(v.xfe.vqsp)", "i(v.xfe.vqsn)", "i(v.xfe.vqdp)", "i(v.xfe.vqdn)")
VECTORS = (
    ("lna_out", "v(lna_out) - v(vss)"),
    ("gate", "v(g_p) - v(g_n)"),
    ("source", "v(x_p) - v(x_n)"),
    ("source_current", "i(v.xfe.vqsp) - i(v.xfe.vqsn)"),
    ("drain_current", "i(v.xfe.vqdp) - i(v.xfe.vqdn)"),
    ("if_out", "v(if_p) - v(if_n)"),
)


class StageError(Exception):
    pass


def ammeters(cells):
    """The cells' text with the quad's instance behind the four ammeters."""
    if cells.count(QUAD_LINE) != 1:
        raise StageError(f"the front end's cell has no single line '{QUAD_LINE}' to put the ammeters on")
    return cells.replace(QUAD_LINE, AMMETERS)


def control():
    start = frontend_bench.SETTLE_S
    return decks.render(compare.CONTROL, kind="stages", printed=PRINTED, raw=RAW, vectors=VECTORS,
                        step=f"{STEP_S:.10g}", start=f"{start:.10g}", stop=f"{start + WINDOW_S:.10g}")


def deck(point, corner):
    """The convert bench with the stage probes, the ammeters and a 1 us coherent window."""
    return compare.bench_deck(point, "convert", corner, PROBES, control(), edit=ammeters)


@dataclass(frozen=True)
class Stages:
    """Peak amplitudes per volt of EMF at 915 MHz, the IF ones at 2 MHz per volt of EMF."""
    lna_out: float
    gate: float
    source: float  # x_p - x_n
    source_current: float  # into the quad's sources, differential
    drain_current: float  # out of the IF pins into the quad, differential, at the IF
    if_out: float
    b1: float  # twice the IF current over the RF current
    if_ohm: float
    gain_db: float


def read(folder):
    path = Path(folder) / RESULT
    try:
        wave = spectrum.read_wrdata(path)
    except spectrum.SpectrumError as error:
        raise StageError(str(error)) from None
    if len(wave.columns) != len(VECTORS):
        raise StageError(f"{path}: {len(wave.columns)} vectors, expected {len(VECTORS)}")
    if abs(wave.step - STEP_S) > spectrum.STEP_TOLERANCE * STEP_S:
        raise StageError(f"{path}: the time step is {wave.step:.12g} s, not {STEP_S:.12g} s")
    start = frontend_bench.SETTLE_S
    window = round(WINDOW_S / STEP_S) * wave.step
    emf = spectrum.emf_amplitude(frontend_bench.CONVERT_DBM)

    def at(name, frequency):
        column = [item[0] for item in VECTORS].index(name)
        try:
            return spectrum.amplitude(wave, frequency, start, window, column) / emf
        except spectrum.SpectrumError as error:
            raise StageError(str(error)) from None

    rf = {name: at(name, RF_HZ) for name in ("lna_out", "gate", "source", "source_current")}
    drain, out = at("drain_current", IF_HZ), at("if_out", IF_HZ)
    for name, value in (("RF current into the quad", rf["source_current"]), ("IF current", drain), ("IF", out)):
        if not value > 0:
            raise StageError(f"{path}: the {name} is {value:g} per volt of EMF, so the stages can't be divided")
    return Stages(**rf, drain_current=drain, if_out=out, b1=2 * drain / rf["source_current"],
                  if_ohm=out / drain, gain_db=20 * math.log10(2 * out))


def run(point, corners, workdir=WORKDIR, parallel=None):
    """The stage probes at each corner: the stages and the printed operating point, by corner."""
    workdir = Path(workdir)
    done = ngspice.run_all([(deck(point, corners[name]), workdir / name, (RESULT,), tuple(item[0] for item in PRINTED))
                            for name in corners], parallel)
    return {name: (read(result.folder), result.printed) for name, result in zip(corners, done)}


# MODEL

SECTIONS = ("quad", "lna", "match", "mixer", "reference")


def model_point(ctx, design):
    """The sizer's point from the tables of a design file."""
    from . import sizer

    tables = design.tables or {}
    missing = [name for name in SECTIONS if not isinstance(tables.get(name), dict)]
    if missing:
        raise StageError(f"{design.path}: no [{missing[0]}] table")
    return sizer.point_of(ctx, {name: tables[name] for name in SECTIONS})

def predicted(point, lna_state, mixer_state):
    """The same stages from the sizer's model. The current is the part the quad's conductance takes,
    the one that the commutating function's b1 multiplies."""
    from . import mixer

    quad = mixer.gate_amplitude(mixer_state, mixer.LO_V)
    response = mixer.rf_response(point.lna, lna_state, point.match, mixer_state, quad, mixer.F_RF_HZ)
    current = abs(response["current"])
    b1 = abs(quad.harmonics[0])
    impedance = abs(mixer.if_impedance(mixer_state, quad, mixer.F_IF_HZ))
    drain = b1 / 2 * current
    return Stages(lna_out=abs(response["lna_out"]), gate=abs(response["gate"]), source=current / quad.gq,
                  source_current=current, drain_current=drain, if_out=drain * impedance, b1=b1, if_ohm=impedance,
                  gain_db=mixer.conversion_gain_db(mixer_state, quad, response, mixer.F_IF_HZ))


def model(ctx, point, names=CORNERS, tail_ma=None):
    """The model's stages by corner, at the sizer's tail current or at a given tail current by corner."""
    from . import sizer

    states = sizer.lna_states(ctx, point.lna, point.drawn, point.match, names=names)
    found = {}
    for name in names:
        scale = 1.0
        if tail_ma is not None:
            nominal = sizer._state(ctx, point.mixer, point.quad, name).bias.i_tail
            scale = tail_ma[name] * 1e-3 / nominal
        found[name] = predicted(point, states[name], sizer._state(ctx, point.mixer, point.quad, name, scale))
    return found


# REPORT

ROWS = (
    ("lna_out", "lna_out (V/V)", 1.0),
    ("gate", "g_p - g_n (V/V)", 1.0),
    ("source", "x_p - x_n (V/V)", 1.0),
    ("source_current", "into the quad (mA/V)", 1e3),
    ("b1", "b1", 1.0),
    ("if_ohm", "IF impedance (ohm)", 1.0),
    ("gain_db", "gain (dB)", 1.0),
)


def table(columns):
    """Rows of stages side by side, columns as (heading, stages)."""
    lines = [f"{'stage':<24}" + "".join(f"{heading:>18}" for heading, _ in columns)]
    for key, label, scale in ROWS:
        lines.append(f"{label:<24}" + "".join(f"{getattr(stages, key) * scale:>18.4f}" for _, stages in columns))
    return "\n".join(lines)
