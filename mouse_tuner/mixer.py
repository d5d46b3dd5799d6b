"""The doubly balanced mixer from the gm/ID tables: conversion gain, quad switching, IIP3 with the
LNA and the LO feedthrough."""

import math
from dataclasses import dataclass, replace
from numbers import Real
from pathlib import Path

import numpy as np

from . import lna, roots
from .lna import ModelError
from .network import Network, noise_figure_db
from .spectrum import emf_amplitude

# SIGNALS
F_RF_HZ = 915e6
F_LO_HZ = 913e6
F_IF_HZ = 2e6
F_RF_HIGH_HZ = 923e6  # its IF is 10 MHz, for the droop
F_IF_HIGH_HZ = 10e6
LO_V = 0.25  # per pin
LO_LOW_V = 0.177
LO_SOURCE_OHM = 100.0
IF_LOAD_F = 1e-12  # each IF pin to VSS
RF_DBM = -40.0

# MODEL SETTINGS
PHASES = 128  # points over one LO period
LO_MARGIN_LIMIT_DB = 0.7  # a quad predicted above this is rejected
SATURATION_MARGIN_V = 0.05
SAMPLES = 40
SAMPLE_SETS = 400
SEED = 101
HALF_NORMAL_MEDIAN = 0.6745


@dataclass(frozen=True)
class Bias:
    corner: str
    i_tail: float
    i_side: float
    rdeg: float
    rd: float
    v_tail: float
    v_source: float
    vgs_pair: float
    v_gate: float  # DC at the pair's gates
    v_x: float  # quad sources
    v_if: float
    vds_quad: float
    vgs_quad: float
    v_lo_gate: float  # DC at the quad's gates
    vgs_tail: float
    gm_pair: float
    gmb_pair: float
    gm_id_pair: float
    gm_id_quad: float
    gm_id_tail: float


def _solve(function, low, high, what, tolerance=1e-12):
    return roots.crossing(function, low, high, what, ModelError, tolerance)


# OPERATING POINT

RESISTORS = ("rdeg", "rd", "rgate", "rlo")
TEST_LENGTHS_UM = {"rdeg": (2.0, 10.0), "rd": (2.0, 10.0), "rgate": (20.0, 100.0), "rlo": (20.0, 100.0)}


def kit_name(name, width_um):
    """The name of a resistor in the kit run, which may hold one of each width."""
    return f"{name}_w{width_um:g}".replace(".", "p")


def resistors_of(mixer, rdeg_widths=()):
    """The mixer's res_high_po resistors for the kit run: (width, two test lengths)."""
    found = {kit_name(name, getattr(mixer, f"{name}_width_um")): (getattr(mixer, f"{name}_width_um"),
                                                                   TEST_LENGTHS_UM[name]) for name in RESISTORS}
    for width in rdeg_widths:
        found[kit_name("rdeg", width)] = (width, TEST_LENGTHS_UM["rdeg"])
    return found


def drawn_lengths(mixer, kit_tt):
    return {name: lna.resistor_length(kit_tt, kit_name(name, getattr(mixer, f"{name}_width_um")),
                                      getattr(mixer, f"{name}_ohm")) for name in RESISTORS}


@dataclass(frozen=True)
class State:
    """The mixer at one corner."""
    mixer: object
    quad: object
    corner: object
    table: object
    kit: object
    kit_tt: object
    lengths: dict
    bias: Bias

    def resistance(self, name):
        return self.kit.resistance(kit_name(name, getattr(self.mixer, f"{name}_width_um")), self.lengths[name])

    def mim(self, femtofarad):
        return lna.mim_at(self.kit, self.kit_tt, femtofarad * 1e-3)


def state_at(mixer, quad, corner, table, kit, kit_tt, lengths, i_tail):
    return State(mixer, quad, corner, table, kit, kit_tt, lengths,
                 bias(mixer, quad, corner, table, kit, lengths, i_tail))


