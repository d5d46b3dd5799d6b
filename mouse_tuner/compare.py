"""The sizer's predictions held against simulations of the generated front end."""

import json
import math
import numbers
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import decks, figures, frontend_bench, lna_bench, mixer, netlist, ngspice, reference, spectrum
from . import design as design_file

DESIGN = "design/frontend.toml"
WORKDIR = "build/compare"
REPORT = "report.txt"
RESULTS = "compare.json"
CONTROL = "compare_control.sp.j2"

RF_HZ = frontend_bench.CONVERT_TONES_HZ[0]
GATE_HZ = 2 * frontend_bench.LO_HZ

# Each source starts at 0 A and is switched on alone by the control block.
GATE_SOURCES = """* GATE CURRENT SOURCES
IGP vss g_p dc 0 ac 0
IGN vss g_n dc 0 ac 0
"""

# PREDICTED FIGURES
CORNERS = ("tt", "ss", "ff")
# The match is compared without the sizer's gate wiring, which the schematic does not have.
AT_EVERY_CORNER = {"prediction": ("conversion_gain_db", "iip3_dbm"),
                   "detail": ("lna_iip3_dbm", "pair_iip3_dbm", "cascade_nf_db", "s11_band_schematic_db",
                              "zin_915_schematic_re_ohm", "zin_915_schematic_im_ohm")}
PREDICTED = {f"{table}.{corner}": keys for corner in CORNERS for table, keys in AT_EVERY_CORNER.items()}
PREDICTED["prediction.tt"] += ("lo_margin_db", "noise_figure_db")
PREDICTED["prediction.hot_low"] = ("supply_current_ma",)
PREDICTED["detail.tt"] += ("lna_gain_db", "rg_ohm", "nf_without_rg_db", "gate_amplitude_v", "low_gate_amplitude_v",
                           "gate_2lo_p_re_ohm", "gate_2lo_p_im_ohm", "gate_2lo_n_re_ohm", "gate_2lo_n_im_ohm")
PREDICTED["detail.ff"] += ("feedthrough_nominal_dbc",)


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    tolerance: float
    relative: bool = False  # a fraction of the simulated value
    floor: float = 0.0

    def allowed(self, simulated):
        if not self.relative:
            return self.tolerance
        return max(self.floor, self.tolerance * abs(simulated))

    def text(self, unit):
        if not self.relative:
            return f"{self.tolerance:g} {unit}"
        band = f"{100 * self.tolerance:g} %"
        return f"{band} or {self.floor:g} {unit}" if self.floor else band


@dataclass(frozen=True)
class Row:
    corners: tuple
    unit: str
    rule: Rule
    note: str = ""


ROWS = {
    "zin_915_ohm": Row(CORNERS, "ohm", Rule(5.0),
                       "Zin at 915 MHz is compared as the magnitude of the complex difference, and its predicted "
                       "and simulated columns are magnitudes."),
    "s11_band_db": Row(CORNERS, "dB", Rule(1.0)),
    "conversion_gain_db": Row(CORNERS, "dB", Rule(0.5)),
    "lna_gain_db": Row(("tt",), "dB", Rule(0.5)),
    "iip3_dbm": Row(CORNERS, "dBm", Rule(1.0)),
    "lna_iip3_dbm": Row(CORNERS, "dBm", Rule(1.0)),
    "pair_iip3_dbm": Row(CORNERS, "dBm", Rule(1.0)),
    "lo_margin_db": Row(("tt",), "dB", Rule(0.2)),
    "gate_amplitude_v": Row(("tt",), "V", Rule(0.05, relative=True)),
    "low_gate_amplitude_v": Row(("tt",), "V", Rule(0.05, relative=True)),
    "feedthrough_nominal_dbc": Row(("ff",), "dBc", Rule(6.0),
                                   "The model holds only a small systematic part of the LO feedthrough and no "
                                   "mismatch, so it is compared to 6 dB."),
    "gate_2lo_p_ohm": Row(("tt",), "ohm", Rule(0.2, relative=True)),
    "gate_2lo_n_ohm": Row(("tt",), "ohm", Rule(0.2, relative=True)),
    "gate_2lo_ratio": Row(("tt",), "", Rule(0.2, relative=True)),
    "supply_current_ma": Row(("hot_low",), "mA", Rule(0.03, relative=True)),
    "rg_term_db": Row(("tt",), "dB", Rule(0.3, relative=True, floor=0.02)),
    "cascade_nf_db": Row(CORNERS, "dB", Rule(1.0),
                         "Both hold the quad at its balanced operating point, with the LO sources silent."),
}
ITEMS = tuple(f"{name}.{corner}" for name, row in ROWS.items() for corner in row.corners)


