"""Random offset of matched devices from the mismatch terms of the kit's combined library."""

import functools
import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, ngspice

HIGH_PO_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
PREFIX = "sky130_fd_pr__"
FETS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
RESISTORS = ("res_high_po", "res_generic_po")

# Forty samples estimate a standard deviation to about 11 % (one sigma), so 30 % is close to
# three sigma of the estimate and a prediction off by a factor of 2 still fails.
SAMPLES = 40
TOLERANCE = 0.30
SEED = 1


class MismatchError(Exception):
    pass


# KIT TERMS

@dataclass(frozen=True)
class Terms:
    """The mismatch terms and the res_high_po geometry of the combined library, lengths in um."""
    folder: Path
    threshold: dict  # device -> V um, over sqrt(w*l*mult)
    high_po_body: float  # over sqrt(w*l*mult)
    high_po_head: float  # over sqrt(w*mult)
    generic_po: float  # over sqrt(w*l*mult)
    high_po_sheet: float  # ohm, body, res nom
    head_sheet: float  # ohm, both heads together
    body_dw: float
    narrow_slope: float
    narrow_width: float
    head_dw: float
    length_extension: float


def _read(folder, name):
    path = folder / name
    try:
        return path, path.read_text()
    except OSError as error:
        raise MismatchError(f"can't read {path} ({error.strerror})") from None


def _cards(text, subcircuit, path):
    """A subcircuit's lines without comments and blanks, with every space removed."""
    match = re.search(rf"^\.subckt\s+{subcircuit}\s.*?^\.ends\s+{subcircuit}\b", text, re.S | re.M)
    if match is None:
        raise MismatchError(f"{path} has no subcircuit {subcircuit}")
    lines = [re.sub(r"\s+", "", line) for line in match[0].split("\n")]
    return [line for line in lines if line and not line.startswith("*")]


def _number(pattern, lines, what, path):
    """The number that the one group of pattern matches in one of lines."""
    for line in lines:
        match = re.search(pattern, line)
        if match:
            return float(match[1])
    raise MismatchError(f"{path} no longer has {what}")


def _draws(lines, subcircuit, path, expected):
    """Every line of a subcircuit that draws a mismatch sample must be one of the expected forms."""
    drawing = [line for line in lines if "MC_MM_SWITCH" in line]
    missing = [form for form in expected if not any(form in line for line in drawing)]
    if missing or len(drawing) != len(expected):
        raise MismatchError(f"{path}: the mismatch of {subcircuit} is no longer drawn as "
                            f"{' and '.join(expected)} (found {len(drawing)} drawing lines)")


NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
DRAW = r"*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt("


