import math
from typing import NamedTuple

import numpy as np
import scipy.signal

from railamp.measure import MeasureError, unity_crossings, unwrapped_phase_deg
from railamp.model.network import Network

BOLTZMANN = 1.380649e-23


class Half(NamedTuple):
    """One split-length half of the stage-1 pair: top device in saturation, bottom in triode."""

    gm_top: float
    gmbs_top: float
    gds_top: float
    gm_bottom: float
    gmbs_bottom: float
    gds_bottom: float
    c_split: float

    @property
    def gs_top(self):
        return self.gm_top + self.gmbs_top + self.gds_top

    @property
    def g_bottom(self):
        return self.gds_bottom

    @property
    def ratio_a(self):
        return self.gs_top / (self.gs_top + self.g_bottom)

    @property
    def r_a(self):
        return 1 / (self.gs_top + self.g_bottom)

    @property
    def gm(self):
        return self.gm_top * (1 - self.ratio_a) + self.gm_bottom * self.ratio_a


class Parameters(NamedTuple):
    # stage 1
    half_p: Half
    half_n: Half
    g_tail: float
    c_tail: float
    g_mirror: float  # diode gm + gds at out1d
    gm_mirror: float
    c_out1d: float
    g1: float
    c1: float
    c_inn: float
    # stage 2
    gm2: float
    mirror2_pole_hz: float
    g2: float
    c2: float
    # stage 3 and the gn pole
    gm3p: float
    gm3n: float
    gn_gain: float
    gn_pole_hz: float
    g3: float
    c3: float
    # compensation
    rc1: float
    cc1: float
    rc2: float
    cc2: float
    # testbench
    rf: float
    rin: float
    cload: float
    # node capacitances of the drawn core, from the extracted netlist
    wiring: tuple = ()
    # noise current densities at 1 MHz, A2/Hz, into out1, gp and out
    noise1: float = 0.0
    noise2: float = 0.0
    noise3: float = 0.0


NODES = ("inp", "inn", "gate", "tail", "fb_p", "fb_n", "out1d", "out1", "x2", "n1", "n2", "gp", "gn", "out", "src")


def amplifier(p, loop_break=False):
    """Nodal equations of the amplifier in its gain of -1 testbench.

    With loop_break the stage-1 inn gate is the node `gate`, driven apart from
    the feedback node `inn`, which keeps the gate capacitance.
    """
    net = Network(NODES)
    gate = "gate" if loop_break else "inn"
    if not loop_break:
        net.conductance("gate", None, 1.0)

    # testbench: source, Rin and Rf at inn, load
    net.conductance("src", "inn", 1 / p.rin)
    net.conductance("inn", "out", 1 / p.rf)
    net.capacitance("inn", None, p.c_inn)
    net.capacitance("out", None, p.cload)

    # stage 1: the inp half into out1d, the inn half into out1
    for half, plus, split, drain in ((p.half_p, "inp", "fb_p", "out1d"), (p.half_n, gate, "fb_n", "out1")):
        net.transconductance(drain, split, plus, split, half.gm_top)
        net.transconductance(drain, split, None, split, half.gmbs_top)
        net.conductance(drain, split, half.gds_top)
        net.transconductance(split, "tail", plus, "tail", half.gm_bottom)
        net.transconductance(split, "tail", None, "tail", half.gmbs_bottom)
        net.conductance(split, "tail", half.gds_bottom)
        net.capacitance(split, None, half.c_split)
    net.conductance("tail", None, p.g_tail)
    net.capacitance("tail", None, p.c_tail)

    # stage-1 mirror
    net.conductance("out1d", None, p.g_mirror)
    net.capacitance("out1d", None, p.c_out1d)
    net.transconductance("out1", None, "out1d", None, p.gm_mirror)
    net.conductance("out1", None, p.g1)
    net.capacitance("out1", None, p.c1)

    # stage 2, inverting into gp: half the current directly, half through its mirror
    net.lag("x2", "out1", "out1d", 1.0, p.mirror2_pole_hz)
    net.transconductance("gp", None, "out1", "out1d", p.gm2 / 2)
    net.transconductance("gp", None, "x2", None, p.gm2 / 2)
    net.conductance("gp", None, p.g2)
    net.capacitance("gp", None, p.c2)

    # stage 3: the nfet gate gn follows gp through the floating source
    net.lag("gn", "gp", None, p.gn_gain, p.gn_pole_hz)
    net.transconductance("out", None, "gp", None, p.gm3p)
    net.transconductance("out", None, "gn", None, p.gm3n)
    net.conductance("out", None, p.g3)
    net.capacitance("out", None, p.c3)

    # outer branch out-Rc1-Cc1-fb_p and inner branch gp-Rc2-Cc2-fb_n
    net.conductance("out", "n1", 1 / p.rc1)
    net.capacitance("n1", "fb_p", p.cc1)
    net.conductance("gp", "n2", 1 / p.rc2)
    net.capacitance("n2", "fb_n", p.cc2)

    # drawn wiring
    for first, second, value in p.wiring:
        net.capacitance(first, second, value)

    net.drive("inp", 0.0)
    net.drive("src", 0.0)
    return net


