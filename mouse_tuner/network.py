"""Nodal analysis of small linear networks, their noise, and third-order products by a Volterra series."""

import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from .spectrum import BOLTZMANN, noise_figure_db as _figure


class NetworkError(Exception):
    pass


class Network:
    """A small linear network solved by nodal analysis. Node "0" is the board ground."""

    def __init__(self):
        self.names = []
        self.branches = []  # (a, b, admittance(omega), noise current density or 0)
        self.devices = []  # (nodes d g s b, G, C, drain noise density)

    def node(self, name):
        if name == "0":
            return None
        if name not in self.names:
            self.names.append(name)
        return self.names.index(name)

    def admittance(self, a, b, function, noise=0.0):
        self.branches.append((self.node(a), self.node(b), function, noise))

    def resistor(self, a, b, ohm, temp_k=None):
        if ohm <= 0:
            raise NetworkError(f"a resistor of {ohm} ohm between {a} and {b}")
        noise = 4 * BOLTZMANN * temp_k / ohm if temp_k is not None else 0.0
        self.admittance(a, b, lambda omega, value=1 / ohm: value, noise)

    def capacitor(self, a, b, farad):
        if farad < 0:
            raise NetworkError(f"a capacitor of {farad} F between {a} and {b}")
        self.admittance(a, b, lambda omega, value=farad: 1j * omega * value)

    def inductor(self, a, b, henry):
        if henry <= 0:
            raise NetworkError(f"an inductor of {henry} H between {a} and {b}")
        self.admittance(a, b, lambda omega, value=henry: 1 / (1j * omega * value))

    def device(self, d, g, s, b, conductance, capacitance, noise=0.0):
        nodes = tuple(self.node(name) for name in (d, g, s, b))
        self.devices.append((nodes, np.asarray(conductance), np.asarray(capacitance), noise))

    def matrix(self, omega):
        size = len(self.names)
        y = np.zeros((size, size), dtype=complex)
        for a, b, function, _ in self.branches:
            value = function(omega)
            for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if row is not None and column is not None:
                    y[row, column] += sign * value
        for nodes, conductance, capacitance, _ in self.devices:
            block = conductance + 1j * omega * capacitance
            for i, row in enumerate(nodes):
                for j, column in enumerate(nodes):
                    if row is not None and column is not None:
                        y[row, column] += block[i, j]
        return y

    def vector(self, currents):
        """Injections {node: current into it} as a right-hand side."""
        rhs = np.zeros(len(self.names), dtype=complex)
        for name, current in currents.items():
            index = self.node(name)
            if index is not None:
                rhs[index] += current
        return rhs

    def solve(self, omega, *injections):
        y = self.matrix(omega)
        rhs = np.column_stack([self.vector(currents) for currents in injections])
        try:
            voltages = np.linalg.solve(y, rhs)
        except np.linalg.LinAlgError:
            raise NetworkError("the network is singular (a node with no path to ground)") from None
        return [Voltages(self, voltages[:, column]) for column in range(len(injections))]

    def noise_injections(self):
        sources = []
        for a, b, _, noise in self.branches:
            if noise:
                sources.append((a, b, noise))
        for (d, _, s, _), _, _, noise in self.devices:
            if noise:
                sources.append((d, s, noise))
        injections = []
        for a, b, _ in sources:
            rhs = {}
            if a is not None:
                rhs[self.names[a]] = 1.0
            if b is not None:
                rhs[self.names[b]] = rhs.get(self.names[b], 0.0) - 1.0
            injections.append(rhs)
        return injections, [noise for _, _, noise in sources]


class Voltages:
    def __init__(self, network, values):
        self.network = network
        self.values = values

    def __getitem__(self, name):
        index = self.network.node(name)
        return 0j if index is None else complex(self.values[index])

    def across(self, a, b):
        return self[a] - self[b]