@functools.lru_cache(maxsize=8)
def _parse(folder):
    global_path, global_text = _read(folder, "continuous/models_global.spice")
    fet_path, fet_text = _read(folder, "continuous/models_fet.spice")
    resistor_path, resistor_text = _read(folder, "continuous/models_resistors.spice")
    sheet_path, sheet_text = _read(folder, "continuous/parameters_res_nom.spice")
    global_lines = [re.sub(r"\s+", "", line) for line in global_text.split("\n") if not line.startswith("*")]

    def matching(name):
        return _number(rf"^\+{name}={NUMBER}", global_lines, name, global_path)

    # Threshold, the only drawn term of the low-Vt devices
    threshold = {}
    for device in FETS:
        constant = f"sw_mm_vth0_{PREFIX}{device}"
        lines = _cards(fet_text, PREFIX + device, fet_path)
        _draws(lines, device, fet_path, [f"+{constant}{DRAW}l*w*mult)"])
        if not any(line.startswith("+delvto=") and constant in line for line in lines):
            raise MismatchError(f"{fet_path}: the mismatch of {device} is no longer a shift of delvto")
        threshold[device] = matching(constant)

    # res_high_po, one head draw and one body draw
    body = f"sw_mm_{PREFIX}res_high_po"
    head = f"sw_mm_{PREFIX}res_generic_po_head"
    lines = _cards(resistor_text, PREFIX + "res_high_po", resistor_path)
    _draws(lines, "res_high_po", resistor_path, [f"(1+{head}{DRAW}w*mult))", f"(1+{body}{DRAW}w*l*mult))"])
    if not any(re.fullmatch(r"rheadr0rbrhead_modelw=\{weff\+[0-9.]+\}l=1", line) for line in lines) \
            or not any(line == "rbodyrbr1rbody_modelw={weff}l={leff}" for line in lines):
        raise MismatchError(f"{resistor_path}: res_high_po is no longer one head and one body in series")
    geometry = dict(
        head_sheet=_number(rf"rhead_ps={NUMBER}$", lines, "rhead_ps of res_high_po", resistor_path),
        body_dw=_number(rf"rbody_dw=\{{{NUMBER}\+sw_polycd\*2e6\}}", lines, "rbody_dw of res_high_po",
                        resistor_path),
        narrow_slope=_number(rf"weff=\{{w\+rbody_dw-{NUMBER}\*max\(", lines, "weff of res_high_po", resistor_path),
        narrow_width=_number(rf"weff=\{{w\+rbody_dw-[0-9.]+\*max\({NUMBER}-w,0\)", lines, "weff of res_high_po",
                             resistor_path),
        head_dw=_number(rf"rhead_modelw=\{{weff\+{NUMBER}\}}", lines, "the head width of res_high_po",
                        resistor_path),
        length_extension=_number(rf"leff=\{{l\+{NUMBER}\}}", lines, "leff of res_high_po", resistor_path),
    )

    # res_generic_po, one draw on the whole resistor
    generic = f"sw_mm_{PREFIX}res_generic_po"
    lines = _cards(resistor_text, PREFIX + "res_generic_po", resistor_path)
    _draws(lines, "res_generic_po", resistor_path, [f"r={{r_tot*(1+{generic}{DRAW}w*l*mult))}}"])

    sheet_lines = [re.sub(r"\s+", "", line) for line in sheet_text.split("\n")]
    sheet = _number(rf"^\.paramsw_{PREFIX}res_high_po_rs=\{{{NUMBER}\+corner_factor", sheet_lines,
                    "the res_high_po sheet resistance", sheet_path)
    return Terms(folder, threshold, matching(body), matching(head), matching(generic), sheet, **geometry)


def kit_terms(folder=None):
    """The terms of the combined library under folder, by default that of the kit that signoff loads."""
    if folder is None:
        try:
            folder = ngspice.kit_folder()
        except ngspice.SimulationError as error:
            raise MismatchError(str(error)) from None
    return _parse(Path(folder))


# INPUTS

def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise MismatchError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def _device(device, kinds):
    name = device.removeprefix(PREFIX) if isinstance(device, str) else device
    if name not in kinds:
        raise MismatchError(f"no mismatch terms for {device!r}; known: {', '.join(kinds)}")
    return name


# SPREAD OF ONE DEVICE

def threshold_sigma_v(width_um, length_um, device="nfet_01v8_lvt", terms=None):
    """Standard deviation of the threshold of one device, in V.

    width_um is the total width of every finger together (the kit's w, written with nf). The
    difference of two such devices spreads sqrt(2) times as much (pair_sigma).
    """
    width = _positive("width_um", width_um)
    length = _positive("length_um", length_um)
    terms = terms or kit_terms()
    return terms.threshold[_device(device, FETS)] / math.sqrt(width * length)


def resistance_ohm(width_um, length_um, sheet_ohm=None, terms=None):
    """Nominal res_high_po resistance, both heads and body, as the kit's model builds it."""
    terms = terms or kit_terms()
    head, body = _high_po_parts(terms, _positive("width_um", width_um), _positive("length_um", length_um),
                                terms.high_po_sheet if sheet_ohm is None else _positive("sheet_ohm", sheet_ohm))
    return head + body


def _effective_width(terms, width):
    return width + terms.body_dw - terms.narrow_slope * max(terms.narrow_width - width, 0.0)


def _high_po_parts(terms, width, length, sheet):
    weff = _effective_width(terms, width)
    return terms.head_sheet / (weff + terms.head_dw), sheet * (length + terms.length_extension) / weff