def bias(mixer, quad, corner, table, kit, lengths, i_tail):
    """DC of the pair, the quad and the tail, with the tail node and the pair's VDS held by the
    bias replicas."""
    i_side = i_tail / 2
    rdeg = kit.resistance(kit_name("rdeg", mixer.rdeg_width_um), lengths["rdeg"])
    rd = kit.resistance(kit_name("rd", mixer.rd_width_um), lengths["rd"])
    pair_l, quad_l = mixer.pair_length_um, quad.length_um
    v_tail = mixer.tail_vds_v
    v_source = v_tail + i_side * rdeg
    vgs_pair = table.vgs(pair_l, mixer.pair_vds_v, v_source, id_w=i_side / mixer.pair_width_um)
    v_x = v_source + mixer.pair_vds_v
    v_if = corner.vdd - i_side * rd
    vds_quad = v_if - v_x
    if vds_quad < table.axes["VDS"][0]:
        raise ModelError(f"at {corner.name} the quad has {vds_quad:.3f} V across it: RD drops {i_side * rd:.3f} V "
                         f"and its sources sit at {v_x:.3f} V")
    vgs_quad = table.vgs(quad_l, vds_quad, v_x, id_w=i_side / 2 / quad.width_um)
    vgs_tail = table.vgs(mixer.tail_length_um, v_tail, 0.0, id_w=i_tail / mixer.tail_width_um)
    return Bias(
        corner=corner.name, i_tail=i_tail, i_side=i_side, rdeg=rdeg, rd=rd, v_tail=v_tail, v_source=v_source,
        vgs_pair=vgs_pair, v_gate=v_source + vgs_pair, v_x=v_x, v_if=v_if, vds_quad=vds_quad, vgs_quad=vgs_quad,
        v_lo_gate=v_x + vgs_quad, vgs_tail=vgs_tail,
        gm_pair=table.at("GM", pair_l, vgs_pair, mixer.pair_vds_v, v_source) * mixer.pair_width_um,
        gmb_pair=table.at("GMB", pair_l, vgs_pair, mixer.pair_vds_v, v_source) * mixer.pair_width_um,
        gm_id_pair=table.at("GM_ID", pair_l, vgs_pair, mixer.pair_vds_v, v_source),
        gm_id_quad=table.at("GM_ID", quad_l, vgs_quad, vds_quad, v_x),
        gm_id_tail=table.at("GM_ID", mixer.tail_length_um, vgs_tail, v_tail, 0.0),
    )


BIAS_SOURCE_V = 0.15  # across the pfet source that feeds a gate bias replica


def headroom(mixer, b, vdd):
    """Saturation margin of the tail, the pair and the quad at balance, VDS - 2/(gm/ID), and the
    room above the pair's and the quad's gate bias for the pfet that feeds its replica."""
    return {
        "tail": b.v_tail - 2 / b.gm_id_tail,
        "pair": mixer.pair_vds_v - 2 / b.gm_id_pair,
        "quad": b.vds_quad - 2 / b.gm_id_quad,
        "pair_gate_bias": vdd - BIAS_SOURCE_V - b.v_gate,
        "quad_gate_bias": vdd - BIAS_SOURCE_V - b.v_lo_gate,
    }


# QUAD SWITCHING

@dataclass(frozen=True)
class Switching:
    gate_amplitude: float
    harmonics: tuple  # b1, b3, b5 of the commutating function, 4/pi, 4/(3 pi), 4/(5 pi) for a square
    v_x: np.ndarray  # quad source voltage over one period
    gq: float  # mean source conductance of one switch pair
    cx: float  # mean capacitance at a quad source node, the pair's drain and wiring included
    cgg: float  # mean gate capacitance of one switch
    cs: float  # mean source capacitance of one switch pair and the wiring, the pair's drain left out


def _switch_pair(state, gate_a, gate_b):
    """Source voltage and the two currents of a switch pair that carries the pair's side current."""
    table, b = state.table, state.bias
    length, width = state.quad.length_um, state.quad.width_um
    axes = table.axes

    def currents(source):
        return [width * table.at("ID", length, gate - source, b.v_if - source, source) for gate in (gate_a, gate_b)]

    low = max(axes["VSB"][0], b.v_if - axes["VDS"][-1], max(gate_a, gate_b) - axes["VGS"][-1])
    high = min(axes["VSB"][-1], b.v_if - axes["VDS"][0], min(gate_a, gate_b) - axes["VGS"][0])
    if low >= high:
        raise ModelError(f"at {b.corner} the quad's gates at {gate_a:.3f} V and {gate_b:.3f} V leave its "
                         f"source no room in the table")
    source = _solve(lambda value: sum(currents(value)) - b.i_side, low, high,
                    f"quad source voltage at {b.corner}")
    return source, currents(source)


