import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from mouse_tuner import design, lna
from mouse_tuner.design import DesignError
from mouse_tuner.lna import E12, E24, ModelError
from mouse_tuner.network import Network, NetworkError, Nonlinear

CASES = Path(__file__).resolve().parent / "cases"


def transistor(gm, cgs=0.0):
    """G and C of a device with only gm and Cgs, terminal order d g s b."""
    conductance = np.zeros((4, 4))
    conductance[0, 1], conductance[0, 2] = gm, -gm
    conductance[2, 1], conductance[2, 2] = -gm, gm
    capacitance = np.zeros((4, 4))
    capacitance[1, 1], capacitance[1, 2], capacitance[2, 1], capacitance[2, 2] = cgs, -cgs, -cgs, cgs
    return conductance, capacitance


# E SERIES

def test_e24_value_is_its_own_neighbour():
    assert lna.e_neighbours(27.0, E24, 1.0, 200.0) == (27.0, 27.0)
    assert lna.e_neighbours(28.0, E24, 1.0, 200.0) == (27.0, 30.0)
    assert lna.e_neighbours(8.0, E24, 0.5, 100.0) == (7.5, 8.2)


def test_nearest_is_taken_in_ratio_both_ways():
    middle = math.sqrt(27.0 * 30.0)
    assert lna.e_nearest(middle * 0.999, E24, 1.0, 200.0) == 27.0
    assert lna.e_nearest(middle * 1.001, E24, 1.0, 200.0) == 30.0


@pytest.mark.parametrize("value, good", [(200.0, True), (201.0, False), (1.0, True), (0.99, False)])
def test_lg_range_edges(value, good):
    if good:
        lna.e_neighbours(value, E24, 1.0, lna.LG_MAX_NH)
    else:
        with pytest.raises(ModelError, match="outside"):
            lna.e_neighbours(value, E24, 1.0, lna.LG_MAX_NH)


@pytest.mark.parametrize("value, good", [(10.0, True), (9.9, False), (100.0, True), (101.0, False)])
def test_cb_is_e12_from_10_to_100_pf(value, good):
    if good:
        assert lna.e_nearest(value, E12, *lna.CB_RANGE_PF) == value
    else:
        with pytest.raises(ModelError, match="outside"):
            lna.e_nearest(value, E12, *lna.CB_RANGE_PF)
    assert lna.e_values(E12, *lna.CB_RANGE_PF) == [10, 12, 15, 18, 22, 27, 33, 39, 47, 56, 68, 82, 100]


@pytest.mark.parametrize("value", [0.0, -3.0, math.nan, math.inf])
def test_bad_value_is_not_rounded(value):
    with pytest.raises(ModelError):
        lna.e_nearest(value, E24, 1.0, 200.0)


# NODAL ANALYSIS AGAINST HAND CALCULATIONS

def test_input_impedance_is_the_textbook_one_without_package():
    """Zin = jw(Lg + Ls) + 1/(jwCgs) + gm*Ls/Cgs ("LNAs and Mixers", section 5.3)."""
    gm, cgs, lg, ls = 12e-3, 0.4e-12, 30e-9, 2e-9
    net = Network()
    net.inductor("in", "gate", lg)
    net.inductor("source", "0", ls)
    net.resistor("drain", "0", 100.0)
    net.device("drain", "gate", "source", "0", *transistor(gm, cgs))
    omega = 2 * math.pi * 915e6
    (voltages,) = net.solve(omega, {"in": 1.0})
    expected = 1j * omega * (lg + ls) + 1 / (1j * omega * cgs) + gm * ls / cgs
    assert voltages["in"] == pytest.approx(expected, rel=1e-9)
    assert expected.real == pytest.approx(60.0)


def test_gate_to_ground_capacitance_moves_the_zero_of_reactance_down():
    gm, cgs, ls = 12e-3, 0.4e-12, 2e-9
    omega = 2 * math.pi * 915e6
    lg = 1 / (omega**2 * cgs) - ls

    def reactance(extra, frequency):
        net = Network()
        net.inductor("in", "gate", lg)
        net.inductor("source", "0", ls)
        net.capacitor("gate", "0", extra)
        net.resistor("drain", "0", 100.0)
        net.device("drain", "gate", "source", "0", *transistor(gm, cgs))
        (voltages,) = net.solve(2 * math.pi * frequency, {"in": 1.0})
        return voltages["in"].imag

    assert abs(reactance(0.0, 915e6)) < 1e-6
    assert reactance(0.2e-12, 915e6) > 1.0  # inductive at 915 MHz, so the zero lies lower