@dataclass(frozen=True)
class Comparison:
    name: str
    corner: str
    unit: str
    predicted: float
    simulated: float
    rule: Rule
    note: str = ""
    distance: float = math.nan  # for complex figures, the magnitude of their difference

    @property
    def item(self):
        return f"{self.name}.{self.corner}"

    @property
    def difference(self):
        return self.simulated - self.predicted if math.isnan(self.distance) else self.distance

    @property
    def allowed(self):
        return self.rule.allowed(self.simulated)

    @property
    def held(self):
        return abs(self.difference) <= self.allowed


@dataclass(frozen=True)
class Failure:
    name: str
    corner: str
    reason: str


@dataclass(frozen=True)
class Outcome:
    design: str
    results: list
    failures: list
    simulated: dict = field(default_factory=dict)


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise CompareError(f"{what} is {value!r}, not a finite number")
    return float(value)


def compare(name, corner, predicted, simulated):
    row = ROWS[name]
    if isinstance(predicted, complex) or isinstance(simulated, complex):
        predicted, simulated = complex(predicted), complex(simulated)
        for part, value in (("predicted", predicted), ("simulated", simulated)):
            _finite(value.real, f"{name} at {corner}: the {part} real part")
            _finite(value.imag, f"{name} at {corner}: the {part} imaginary part")
        return Comparison(name, corner, row.unit, abs(predicted), abs(simulated), row.rule, row.note,
                          abs(simulated - predicted))
    predicted = _finite(predicted, f"{name} at {corner}: the predicted value")
    simulated = _finite(simulated, f"{name} at {corner}: the simulated value")
    return Comparison(name, corner, row.unit, predicted, simulated, row.rule, row.note)


# ARITHMETIC

def pair_iip3_dbm(total_dbm, lna_dbm):
    """The pair's IIP3 at the RF port, from the front end's and the LNA's own, as the cascade sum in power."""
    total_dbm = _finite(total_dbm, "the front end's IIP3")
    lna_dbm = _finite(lna_dbm, "the LNA's IIP3")
    pair = mixer.remainder_iip3_dbm(total_dbm, lna_dbm)
    if math.isnan(pair):
        raise CompareError(f"the LNA's IIP3 of {lna_dbm:.3f} dBm is not above the front end's {total_dbm:.3f} dBm, "
                           f"so no pair term can be inferred")
    return pair


def magnitude(real, imaginary):
    return abs(complex(_finite(real, "a real part"), _finite(imaginary, "an imaginary part")))


def ratio(numerator, denominator):
    numerator = _finite(numerator, "a ratio's numerator")
    denominator = _finite(denominator, "a ratio's denominator")
    if denominator == 0:
        raise CompareError("a ratio over 0")
    return abs(numerator / denominator)


def lna_gain_db(h):
    """Voltage gain from the available amplitude EMF/2, from h = |v(lna_out)/v(EMF)|."""
    h = _finite(h, "h at 915 MHz")
    if h <= 0:
        raise CompareError(f"h at 915 MHz is {h:g}, not a positive gain")
    return 20 * math.log10(2 * h)


def cascade_nf_db(printed):
    try:
        return spectrum.noise_figure_db(_printed(printed, "onoise"), _printed(printed, "h"))
    except spectrum.SpectrumError as error:
        raise CompareError(f"the cascade noise figure: {error}") from None