def _phase(state, drive):
    """Source voltage, both currents and the summed source conductance, source capacitance and
    gate capacitance of a switch pair whose gates sit drive above and below their bias."""
    b, quad, table = state.bias, state.quad, state.table
    gate_a, gate_b = b.v_lo_gate + drive, b.v_lo_gate - drive
    source, (current_a, current_b) = _switch_pair(state, gate_a, gate_b)
    conductance = capacitance = gate = 0.0
    for gate_v in (gate_a, gate_b):
        g_matrix, c_matrix = table.matrix(quad.length_um, gate_v - source, b.v_if - source, source)
        conductance += g_matrix[2, 2] * quad.width_um
        capacitance += c_matrix[2, 2] * quad.width_um
        gate += c_matrix[1, 1] * quad.width_um
    return source, current_a, current_b, conductance, capacitance, gate


def switching(state, amplitude, offset=0.0):
    """The quad under a sine at its gates (amplitude per pin) with a threshold offset between the
    two switches of a pair: the commutating function's odd harmonics and the source node."""
    b, quad, table, mixer = state.bias, state.quad, state.table, state.mixer
    theta = 2 * math.pi * np.arange(PHASES) / PHASES
    split, sources, gq, cx, cgg = [], [], [], [], []
    solved = {}
    for angle in theta:
        # an offset of the first switch's threshold moves its drive like a differential input
        drive = amplitude * math.sin(angle) - offset / 2
        # phases of equal drive, and without an offset of opposite drive, share one solve
        flipped = offset == 0 and drive < 0
        key = round(abs(drive) if offset == 0 else drive, 12)
        if key not in solved:
            solved[key] = _phase(state, -drive if flipped else drive)
        source, current_a, current_b, conductance, capacitance, gate = solved[key]
        if flipped:
            current_a, current_b = current_b, current_a
        split.append((current_a - current_b) / b.i_side)
        sources.append(source)
        gq.append(conductance)
        cx.append(capacitance)
        cgg.append(gate / 2)
    split = np.array(split)
    harmonics = tuple(float(2 / PHASES * np.sum(split * np.sin(order * theta))) for order in (1, 3, 5))
    drain = table.at("CDD", mixer.pair_length_um, b.vgs_pair, mixer.pair_vds_v, b.v_source) * mixer.pair_width_um
    wiring = mixer.cwire_x_ff * 1e-15
    return Switching(amplitude, harmonics, np.array(sources), float(np.mean(gq)),
                     float(np.mean(cx)) + drain + wiring, float(np.mean(cgg)), float(np.mean(cx)) + wiring)


def gate_amplitude(state, lo_volts):
    """The LO at the quad's gates behind the 100 ohm source and the coupling capacitor, against two
    switch gates, the wiring and the bias resistor. The gate capacitance follows the swing, so the
    divider is solved again with it."""
    omega = 2 * math.pi * F_LO_HZ
    coupling = state.mim(state.mixer.clo_ff)
    rlo = state.resistance("rlo")
    amplitude = lo_volts
    for _ in range(3):
        quad_state = switching(state, amplitude)
        gate_c = 2 * quad_state.cgg + state.mixer.cwire_lo_ff * 1e-15
        z_gate = 1 / (1 / rlo + 1j * omega * gate_c)
        z_series = LO_SOURCE_OHM + 1 / (1j * omega * coupling)
        amplitude = lo_volts * abs(z_gate / (z_gate + z_series))
    return switching(state, amplitude)


def _quad_gain(quad_state, frequency=F_RF_HZ):
    """The commutating function's fundamental times the share of the RF current that reaches the
    switches rather than the source node's capacitance."""
    omega = 2 * math.pi * frequency
    return abs(quad_state.harmonics[0]) * abs(quad_state.gq / (quad_state.gq + 1j * omega * quad_state.cx))