def test_floating_node_is_refused():
    net = Network()
    net.capacitor("a", "b", 1e-12)
    with pytest.raises(NetworkError, match="singular"):
        net.solve(1.0, {"a": 1.0})


@pytest.mark.parametrize("temp_k", [290.0, 358.15])
def test_noise_figure_of_a_series_resistor(temp_k):
    """A series resistor R at temperature T adds (T/290)*R/Rs."""
    series = 25.0
    net = Network()
    net.resistor("src", "0", 50.0)
    net.resistor("src", "out", series, temp_k)
    net.resistor("out", "0", 1e9)
    nf, _ = lna.noise_figure_db(net, 1e6, {"src": 1 / 50.0}, ("out", "0"))
    assert nf == pytest.approx(10 * math.log10(1 + temp_k / 290.0 * series / 50.0), abs=1e-6)


def test_noise_figure_needs_a_signal():
    net = Network()
    net.resistor("src", "0", 50.0)
    net.resistor("out", "0", 50.0, 300.0)
    with pytest.raises(NetworkError, match="no signal"):
        lna.noise_figure_db(net, 1e6, {"src": 1 / 50.0}, ("out", "0"))


# THIRD ORDER AGAINST THE CLOSED FORM

def degenerated(gm, resistor):
    net = Network()
    net.resistor("gate", "0", 1.0)  # driven by a unit Norton current, so v(gate) equals the drive
    net.resistor("source", "0", resistor)
    net.resistor("drain", "0", 100.0)
    net.device("drain", "gate", "source", "0", *transistor(gm))
    return net


CONTROL = {"gate": 1.0, "source": -1.0}


def channel(k2, k3):
    return [Nonlinear("drain", "source", (CONTROL,), {(2,): k2, (3,): k3})]


def iip3_amplitude(net, elements, f_main, f_other, amplitude=1e-3):
    fundamental, product = lna.third_order(net, {"gate": 1.0}, elements, ("drain", "0"), f_main, f_other, amplitude)
    # fundamental/product = (A_iip3/A)^2
    return amplitude * math.sqrt(abs(fundamental) / abs(product))


@pytest.mark.parametrize("k2", [0.0, 0.02, -0.02])
@pytest.mark.parametrize("k3", [-0.05, 0.05])
def test_third_order_matches_series_feedback(k2, k3):
    """With a resistor R in the source, i = b1 x + b2 x^2 + b3 x^3 where
    b1 = gm/(1+gm R) and b3 = (k3 (1+gm R) - 2 k2^2 R)/(1+gm R)^5, so IIP3 = sqrt(4/3 |b1/b3|)."""
    gm, resistor = 10e-3, 200.0
    net = degenerated(gm, resistor)
    loop = 1 + gm * resistor
    b1 = gm / loop
    b3 = (k3 * loop - 2 * k2**2 * resistor) / loop**5
    expected = math.sqrt(4 / 3 * abs(b1 / b3))
    for f_main, f_other in ((100e6, 101e6), (101e6, 100e6)):
        assert iip3_amplitude(net, channel(k2, k3), f_main, f_other) == pytest.approx(expected, rel=1e-6)


def test_terms_split_over_two_controls_add_up():
    """x*y and x^2*y with y = x are the same polynomial as x^2 and x^3."""
    net = degenerated(10e-3, 200.0)
    split = [Nonlinear("drain", "source", (CONTROL, CONTROL), {(1, 1): 0.02, (2, 1): 0.05})]
    assert iip3_amplitude(net, split, 100e6, 101e6) == pytest.approx(
        iip3_amplitude(net, channel(0.02, 0.05), 100e6, 101e6), rel=1e-9)


def test_second_order_feedback_changes_iip3():
    net = degenerated(10e-3, 200.0)
    plain = iip3_amplitude(net, channel(0.0, 0.05), 100e6, 101e6)
    fed = iip3_amplitude(net, channel(0.05, 0.05), 100e6, 101e6)
    assert fed != pytest.approx(plain, rel=0.05)