def open_loop(p, frequency_hz):
    """A = v(out) / (v(inp) - v(inn)) in the closed gain of -1 loop, as the ac testbench reads it."""
    net = amplifier(p)
    net.drive("src", 1.0)
    voltages = net.solve(frequency_hz)
    return voltages[:, net.node("out")] / -voltages[:, net.node("inn")]


def loop_gain(p, frequency_hz):
    net = amplifier(p, loop_break=True)
    net.drive("gate", 1.0)
    return -net.response("inn", frequency_hz)


def open_loop_rational(p):
    """Poles and zeros of v(out) / v(gate) with the loop broken at the inn gate."""
    net = amplifier(p, loop_break=True)
    net.drive("gate", -1.0)
    return net.rational("out")


def closed_loop_rational(p):
    net = amplifier(p)
    net.drive("src", 1.0)
    return net.rational("out")


class Prediction(NamedTuple):
    dc_gain_db: float
    ugf_hz: float
    pm_deg: float
    crossover_hz: float
    settle_ns: float  # None when the step has not settled by the end of its window


def crossings(frequency, response, name):
    found = unity_crossings(frequency, np.abs(response), unwrapped_phase_deg(response))
    if not found:
        raise MeasureError(f"{name} does not cross unity between {frequency[0]:g} Hz and {frequency[-1]:g} Hz")
    return found


def settling_ns(rational, step=0.4, band=1e-3, window=3e-6, points=30001):
    """Time for a linear closed loop to stay within band of a step at its output, or None."""
    zeros, poles = 2 * np.pi * rational.zeros, 2 * np.pi * rational.poles
    factor = rational.gain * np.prod(-poles) / np.prod(-zeros)
    system = scipy.signal.lti(zeros, poles, factor.real)
    time = np.linspace(0, window, points)
    _, output = system.step(T=time)
    output = output * step
    final = rational.gain * step
    outside = np.nonzero(np.abs(output - final) > band * abs(final))[0]
    if outside.size and outside[-1] == points - 1:
        return None
    return 0.0 if not outside.size else float(time[outside[-1] + 1] * 1e9)


def predict(p, frequency_hz):
    gain = open_loop(p, frequency_hz)
    ugf_hz = crossings(frequency_hz, gain, "the model's open-loop gain")[0][0]

    # the margin is taken at the crossing of least phase, as the loop testbench takes it
    loop = crossings(frequency_hz, loop_gain(p, frequency_hz), "the model's loop gain")
    return Prediction(
        dc_gain_db=20 * math.log10(abs(gain[0])),
        ugf_hz=ugf_hz,
        pm_deg=180 + min(phase for _, phase in loop),
        crossover_hz=loop[0][0],
        settle_ns=settling_ns(closed_loop_rational(p)),
    )


def input_noise(p, frequency_hz=1e6):
    """Input-referred noise density at inp, V/rtHz, of the amplifier's own devices."""
    sources = (("out1", p.noise1), ("gp", p.noise2), ("out", p.noise3))
    output = 0.0
    for node, density in sources:
        net = amplifier(p)
        net.b[net.node(node)] = -1.0
        output += density * abs(net.response("out", frequency_hz)[0]) ** 2
    net = amplifier(p)
    net.drive("inp", 1.0)
    gain = abs(net.response("out", frequency_hz)[0])
    return math.sqrt(output) / gain