def lo_margin(state):
    full = gate_amplitude(state, LO_V)
    low = gate_amplitude(state, LO_LOW_V)
    return 20 * math.log10(_quad_gain(full) / _quad_gain(low)), full, low


# RF NETWORK: THE LNA, THE COUPLING, THE PAIR AND THE TWIN

def _device(table, length, vgs, vds, vsb, width):
    conductance, capacitance = table.matrix(length, vgs, vds, vsb)
    return conductance * width, capacitance * width, table.at("STH", length, vgs, vds, vsb) * width


def _attach_pair(net, lna_state, state, quad_state, twin=True, pair_conductance=None):
    """The coupling capacitors, the pair with its gate bias, Rdeg, the tail and the twin, hung on
    lna_out of net. The quad's sources are its mean conductance, noiseless, unless quad_state is
    None, in which case the pair's drains are left open for the quad.

    The pair's own matrix already holds its drain capacitance, so the source nodes take the
    switches' capacitance and the wiring only (cs, not cx)."""
    mixer, b, table = state.mixer, state.bias, state.table
    temp = state.corner.temp + 273.15
    coupling = state.mim(mixer.cc_ff)
    rgate = state.resistance("rgate")

    net.capacitor("lna_out", "g_p", coupling)
    net.resistor("g_p", "vss", rgate, temp)
    net.capacitor("twin", "g_n", coupling)
    net.resistor("g_n", "vss", rgate, temp)
    if twin:
        net.resistor("twin", "vss", lna_state["kit"].resistance("rl", lna_state["drawn"].rl_length_um), temp)
        net.capacitor("twin", "vss", state.mim(mixer.twin_ff))
    else:
        net.capacitor("twin", "vss", 1.0)

    pair = _device(table, mixer.pair_length_um, b.vgs_pair, mixer.pair_vds_v, b.v_source, mixer.pair_width_um)
    if pair_conductance is not None:
        pair = (pair_conductance,) + pair[1:]
    net.device("x_p", "g_p", "s_p", "vss", *pair)
    net.device("x_n", "g_n", "s_n", "vss", *pair)
    net.resistor("s_p", "tail", b.rdeg, temp)
    net.resistor("s_n", "tail", b.rdeg, temp)
    net.device("tail", "vss", "vss", "vss",
               *_device(table, mixer.tail_length_um, b.vgs_tail, b.v_tail, 0.0, mixer.tail_width_um))
    if quad_state is None:
        return
    for node in ("x_p", "x_n"):
        net.admittance(node, "vss", lambda omega, g=quad_state.gq, c=quad_state.cs: g + 1j * omega * c)


# Drain, gate and source of M5 to M8, as cells/gilbert_quad.spice has them
QUAD_SWITCHES = (("if_p", "lo_gp", "x_p"), ("if_n", "lo_gn", "x_p"), ("if_p", "lo_gn", "x_n"), ("if_n", "lo_gp", "x_n"))


def _attach_quad(net, state):
    """The four switches at balance, each carrying a quarter of the tail current, with their own
    noise, the LO coupling and bias at their gates, and RD, CIF, the 1 pF load and RD's end at
    their drains. VDD, lo_bias and the LO sources are AC ground."""
    mixer, b, table, quad = state.mixer, state.bias, state.table, state.quad
    if not b.rd > 0:
        raise ModelError(f"RD at {b.corner} is {b.rd!r} ohm, not a positive resistance")
    if "rd" not in state.lengths:
        raise ModelError(f"the mixer at {b.corner} has no drawn length of RD")
    temp = state.corner.temp + 273.15
    switch = _device(table, quad.length_um, b.vgs_quad, b.vds_quad, b.v_x, quad.width_um)
    for drain, gate, source in QUAD_SWITCHES:
        net.device(drain, gate, source, "vss", *switch)

    # gate network
    coupling = state.mim(mixer.clo_ff)
    rlo = state.resistance("rlo")
    for gate, port in (("lo_gp", "lo_p"), ("lo_gn", "lo_n")):
        net.capacitor(gate, port, coupling)
        net.resistor(port, "vss", LO_SOURCE_OHM, temp)
        net.resistor(gate, "vss", rlo, temp)
        net.capacitor(gate, "vss", mixer.cwire_lo_ff * 1e-15)

    # source wiring and IF loads
    for node in ("x_p", "x_n"):
        net.capacitor(node, "vss", mixer.cwire_x_ff * 1e-15)
    load = (state.mim(mixer.cif_ff) + IF_LOAD_F
            + state.kit.end_capacitance(kit_name("rd", mixer.rd_width_um), state.lengths["rd"]))
    for node in ("if_p", "if_n"):
        net.resistor(node, "vss", b.rd, temp)
        net.capacitor(node, "vss", load)