@pytest.mark.parametrize("f_main, f_other", [(100e6, 101e6), (101e6, 100e6)])
def test_nonlinear_charge_is_driven_at_the_product_frequency(f_main, f_other):
    """A charge k3*v^3 on a stiff node draws j*w3*(3/4)*k3*A^3 at w3 = 2*w_main - w_other."""
    capacitance, k3, amplitude = 1e-12, 1e-13, 0.01
    net = Network()
    net.resistor("gate", "0", 1e-6)
    net.capacitor("gate", "sense", capacitance)
    net.resistor("sense", "0", 1e-3)
    elements = [Nonlinear("gate", "sense", ({"gate": 1.0, "sense": -1.0},), {(3,): k3}, charge=True)]
    fundamental, product = lna.third_order(net, {"gate": 1e6}, elements, ("sense", "0"), f_main, f_other, amplitude)
    f_product = 2 * f_main - f_other
    ratio = (f_main * capacitance * amplitude) / (f_product * 0.75 * k3 * amplitude**3)
    assert abs(fundamental) / abs(product) == pytest.approx(ratio, rel=1e-4)


# LOCAL EXPANSION

def write_sweeps(folder, function, vgs=0.6, vds=0.3, vsb=0.0, rows=None):
    """Sweep files as ngspice writes them: VG inner, VS outer, one file per drain voltage."""
    gates, drains, sources = (lna._grid(name, centre) for name, centre in (("vgs", vgs), ("vds", vds), ("vsb", vsb)))
    folder.mkdir(parents=True, exist_ok=True)
    for index, drain in enumerate(drains):
        lines = []
        for source in sources:
            for gate in gates:
                values = function(gate - vgs, drain - vds, source - vsb)
                lines.append(" ".join(f"{value:.15e}" for value in (gate, *values)))
        (folder / f"sweep{index}.txt").write_text("\n".join(lines[:rows]) + "\n")


def test_expansion_reads_back_a_known_polynomial(tmp_path):
    def function(x, y, z):
        current = 1e-4 + 5e-3 * x + 0.07 * x**2 + 0.2 * x**3 - 0.02 * x * z + 0.01 * x * y**2
        return current, 1e-13 + 3e-13 * x + 2e-13 * x**2, -1e-14 * y**2, 4e-14 * z**3 - 1e-14 * x * z
    write_sweeps(tmp_path, function)
    terms = lna.read_expansion(tmp_path, 0.6, 0.3, 0.0)
    assert terms["id"][(2, 0, 0)] == pytest.approx(0.07, rel=1e-6)
    assert terms["id"][(3, 0, 0)] == pytest.approx(0.2, rel=1e-6)
    assert terms["id"][(1, 0, 1)] == pytest.approx(-0.02, rel=1e-6)
    assert terms["id"][(1, 2, 0)] == pytest.approx(0.01, rel=1e-6)
    assert terms["qb"][(0, 0, 3)] == pytest.approx(4e-14, rel=1e-6)
    assert terms["qd"][(0, 2, 0)] == pytest.approx(-1e-14, rel=1e-6)
    assert terms["id"][(1, 0, 0)] == pytest.approx(5e-3, rel=1e-9)


def test_expansion_with_a_missing_row_is_refused(tmp_path):
    write_sweeps(tmp_path, lambda x, y, z: (x, x, x, x), rows=-1)
    with pytest.raises(ModelError, match="sweep0.txt: 80 rows"):
        lna.read_expansion(tmp_path, 0.6, 0.3, 0.0)


def test_expansion_with_a_missing_file_is_refused(tmp_path):
    write_sweeps(tmp_path, lambda x, y, z: (x, x, x, x))
    (tmp_path / "sweep3.txt").unlink()
    with pytest.raises(ModelError, match="sweep3.txt: can't read"):
        lna.read_expansion(tmp_path, 0.6, 0.3, 0.0)


def test_expansion_with_a_garbled_value_is_refused(tmp_path):
    write_sweeps(tmp_path, lambda x, y, z: (1 + x, x, x, x))
    path = tmp_path / "sweep2.txt"
    path.write_text(path.read_text().replace("e-0", "q-0", 1))
    with pytest.raises(ModelError, match="sweep2.txt: can't read"):
        lna.read_expansion(tmp_path, 0.6, 0.3, 0.0)