def gate_impedances(printed):
    """|Z| from g_p and from g_n to VSS, from the printed real and imaginary parts."""
    return {side: magnitude(_printed(printed, f"z{side}_re"), _printed(printed, f"z{side}_im")) for side in "pn"}


def _printed(printed, name):
    if name not in printed:
        raise CompareError(f"ngspice printed no {name}")
    return _finite(printed[name], f"the printed {name}")


# PREDICTIONS

def predictions(path):
    """The design point and every predicted figure that is compared, by TABLE.KEY."""
    try:
        point = design_file.load(path)
    except design_file.DesignError as error:
        raise CompareError(str(error)) from None
    found = {}
    for name, keys in PREDICTED.items():
        table = point.tables
        for part in name.split("."):
            table = table.get(part) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            raise CompareError(f"{path}: no [{name}] table")
        for key in keys:
            if key not in table:
                raise CompareError(f"{path}: [{name}] has no {key}")
            found[f"{name}.{key}"] = _finite(table[key], f"{path}: [{name}] {key}")
    if found["detail.tt.rg_ohm"] <= 0:
        raise CompareError(f"{path}: [detail.tt] rg_ohm must be positive, not {found['detail.tt.rg_ohm']:g}")
    return point, found


# RUNS

@dataclass(frozen=True)
class Job:
    name: str
    bench: str
    corner: ngspice.Corner
    outputs: tuple
    probes: tuple = ()
    kind: str = ""  # the control block of compare_control.sp.j2, none for the bench's own
    rg_ohm: float = 0.0
    figures: tuple = ()


def jobs(corners, rg_ohm):
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise CompareError(f"no corner {', '.join(missing)} among {', '.join(corners)}")
    tt = corners["tt"]
    convert = ("convert.txt",)
    noise = ("noise.txt", "noise_gain.txt")
    # longest first, because the pool takes them in order
    return [
        *(Job(f"twotone_{name}", "twotone", corners[name], ("twotone.txt", "lna_twotone.txt"), ("lna_out",),
              "twotone") for name in CORNERS),
        Job("switching_tt", "switching", tt,
            ("switching_full.txt", "switching_low.txt", "gate_full.txt", "gate_low.txt"), ("lo_gp",), "switching"),
        *(Job(f"convert_{name}", "convert", corners[name], convert) for name in CORNERS),
        Job("convert_hot_low", "convert", reference.HOT_LOW, convert),
        Job("noise_tt", "noise", tt, noise),
        *(Job(f"match_{name}", "match", corners[name], ("match.txt",)) for name in CORNERS),
        Job("noise_tt_rg", "noise", tt, noise, rg_ohm=rg_ohm),
        *(cascade_job(corners[name]) for name in CORNERS),
        Job("gates_tt", "noise", tt, (), ("g_p", "g_n"), "gates", figures=("zp_re", "zp_im", "zn_re", "zn_im")),
    ]


def cascade_job(corner):
    """The noise bench read at the pair's drains, the LO sources silent."""
    return Job(f"cascade_{corner.name}", "noise", corner, (), ("x_p", "x_n"), "cascade", figures=("h", "onoise"))


def _seconds(value):
    return f"{value:.10g}"


def _mega(hertz):
    return f"{hertz / 1e6:.9g}meg"


def control(kind):
    if not kind:
        return None
    if kind == "bias":
        return decks.render(CONTROL, kind=kind, printed=BIAS_FIGURES)
    if kind == "twotone":
        step, length = frontend_bench.TWOTONE_STEP_S, frontend_bench.TWOTONE_WINDOW_S
    else:
        step, length = frontend_bench.CONVERT_STEP_S, frontend_bench.CONVERT_WINDOW_S
    start = frontend_bench.SETTLE_S
    return decks.render(CONTROL, kind=kind, step=_seconds(step), start=_seconds(start),
                        stop=_seconds(start + length), lo_amplitude=decks.spice_number(frontend_bench.LO_V),
                        lo_low_amplitude=decks.spice_number(frontend_bench.LO_LOW_V), rf=_mega(RF_HZ),
                        gate=_mega(GATE_HZ))