def build(lna_point, lna_state, match, state, quad_state, case="nominal", twin=True, pair_conductance=None):
    """The LNA's network with the pair on lna_out and the quad's mean source conductance on the
    pair's drains."""
    net, gate = lna.build(replace(lna_point, cmix_ff=0.0), lna_state, match, case)
    _attach_pair(net, lna_state, state, quad_state, twin, pair_conductance)
    return net, gate


def build_with_quad(lna_point, lna_state, match, state, case="nominal", twin=True):
    """The LNA's network with the pair on lna_out and the quad at balance on the pair's drains, as
    the noise bench holds them with the LO sources silent."""
    net, gate = lna.build(replace(lna_point, cmix_ff=0.0), lna_state, match, case)
    _attach_pair(net, lna_state, state, None, twin)
    _attach_quad(net, state)
    return net, gate


def cascade_nf_db(lna_point, lna_state, match, state, frequency=F_RF_HZ, case="nominal", twin=True):
    """The noise figure at the pair's drains (x_p, x_n) with the quad at balance and RD in place."""
    if isinstance(frequency, bool) or not isinstance(frequency, Real) or not 0 < frequency < math.inf:
        raise ModelError(f"the noise figure needs a positive frequency, not {frequency!r}")
    net, _ = build_with_quad(lna_point, lna_state, match, state, case, twin)
    nf, _ = noise_figure_db(net, 2 * math.pi * frequency, {"rf_src": 1 / lna.RS_OHM}, ("x_p", "x_n"))
    return nf


def input_capacitance(state, quad_state, lna_state):
    """The pair's input as a capacitance at lna_out at 915 MHz, for the LNA's load."""
    net = Network()
    _attach_pair(net, lna_state, state, quad_state)
    net.resistor("vss", "0", 1e-3)
    omega = 2 * math.pi * F_RF_HZ
    (voltages,) = net.solve(omega, {"lna_out": 1.0})
    return (1 / voltages["lna_out"]).imag / omega


def if_impedance(state, quad_state, frequency):
    """One IF pin: RD against CIF, the 1 pF load, RD's end and the switches' drains."""
    mixer, b, table, quad = state.mixer, state.bias, state.table, state.quad
    drains = 2 * table.at("CDD", quad.length_um, b.vgs_quad, b.vds_quad, b.v_x) * quad.width_um
    capacitance = (state.mim(mixer.cif_ff) + IF_LOAD_F + drains
                   + state.kit.end_capacitance(kit_name("rd", mixer.rd_width_um), state.lengths["rd"]))
    return 1 / (1 / b.rd + 2j * math.pi * frequency * capacitance)


def rf_response(lna_point, lna_state, match, state, quad_state, frequency, case="nominal", twin=True):
    """The differential RF current into the switches, the pair's differential gate voltage and
    lna_out, each per unit EMF."""
    net, _ = build(lna_point, lna_state, match, state, quad_state, case, twin)
    (signal,) = net.solve(2 * math.pi * frequency, {"rf_src": 1 / lna.RS_OHM})
    current = quad_state.gq * signal.across("x_p", "x_n")
    return {"current": current, "gate": signal.across("g_p", "g_n"), "lna_out": signal["lna_out"]}


def conversion_gain_db(state, quad_state, response, if_hz):
    """Differential IF over the available RF amplitude (half the EMF)."""
    amplitude = abs(quad_state.harmonics[0]) / 2 * abs(response["current"]) * abs(if_impedance(state, quad_state, if_hz))
    return 20 * math.log10(amplitude / 0.5)