def test_expansion_that_no_quartic_fits_is_refused(tmp_path):
    write_sweeps(tmp_path, lambda x, y, z: (1e-4 * math.exp(x / 0.005), x, x, x))
    with pytest.raises(ModelError, match="the fit of id leaves"):
        lna.read_expansion(tmp_path, 0.6, 0.3, 0.0)


# GATE RESISTANCE

def lna_point(**changes):
    return dataclasses.replace(design.load(CASES / "lna_point.toml").lna, **changes)


def test_gate_resistance_of_48_fingers_of_5_um():
    # 48.2*5/(12*0.35*48) + 152/96 = 1.195 + 1.583 ohm
    assert lna.gate_resistance(lna_point()) == pytest.approx(2.779, abs=0.001)


def test_gate_resistance_halves_with_twice_the_fingers():
    assert lna.gate_resistance(lna_point(m1_fingers=96)) == pytest.approx(lna.gate_resistance(lna_point()) / 2)


@pytest.mark.parametrize("changes, word", [
    ({"m1_finger_width_um": 0.41}, "m1_finger_width_um"),
    ({"m2_length_um": 0.34}, "m2_length_um"),
    ({"mirror_fingers": 3}, "mirror ratio"),
    ({"m1_fingers": 0}, "m1_fingers"),
    ({"rl_ohm": 0.0}, "rl_ohm"),
])
def test_bad_lna_point_is_refused(changes, word):
    with pytest.raises(DesignError, match=word):
        lna_point(**changes)


def test_edges_of_the_lna_point_are_accepted():
    lna_point(m1_finger_width_um=0.42, m2_length_um=0.35, mirror_fingers=2)
    with pytest.raises(DesignError, match="mirror ratio"):
        lna_point(m1_fingers=39, mirror_fingers=2)
    lna_point(m1_fingers=40, mirror_fingers=2)


# PACKAGE CASES

# package, Lg factor and Ls factor of every case
EXPECTED_CASES = {
    "nominal": ("nominal", 1.0, 1.0),
    "stack_high": ("long", 1.02, 0.98),
    "stack_low": ("short", 0.98, 1.02),
    "package_short": ("short", 1.0, 1.0),
    "package_long": ("long", 1.0, 1.0),
    "lg_high": ("nominal", 1.02, 1.0),
    "lg_low": ("nominal", 0.98, 1.0),
    "ls_high": ("nominal", 1.0, 1.02),
    "ls_low": ("nominal", 1.0, 0.98),
}
STAND_IN_MATCH = lna.Match(lg_nh=27.0, ls_nh=2.0, cb_pf=22.0, cex_pf=0.0)


def stand_in_state():
    """M1 and M2 with only gm and Cgs, and kit figures that are flat in length and voltage."""
    m1 = (*transistor(20e-3, 0.3e-12), 0.0)
    m2 = (*transistor(20e-3), 0.0)
    mirror = (np.zeros((4, 4)), np.zeros((4, 4)), 0.0)
    bias = lna.Bias(corner="tt", temp_k=300.15, vdd=1.2, id_a=0.5e-3, vgs1=0.5, vx=0.4, vout=1.0, v_deg=0.01,
                    vgs_mirror=0.51, iref_a=10e-6, rl_ohm=400.0, m1=m1, m2=m2, mirror=mirror, gm1=20e-3,
                    gm_id=20.0, ft_hz=10e9, cgs1=0.3e-12, cgd1=0.0, cgb1=0.0)
    kit = lna.Kit("tt", resistor={"rl": (0.0, 100.0, 1e-15, 1e-16), "rb": (0.0, 1000.0, 1e-15, 1e-16)},
                  mim=(2e-15, 0.0), esd={0.0: (1e-15, 1e-16, 1e-12), 1.0: (1e-15, 1e-16, 1e-12)})
    drawn = lna.Drawn(rl_length_um=4.0, rb_length_um=20.0, esd_in_um=5.0, esd_deg_um=5.0)
    return {"bias": bias, "kit": kit, "kit_tt": kit, "drawn": drawn}


def inductance_nh(net, a, b):
    """The inductor that is the only branch between a and b."""
    nodes = {net.node(a), net.node(b)}
    (function,) = [function for first, second, function, _ in net.branches if {first, second} == nodes]
    omega = 2 * math.pi * lna.F0_HZ
    return (1 / (1j * omega * function(omega))).real * 1e9


