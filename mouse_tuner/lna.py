"""The cascode LNA from the gm/ID tables: input network with the package, gain, noise figure and IIP3."""

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import decks, lookup, ngspice
from .network import Network, Nonlinear, noise_figure_db, third_order
from .spectrum import emf_amplitude, s11_db

# BAND AND SOURCE
F0_HZ = 915e6
BAND_HZ = tuple(902e6 + 1e6 * step for step in range(27))
EDGES_HZ = (902e6, 915e6, 928e6)
RS_OHM = 50.0
TONE_DBM = -35.0
SPACING_HZ = 1e6

# OFF-CHIP PARTS
Q = 40.0
TOLERANCE = 0.02
LG_MAX_NH = 200.0
LS_RANGE_NH = (0.5, 100.0)
CB_RANGE_PF = (10.0, 100.0)
CB_STRETCH = 1.2
E24 = (1.0, 1.1, 1.2, 1.3, 1.5, 1.6, 1.8, 2.0, 2.2, 2.4, 2.7, 3.0, 3.3, 3.6, 3.9, 4.3, 4.7, 5.1, 5.6, 6.2,
       6.8, 7.5, 8.2, 9.1)
E12 = (1.0, 1.2, 1.5, 1.8, 2.2, 2.7, 3.3, 3.9, 4.7, 5.6, 6.8, 8.2)

# KIT FIGURES
DEVICE = "nfet_01v8_lvt"
SHEET_POLY_OHM = 48.2  # gate poly, from the kit's extraction table
CONTACT_POLY_OHM = 152.0
ESD_TARGET_PF = 0.1  # both diodes of a pin together, at its DC voltage at tt
ESD_SIDES_UM = (5.0, 10.0)
ESD_VOLTAGES = tuple(round(0.05 * step, 2) for step in range(19))
MIM_SIDES_UM = (10.0, 20.0)
DECOUPLING_FF = 2000.0  # MIM on vcas, drawn square at tt
RESISTOR_LENGTHS_UM = {"rl": (2.0, 10.0), "rb": (20.0, 100.0)}  # two of each, for R and C against length
GRID_UM = 0.005

# Candidate values of Cex for the match search, in pF. A larger Cex lowers the Q of the input
# network, which holds the stacked cases at some cost in noise figure.
# lna_core's layout writer draws no Cex yet and refuses a design with one, so the search keeps it at 0
CEX_CANDIDATES_PF = (0.0,)
NOMINAL_MARGIN_DB = 1.0


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Package:
    bond_nh: float
    bond_ohm: float
    lead_pf: float
    pad_pf: float
    downbond_nh: float
    downbond_ohm: float


PACKAGES = {
    "nominal": Package(1.2, 0.2, 0.1, 0.05, 0.3, 0.05),
    "short": Package(1.0, 0.2, 0.08, 0.04, 0.25, 0.05),
    "long": Package(1.4, 0.2, 0.12, 0.06, 0.4, 0.05),
}

# The two stacked cases: each pushes the match towards one band edge.
STACKS = {
    "nominal": ("nominal", 1.0, 1.0),
    "stack_high": ("long", 1 + TOLERANCE, 1 - TOLERANCE),
    "stack_low": ("short", 1 - TOLERANCE, 1 + TOLERANCE),
}

# Every case that the crossings predict, as package, Lg factor and Ls factor. A new case goes here
# and not into STACKS, because the match search must hold every case of STACKS.
CASES = {
    **STACKS,
    "package_short": ("short", 1.0, 1.0),
    "package_long": ("long", 1.0, 1.0),
    "lg_high": ("nominal", 1 + TOLERANCE, 1.0),
    "lg_low": ("nominal", 1 - TOLERANCE, 1.0),
    "ls_high": ("nominal", 1.0, 1 + TOLERANCE),
    "ls_low": ("nominal", 1.0, 1 - TOLERANCE),
}


def case_of(case):
    try:
        return CASES[case]
    except KeyError:
        raise ModelError(f"no package case {case!r}; the cases are {', '.join(CASES)}") from None


@dataclass(frozen=True)
class Match:
    lg_nh: float
    ls_nh: float
    cb_pf: float
    cex_pf: float  # at tt

    def stacked(self, case):
        _, lg_factor, ls_factor = case_of(case)
        return replace(self, lg_nh=self.lg_nh * lg_factor, ls_nh=self.ls_nh * ls_factor)


# E SERIES

def e_values(series, low, high):
    values = []
    for decade in range(-3, 4):
        for mantissa in series:
            value = round(mantissa * 10.0**decade, 6)
            if low * (1 - 1e-9) <= value <= high * (1 + 1e-9):
                values.append(value)
    return values


def e_neighbours(value, series, low, high):
    """The values of the series next below and next above value, within [low, high]."""
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"can't round {value} to a preferred value")
    values = e_values(series, low, high)
    if value < values[0] * (1 - 1e-9) or value > values[-1] * (1 + 1e-9):
        raise ModelError(f"{value:.4g} is outside {low:g} to {high:g}, the range of preferred values")
    below = max(candidate for candidate in values if candidate <= value * (1 + 1e-9))
    above = min(candidate for candidate in values if candidate >= value * (1 - 1e-9))
    return below, above


def e_nearest(value, series, low, high):
    below, above = e_neighbours(value, series, low, high)
    return below if math.log(value / below) <= math.log(above / value) else above


# KIT ELEMENTS

def resistors_of(point):
    """The LNA's res_high_po resistors by name: (width, the two test lengths)."""
    return {"rl": (point.rl_width_um, RESISTOR_LENGTHS_UM["rl"]),
            "rb": (point.rb_width_um, RESISTOR_LENGTHS_UM["rb"])}


def _elements_deck(corner, resistors):
    return decks.render(
        "lna_elements.sp.j2",
        models=ngspice.model_lines(corner),
        resistors=[(name, decks.spice_number(width), lengths) for name, (width, lengths) in resistors.items()],
        mim_sides=MIM_SIDES_UM,
        esd_sides=ESD_SIDES_UM,
        voltages=ESD_VOLTAGES,
        frequency=decks.spice_number(F0_HZ),
    )