def if_pole_hz(state, quad_state):
    z0 = if_impedance(state, quad_state, 1.0)
    z1 = if_impedance(state, quad_state, F_IF_HZ)
    # one pole: 1/|Z|^2 rises with f^2
    ratio = abs(z0) ** 2 / abs(z1) ** 2 - 1
    return F_IF_HZ / math.sqrt(ratio) if ratio > 0 else math.inf


# IIP3 OF THE LNA WITH THE PAIR ON ITS OUTPUT

def pair_fet(mixer):
    return lna.Fet(mixer.pair_fingers, mixer.pair_finger_width_um, mixer.pair_length_um)


def measure_pair_expansions(states, corners, workdir):
    """The pair device's expansion at every corner, about the bias at which ngspice's device
    carries the side current. At the tables' VGS the swept device carried a tenth more, so the
    first sweep's linear term moves the gate and the device is swept again there."""
    names = list(states)
    first = {name: (states[name].bias.vgs_pair, states[name].bias.v_x - states[name].bias.v_source,
                    states[name].bias.v_source) for name in names}
    fits = lna.sweep_expansions([(corners[name], pair_fet(states[name].mixer), first[name],
                                  Path(workdir) / f"pair_first_{name}") for name in names])
    limit = lna.EXPANSION_GRID["vgs"][0] * lna.EXPANSION_GRID["vgs"][1] / 2
    second = {}
    for name, terms in zip(names, fits):
        shift = (states[name].bias.i_side - terms["id"][(0, 0, 0)]) / terms["id"][(1, 0, 0)]
        if abs(shift) > limit:
            raise ModelError(f"at {name} the pair's VGS from the tables is {1e3 * shift:.1f} mV off, beyond the sweep")
        vgs, vds, vsb = first[name]
        second[name] = (vgs + shift, vds, vsb)
    fits = lna.sweep_expansions([(corners[name], pair_fet(states[name].mixer), second[name],
                                  Path(workdir) / f"pair_second_{name}") for name in names])
    return dict(zip(names, fits))


def iip3(lna_point, lna_state, match, state, quad_state, lna_expansion, pair_expansion, case="nominal"):
    """IIP3 at lna_out and at the pair's drains, M1, M2 and both pair devices nonlinear in their
    currents and charges. The pair's gate charge loads lna_out nonlinearly, so the LNA's term is
    taken with the pair in place. The pair's own term is what the total leaves of the LNA's, as the
    benches infer it."""
    net, gate = build(lna_point, lna.swept_state(lna_state, lna_expansion), match, state, quad_state, case,
                      pair_conductance=lna.sweep_conductance(pair_expansion["id"]))
    elements = (lna.fet_elements(lna_expansion["m1"], "cascode", gate, "rf_deg", "vss")
                + lna.fet_elements(lna_expansion["m2"], "lna_out", "vcas", "cascode", "vss")
                + lna.fet_elements(pair_expansion, "x_p", "g_p", "s_p", "vss")
                + lna.fet_elements(pair_expansion, "x_n", "g_n", "s_n", "vss"))
    found = {"lna": lna.intercepts(net, elements, ("lna_out", "vss")),
             "total": lna.intercepts(net, elements, ("x_p", "x_n"))}
    found["pair"] = remainder_iip3_dbm(found["total"]["worse"], found["lna"]["worse"])
    return found


def remainder_iip3_dbm(total_dbm, first_dbm):
    """The second stage's IIP3 at the RF port from the total and the first stage's, as the cascade
    sum in power. NaN when the first stage alone is worse than the total."""
    rest = 10 ** (-total_dbm / 10) - 10 ** (-first_dbm / 10)
    return -10 * math.log10(rest) if rest > 0 else math.nan


# LO FEEDTHROUGH

def _harmonic(values, order):
    theta = 2 * math.pi * np.arange(PHASES) / PHASES
    return complex(2 / PHASES * np.sum(values * np.exp(-1j * order * theta)))