def deck(point, job):
    """A runnable deck of the job."""
    return bench_deck(point, job.bench, job.corner, job.probes, control(job.kind), rg_ohm=job.rg_ohm,
                      sources=GATE_SOURCES if job.kind == "gates" else "")


def bench_deck(point, bench, corner, probes, control_text, rg_ohm=0.0, sources="", edit=None):
    """The bench's title, the models, the cells (through edit, if given), extra sources and the rest
    of the bench, with its own control block replaced by control_text."""
    title, body = frontend_bench.deck(point, bench, probes=probes, control=control_text).split("\n", 1)
    cells = netlist.cells_spice(point, probes=probes, rg_ohm=rg_ohm)
    if edit:
        cells = edit(cells)
    return "\n".join((title, ngspice.model_lines(corner), cells, sources, body))


# FIGURES OF THE RUNS

def _tones(path, start, step, length):
    """One waveform written by wrdata on the grid of the bench, and its window in the file's own steps."""
    try:
        wave = spectrum.read_wrdata(path)
    except spectrum.SpectrumError as error:
        raise CompareError(str(error)) from None
    if len(wave.columns) != 1:
        raise CompareError(f"{path}: {len(wave.columns)} vectors, expected one")
    if abs(wave.start - start) > spectrum.GRID_TOLERANCE * step:
        raise CompareError(f"{path}: the time grid starts at {wave.start:.12g} s, not at {start:.12g} s")
    if abs(wave.step - step) > spectrum.STEP_TOLERANCE * step:
        raise CompareError(f"{path}: the time step is {wave.step:.12g} s, not {step:.12g} s")
    return wave, round(length / step) * wave.step


def lna_iip3(path):
    """The LNA's own IIP3 at lna_out, the worse of the two sides."""
    wave, window = _tones(path, frontend_bench.SETTLE_S, frontend_bench.TWOTONE_STEP_S,
                          frontend_bench.TWOTONE_WINDOW_S)
    try:
        return lna_bench.twotone_figures(wave, frontend_bench.TWOTONE_DBM, frontend_bench.SETTLE_S, window)
    except lna_bench.BenchError as error:
        raise CompareError(f"{path}: {error}") from None


def gate_amplitude(path):
    """The LO amplitude at lo_gp, over the whole LO periods that fit the window."""
    wave, _ = _tones(path, frontend_bench.SETTLE_S, frontend_bench.CONVERT_STEP_S, frontend_bench.CONVERT_WINDOW_S)
    window = round(figures.LO_PERIODS / figures.LO_HZ / frontend_bench.CONVERT_STEP_S) * wave.step
    try:
        return spectrum.amplitude(wave, figures.LO_HZ, frontend_bench.SETTLE_S, window)
    except spectrum.SpectrumError as error:
        raise CompareError(str(error)) from None