def test_search_holds_the_three_stacked_cases_only():
    assert lna.STACKS == {name: EXPECTED_CASES[name] for name in ("nominal", "stack_high", "stack_low")}
    rows, _ = lna.evaluate(lna_point(), {"tt": stand_in_state()}, STAND_IN_MATCH)
    assert set(rows) == {("tt", "nominal"), ("tt", "stack_high"), ("tt", "stack_low")}


def test_every_case_is_one_of_the_crossings():
    assert {name: pytest.approx(values) for name, values in lna.CASES.items()} == EXPECTED_CASES


@pytest.mark.parametrize("case", EXPECTED_CASES)
def test_case_reaches_the_network(case):
    package, lg_factor, ls_factor = EXPECTED_CASES[case]
    parts = lna.PACKAGES[package]
    net, _ = lna.build(lna_point(), stand_in_state(), STAND_IN_MATCH, case)
    assert inductance_nh(net, "cb_out", "lg_mid") == pytest.approx(27.0 * lg_factor, rel=1e-9)
    assert inductance_nh(net, "deg_land", "ls_mid") == pytest.approx(2.0 * ls_factor, rel=1e-9)
    assert inductance_nh(net, "rf_land", "rf_in_bond") == pytest.approx(parts.bond_nh, rel=1e-9)
    assert inductance_nh(net, "deg_land", "rf_deg_bond") == pytest.approx(parts.bond_nh, rel=1e-9)
    assert inductance_nh(net, "vss", "downbond") == pytest.approx(parts.downbond_nh, rel=1e-9)


@pytest.mark.parametrize("case", [name for name in EXPECTED_CASES if name != "nominal"])
def test_case_moves_the_match_and_the_noise_figure(case):
    point, state = lna_point(), stand_in_state()
    nominal = lna.response(point, state, STAND_IN_MATCH, lna.F0_HZ, rg_ohm=2.0)
    moved = lna.response(point, state, STAND_IN_MATCH, lna.F0_HZ, case=case, rg_ohm=2.0)
    assert moved["nf_db"] != pytest.approx(nominal["nf_db"], abs=1e-9)
    assert lna.match_figures(point, state, STAND_IN_MATCH, case)["zin"] != pytest.approx(
        lna.match_figures(point, state, STAND_IN_MATCH)["zin"], abs=1e-9)


def test_unknown_case_is_refused():
    message = "no package case 'package_medium'; the cases are nominal, stack_high"
    with pytest.raises(ModelError, match=message):
        STAND_IN_MATCH.stacked("package_medium")
    with pytest.raises(ModelError, match=message):
        lna.response(lna_point(), stand_in_state(), STAND_IN_MATCH, lna.F0_HZ, case="package_medium")


# INPUT NETWORK AGAINST HAND CALCULATIONS

# a package of a few fH and micro-ohms, so that the input is the textbook series network
BARE_PACKAGE = lna.Package(bond_nh=1e-6, bond_ohm=1e-6, lead_pf=0.0, pad_pf=0.0, downbond_nh=1e-6,
                           downbond_ohm=1e-6)


def bare_state(m2_cgs=0.0):
    """M1 with gm and Cgs only, no ESD, a 1 Tohm RB and a diode of 1 mS for the mirror."""
    state = stand_in_state()
    m2 = (*transistor(20e-3, m2_cgs), 0.0)
    bias = dataclasses.replace(state["bias"], m2=m2, mirror=(*transistor(1e-3), 0.0))
    kit = lna.Kit("tt", resistor={"rl": (0.0, 100.0, 0.0, 0.0), "rb": (1e12, 0.0, 0.0, 0.0)},
                  mim=(2e-15, 0.0), esd={0.0: (0.0, 0.0, 0.0), 1.0: (0.0, 0.0, 0.0)})
    return {**state, "bias": bias, "kit": kit, "kit_tt": kit}


