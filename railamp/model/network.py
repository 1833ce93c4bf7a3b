from typing import NamedTuple

import numpy as np
import scipy.linalg

from railamp.measure import MeasureError

# roots of the generalised eigenproblem above this many rad/s are the infinite
# ones of a singular capacitance matrix
INFINITE = 1e14


class Rational(NamedTuple):
    gain: float
    poles: np.ndarray
    zeros: np.ndarray

    def __call__(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        value = np.full(s.shape, self.gain, dtype=complex)
        for zero in self.zeros:
            value *= 1 - s / (2 * np.pi * zero)
        for pole in self.poles:
            value /= 1 - s / (2 * np.pi * pole)
        return value


class Network:
    """Small-signal nodal equations (G + sC) v = b of a linearised circuit.

    Currents are written as leaving a node. A driven node holds a fixed
    voltage in place of its current law.
    """

    def __init__(self, nodes):
        if len(set(nodes)) != len(nodes):
            raise MeasureError(f"node names repeat: {nodes}")
        self.index = {name: number for number, name in enumerate(nodes)}
        size = len(nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.b = np.zeros(size)
        self.driven = set()

    def node(self, name):
        if name is None:
            return None
        if name not in self.index:
            raise MeasureError(f"no node {name!r} in the network")
        return self.index[name]

    def _stamp(self, matrix, row, column, value):
        if row is not None and column is not None:
            matrix[row, column] += value

    def admittance(self, matrix, first, second, value):
        if not np.isfinite(value):
            raise MeasureError(f"element between {first} and {second} is not finite: {value}")
        one, two = self.node(first), self.node(second)
        self._stamp(matrix, one, one, value)
        self._stamp(matrix, two, two, value)
        self._stamp(matrix, one, two, -value)
        self._stamp(matrix, two, one, -value)

    def conductance(self, first, second, value):
        self.admittance(self.g, first, second, value)

    def capacitance(self, first, second, value):
        self.admittance(self.c, first, second, value)

    def transconductance(self, source, sink, plus, minus, value):
        """Current value * (v(plus) - v(minus)) leaving node source and entering node sink."""
        self._controlled(self.g, source, sink, plus, minus, value)

    def transcapacitance(self, source, sink, plus, minus, value):
        """Current value * d/dt (v(plus) - v(minus)) leaving node source and entering node sink."""
        self._controlled(self.c, source, sink, plus, minus, value)

    def _controlled(self, matrix, source, sink, plus, minus, value):
        if not np.isfinite(value):
            raise MeasureError(f"controlled source into {source} is not finite: {value}")
        for row, sign in ((self.node(source), 1), (self.node(sink), -1)):
            for column, polarity in ((self.node(plus), 1), (self.node(minus), -1)):
                self._stamp(matrix, row, column, sign * polarity * value)

    def lag(self, node, plus, minus, gain, pole_hz):
        """Node that follows gain * (v(plus) - v(minus)) through one pole, loading nothing."""
        if not (np.isfinite(gain) and pole_hz > 0):
            raise MeasureError(f"lag at {node} needs a finite gain and a positive pole, not {gain} and {pole_hz} Hz")
        row = self.node(node)
        self.g[row, :] = 0
        self.c[row, :] = 0
        self.g[row, row] = 1
        self.c[row, row] = 1 / (2 * np.pi * pole_hz)
        for column, polarity in ((self.node(plus), 1), (self.node(minus), -1)):
            if column is not None:
                self.g[row, column] -= polarity * gain

    def drive(self, node, value=1.0):
        row = self.node(node)
        self.g[row, :] = 0
        self.c[row, :] = 0
        self.g[row, row] = 1
        self.b[row] = value
        self.driven.add(node)

    def solve(self, frequency_hz):
        """Node voltages at each frequency, one column a node."""
        frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        voltages = np.empty((frequency_hz.size, len(self.index)), dtype=complex)
        for number, frequency in enumerate(frequency_hz):
            matrix = self.g + 2j * np.pi * frequency * self.c
            try:
                voltages[number] = np.linalg.solve(matrix, self.b)
            except np.linalg.LinAlgError:
                raise MeasureError(f"nodal equations are singular at {frequency:g} Hz") from None
        return voltages

    def response(self, output, frequency_hz):
        return self.solve(frequency_hz)[:, self.node(output)]

    def rational(self, output):
        """Gain, poles and zeros (Hz) of v(output) for the driven sources."""
        size = len(self.index)
        poles = finite_roots(self.g, self.c)

        # zeros of the transfer function: roots of the bordered system
        out = self.node(output)
        g = np.zeros((size + 1, size + 1))
        c = np.zeros((size + 1, size + 1))
        g[:size, :size], c[:size, :size] = self.g, self.c
        g[:size, size] = -self.b
        g[size, out] = 1
        zeros = finite_roots(g, c)

        gain = float(np.real(self.response(output, 0.0)[0]))
        return Rational(gain, sort_roots(poles), sort_roots(zeros))


def finite_roots(g, c):
    """Finite s (as Hz) where det(G + sC) = 0."""
    values = scipy.linalg.eigvals(g, -c)
    finite = values[np.isfinite(values) & (np.abs(values) < INFINITE)]
    return finite / (2 * np.pi)


def sort_roots(roots):
    roots = np.asarray(roots, dtype=complex)
    roots = np.where(np.abs(roots.imag) < 1e-9 * np.abs(roots), roots.real + 0j, roots)
    return roots[np.argsort(np.abs(roots), kind="stable")]