def resistor_sigma(width_um, length_um, device="res_high_po", sheet_ohm=None, terms=None):
    """Standard deviation of dR/R of one resistor (a fraction, 0.01 is 1 %).

    For res_high_po the heads and the body draw apart, and each is weighted by its share of the
    resistance. The head term dominates short resistors. sheet_ohm is the body's, by default the
    kit's at res nom. The difference of two such resistors spreads sqrt(2) times as much.
    """
    width = _positive("width_um", width_um)
    length = _positive("length_um", length_um)
    terms = terms or kit_terms()
    if _device(device, RESISTORS) == "res_generic_po":
        return terms.generic_po / math.sqrt(width * length)
    sheet = terms.high_po_sheet if sheet_ohm is None else _positive("sheet_ohm", sheet_ohm)
    head, body = _high_po_parts(terms, width, length, sheet)
    head_sigma = head * terms.high_po_head / math.sqrt(width)
    body_sigma = body * terms.high_po_body / math.sqrt(width * length)
    return math.hypot(head_sigma, body_sigma) / (head + body)


def pair_sigma(sigma_one):
    """Spread of the difference of two devices that draw apart, each of spread sigma_one."""
    return math.sqrt(2.0) * _positive("sigma_one", sigma_one)


# RESISTOR SIZING

def resistor_length_um(ohm, width_um, sheet_ohm, terms=None):
    """The res_high_po length that gives ohm at a width, with the kit's heads and effective width.

    None where the heads alone exceed ohm.
    """
    ohm = _positive("ohm", ohm)
    width = _positive("width_um", width_um)
    sheet = _positive("sheet_ohm", sheet_ohm)
    terms = terms or kit_terms()
    head, _ = _high_po_parts(terms, width, 1.0, sheet)
    length = (ohm - head) * _effective_width(terms, width) / sheet - terms.length_extension
    return length if length > 0 else None


def resistor_width_um(ohm, sigma_limit, sheet_ohm, widths=HIGH_PO_WIDTHS_UM, terms=None):
    """The narrowest res_high_po width whose resistor of ohm has sigma(dR/R) of one resistor within sigma_limit."""
    ohm = _positive("ohm", ohm)
    limit = _positive("sigma_limit", sigma_limit)
    sheet = _positive("sheet_ohm", sheet_ohm)
    try:
        widths = sorted(_positive("a width", width) for width in widths)
    except TypeError:
        raise MismatchError(f"widths must be a list of numbers, not {widths!r}") from None
    if not widths:
        raise MismatchError("no widths to choose from")
    terms = terms or kit_terms()

    found = []
    for width in widths:
        length = resistor_length_um(ohm, width, sheet, terms)
        if length is None:
            found.append(f"{width:g} um: heads alone exceed {ohm:g} ohm")
            continue
        sigma = resistor_sigma(width, length, sheet_ohm=sheet, terms=terms)
        if sigma <= limit:
            return width
        found.append(f"{width:g} um x {length:.3g} um: {100 * sigma:.3g} %")
    raise MismatchError(f"no res_high_po width holds {ohm:g} ohm within {100 * limit:.3g} % "
                        f"({'; '.join(found)})")


# CHECK AGAINST NGSPICE

@dataclass(frozen=True)
class Structure:
    name: str
    device: str
    width_um: float
    length_um: float
    fingers: int
    bias_a: float  # forced into each device

    @property
    def fet(self):
        return self.device in FETS


# The degeneration resistors and an RF pair device. 200 uA puts the pair at gm/ID near 15 /V,
# in moderate inversion.
STRUCTURES = (
    Structure("rhp_narrow", "res_high_po", 1.41, 3.2, 1, 10e-6),
    Structure("rhp_wide", "res_high_po", 5.73, 26.0, 1, 10e-6),
    Structure("nlvt_pair", "nfet_01v8_lvt", 56.0, 0.5, 8, 200e-6),
)