def test_input_is_the_series_network_of_the_hand_calculation(monkeypatch):
    """Zin = 1/(jwCb) + jw(Lg + Ls) + RLg + RLs + 1/(jwCgs) + gm*(jwLs + RLs)/(jwCgs), with each
    loss w0*L/Q at 915 MHz."""
    monkeypatch.setitem(lna.PACKAGES, "nominal", BARE_PACKAGE)
    point = lna_point(cwire_ff=0.0)
    gm, cgs = 20e-3, 0.3e-12
    lg, ls, cb = 27e-9, 2e-9, 22e-12
    omega0 = 2 * math.pi * lna.F0_HZ
    for frequency in (902e6, 915e6, 928e6):
        omega = 2 * math.pi * frequency
        degeneration = 1j * omega * ls + omega0 * ls / lna.Q
        expected = (1 / (1j * omega * cb) + 1j * omega * lg + omega0 * lg / lna.Q + 1 / (1j * omega * cgs)
                    + degeneration + gm * degeneration / (1j * omega * cgs))
        found = lna.zin(point, bare_state(), STAND_IN_MATCH, frequency)
        assert found == pytest.approx(expected, abs=1e-3)
    # 133.33 ohm of gm*Ls/Cgs and 4.17 ohm of loss; 166.72 ohm of Lg and Ls against 579.80 ohm of
    # Cgs, 7.91 ohm of Cb and 3.33 ohm of gm*RLs/(w*Cgs)
    at_f0 = lna.zin(point, bare_state(), STAND_IN_MATCH, lna.F0_HZ)
    assert at_f0.real == pytest.approx(137.50, abs=0.01)
    assert at_f0.imag == pytest.approx(-424.31, abs=0.01)


def test_cascode_gate_is_held_by_the_decoupling_mim(monkeypatch):
    """Into M2's source, with its gate on Cd: Y = (gm2 + jwCgs2)*Cd/(Cgs2 + Cd), and gm2 + jwCgs2
    with the gate at AC ground."""
    monkeypatch.setitem(lna.PACKAGES, "nominal", BARE_PACKAGE)
    gm2, cgs2 = 20e-3, 0.3e-12
    state = bare_state(m2_cgs=cgs2)
    decoupling = lna.mim_at(state["kit"], state["kit_tt"], lna.DECOUPLING_FF * 1e-3)
    assert decoupling == pytest.approx(2e-12, rel=1e-12)
    net, _ = lna.build(lna_point(), state, STAND_IN_MATCH)
    omega = 2 * math.pi * lna.F0_HZ
    (voltages,) = net.solve(omega, {"cascode": 1.0})
    found = 1 / voltages.across("cascode", "vss")
    expected = (gm2 + 1j * omega * cgs2) * decoupling / (cgs2 + decoupling)
    assert found == pytest.approx(expected, rel=1e-6)
    assert abs(found - (gm2 + 1j * omega * cgs2)) > 0.1 * abs(expected)


def test_schematic_match_drops_only_the_gate_wiring():
    point, state = lna_point(cwire_ff=20.0), stand_in_state()
    schematic = lna.schematic_match(point, state, STAND_IN_MATCH)
    bare = lna.match_figures(lna_point(cwire_ff=0.0), state, STAND_IN_MATCH)
    wired = lna.match_figures(point, state, STAND_IN_MATCH)
    assert schematic == bare
    assert schematic["zin"][915] != pytest.approx(wired["zin"][915], abs=0.1)
    assert lna.schematic_match(lna_point(cwire_ff=0.0), state, STAND_IN_MATCH) == bare


def test_gate_wiring_makes_the_input_less_capacitive():
    """20 fF across the gate raises the reactance at 915 MHz, by 6.2 ohm at tt for the point of
    commit 53c4142 with the full tables."""
    state = stand_in_state()
    bare = lna.zin(lna_point(cwire_ff=0.0), state, STAND_IN_MATCH, lna.F0_HZ)
    wired = lna.zin(lna_point(cwire_ff=20.0), state, STAND_IN_MATCH, lna.F0_HZ)
    assert wired.imag > bare.imag


@pytest.mark.parametrize("factor, kept", ((1.001, True), (0.999, False)))
def test_cb_a_little_under_its_range_is_taken_at_the_range_end(factor, kept):
    state, point = stand_in_state(), lna_point()
    omega = 2 * math.pi * lna.F0_HZ
    cb_exact = lna.CB_RANGE_PF[0] / lna.CB_STRETCH * factor * 1e-12
    base = lna.zin(point, state, lna.Match(27.0, 2.0, 1e6, 0.0), lna.F0_HZ).imag
    lg_nh = 27.0 + (1 / (omega * cb_exact) - base) / omega * 1e9
    match = lna._refit(point, state, lg_nh, 2.0)
    assert (match is not None) is kept
    if kept:
        assert match.cb_pf == lna.CB_RANGE_PF[0]
        assert match.cex_pf == 0.0