def systematic_current(lna_point, lna_state, match, state, quad_state, twin=True):
    """The LO-frequency current at the IF from the quad's source nodes, which swing at 2 and 4
    times the LO. Each harmonic reaches the pair's gates through Cgd, and unequal gate impedances
    turn it into a differential drain current that the quad mixes down to the LO frequency."""
    total = 0.0
    b1, b3, b5 = (abs(value) for value in quad_state.harmonics)
    weights = {2: (b1 + b3) / 2, 4: (b3 + b5) / 2}
    for order, weight in weights.items():
        swing = abs(_harmonic(quad_state.v_x, order))
        net, _ = build(lna_point, lna_state, match, state, quad_state, twin=twin)
        # the swing is forced on both source nodes through a large conductance to the die's VSS
        big = 1e3
        net.admittance("x_p", "vss", lambda omega: big)
        net.admittance("x_n", "vss", lambda omega: big)
        omega = 2 * math.pi * order * F_LO_HZ
        (voltages,) = net.solve(omega, {"x_p": big * swing, "x_n": big * swing, "vss": -2 * big * swing})
        mixer, b, table = state.mixer, state.bias, state.table
        conductance, capacitance, _ = _device(table, mixer.pair_length_um, b.vgs_pair, mixer.pair_vds_v,
                                              b.v_source, mixer.pair_width_um)
        row = conductance[0] + 1j * omega * capacitance[0]
        drains = [row @ np.array([voltages[d], voltages[g], voltages[s], voltages["vss"]])
                  for d, g, s in (("x_p", "g_p", "s_p"), ("x_n", "g_n", "s_n"))]
        total += abs(drains[0] - drains[1]) * weight
    return total


def gate_impedances(lna_point, lna_state, match, state, quad_state, order, twin=True):
    """The impedances from M3's and M4's gates to VSS at a harmonic of the LO, the pair in place."""
    net, _ = build(lna_point, lna_state, match, state, quad_state, twin=twin)
    omega = 2 * math.pi * order * F_LO_HZ
    at_p, at_n = net.solve(omega, {"g_p": 1.0, "vss": -1.0}, {"g_n": 1.0, "vss": -1.0})
    return at_p.across("g_p", "vss"), at_n.across("g_n", "vss")


def quad_offset_curve(state, quad_state, sigma):
    """The fundamental of the commutating function against a threshold offset between the two
    switches of a pair, as an even polynomial fitted over +-3 sigma."""
    offsets = np.array([-3, -1.5, 0, 1.5, 3]) * sigma
    fundamentals = [switching(state, quad_state.gate_amplitude, offset).harmonics[0] for offset in offsets]
    return np.polyfit(offsets, fundamentals, 4)


@dataclass(frozen=True)
class Feedthrough:
    nominal_dbc: float
    worst_dbc: float  # median over sets of the worst of 40 samples
    median_dbc: float
    sigma_pair_v: float  # of the difference of the two pair devices
    sigma_rdeg_v: float  # gate-referred, of the difference of the two resistors
    sigma_quad_v: float  # of the difference of two switches


def feedthrough(lna_point, lna_state, match, state, quad_state, signal_current, twin=True):
    """LO at the IF over the 2 MHz IF at -40 dBm: the systematic part at its size and the random
    part of 40 samples, added in amplitude."""
    from . import mismatch

    mixer, b, quad = state.mixer, state.bias, state.quad
    z_lo = abs(if_impedance(state, quad_state, F_LO_HZ))
    z_if = abs(if_impedance(state, quad_state, F_IF_HZ))
    emf = emf_amplitude(RF_DBM, lna.RS_OHM)
    signal = abs(quad_state.harmonics[0]) / 2 * abs(signal_current) * emf * z_if

    systematic = systematic_current(lna_point, lna_state, match, state, quad_state, twin) * z_lo
    sigma_pair = math.sqrt(2) * mismatch.threshold_sigma_v(mixer.pair_width_um, mixer.pair_length_um)
    rdeg_length = state.lengths["rdeg"]
    sigma_rdeg = math.sqrt(2) * mismatch.resistor_sigma(mixer.rdeg_width_um, rdeg_length) * b.i_side * b.rdeg
    sigma_quad = math.sqrt(2) * mismatch.threshold_sigma_v(quad.width_um, quad.length_um)
    transconductance = b.gm_pair / (1 + (b.gm_pair + b.gmb_pair) * b.rdeg)
    curve = quad_offset_curve(state, quad_state, sigma_quad)

    rng = np.random.default_rng(SEED)
    draws = rng.standard_normal((SAMPLE_SETS, SAMPLES, 4))
    pair_offset = draws[..., 0] * sigma_pair + draws[..., 1] * sigma_rdeg
    random = (abs(quad_state.harmonics[0]) * transconductance * pair_offset
              + (np.polyval(curve, draws[..., 2] * sigma_quad) - np.polyval(curve, draws[..., 3] * sigma_quad))
              * b.i_side) * z_lo
    amplitude = systematic + np.abs(random)
    worst = float(np.median(amplitude.max(axis=1)))
    median = float(np.median(amplitude))
    return Feedthrough(20 * math.log10(systematic / signal) if systematic > 0 else -math.inf,
                       20 * math.log10(worst / signal), 20 * math.log10(median / signal),
                       sigma_pair, sigma_rdeg, sigma_quad)