def read_figures(runs):
    """The simulated figures from the folders and logs of the finished runs, by FIGURE.CORNER."""
    found = {}
    try:
        for name in CORNERS:
            convert = figures.convert_figures(runs[f"convert_{name}"].folder)
            twotone = figures.twotone_figures(runs[f"twotone_{name}"].folder)
            match = figures.match_figures(runs[f"match_{name}"].folder)
            found.update({f"gain_db.{name}": convert["gain_db"], f"idd_ma.{name}": convert["idd_ma"],
                          f"lo_if_dbc.{name}": convert["lo_if_dbc"], f"iip3_dbm.{name}": twotone["iip3_dbm"],
                          f"s11_915_db.{name}": match["s11_db"], f"s11_band_db.{name}": match["s11_band_db"],
                          f"zin_915_re_ohm.{name}": match["zin_re_915"], f"zin_915_im_ohm.{name}": match["zin_im_915"]})
        found["idd_ma.hot_low"] = figures.convert_figures(runs["convert_hot_low"].folder)["idd_ma"]
        switching = figures.switching_figures(runs["switching_tt"].folder)
        noise = figures.noise_figures(runs["noise_tt"].folder)
        noise_rg = figures.noise_figures(runs["noise_tt_rg"].folder)
    except figures.FigureError as error:
        raise CompareError(str(error)) from None
    for name in CORNERS:
        found[f"lna_iip3_dbm.{name}"] = lna_iip3(runs[f"twotone_{name}"].folder / "lna_twotone.txt")["iip3_dbm"]
        found[f"cascade_nf_db.{name}"] = cascade_nf_db(runs[f"cascade_{name}"].printed)
    gates = runs["gates_tt"].printed
    impedances = gate_impedances(gates)
    found.update({
        "lo_margin_db.tt": switching["lo_margin_db"],
        "gate_amplitude_v.tt": gate_amplitude(runs["switching_tt"].folder / "gate_full.txt"),
        "low_gate_amplitude_v.tt": gate_amplitude(runs["switching_tt"].folder / "gate_low.txt"),
        "h_915.tt": noise["h_915"],
        "lna_gain_db.tt": lna_gain_db(noise["h_915"]),
        "nf_db.tt": noise["nf_db"],
        "nf_rg_db.tt": noise_rg["nf_db"],
        "gate_2lo_p_re_ohm.tt": _printed(gates, "zp_re"),
        "gate_2lo_p_im_ohm.tt": _printed(gates, "zp_im"),
        "gate_2lo_n_re_ohm.tt": _printed(gates, "zn_re"),
        "gate_2lo_n_im_ohm.tt": _printed(gates, "zn_im"),
        "gate_2lo_p_ohm.tt": impedances["p"],
        "gate_2lo_n_ohm.tt": impedances["n"],
    })
    return {name: float(value) for name, value in found.items()}


# COMPARISONS

def comparisons(predicted, simulated):
    """Every comparison that could be made, and the reason for each one that could not."""
    def given(name):
        if name not in predicted:
            raise CompareError(f"no predicted {name}")
        return predicted[name]

    def found(name):
        if name not in simulated:
            raise CompareError(f"no simulated {name}")
        return simulated[name]

    def impedance(side):
        return magnitude(given(f"detail.tt.gate_2lo_{side}_re_ohm"), given(f"detail.tt.gate_2lo_{side}_im_ohm"))

    def zin(corner):
        return (complex(given(f"detail.{corner}.zin_915_schematic_re_ohm"),
                        given(f"detail.{corner}.zin_915_schematic_im_ohm")),
                complex(found(f"zin_915_re_ohm.{corner}"), found(f"zin_915_im_ohm.{corner}")))

    values = {
        "zin_915_ohm": zin,
        "s11_band_db": lambda corner: (given(f"detail.{corner}.s11_band_schematic_db"), found(f"s11_band_db.{corner}")),
        "conversion_gain_db": lambda corner: (given(f"prediction.{corner}.conversion_gain_db"),
                                              found(f"gain_db.{corner}")),
        "lna_gain_db": lambda corner: (given("detail.tt.lna_gain_db"), found("lna_gain_db.tt")),
        "iip3_dbm": lambda corner: (given(f"prediction.{corner}.iip3_dbm"), found(f"iip3_dbm.{corner}")),
        "lna_iip3_dbm": lambda corner: (given(f"detail.{corner}.lna_iip3_dbm"), found(f"lna_iip3_dbm.{corner}")),
        "pair_iip3_dbm": lambda corner: (given(f"detail.{corner}.pair_iip3_dbm"),
                                         pair_iip3_dbm(found(f"iip3_dbm.{corner}"), found(f"lna_iip3_dbm.{corner}"))),
        "lo_margin_db": lambda corner: (given("prediction.tt.lo_margin_db"), found("lo_margin_db.tt")),
        "gate_amplitude_v": lambda corner: (given("detail.tt.gate_amplitude_v"), found("gate_amplitude_v.tt")),
        "low_gate_amplitude_v": lambda corner: (given("detail.tt.low_gate_amplitude_v"),
                                                found("low_gate_amplitude_v.tt")),
        "feedthrough_nominal_dbc": lambda corner: (given("detail.ff.feedthrough_nominal_dbc"),
                                                   found("lo_if_dbc.ff")),
        "gate_2lo_p_ohm": lambda corner: (impedance("p"), found("gate_2lo_p_ohm.tt")),
        "gate_2lo_n_ohm": lambda corner: (impedance("n"), found("gate_2lo_n_ohm.tt")),
        "gate_2lo_ratio": lambda corner: (ratio(impedance("p"), impedance("n")),
                                          ratio(found("gate_2lo_p_ohm.tt"), found("gate_2lo_n_ohm.tt"))),
        "supply_current_ma": lambda corner: (given("prediction.hot_low.supply_current_ma"), found("idd_ma.hot_low")),
        "rg_term_db": lambda corner: (given("prediction.tt.noise_figure_db") - given("detail.tt.nf_without_rg_db"),
                                      found("nf_rg_db.tt") - found("nf_db.tt")),
        "cascade_nf_db": lambda corner: (given(f"detail.{corner}.cascade_nf_db"), found(f"cascade_nf_db.{corner}")),
    }
    results, failures = [], []
    for name, row in ROWS.items():
        for corner in row.corners:
            try:
                results.append(compare(name, corner, *values[name](corner)))
            except CompareError as error:
                failures.append(Failure(name, corner, str(error)))
    return results, failures