@dataclass(frozen=True)
class Spread:
    """Spread of the difference of a pair, predicted and measured (dR/R for a resistor, V for a device)."""
    name: str
    predicted_one: float
    measured: float
    mean: float  # ohm or V, over both sides of every pair
    samples: int

    @property
    def predicted(self):
        return math.sqrt(2.0) * self.predicted_one

    @property
    def ratio(self):
        return self.measured / self.predicted

    @property
    def within(self):
        return abs(self.ratio - 1.0) <= TOLERANCE

    def describe(self):
        return (f"{self.name}: measured {self.measured:.4g}, predicted {self.predicted:.4g} "
                f"(ratio {self.ratio:.3f}, {self.samples} pairs)")


def pair_spread(name, predicted_one, differences, mean=math.nan):
    """A spread from the differences of the pairs, about their own mean."""
    predicted_one = _positive("predicted_one", predicted_one)
    try:
        values = np.asarray(differences, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MismatchError(f"{name}: the differences are not numbers") from None
    if values.size < 2:
        raise MismatchError(f"{name}: a spread needs two pairs or more, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise MismatchError(f"{name}: a difference is not finite")
    return Spread(name, predicted_one, float(np.std(values, ddof=1)), mean, int(values.size))


def _deck(structures, samples, corner, seed, mismatch):
    rows = []
    for structure in structures:
        size = f"w={decks.spice_number(structure.width_um)} l={decks.spice_number(structure.length_um)}"
        if structure.fet:
            size += f" nf={structure.fingers}"
        rows.append(dict(name=structure.name, device=PREFIX + structure.device, size=size, fet=structure.fet,
                         body=structure.device != "res_generic_po", bias=decks.spice_number(structure.bias_a)))
    return decks.render("mismatch_pairs.sp.j2", models=ngspice.model_lines(corner, seed=seed, mismatch=mismatch),
                        structures=rows, samples=samples)


def _predicted(structure, terms):
    if structure.fet:
        return threshold_sigma_v(structure.width_um, structure.length_um, structure.device, terms)
    return resistor_sigma(structure.width_um, structure.length_um, structure.device, terms=terms)


def measure_spreads(workdir, structures=STRUCTURES, samples=SAMPLES, seed=SEED, corner=None, mismatch=True):
    """One ngspice run in which every instance draws its own sample, as in signoff's sample runs.

    A resistor pair gives (Ra - Rb) / mean, at a forced current. A device pair is
    diode-connected at a forced drain current and gives the difference of its gate voltages.
    """
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise MismatchError(f"samples must be a whole number of two or more, not {samples!r}")
    terms = kit_terms()
    for structure in structures:
        _device(structure.device, RESISTORS + ("nfet_01v8_lvt",))
        _positive(f"{structure.name} bias_a", structure.bias_a)
    corner = corner or ngspice.corners()["tt"]
    folder = Path(workdir) / f"mismatch_{corner.name}_seed{seed}" / ("samples" if mismatch else "nominal")
    names = [f"{structure.name}_{side}_{index}" for structure in structures for side in "ab"
             for index in range(samples)]
    run = ngspice.run(_deck(structures, samples, corner, seed, mismatch), folder, figures=names)

    spreads = []
    for structure in structures:
        sides = [np.array([run.figure(f"{structure.name}_{side}_{index}") for index in range(samples)])
                 for side in "ab"]
        if not structure.fet:
            sides = [volts / structure.bias_a for volts in sides]
            differences = (sides[0] - sides[1]) / ((sides[0] + sides[1]) / 2)
        else:
            differences = sides[0] - sides[1]
        mean = float(np.mean(np.concatenate(sides)))
        spreads.append(pair_spread(structure.name, _predicted(structure, terms), differences, mean))
    return spreads


def check(workdir, **options):
    """measure_spreads, raising MismatchError with every pair that misses its prediction by more than TOLERANCE."""
    spreads = measure_spreads(workdir, **options)
    misses = [spread.describe() for spread in spreads if not spread.within]
    if misses:
        raise MismatchError(f"outside {100 * TOLERANCE:g} % of the kit's terms: {'; '.join(misses)}")
    return spreads