@dataclass(frozen=True)
class Narrowed:
    dbc: float  # both parts added in amplitude
    commutation_dbc: float
    capacitive_dbc: float
    offset_v: float


def narrowed_feedthrough(state, quad_state, signal_current, ratio=4):
    """LO at the IF over the 2 MHz IF with one quad switch (M5) at 1/ratio of its width.

    Two parts are added in amplitude. The narrow switch needs more VGS for its share of the
    current, taken as a threshold offset, so its pair's commutating function loses part of its
    fundamental and the two pairs no longer cancel at the LO. And the LO reaches IF_P through the
    gate-drain capacitance of M5 and M7, which are driven in opposite phase and no longer cancel.
    """
    if not ratio > 1:
        raise ModelError(f"a narrowed switch keeps less than its width, so the ratio must exceed 1, not {ratio!r}")
    table, b, quad = state.table, state.bias, state.quad
    share = b.i_side / 2
    wide = table.vgs(quad.length_um, b.vds_quad, b.v_x, id_w=share / quad.width_um)
    narrow = table.vgs(quad.length_um, b.vds_quad, b.v_x, id_w=share / (quad.width_um / ratio))
    offset = narrow - wide
    z_lo = abs(if_impedance(state, quad_state, F_LO_HZ))
    fundamental = switching(state, quad_state.gate_amplitude, offset).harmonics[0]
    commutation = abs(fundamental - quad_state.harmonics[0]) * b.i_side * z_lo
    cgd = table.at("CGD", quad.length_um, b.vgs_quad, b.vds_quad, b.v_x) * quad.width_um * (1 - 1 / ratio)
    capacitive = 2 * math.pi * F_LO_HZ * cgd * quad_state.gate_amplitude * z_lo
    emf = emf_amplitude(RF_DBM, lna.RS_OHM)
    signal = (abs(quad_state.harmonics[0]) / 2 * abs(signal_current) * emf
              * abs(if_impedance(state, quad_state, F_IF_HZ)))
    return Narrowed(20 * math.log10((commutation + capacitive) / signal), 20 * math.log10(commutation / signal),
                    20 * math.log10(capacitive / signal), offset)


def random_part_dbc(gate_signal_v, offset_sigma_v, if_pole_hz, samples=SAMPLES):
    """Hand form of the pair's part: 2 dV / v_gate times |Z(f_LO)|/|Z(f_IF)| for one IF pole, at the
    worst of a number of samples (the median of the largest of that many half-normal draws) and at
    the median sample."""
    ratio = math.hypot(1, F_IF_HZ / if_pole_hz) / math.hypot(1, F_LO_HZ / if_pole_hz)
    worst_factor = _largest_half_normal(samples)
    return (20 * math.log10(2 * worst_factor * offset_sigma_v / gate_signal_v * ratio),
            20 * math.log10(2 * HALF_NORMAL_MEDIAN * offset_sigma_v / gate_signal_v * ratio))


def _largest_half_normal(samples):
    """x with (2 Phi(x) - 1)^samples = 1/2."""
    target = 0.5 ** (1 / samples)
    return _solve(lambda x: math.erf(x / math.sqrt(2)) - target, 0.0, 10.0, "half-normal quantile")