def run(design_path=DESIGN, workdir=WORKDIR, parallel=None, limits=ngspice.LIMITS):
    point, predicted = predictions(design_path)
    workdir = Path(workdir)
    try:
        corners = ngspice.corners(limits)
        planned = jobs(corners, predicted["detail.tt.rg_ohm"])
        done = ngspice.run_all([(deck(point, job), workdir / job.name, job.outputs, job.figures) for job in planned],
                               parallel)
    except (ngspice.SimulationError, design_file.DesignError) as error:
        raise CompareError(str(error)) from None
    simulated = read_figures({job.name: result for job, result in zip(planned, done)})
    results, failures = comparisons(predicted, simulated)
    return Outcome(str(design_path), results, failures, simulated)


# BIAS CURRENTS

def _drain(device, instance="xfe"):
    return f"abs(@m.{instance}.{device}.msky130_fd_pr__{'pfet' if device.startswith(('xmp', 'xref.xmp')) else 'nfet'}_01v8_lvt[id]) * 1e6"


def _node(net):
    return f"v(xfe.{net}) - v(vss)"


# Device currents in uA and node voltages in V at the operating point, without LO or RF drive
BIAS_DEVICES = {"m1": "xlna.xm1", "mb": "xlna.xmb", "m9": "xm9", "m10": "xm10", "mpb": "xmpb", "mpt": "xmpt",
                "mpp": "xmpp", "mpq": "xmpq", "mpc": "xmpc", "mp1": "xref.xmp1", "mp2": "xref.xmp2"}
BIAS_NODES = ("pbias", "nbias", "m1_ref", "tail_ref", "pair_bias", "lo_bias", "vcas", "tail", "s_p", "x_p", "lna_out",
              "xlna.cascode")
BIAS_FIGURES = (
    ("idd_ma", "-i(VDD) * 1e3"),
    *((f"{name}_ua", _drain(device)) for name, device in BIAS_DEVICES.items()),
    *((f"{net.replace('xlna.', '')}_v", _node(net)) for net in BIAS_NODES),
)
BIAS_CORNERS = ("tt", "ss", "ff", "hot_low")