def noise_figure_db(net, omega, drive, output, source_ohm=50.0):
    """Noise figure against a source at 290 K, whose own resistor is noiseless in the network.

    drive is the injection of a unit EMF (its Norton current), output a pair of nodes.
    """
    injections, densities = net.noise_injections()
    solved = net.solve(omega, drive, *injections)
    gain = solved[0].across(*output)
    if gain == 0:
        raise NetworkError("no signal reaches the output")
    added = sum(abs(v.across(*output)) ** 2 * density for v, density in zip(solved[1:], densities))
    return _figure(math.sqrt(added), gain, source_ohm), solved[0]


# THIRD ORDER

@dataclass(frozen=True)
class Nonlinear:
    """A current, or a charge, from node pos to node neg: a polynomial of orders 2 and 3 in the
    controlling voltages, added to the linear network. terms maps exponents to coefficients."""
    pos: str
    neg: str
    controls: tuple  # each a dict of node weights
    terms: dict = field(hash=False)
    charge: bool = False

    def scale(self, frequency):
        return 2j * math.pi * frequency if self.charge else 1.0


def _mix(element, components, order, target):
    """Phasor of the element's polynomial at frequency index target, from terms of that signal order.

    Each factor of a monomial takes one component (control phasors, order, frequency index) or its
    conjugate at the negative frequency. A real signal is (X e^jwt + X* e^-jwt)/2, so each factor
    carries a half and the phasor is twice the coefficient of the exponential.
    """
    choices = []
    for values, size, (main, other) in components:
        choices += [(values, size, (main, other)), (np.conj(values), size, (-main, -other))]
    total = 0j
    for exponents, coefficient in element.terms.items():
        factors = [index for index, power in enumerate(exponents) for _ in range(power)]
        if not 2 <= len(factors) <= 3 or coefficient == 0:
            continue
        for picks in itertools.product(choices, repeat=len(factors)):
            if sum(pick[1] for pick in picks) != order:
                continue
            if (sum(pick[2][0] for pick in picks), sum(pick[2][1] for pick in picks)) != target:
                continue
            product = coefficient
            for control, pick in zip(factors, picks):
                product *= pick[0][control] / 2
            total += product
    return 2 * total


def third_order(net, drive, elements, output, f_main, f_other, amplitude):
    """Fundamental at f_main and the product at 2*f_main - f_other at the output, as phasors.

    The second-order currents of every element at 2*f_main and at f_main - f_other are fed back
    through the network, and mix again with the fundamental in every element (a Volterra series
    to third order). Negative frequencies are solved as they are, since every admittance of the
    network is written for any real omega.
    """
    def solve(frequency):
        injections = [{element.pos: -1.0, element.neg: 1.0} for element in elements]
        return net.solve(2 * math.pi * frequency, drive, *injections)

    def controlling(element, voltages):
        return np.array([sum(weight * voltages[node] for node, weight in control.items())
                         for control in element.controls])

    def components(element, second=()):
        found = [(controlling(element, main) * amplitude, 1, (1, 0)),
                 (controlling(element, other) * amplitude, 1, (0, 1))]
        return found + [(controlling(element, voltages), 2, target) for voltages, target in second]

    main, other = solve(f_main)[0], solve(f_other)[0]

    # second order at 2*f_main and f_main - f_other
    second = []
    for target in ((2, 0), (1, -1)):
        frequency = target[0] * f_main + target[1] * f_other
        values = np.zeros(len(net.names), dtype=complex)
        for element, response in zip(elements, solve(frequency)[1:]):
            values = values + response.values * element.scale(frequency) * _mix(element, components(element), 2, target)
        second.append((Voltages(net, values), target))

    # product at 2*f_main - f_other
    frequency = 2 * f_main - f_other
    product = 0j
    for element, response in zip(elements, solve(frequency)[1:]):
        current = element.scale(frequency) * _mix(element, components(element, second), 3, (2, -1))
        product += response.across(*output) * current
    return main.across(*output) * amplitude, product