@dataclass(frozen=True)
class Kit:
    """Kit passives at one corner, measured by ngspice."""
    corner: str
    resistor: dict  # name -> (ohm at l = 0, ohm per um, end F at l = 0, end F per um)
    mim: tuple  # (F per um2, dw um)
    esd: dict  # voltage -> (F per um2, F per um of perimeter, S per um2)

    def resistance(self, name, length_um):
        ohm0, slope, _, _ = self.resistor[name]
        return ohm0 + slope * length_um

    def end_capacitance(self, name, length_um):
        _, _, farad0, slope = self.resistor[name]
        return farad0 + slope * length_um

    def mim_capacitance(self, width_um, length_um):
        per_area, dw = self.mim
        return per_area * (width_um + dw) * (length_um + dw)

    def esd_unit(self, volts):
        """F per um2, F per um of perimeter and S per um2 of a pin's two diodes, interpolated in its voltage."""
        voltages = np.array(sorted(self.esd))
        if not voltages[0] - 1e-9 <= volts <= voltages[-1] + 1e-9:
            raise ModelError(f"a pin at {volts:.3f} V is outside the ESD characterisation, "
                             f"{voltages[0]:g} V to {voltages[-1]:g} V")
        return tuple(float(np.interp(volts, voltages, [self.esd[v][index] for v in voltages])) for index in range(3))

    def esd_pair(self, side_um, volts):
        """Capacitance and conductance of the two diodes of a pin."""
        area, perimeter, conductance = self.esd_unit(volts)
        return area * side_um**2 + perimeter * 4 * side_um, conductance * side_um**2


def measure_kit(corners, point, workdir, resistors=None):
    """One ngspice run per corner of resistor, MIM and ESD test structures. The resistors are
    RL and RB of the LNA unless others are named, each as width and two lengths."""
    resistors = resistors or resistors_of(point)
    jobs = [(_elements_deck(corner, resistors), Path(workdir) / f"elements_{corner.name}", (), ())
            for corner in corners]
    runs = ngspice.run_all(jobs)
    return {corner.name: _read_kit(corner.name, run, resistors) for corner, run in zip(corners, runs)}


def _figure(run, name):
    value = run.figure(name)
    if not math.isfinite(value):
        raise ModelError(f"{run.folder}: {name} = {value}")
    return value


def _read_kit(corner, run, resistors):
    omega = 2 * math.pi * F0_HZ
    resistor = {}
    for name, (_, (short, long)) in resistors.items():
        r = [0.1 / _figure(run, f"{name}_{index}_idc") for index in (0, 1)]
        c = [_figure(run, f"{name}_{index}_bac") / omega for index in (0, 1)]
        slope = (r[1] - r[0]) / (long - short)
        cslope = (c[1] - c[0]) / (long - short)
        resistor[name] = (r[0] - slope * short, slope, c[0] - cslope * short, cslope)
        if slope <= 0 or resistor[name][0] <= 0:
            raise ModelError(f"{run.folder}: the {name} test resistors give {r[0]:.1f} and {r[1]:.1f} ohm")

    small, large = MIM_SIDES_UM
    c_small, c_large = (_figure(run, f"mim_{index}_bac") / omega for index in (0, 1))
    ratio = math.sqrt(c_large / c_small)
    dw = (large - ratio * small) / (ratio - 1)
    per_area = c_small / (small + dw) ** 2

    esd = {}
    side_a, side_b = ESD_SIDES_UM
    for step, volts in enumerate(ESD_VOLTAGES):
        ca = _figure(run, f"esd_{step}_0_bac") / omega
        cb = _figure(run, f"esd_{step}_1_bac") / omega
        ga = _figure(run, f"esd_{step}_0_gac")
        # C = a*side^2 + p*4*side at the two sides
        matrix = np.array([[side_a**2, 4 * side_a], [side_b**2, 4 * side_b]])
        area, perimeter = np.linalg.solve(matrix, [ca, cb])
        esd[volts] = (float(area), float(perimeter), ga / side_a**2)
    return Kit(corner, resistor, (per_area, dw), esd)


def resistor_length(kit, name, ohm):
    ohm0, slope, _, _ = kit.resistor[name]
    length = (ohm - ohm0) / slope
    if length < 1.0:
        raise ModelError(f"{name} of {ohm:g} ohm would be {length:.2f} um long at its width; use a narrower resistor")
    return round(length / GRID_UM) * GRID_UM


def esd_side(kit, volts):
    area, perimeter, _ = kit.esd_unit(volts)
    target = ESD_TARGET_PF * 1e-12
    side = (-4 * perimeter + math.sqrt((4 * perimeter) ** 2 + 4 * area * target)) / (2 * area)
    return round(side / GRID_UM) * GRID_UM


def mim_side(kit, farad):
    per_area, dw = kit.mim
    return round((math.sqrt(farad / per_area) - dw) / GRID_UM) * GRID_UM


# OPERATING POINT

@dataclass(frozen=True)
class Bias:
    corner: str
    temp_k: float
    vdd: float
    id_a: float
    vgs1: float
    vx: float
    vout: float
    v_deg: float
    vgs_mirror: float
    iref_a: float
    rl_ohm: float
    m1: tuple  # (G, C, drain noise) of the whole device
    m2: tuple
    mirror: tuple
    gm1: float
    gm_id: float
    ft_hz: float
    cgs1: float
    cgd1: float
    cgb1: float