def bias(design_path=DESIGN, workdir=WORKDIR, parallel=None, limits=ngspice.LIMITS, names=BIAS_CORNERS):
    """The supply current and the bias currents of the front end at every corner, by corner name.

    Each corner gets an op of the convert bench with the LO and RF sources at rest (the figures
    named in BIAS_FIGURES) and the convert bench itself, whose mean supply current over the
    window is idd_convert_ma.
    """
    try:
        point = design_file.load(design_path)
        known = dict(ngspice.corners(limits))
        known.setdefault(reference.HOT_LOW.name, reference.HOT_LOW)
        missing = [name for name in names if name not in known]
        if missing:
            raise CompareError(f"no corner {', '.join(missing)} among {', '.join(known)}")
        planned = [Job(f"bias_{name}", "convert", known[name], (), kind="bias",
                       figures=tuple(figure for figure, _ in BIAS_FIGURES)) for name in names]
        planned += [Job(f"convert_{name}", "convert", known[name], ("convert.txt",)) for name in names]
        done = ngspice.run_all([(deck(point, job), Path(workdir) / job.name, job.outputs, job.figures)
                                for job in planned], parallel)
    except (ngspice.SimulationError, design_file.DesignError) as error:
        raise CompareError(str(error)) from None
    runs = {job.name: result for job, result in zip(planned, done)}
    found = {}
    for name in names:
        values = {figure: runs[f"bias_{name}"].figure(figure) for figure, _ in BIAS_FIGURES}
        try:
            values["idd_convert_ma"] = figures.convert_figures(runs[f"convert_{name}"].folder)["idd_ma"]
        except figures.FigureError as error:
            raise CompareError(str(error)) from None
        found[name] = values
    return found


def bias_table(found):
    """One row for each figure of bias() and one column for each corner."""
    names = list(found)
    rows = list(next(iter(found.values()))) if found else []
    lines = [f"{'figure':<18}" + "".join(f"{name:>12}" for name in names)]
    lines += [f"{row:<18}" + "".join(f"{found[name][row]:>12.4f}" for name in names) for row in rows]
    return "\n".join(lines) + "\n"


# REPORT

def table(outcome):
    lines = [f"{'figure':<24}{'corner':>8}{'unit':>6}{'predicted':>12}{'simulated':>12}{'difference':>12}"
             f"{'allowed':>10}  {'tolerance':<18}result"]
    for item in outcome.results:
        lines.append(f"{item.name:<24}{item.corner:>8}{item.unit:>6}{item.predicted:>12.4f}{item.simulated:>12.4f}"
                     f"{item.difference:>12.4f}{item.allowed:>10.4f}  {item.rule.text(item.unit):<18}"
                     f"{'held' if item.held else 'MISS'}")
    for item in outcome.failures:
        lines.append(f"{item.name:<24}{item.corner:>8}  FAIL, {item.reason}")
    return "\n".join(lines)


def report(outcome):
    misses = [item for item in outcome.results if not item.held]
    lines = [f"Predictions of {outcome.design} against simulation of the generated front end", "", table(outcome), ""]
    lines.append("The difference is the simulated value less the predicted one. A tolerance in per cent is a "
                 "fraction of the simulated value.")
    lines += [f"{name}: {note}" for name, note in dict.fromkeys((item.name, item.note) for item in outcome.results)
              if note]
    lines.append("")
    lines.append(f"{len(outcome.results) - len(misses)} comparisons held, {len(misses)} missed, "
                 f"{len(outcome.failures)} could not be made")
    return "\n".join(lines) + "\n"


def as_dict(outcome):
    def row(item):
        return {**asdict(item), "rule": item.rule.text(item.unit), "difference": item.difference,
                "allowed": item.allowed, "held": item.held}

    return {"design": outcome.design, "comparisons": [row(item) for item in outcome.results],
            "failures": [asdict(item) for item in outcome.failures], "simulated": outcome.simulated}


def write(outcome, workdir=WORKDIR):
    """Write the report and the JSON file, and return their paths."""
    workdir = Path(workdir)
    paths = workdir / REPORT, workdir / RESULTS
    design_file.write_atomic(paths[0], report(outcome))
    design_file.write_atomic(paths[1], json.dumps(as_dict(outcome), indent=1) + "\n")
    return paths
