import math
from typing import NamedTuple

import numpy as np
import scipy.signal

from railamp.measure import MeasureError, unity_crossings, unwrapped_phase_deg
from railamp.model.network import Network

BOLTZMANN = 1.380649e-23


class Half(NamedTuple):
    """One split-length half of the stage-1 pair: top device in saturation, bottom in triode.

    The standing current of the top device is sunk at the split node and
    sourced into the drain node, so each half also holds that sink and source.
    """

    gm_top: float
    gmbs_top: float
    gds_top: float
    gm_bottom: float
    gmbs_bottom: float
    gds_bottom: float
    gm_sink: float
    g_sink: float
    gm_source: float
    g_source: float
    c_split: float

    @property
    def gs_top(self):
        return self.gm_top + self.gmbs_top + self.gds_top

    @property
    def g_bottom(self):
        return self.gds_bottom

    # the sink is a third path out of the split node, beside the top and bottom devices
    @property
    def ratio_a(self):
        return self.gs_top / (self.gs_top + self.g_bottom + self.g_sink)

    @property
    def r_a(self):
        return 1 / (self.gs_top + self.g_bottom + self.g_sink)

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
    # stage 3, with gn apart from the bypass branch
    gm3p: float
    gm3n: float
    gn_45_hz: float  # where gn lags gp by 45 degrees in the stage-3 run
    gm_float: float
    float_pole_hz: float
    g_gn: float
    c_gn: float
    rfs: float
    cfs: float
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

    @property
    def gn_gain(self):
        return self.gm_float / self.g_gn

    @property
    def mirror_pole_hz(self):
        return (self.g_mirror + self.half_p.g_source) / (2 * math.pi * self.c_out1d)


NODES = (
    "inp", "inn", "gate", "tail", "fb_p", "fb_n", "out1d", "out1", "x2", "n1", "n2", "gp", "float", "nfs", "gn",
    "out", "src",
)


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
        net.conductance(split, None, half.g_sink)
        net.conductance(drain, None, half.g_source)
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

    # stage 3: the nfet gate gn follows gp through the floating source and Cfs + Rfs;
    # gp's own load of both is in c2 and g2, read with gn following, so Cfs loads only nfs here
    net.lag("float", "gp", None, 1.0, p.float_pole_hz)
    net.transconductance(None, "gn", "float", None, p.gm_float)
    net.conductance("gn", None, p.g_gn)
    net.capacitance("gn", None, p.c_gn)
    net.transcapacitance("nfs", None, "nfs", "gp", p.cfs)
    net.conductance("nfs", "gn", 1 / p.rfs)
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


def gn_pole_hz(p, crossover_hz):
    """Pole of gn against which the crossover is judged.

    The bypass makes gn / gp a pole and a zero close together near the loop
    band and poles far above it, so no single pole stands for it. Two readings agree for a one-pole
    gn: the frequency where gn lags gp by 45 degrees, and the pole whose lag at
    the crossover equals that of gn. The lower one is taken, and the second
    counts only where gn lags at the crossover.
    """
    lag = gn_lag_deg(p, crossover_hz)
    if lag <= 0:
        return p.gn_45_hz
    if lag >= 90:
        raise MeasureError(f"gn lags gp by {lag:.3g} degrees at the crossover, more than any one pole does")
    return min(p.gn_45_hz, crossover_hz / math.tan(math.radians(lag)))


def gn_lag_deg(p, frequency_hz):
    """Lag of gn behind gp at frequency_hz against its phase at DC, from the model."""
    net = amplifier(p, loop_break=True)
    net.drive("gate", 1.0)
    voltages = net.solve([0.0, frequency_hz])
    follow = voltages[:, net.node("gn")] / voltages[:, net.node("gp")]
    return float(-np.degrees(np.angle(follow[1] / follow[0])))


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