def _bisect(function, low, high, what, steps=80):
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise ModelError(f"no {what} between {low:.4g} and {high:.4g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return 0.5 * (low + high)


def _device(table, length, vgs, vds, vsb, width):
    conductance, capacitance = table.matrix(length, vgs, vds, vsb)
    noise = table.at("STH", length, vgs, vds, vsb)
    return (conductance * width, capacitance * width, noise * width)


def bias(point, corner, table, kit, id_a, rl_length, package=PACKAGES["nominal"], ls_nh=0.0):
    """The DC point of M1, M2 and the mirror at one corner for a drain current of M1."""
    l1, l2 = point.m1_length_um, point.m2_length_um
    w1, w2, wb = point.m1_width_um, point.m2_width_um, point.mirror_width_um
    rl = kit.resistance("rl", rl_length)
    vout = corner.vdd - id_a * rl
    v_deg = id_a * (package.bond_ohm + 2 * math.pi * F0_HZ * ls_nh * 1e-9 / Q)
    if vout <= 0.2:
        raise ModelError(f"at {corner.name} RL drops {id_a * rl:.3f} V of {corner.vdd:g} V, so lna_out sits at {vout:.3f} V")

    vx = 0.4
    for _ in range(20):
        vgs1 = table.vgs(l1, vx, 0.0, id_w=id_a / w1)

        def excess(node):
            return w2 * table.at("ID", l2, point.vcas_v - node, vout - node, node) - id_a

        axes = table.axes
        low = max(axes["VDS"][0], axes["VSB"][0], point.vcas_v - axes["VGS"][-1], vout - axes["VDS"][-1])
        high = min(axes["VSB"][-1], point.vcas_v - axes["VGS"][0], vout - axes["VDS"][0])
        if low >= high:
            raise ModelError(f"at {corner.name} the cascode node has no room in the table: M2's gate at "
                             f"{point.vcas_v:g} V, lna_out at {vout:.3f} V")
        previous, vx = vx, _bisect(excess, low, high, f"cascode node voltage at {corner.name}")
        if abs(vx - previous) < 1e-7:
            break
    vgs1 = table.vgs(l1, vx, 0.0, id_w=id_a / w1)
    vgs_mirror = vgs1 + v_deg
    iref = wb * table.at("ID", l1, vgs_mirror, vgs_mirror, 0.0)
    gm1 = table.at("GM", l1, vgs1, vx, 0.0) * w1
    return Bias(
        corner=corner.name, temp_k=corner.temp + 273.15, vdd=corner.vdd, id_a=id_a, vgs1=vgs1, vx=vx, vout=vout,
        v_deg=v_deg, vgs_mirror=vgs_mirror, iref_a=iref, rl_ohm=rl,
        m1=_device(table, l1, vgs1, vx, 0.0, w1),
        m2=_device(table, l2, point.vcas_v - vx, vout - vx, vx, w2),
        mirror=_device(table, l1, vgs_mirror, vgs_mirror, 0.0, wb),
        gm1=gm1,
        gm_id=table.at("GM_ID", l1, vgs1, vx, 0.0), ft_hz=table.at("FT", l1, vgs1, vx, 0.0),
        cgs1=table.at("CGS", l1, vgs1, vx, 0.0) * w1, cgd1=table.at("CGD", l1, vgs1, vx, 0.0) * w1,
        cgb1=table.at("CGB", l1, vgs1, vx, 0.0) * w1,
    )


# LOCAL EXPANSION OF A DEVICE

# The tables are too coarse in VDS and VSB, and have no VSB below 0, for the cross terms that
# IIP3 needs, so each device is swept around its own operating point instead. Steps in V and
# points on each side of the bias.
EXPANSION_GRID = {"vgs": (0.01, 4), "vds": (0.02, 3), "vsb": (0.01, 4)}
EXPANSION_QUANTITIES = ("id", "qg", "qd", "qb")
EXPANSION_DEGREE = 5
EXPANSION_RESIDUAL = 1e-3  # of the largest value


@dataclass(frozen=True)
class Fet:
    fingers: int
    finger_width_um: float
    length_um: float

    @property
    def width_um(self):
        return self.fingers * self.finger_width_um


def _grid(name, centre):
    step, points = EXPANSION_GRID[name]
    return centre + step * np.arange(-points, points + 1)


def expansion_deck(corner, fet, vgs, vds, vsb):
    width = fet.width_um
    gates, drains, sources = _grid("vgs", vgs), _grid("vds", vds), _grid("vsb", vsb)
    number = decks.spice_number

    def sweep(values, name):
        # half a step past the last point, so that rounding never drops it
        step = EXPANSION_GRID[name][0]
        return (f"{values[0]:.6f}", f"{values[-1] + step / 2:.6f}", number(step))

    return decks.render(
        "fet_expansion.sp.j2", models=ngspice.model_lines(corner), vgs=number(vgs), vds=number(vds),
        vsb=number(vsb), width=number(width), length=number(fet.length_um), fingers=fet.fingers,
        diffusion_area=number(0.145 * width), diffusion_perimeter=number(fet.fingers * (fet.finger_width_um + 0.29)),
        quantities=EXPANSION_QUANTITIES, drains=[f"{value:.6f}" for value in drains],
        gates=sweep(gates, "vgs"), sources=sweep(sources, "vsb"), output="sweep{index}.txt")


def read_expansion(folder, vgs, vds, vsb):
    """Orders 0 to 3 of a polynomial fit of each quantity in (vgs, vds, vsb) about the bias."""
    gates, drains, sources = _grid("vgs", vgs), _grid("vds", vds), _grid("vsb", vsb)
    count = len(EXPANSION_QUANTITIES)
    data = np.zeros((len(gates), len(drains), len(sources), count))
    for index in range(len(drains)):
        path = Path(folder) / f"sweep{index}.txt"
        try:
            columns = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: can't read the sweep ({error})") from None
        if columns.shape != (len(gates) * len(sources), count + 1):
            raise ModelError(f"{path}: {columns.shape[0]} rows of {columns.shape[1]} columns, expected "
                             f"{len(gates) * len(sources)} of {count + 1}")
        # VG is the inner sweep and VS the outer one
        data[:, index, :, :] = columns[:, 1:].reshape(len(sources), len(gates), count).transpose(1, 0, 2)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{folder}: the sweep holds a value that is not finite")

    x, y, z = (axis.ravel() for axis in np.meshgrid(gates - vgs, drains - vds, sources - vsb, indexing="ij"))
    exponents = [(i, j, k) for i in range(EXPANSION_DEGREE + 1) for j in range(EXPANSION_DEGREE + 1)
                 for k in range(EXPANSION_DEGREE + 1) if i + j + k <= EXPANSION_DEGREE]
    matrix = np.column_stack([x**i * y**j * z**k for i, j, k in exponents])
    terms = {}
    for position, name in enumerate(EXPANSION_QUANTITIES):
        values = data[..., position].ravel()
        coefficients = np.linalg.lstsq(matrix, values, rcond=None)[0]
        residual = np.max(np.abs(matrix @ coefficients - values)) / np.max(np.abs(values))
        if residual > EXPANSION_RESIDUAL:
            raise ModelError(f"{folder}: the fit of {name} leaves {residual:.1e} of its largest value")
        terms[name] = {power: float(value) for power, value in zip(exponents, coefficients) if sum(power) <= 3}
    return terms


def sweep_expansions(requests):
    """Run one expansion sweep per request (corner, Fet, (vgs, vds, vsb), folder) and fit each."""
    outputs = tuple(f"sweep{index}.txt" for index in range(len(_grid("vds", 0.0))))
    ngspice.run_all([(expansion_deck(corner, fet, *bias_point), folder, outputs, ("points",))
                     for corner, fet, bias_point, folder in requests])
    return [read_expansion(folder, *bias_point) for _, _, bias_point, folder in requests]


def _sweep_all(point, corners, biases, workdir, round_name):
    fets = {"m1": Fet(point.m1_fingers, point.m1_finger_width_um, point.m1_length_um),
            "m2": Fet(point.m2_fingers, point.m2_finger_width_um, point.m2_length_um)}
    keys = list(biases)
    requests = [(corners[name], fets[device], biases[(name, device)],
                 Path(workdir) / f"expansion_{round_name}_{name}_{device}") for name, device in keys]
    return dict(zip(keys, sweep_expansions(requests)))


def measure_expansions(point, corners, states, workdir):
    """The expansions of M1 and M2 at every corner about the operating point that ngspice gives.

    The first sweeps are centred on the tables' bias. Their linear terms then move M1's gate
    and the cascode node so that both devices carry M1's current, and the devices are swept
    again there. IIP3 is a difference of M1's and M2's products, and a few mV of cascode node
    from the tables' interpolation in VSB moved it by 2 dB.
    """
    first = {}
    for name, state in states.items():
        b = state["bias"]
        first[(name, "m1")] = (b.vgs1, b.vx - b.v_deg, b.v_deg)
        first[(name, "m2")] = (point.vcas_v - b.vx, b.vout - b.vx, b.vx)
    fits = _sweep_all(point, corners, first, workdir, "first")

    second = {}
    limit = min(step * points for step, points in EXPANSION_GRID.values()) / 2
    for name, state in states.items():
        target = state["bias"].id_a
        m1, m2 = fits[(name, "m1")]["id"], fits[(name, "m2")]["id"]
        # M2: vgs and vds fall and vsb rises with the cascode node
        slope = -m2[(1, 0, 0)] - m2[(0, 1, 0)] + m2[(0, 0, 1)]
        node = (target - m2[(0, 0, 0)]) / slope
        gate = (target - m1[(0, 0, 0)] - m1[(0, 1, 0)] * node) / m1[(1, 0, 0)]
        if max(abs(node), abs(gate)) > limit:
            raise ModelError(f"at {name} the tables' bias is {1e3 * node:.1f} mV off at the cascode node and "
                             f"{1e3 * gate:.1f} mV at M1's gate, beyond the sweep")
        vgs1, vds1, vsb1 = first[(name, "m1")]
        vgs2, vds2, vsb2 = first[(name, "m2")]
        second[(name, "m1")] = (vgs1 + gate, vds1 + node, vsb1)
        second[(name, "m2")] = (vgs2 - node, vds2 - node, vsb2 + node)
    fits = _sweep_all(point, corners, second, workdir, "second")

    found = {}
    for (name, device), terms in fits.items():
        found.setdefault(name, {})[device] = terms
    return found


def sweep_conductance(terms):
    """Terminal conductance (d, g, s, b) of the linear terms of a drain current in (vgs, vds, vsb)."""
    gm, gds, body = terms[(1, 0, 0)], terms[(0, 1, 0)], terms[(0, 0, 1)]
    conductance = np.zeros((4, 4))
    conductance[0] = [gds, gm, -gm - gds + body, -body]
    conductance[2] = -conductance[0]
    return conductance


def fet_elements(terms, drain, gate, source, bulk):
    """The drain current and the gate, drain and bulk charges of one device as nonlinear elements.
    Each charge returns through the source."""
    controls = ({gate: 1.0, source: -1.0}, {drain: 1.0, source: -1.0}, {source: 1.0, bulk: -1.0})
    return [Nonlinear(drain, source, controls, terms["id"]),
            Nonlinear(gate, source, controls, terms["qg"], charge=True),
            Nonlinear(drain, source, controls, terms["qd"], charge=True),
            Nonlinear(bulk, source, controls, terms["qb"], charge=True)]


# THE NETWORK

@dataclass(frozen=True)
class Drawn:
    """Sizes drawn at tt and kept at every corner."""
    rl_length_um: float
    rb_length_um: float
    esd_in_um: float
    esd_deg_um: float


def gate_resistance(point):
    """R_sq*Wf/(12*L*nf) + Rcon/(2*nf), for fingers contacted at both ends."""
    fingers = point.m1_fingers
    return (SHEET_POLY_OHM * point.m1_finger_width_um / (12 * point.m1_length_um * fingers)
            + CONTACT_POLY_OHM / (2 * fingers))


def mim_at(kit_corner, kit_tt, picofarad):
    """A square MIM sized at tt for picofarad, at a corner."""
    if picofarad <= 0:
        return 0.0
    side = (math.sqrt(picofarad * 1e-12 / kit_tt.mim[0]) - kit_tt.mim[1])
    return kit_corner.mim_capacitance(side, side)


def build(point, state, match, case="nominal", rg_ohm=0.0, source=True):
    """The small-signal network of the LNA with the package, at one corner."""
    b, kit, kit_tt, drawn = state["bias"], state["kit"], state["kit_tt"], state["drawn"]
    stacked = match.stacked(case)
    package = PACKAGES[case_of(case)[0]]
    temp = b.temp_k
    net = Network()

    # source and off-chip parts
    if source:
        net.resistor("rf_src", "0", RS_OHM)
    net.capacitor("rf_src", "cb_out", match.cb_pf * 1e-12)
    net.inductor("cb_out", "lg_mid", stacked.lg_nh * 1e-9)
    net.resistor("lg_mid", "rf_land", 2 * math.pi * F0_HZ * stacked.lg_nh * 1e-9 / Q, temp)
    net.inductor("deg_land", "ls_mid", stacked.ls_nh * 1e-9)
    net.resistor("ls_mid", "0", 2 * math.pi * F0_HZ * stacked.ls_nh * 1e-9 / Q, temp)

    # package of both pins and the down-bond
    for land, pin, side, volts in (("rf_land", "rf_in", drawn.esd_in_um, b.vgs_mirror),
                                   ("deg_land", "rf_deg", drawn.esd_deg_um, b.v_deg)):
        net.capacitor(land, "0", package.lead_pf * 1e-12)
        net.inductor(land, f"{pin}_bond", package.bond_nh * 1e-9)
        net.resistor(f"{pin}_bond", pin, package.bond_ohm, temp)
        net.capacitor(pin, "vss", package.pad_pf * 1e-12)
        capacitance, conductance = kit.esd_pair(side, volts)
        net.admittance(pin, "vss", lambda omega, c=capacitance, g=conductance: g + 1j * omega * c)
    net.inductor("vss", "downbond", package.downbond_nh * 1e-9)
    net.resistor("downbond", "0", package.downbond_ohm, temp)

    # gate network
    gate = "rf_in"
    if rg_ohm > 0:
        gate = "m1_gate"
        net.resistor("rf_in", gate, rg_ohm, temp)
    net.capacitor("rf_in", "vss", point.cwire_ff * 1e-15)
    cex = mim_at(kit, kit_tt, match.cex_pf)
    if cex > 0:
        net.capacitor("rf_in", "rf_deg", cex)
    rb = kit.resistance("rb", drawn.rb_length_um)
    net.resistor("mb_gate", "rf_in", rb, temp)
    rb_end = kit.end_capacitance("rb", drawn.rb_length_um)
    net.capacitor("mb_gate", "vss", rb_end)
    net.capacitor("rf_in", "vss", rb_end)

    # devices: VDD is AC ground on the die
    net.device("cascode", gate, "rf_deg", "vss", *b.m1)
    net.device("lna_out", "vcas", "cascode", "vss", *b.m2)
    net.device("mb_gate", "mb_gate", "vss", "vss", *b.mirror)
    net.resistor("lna_out", "vss", b.rl_ohm, temp)
    net.capacitor("lna_out", "vss", kit.end_capacitance("rl", drawn.rl_length_um))
    net.capacitor("lna_out", "vss", point.cmix_ff * 1e-15)

    # cascode gate
    # Only the decoupling MIM holds vcas. The replica diode (about 0.1 mS) and the pfet copy that
    # feed it are left out, against the MIM's 11 mS at 915 MHz. Taking vcas as AC ground put the
    # input 2.8 ohm off the match bench at tt.
    net.capacitor("vcas", "vss", mim_at(kit, kit_tt, DECOUPLING_FF * 1e-3))
    return net, gate


# FIGURES

def zin(point, state, match, frequency, case="nominal", rg_ohm=0.0):
    net, _ = build(point, state, match, case, rg_ohm, source=False)
    (voltages,) = net.solve(2 * math.pi * frequency, {"rf_src": 1.0})
    return voltages["rf_src"]


def match_figures(point, state, match, case="nominal"):
    values = {frequency: zin(point, state, match, frequency, case) for frequency in BAND_HZ}
    band = max(s11_db(value) for value in values.values())
    return {"s11_915_db": s11_db(values[F0_HZ]), "s11_band_db": band,
            "zin": {int(round(frequency / 1e6)): values[frequency] for frequency in EDGES_HZ}}


def schematic_match(point, state, match, case="nominal"):
    """The match of the schematic, which has none of the gate wiring (cwire_ff) that the point is
    matched with, for the comparison with the match bench."""
    return match_figures(replace(point, cwire_ff=0.0), state, match, case)


def response(point, state, match, frequency, case="nominal", rg_ohm=0.0):
    """Output per unit EMF, the gate-source voltage per unit EMF, and the noise figure."""
    net, gate = build(point, state, match, case, rg_ohm)
    nf, signal = noise_figure_db(net, 2 * math.pi * frequency, {"rf_src": 1 / RS_OHM}, ("lna_out", "vss"))
    gain = signal.across("lna_out", "vss")
    return {"gain": gain, "vgs": signal.across(gate, "rf_deg"), "nf_db": nf,
            "gain_db": 20 * math.log10(abs(gain) / 0.5)}


def iip3(point, state, match, expansion, case="nominal"):
    """IIP3 of M1 and of the cascode M2, each with its drain current and intrinsic charges in vgs,
    vds and vsb. M2's products largely cancel M1's, so neither may be left out. The mirror and
    the passives are linear.

    The cancellation turns a few per cent in M2's gm into dB, and the tables interpolate M2
    across VSB, so the conductances of M1 and M2 are taken from the same sweeps as their
    expansions. Their capacitances stay those of the tables, which hold the overlap terms.
    """
    net, gate = build(point, swept_state(state, expansion), match, case)
    elements = (fet_elements(expansion["m1"], "cascode", gate, "rf_deg", "vss")
                + fet_elements(expansion["m2"], "lna_out", "vcas", "cascode", "vss"))
    return intercepts(net, elements, ("lna_out", "vss"))


def swept_state(state, expansion):
    """The state with M1's and M2's conductances taken from their expansions."""
    b = state["bias"]
    return dict(state, bias=replace(b, m1=(sweep_conductance(expansion["m1"]["id"]),) + b.m1[1:],
                                    m2=(sweep_conductance(expansion["m2"]["id"]),) + b.m2[1:]))


def intercepts(net, elements, output):
    """IIP3 at the RF port for the product at output below and above the two tones, and the worse."""
    amplitude = emf_amplitude(TONE_DBM, RS_OHM)
    f1, f2 = F0_HZ, F0_HZ + SPACING_HZ
    sides = {}
    for name, (f_main, f_other) in {"low": (f1, f2), "high": (f2, f1)}.items():
        fundamental, product = third_order(net, {"rf_src": 1 / RS_OHM}, elements, output, f_main, f_other, amplitude)
        if product == 0:
            raise ModelError("no third-order product at this bias")
        sides[name] = TONE_DBM + 10 * math.log10(abs(fundamental) / abs(product))
    sides["worse"] = min(sides["low"], sides["high"])
    return sides


# MATCH SEARCH

def _limits(path=ngspice.LIMITS):
    data = tomllib.loads(Path(path).read_text())
    rows = {entry["name"]: entry for entry in data.get("spec", [])}
    try:
        return {"s11_915": rows["s11_915"]["max"], "s11_band": rows["s11_band"]["max"],
                "noise_figure": rows["noise_figure"]["max"]}
    except KeyError as error:
        raise ModelError(f"{path}: no limit for {error}") from None


def _solve_ls_lg(point, state, cex_pf, cb_pf):
    """Ls for a real part of 50 ohm and Lg for no reactance at 915 MHz, both continuous."""
    omega = 2 * math.pi * F0_HZ

    def after_lg(ls_nh):
        # Zin without Lg and its loss: Lg and RLg are in series at the input
        probe = Match(lg_nh=1e-6, ls_nh=ls_nh, cb_pf=cb_pf, cex_pf=cex_pf)
        return zin(point, state, probe, F0_HZ) - 1j * omega * 1e-15

    def lg_for(ls_nh):
        return -after_lg(ls_nh).imag / omega * 1e9

    def real_error(ls_nh):
        lg = lg_for(ls_nh)
        return after_lg(ls_nh).real + omega * lg * 1e-9 / Q - RS_OHM

    # The real part rises with Ls and falls again once Ls resonates with the gate side, so the
    # lower crossing of 50 ohm is taken from a scan before it is refined.
    low, high = LS_RANGE_NH
    scan = np.geomspace(low, high, 60)
    errors = [real_error(value) for value in scan]
    if errors[0] > 0:
        raise ModelError(f"the real part of the input is {errors[0] + RS_OHM:.1f} ohm already with "
                         f"Ls = {low:g} nH, above 50 ohm")
    rising = [index for index in range(len(scan) - 1) if errors[index] <= 0 < errors[index + 1]]
    if not rising:
        raise ModelError(f"the real part of the input reaches only {max(errors) + RS_OHM:.1f} ohm for Ls from "
                         f"{low:g} nH to {high:g} nH, so no Ls gives 50 ohm")
    low, high = scan[rising[0]], scan[rising[0] + 1]
    ls = _bisect(real_error, low, high, "Ls for a 50 ohm real part")
    lg = lg_for(ls)
    if lg <= 0:
        raise ModelError(f"the input is inductive without Lg ({-lg:.1f} nH too much) with Cex = {cex_pf:g} pF")
    if lg < 1.0:
        raise ModelError(f"Lg would be {lg:.2f} nH, under the 1 nH of the smallest off-chip inductor")
    if lg > LG_MAX_NH:
        raise ModelError(f"Lg would be {lg:.0f} nH, above the {LG_MAX_NH:g} nH that an off-chip inductor "
                         f"can give; M1's capacitance is too small for the input network")
    return ls, lg


def _worst_band(point, state, match):
    return max(s11_db(zin(point, state, match, frequency)) for frequency in EDGES_HZ)


def _golden(function, low, high, steps=40):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return 0.5 * (a + b)


def _refit(point, state, lg_nh, ls_nh):
    """With Lg and Ls fixed at preferred values: Cb from the reactance, to E12, then Cex again."""
    omega = 2 * math.pi * F0_HZ

    def cex_error(cex_pf):
        probe = Match(lg_nh, ls_nh, 1e6, cex_pf)
        return zin(point, state, probe, F0_HZ).real - RS_OHM

    high = CEX_CANDIDATES_PF[-1] * 2
    try:
        cex = 0.0 if high == 0 or cex_error(0.0) < 0 else _bisect(cex_error, 0.0, high, "Cex")
    except ModelError:
        return None
    reactance = zin(point, state, Match(lg_nh, ls_nh, 1e6, cex), F0_HZ).imag
    if reactance <= 0:
        return None
    cb_exact = 1 / (omega * reactance) * 1e12
    # a Cb a little outside the range is taken at its end, and the match is judged with it
    if not CB_RANGE_PF[0] / CB_STRETCH <= cb_exact <= CB_RANGE_PF[1] * CB_STRETCH:
        return None
    cb = e_nearest(min(max(cb_exact, CB_RANGE_PF[0]), CB_RANGE_PF[1]), E12, *CB_RANGE_PF)
    if high > 0:
        cex = _golden(lambda value: _worst_band(point, state, Match(lg_nh, ls_nh, cb, value)), 0.0, high)
    if cex < 0.005:
        cex = 0.0
    return Match(lg_nh, ls_nh, cb, round(cex, 4))


def candidates(point, states):
    """Matches built from each Cex of the search, with Lg and Ls at their E24 neighbours."""
    tt = states["tt"]
    found, errors = {}, []
    for cex in CEX_CANDIDATES_PF:
        try:
            ls, lg = _solve_ls_lg(point, tt, cex, 1e6)
        except ModelError as error:
            errors.append((cex, str(error)))
            continue
        for lg_e in e_neighbours(lg, E24, 1.0, LG_MAX_NH):
            for ls_e in e_neighbours(ls, E24, *LS_RANGE_NH):
                match = _refit(point, tt, lg_e, ls_e)
                if match is not None:
                    found[(match.lg_nh, match.ls_nh, match.cb_pf, match.cex_pf)] = match
    if not found:
        if errors:
            reasons = [f"with Cex = {cex:g} pF, {error}" for cex, error in (errors[0], errors[-1])]
            raise ModelError("no input network: " + "; ".join(dict.fromkeys(reasons)))
        raise ModelError("no input network: no E24 pair of Lg and Ls leaves a Cb between 10 pF and 100 pF")
    return list(found.values())


def evaluate(point, states, match):
    rows = {}
    for corner, state in states.items():
        for case in STACKS:
            rows[(corner, case)] = match_figures(point, state, match, case)
    nf = {corner: response(point, state, match, F0_HZ)["nf_db"] for corner, state in states.items()}
    return rows, nf


def choose(point, states, limits):
    """The match with the best noise figure at ss among those that hold the corner rows, preferring one
    that holds both stacked cases too."""
    scored = []
    for match in candidates(point, states):
        rows, nf = evaluate(point, states, match)
        worst_nominal = max(max(rows[(c, "nominal")]["s11_915_db"] - limits["s11_915"],
                                rows[(c, "nominal")]["s11_band_db"] - limits["s11_band"]) for c in states)
        worst_stacked = max(max(rows[key]["s11_915_db"] - limits["s11_915"],
                                rows[key]["s11_band_db"] - limits["s11_band"])
                            for key in rows if key[1] != "nominal")
        scored.append({"match": match, "rows": rows, "nf": nf, "worst_nominal": worst_nominal,
                       "worst_stacked": worst_stacked})

    margin = NOMINAL_MARGIN_DB
    corner_ok = [entry for entry in scored if entry["worst_nominal"] <= -margin]
    if not corner_ok:
        margin = 0.0
        corner_ok = [entry for entry in scored if entry["worst_nominal"] <= 0]
    if not corner_ok:
        best = min(scored, key=lambda entry: entry["worst_nominal"])
        raise ModelError(f"no input network holds both S11 rows at every corner; the best misses by "
                         f"{best['worst_nominal']:.2f} dB (Lg {best['match'].lg_nh:g} nH, Ls {best['match'].ls_nh:g} nH)")
    stacked_ok = [entry for entry in corner_ok if entry["worst_stacked"] <= 0]
    best_nf = min(corner_ok, key=lambda entry: entry["nf"]["ss"])
    chosen = min(stacked_ok or corner_ok, key=lambda entry: entry["nf"]["ss"])
    return {
        "chosen": chosen,
        "best_nf": best_nf,
        "stacked_held": bool(stacked_ok),
        "margin_db": margin,
        "cost_db": chosen["nf"]["ss"] - best_nf["nf"]["ss"],
        "candidates": len(scored),
    }


# THE WHOLE PREDICTION

TABLE_NAME = "{device}_{corner}.npz"


def load_tables(folder, corner_names, pattern=TABLE_NAME):
    tables = {}
    for name in corner_names:
        path = Path(folder) / pattern.format(device=DEVICE, corner=name)
        try:
            tables[name] = lookup.load(path)
        except lookup.TableError as error:
            raise ModelError(f"{error} (run `mouse-tuner tables` first)") from None
        if tables[name].corner != name:
            raise ModelError(f"{path} holds corner {tables[name].corner}, not {name}")
    return tables


def states_for(point, corners, tables, kits, drawn, currents, match=None):
    states = {}
    for name, corner in corners.items():
        b = bias(point, corner, tables[name], kits[name], currents[name], drawn.rl_length_um,
                 ls_nh=match.ls_nh if match else 0.0)
        states[name] = {"bias": b, "kit": kits[name], "kit_tt": kits["tt"], "drawn": drawn}
    return states


def corner_currents(point, corners, kits, rl_length):
    """M1's current at each corner. The constant-gm reference is not built yet, so its current is
    taken to follow T/R of its resistor (res_high_po), as the plan states."""
    tt = corners["tt"]
    r_tt = kits["tt"].resistance("rl", rl_length)
    currents = {}
    for name, corner in corners.items():
        r = kits[name].resistance("rl", rl_length)
        currents[name] = point.m1_current_ma * 1e-3 * (corner.temp + 273.15) / (tt.temp + 273.15) * r_tt / r
    return currents


def predict(point, tables_folder="build/tables", workdir="build/lna", limits_path=ngspice.LIMITS,
            pattern=TABLE_NAME):
    corners = ngspice.corners(limits_path)
    for name in ("tt", "ss", "ff"):
        if name not in corners:
            raise ModelError(f"{limits_path}: no corner {name}")
    corners = {name: corners[name] for name in ("tt", "ss", "ff")}
    limits = _limits(limits_path)
    tables = load_tables(tables_folder, corners, pattern)
    kits = measure_kit(list(corners.values()), point, workdir)

    # sizes drawn at tt
    rl_length = resistor_length(kits["tt"], "rl", point.rl_ohm)
    rb_length = resistor_length(kits["tt"], "rb", point.rb_ohm)
    currents = corner_currents(point, corners, kits, rl_length)
    first = bias(point, corners["tt"], tables["tt"], kits["tt"], currents["tt"], rl_length)
    drawn = Drawn(rl_length, rb_length, esd_side(kits["tt"], first.vgs_mirror), esd_side(kits["tt"], first.v_deg))
    states = states_for(point, corners, tables, kits, drawn, currents)

    # match, then the figures at every corner with the chosen network
    search = choose(point, states, limits)
    match = search["chosen"]["match"]
    states = states_for(point, corners, tables, kits, drawn, currents, match)
    expansions = measure_expansions(point, corners, states, workdir)
    rg = gate_resistance(point)
    figures = {}
    for name, state in states.items():
        at_f0 = response(point, state, match, F0_HZ)
        with_rg = response(point, state, match, F0_HZ, rg_ohm=rg)
        cgs = state["bias"].cgs1
        ct = cgs + mim_at(state["kit"], kits["tt"], match.cex_pf)
        figures[name] = {
            "match": {case: match_figures(point, state, match, case) for case in STACKS},
            "gain_db": at_f0["gain_db"],
            "nf_db": at_f0["nf_db"],
            "nf_rg_db": with_rg["nf_db"],
            "rg_term_db": with_rg["nf_db"] - at_f0["nf_db"],
            "rg_weight": (cgs / ct) ** 2,
            "iip3": iip3(point, state, match, expansions[name]),
            "pole_hz": _pole(point, state, match),
            "bias": state["bias"],
        }
    return {"match": match, "search": search, "drawn": drawn, "rg_ohm": rg, "figures": figures,
            "limits": limits, "corners": corners, "states": states, "kits": kits, "tables": tables,
            "expansions": expansions}


def _pole(point, state, match):
    """The -3 dB frequency of the load at lna_out, RL against the node's capacitance."""
    net, _ = build(point, state, match)
    omega = 2 * math.pi * F0_HZ
    (voltages,) = net.solve(omega, {"lna_out": 1.0})
    # impedance of the output node against its own admittance at 915 MHz
    admittance = 1 / voltages.across("lna_out", "vss")
    capacitance = admittance.imag / omega
    conductance = admittance.real
    if capacitance <= 0:
        return math.inf
    return conductance / (2 * math.pi * capacitance)


def bench_values(point, prediction, corner="tt", case="nominal", rg_ohm=0.0):
    """The element values of the LNA-only testbench for one corner and one package case."""
    match = prediction["match"].stacked(case)
    kit_tt = prediction["kits"]["tt"]
    drawn = prediction["drawn"]
    b = prediction["states"][corner]["bias"]
    package = PACKAGES[case_of(case)[0]]
    decoupling = mim_side(kit_tt, DECOUPLING_FF * 1e-15)
    cex = None
    if prediction["match"].cex_pf > 0:
        side = mim_side(kit_tt, prediction["match"].cex_pf * 1e-12)
        cex = {"w_um": side, "l_um": side}
    finger = {"finger_width_um": point.m1_finger_width_um, "length_um": point.m1_length_um}
    return {
        "m1": {"fingers": point.m1_fingers, **finger},
        "m2": {"fingers": point.m2_fingers, "finger_width_um": point.m2_finger_width_um,
               "length_um": point.m2_length_um},
        "mb_fingers": point.mirror_fingers,
        "iref_ua": b.iref_a * 1e6,
        "vcas_v": point.vcas_v,
        "decoupling": {"w_um": decoupling, "l_um": decoupling},
        "rl": {"w_um": point.rl_width_um, "l_um": drawn.rl_length_um},
        "rb": {"w_um": point.rb_width_um, "l_um": drawn.rb_length_um},
        "cex": cex,
        "cmix_ff": point.cmix_ff,
        "cwire_ff": point.cwire_ff,
        "rg_ohm": rg_ohm,
        "lg_nh": match.lg_nh,
        "ls_nh": match.ls_nh,
        "q": Q,
        "cb_pf": match.cb_pf,
        "package": {field: getattr(package, field) for field in Package.__dataclass_fields__},
        "esd_in_um": drawn.esd_in_um,
        "esd_deg_um": drawn.esd_deg_um,
    }


# REPORT

def summary(point, prediction):
    """The prediction as plain numbers, per corner."""
    match = prediction["match"]
    search = prediction["search"]
    corners = {}
    for name, figures in prediction["figures"].items():
        b = figures["bias"]
        corners[name] = {
            "id_ma": b.id_a * 1e3, "iref_ua": b.iref_a * 1e6, "vgs1_v": b.vgs1, "vx_v": b.vx, "vout_v": b.vout,
            "gm1_ms": b.gm1 * 1e3, "gm_id": b.gm_id, "ft_ghz": b.ft_hz / 1e9, "cgs1_ff": b.cgs1 * 1e15,
            "cgd1_ff": b.cgd1 * 1e15, "cgb1_ff": b.cgb1 * 1e15, "rl_ohm": b.rl_ohm,
            "gain_db": figures["gain_db"], "pole_mhz": figures["pole_hz"] / 1e6,
            "nf_db": figures["nf_db"], "nf_rg_db": figures["nf_rg_db"], "rg_term_db": figures["rg_term_db"],
            "rg_weight": figures["rg_weight"],
            "iip3_low_dbm": figures["iip3"]["low"], "iip3_high_dbm": figures["iip3"]["high"],
            "iip3_dbm": figures["iip3"]["worse"],
            "match": {case: {"s11_915_db": row["s11_915_db"], "s11_band_db": row["s11_band_db"],
                             "zin_ohm": {str(f): [value.real, value.imag] for f, value in row["zin"].items()}}
                      for case, row in figures["match"].items()},
        }
    drawn = prediction["drawn"]
    return {
        "match": {"lg_nh": match.lg_nh, "ls_nh": match.ls_nh, "cb_pf": match.cb_pf, "cex_pf": match.cex_pf,
                  "q": Q, "tolerance": TOLERANCE},
        "search": {"candidates": search["candidates"], "stacked_held": search["stacked_held"],
                   "nominal_margin_db": search["margin_db"], "nf_cost_db": search["cost_db"],
                   "best_nf_match": vars(search["best_nf"]["match"]) if search["best_nf"] else None},
        "drawn": vars(drawn),
        "rg_ohm": prediction["rg_ohm"],
        "limits": prediction["limits"],
        "corners": corners,
    }


def report(point, prediction):
    data = summary(point, prediction)
    match, search = data["match"], data["search"]
    lines = [
        f"Lg {match['lg_nh']:g} nH, Ls {match['ls_nh']:g} nH (E24, Q {Q:g}, +-{TOLERANCE:.0%}), "
        f"Cb {match['cb_pf']:g} pF (E12), Cex {match['cex_pf']:.3f} pF at tt",
        f"{search['candidates']} candidate networks; stacked cases held: {'yes' if search['stacked_held'] else 'no'}; "
        f"noise figure at ss given up for the stacks: {search['nf_cost_db']:.2f} dB",
        f"Rg of M1 {data['rg_ohm']:.2f} ohm; RL {data['drawn']['rl_length_um']:g} um, "
        f"RB {data['drawn']['rb_length_um']:g} um, ESD sides {data['drawn']['esd_in_um']:g} um (RF_IN) and "
        f"{data['drawn']['esd_deg_um']:g} um (RF_DEG)",
        "",
        f"{'':<22}" + "".join(f"{name:>10}" for name in data["corners"]),
    ]
    rows = [
        ("M1 current (mA)", "id_ma", "{:.3f}"), ("reference (uA)", "iref_ua", "{:.2f}"),
        ("VGS of M1 (V)", "vgs1_v", "{:.3f}"), ("cascode node (V)", "vx_v", "{:.3f}"),
        ("gm/ID of M1 (S/A)", "gm_id", "{:.1f}"), ("gm of M1 (mS)", "gm1_ms", "{:.2f}"),
        ("fT of M1 (GHz)", "ft_ghz", "{:.2f}"), ("Cgs of M1 (fF)", "cgs1_ff", "{:.1f}"),
        ("Cgd of M1 (fF)", "cgd1_ff", "{:.1f}"), ("RL (ohm)", "rl_ohm", "{:.1f}"),
        ("gain (dB)", "gain_db", "{:.2f}"), ("pole at lna_out (MHz)", "pole_mhz", "{:.0f}"),
        ("NF (dB)", "nf_db", "{:.2f}"), ("NF with Rg (dB)", "nf_rg_db", "{:.2f}"),
        ("Rg term (dB)", "rg_term_db", "{:.3f}"), ("(Cgs/Ct)^2", "rg_weight", "{:.3f}"),
        ("IIP3 low (dBm)", "iip3_low_dbm", "{:.2f}"), ("IIP3 high (dBm)", "iip3_high_dbm", "{:.2f}"),
    ]
    for label, key, form in rows:
        lines.append(f"{label:<22}" + "".join(f"{form.format(values[key]):>10}" for values in data["corners"].values()))
    for case in STACKS:
        for row, label in (("s11_915_db", "S11 915"), ("s11_band_db", "S11 band")):
            lines.append(f"{label + ' ' + case + ' (dB)':<22}"
                         + "".join(f"{values['match'][case][row]:>10.2f}" for values in data["corners"].values()))
    return "\n".join(lines)
