import numpy as np
import pytest

from railamp import measure
from railamp.measure import MeasureError, ProbeRun

BAND_RATIO = np.log(1000)


# step

def trapezoid(time, rise_start=1e-6, fall_start=3e-6, low=0.7, step=0.4, edge=2e-9):
    rising = np.clip((time - rise_start) / edge, 0, 1)
    falling = np.clip((time - fall_start) / edge, 0, 1)
    return low + step * (rising - falling)


def decay(time, start, tau, period=None):
    """Share of a step still to go, zero before start."""
    elapsed = np.maximum(time - start, 0)
    shape = np.exp(-elapsed / tau)
    if period is not None:
        shape *= np.cos(2 * np.pi * elapsed / period)
    return np.where(time >= start, shape, 1.0)


def inverted_output(time, fall_tau, rise_tau, period=None, step=0.4):
    rise_50 = 1e-6 + 1e-9
    fall_50 = 3e-6 + 1e-9
    falling = step * (1 - decay(time, rise_50, fall_tau, period))
    rising = step * (1 - decay(time, fall_50, rise_tau, period))
    return 1.1 - falling + rising


def exact_exit(tau, period, band=0.4e-3, step=0.4):
    """Last time a decaying cosine of amplitude step leaves the band, by bisection."""
    fine = np.arange(0, 20 * tau, period / 2000)
    outside = np.flatnonzero(step * np.exp(-fine / tau) * np.abs(np.cos(2 * np.pi * fine / period)) > band)
    low, high = fine[outside[-1]], fine[outside[-1] + 1]
    for _ in range(60):
        middle = (low + high) / 2
        value = step * np.exp(-middle / tau) * abs(np.cos(2 * np.pi * middle / period))
        low, high = (middle, high) if value > band else (low, middle)
    return low


TIME = np.arange(0, 5e-6, 0.05e-9)


@pytest.mark.parametrize("fall_tau, rise_tau", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_step_first_order_both_orders(fall_tau, rise_tau):
    figures = measure.step_figures(TIME, inverted_output(TIME, fall_tau, rise_tau), trapezoid(TIME))
    assert figures["settle_fall_ns"] == pytest.approx(fall_tau * BAND_RATIO * 1e9, rel=1e-3)
    assert figures["settle_rise_ns"] == pytest.approx(rise_tau * BAND_RATIO * 1e9, rel=1e-3)
    assert figures["settle_ns"] == pytest.approx(max(fall_tau, rise_tau) * BAND_RATIO * 1e9, rel=1e-3)
    assert figures["step_mv"] == pytest.approx(400, rel=1e-6)


def test_step_underdamped():
    tau, period = 40e-9, 50e-9
    figures = measure.step_figures(TIME, inverted_output(TIME, tau, tau, period), trapezoid(TIME))
    expected = exact_exit(tau, period) * 1e9
    assert figures["settle_fall_ns"] == pytest.approx(expected, rel=1e-3)
    assert figures["settle_rise_ns"] == pytest.approx(expected, rel=1e-3)


def test_step_band_follows_the_input_step():
    figures = measure.step_figures(
        TIME, inverted_output(TIME, 20e-9, 20e-9, step=0.2), trapezoid(TIME, step=0.2)
    )
    assert figures["settle_ns"] == pytest.approx(20 * BAND_RATIO, rel=1e-3)
    assert figures["step_mv"] == pytest.approx(200, rel=1e-6)


def test_step_input_behind_source_resistance():
    """The input overshoots by 0.5 mV at each edge, more than the band, and recovers."""
    kick = np.zeros_like(TIME)
    for start, sign in [(1e-6 + 1e-9, 1), (3e-6 + 1e-9, -1)]:
        after = TIME >= start
        kick[after] += sign * 0.5e-3 * np.exp(-(TIME[after] - start) / 50e-9)
    divider = 20e3 / (20e3 + 50)
    source = 0.7 + (trapezoid(TIME) - 0.7) * divider + kick
    figures = measure.step_figures(TIME, inverted_output(TIME, 10e-9, 30e-9), source)

    # the band is 0.1 % of the input's own step, 0.4 V * divider
    ratio = np.log(1000 / divider)
    assert figures["settle_fall_ns"] == pytest.approx(10 * ratio, rel=1e-3)
    assert figures["settle_rise_ns"] == pytest.approx(30 * ratio, rel=1e-3)


def test_step_not_settled():
    figures = measure.step_figures(TIME, inverted_output(TIME, 10e-9, 300e-9), trapezoid(TIME))
    assert figures["unsettled_edges"] == 1
    assert figures["settle_rise_ns"] > 900
    assert figures["settle_fall_ns"] < 100


def test_step_stuck_output_is_unsettled():
    stuck = np.full(TIME.size, 1.6)
    figures = measure.step_figures(TIME, stuck, trapezoid(TIME))
    assert figures["unsettled_edges"] == 2
    assert figures["settle_ns"] > 1900


def test_step_needs_two_edges():
    source = trapezoid(TIME, fall_start=1)
    output = 1.1 - 0.4 * (1 - decay(TIME, 1e-6 + 1e-9, 10e-9))
    with pytest.raises(MeasureError, match="two are needed"):
        measure.step_figures(TIME, output, source)


def test_step_output_that_does_not_invert_is_unsettled():
    output = 1.8 - inverted_output(TIME, 10e-9, 10e-9)
    figures = measure.step_figures(TIME, output, trapezoid(TIME))
    assert figures["unsettled_edges"] == 2


def test_step_rejects_garbled_arrays():
    output = inverted_output(TIME, 10e-9, 10e-9)
    output[1000] = np.nan
    with pytest.raises(MeasureError):
        measure.step_figures(TIME, output, trapezoid(TIME))
    with pytest.raises(MeasureError):
        measure.step_figures(TIME, output[:-1], trapezoid(TIME))


# ac

def two_pole(frequency, dc_gain, first_pole, second_pole):
    return dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def closed_loop_nodes(frequency, gain):
    """Node voltages of a gain of -1 loop around an amplifier of open-loop gain `gain`."""
    inp = 1e-3 * (1 + 0.3j) * np.ones_like(frequency)
    out = -1 / (1 + 2 / gain)
    return out, inp, inp - out / gain


def test_ac_two_pole():
    dc_gain, first_pole, second_pole = 10 ** (90 / 20), 300.0, 12e6
    frequency = np.logspace(-1, 9, 201)
    out, inp, inn = closed_loop_nodes(frequency, two_pole(frequency, dc_gain, first_pole, second_pole))
    figures = measure.ac_figures(frequency, out, inp, inn)

    # |A| = 1 is a quadratic in f squared
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole**2 + 1 / second_pole**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - dc_gain**2))) / (2 * a))
    phase = -np.degrees(np.arctan(unity / first_pole) + np.arctan(unity / second_pole))

    assert figures["dc_gain_db"] == pytest.approx(90, abs=1e-3)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert figures["ugf_phase_deg"] == pytest.approx(phase, abs=0.2)


def test_ac_needs_one_hertz():
    frequency = np.logspace(0.1, 9, 100)
    with pytest.raises(MeasureError, match="1 Hz"):
        measure.ac_figures(frequency, *closed_loop_nodes(frequency, two_pole(frequency, 1e4, 300, 12e6)))


def test_ac_needs_unity_crossing():
    frequency = np.logspace(0, 5, 100)
    with pytest.raises(MeasureError, match="never falls"):
        measure.ac_figures(frequency, *closed_loop_nodes(frequency, two_pole(frequency, 1e4, 300, 12e6)))


# loop

RIN, RF, RI, CI, CFB = 20e3, 20e3, 50e3, 0.3e-12, 0.2e-12
GM1, R1, C1 = 300e-6, 1e6, 200e-12
GM2, RO, CO = 2e-3, 30e3, 2e-12


def network(frequency, gm1=GM1, vprobe=0.0, iprobe=0.0, test_current=None):
    """Nodal solution of a two-stage amplifier in a gain of -1 loop, broken at inn.

    Returns v(inn), v(fb) and i(vprobe) (from fb through vprobe into inn). With
    test_current set, gm1 is replaced by that independent current into x and
    the probe is shorted, which gives Bode's return ratio of gm1.
    """
    fb, inn, x, out, branch = range(5)
    results = []
    for f in frequency:
        s = 2j * np.pi * f
        matrix = np.zeros((5, 5), dtype=complex)
        rhs = np.zeros(5, dtype=complex)

        def admittance(a, b, value):
            for node in (a, b):
                if node is not None:
                    matrix[node, node] += value
            if a is not None and b is not None:
                matrix[a, b] -= value
                matrix[b, a] -= value

        admittance(fb, None, 1 / RIN + s * CFB)
        admittance(fb, out, 1 / RF)
        admittance(inn, None, 1 / RI + s * CI)
        admittance(x, None, 1 / R1 + s * C1)
        admittance(out, None, 1 / RO + s * CO)

        # gm1 drives gm1 * (v(inp) - v(inn)) into x with inp at ground, and gm2 drives gm2 * v(x) into out
        if test_current is None:
            matrix[x, inn] += gm1
        else:
            rhs[x] += test_current
        matrix[out, x] -= GM2

        # vprobe from fb (+) to inn (-), and iprobe into inn
        matrix[fb, branch] += 1
        matrix[inn, branch] -= 1
        matrix[branch, fb] = 1
        matrix[branch, inn] = -1
        rhs[branch] = vprobe
        rhs[inn] += iprobe

        results.append(np.linalg.solve(matrix, rhs))
    results = np.array(results)
    return ProbeRun(results[:, inn], results[:, fb], results[:, branch])


FREQUENCY = np.logspace(0, 9, 181)


def test_loop_gain_is_the_return_ratio():
    voltage_run = network(FREQUENCY, vprobe=1)
    current_run = network(FREQUENCY, iprobe=1)
    measured = measure.loop_gain(voltage_run.inn, current_run.probe)

    control = -network(FREQUENCY, test_current=1).inn
    return_ratio = -GM1 * control
    np.testing.assert_allclose(measured, return_ratio, rtol=1e-9)

    # the loading at the break matters here, so voltage injection alone is far off
    voltage_only = -voltage_run.fb / voltage_run.inn
    assert abs(voltage_only[0] / return_ratio[0] - 1) > 0.1


def test_loop_figures_match_the_return_ratio():
    figures = measure.loop_figures(FREQUENCY, network(FREQUENCY, vprobe=1), network(FREQUENCY, iprobe=1))

    dense = np.logspace(0, 9, 9001)
    return_ratio = GM1 * network(dense, test_current=1).inn
    crossing = np.flatnonzero(np.abs(return_ratio) < 1)[0]
    margin = 180 + np.degrees(np.angle(return_ratio[crossing]))

    assert figures["t_dc_sign"] == 1
    assert figures["t_dc_db"] == pytest.approx(20 * np.log10(abs(return_ratio[0])), abs=1e-6)
    assert figures["crossover_mhz"] == pytest.approx(dense[crossing] / 1e6, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert 20 < figures["pm_deg"] < 90


def test_loop_positive_feedback_sign():
    figures = measure.loop_figures(
        FREQUENCY, network(FREQUENCY, gm1=-GM1, vprobe=1), network(FREQUENCY, gm1=-GM1, iprobe=1)
    )
    assert figures["t_dc_sign"] == -1
    assert figures["pm_deg"] < 0


def test_loop_rejects_swapped_runs_and_reversed_probe():
    voltage_run = network(FREQUENCY, vprobe=1)
    current_run = network(FREQUENCY, iprobe=1)
    with pytest.raises(MeasureError, match="swapped"):
        measure.loop_figures(FREQUENCY, current_run, voltage_run)
    reversed_probe = ProbeRun(voltage_run.fb, voltage_run.inn, -voltage_run.probe)
    with pytest.raises(MeasureError, match="orientation"):
        measure.loop_figures(FREQUENCY, reversed_probe, current_run)


def test_loop_never_reaches_one():
    weak = GM1 * 1e-6
    with pytest.raises(MeasureError, match="never reaches 1"):
        measure.loop_figures(
            FREQUENCY, network(FREQUENCY, gm1=weak, vprobe=1), network(FREQUENCY, gm1=weak, iprobe=1)
        )


def runs_for(gain):
    """Probe runs of an amplifier with no input current whose loop gain is `gain`."""
    inn = -1 / (1 + gain)
    ones = np.ones_like(gain)
    return ProbeRun(inn, inn + 1, 0 * ones), ProbeRun(ones, ones, -ones)


@pytest.mark.parametrize("first_margin, second_margin", [(30, 80), (80, 30)])
def test_loop_least_margin_over_crossings(first_margin, second_margin):
    decades = np.linspace(0, 7, 71)
    magnitude = 10 ** np.interp(decades, [0, 3, 4, 5, 7], [2, -0.5, 0.5, 0.5, -2])
    phase = np.interp(decades, [0, 2.4, 3.5, 5.4, 7], [0, first_margin - 180, -90, second_margin - 180, -200])
    gain = magnitude * np.exp(1j * np.radians(phase))
    figures = measure.loop_figures(10**decades, *runs_for(gain))

    # |T| falls through 1 at 10^2.4 Hz and 10^5.4 Hz
    least = min(first_margin, second_margin)
    crossing = 2.4 if first_margin < second_margin else 5.4
    assert figures["pm_deg"] == pytest.approx(least, abs=1e-6)
    assert figures["crossover_mhz"] == pytest.approx(10**crossing / 1e6, rel=1e-6)


# linearity

def linear_gain(vout, slope):
    return 0.5 * (1 + slope * (vout - 0.9))


POINTS = np.array([0.1, 0.2, 0.35, 0.6, 0.85, 0.95, 1.2, 1.42, 1.5])


@pytest.mark.parametrize("slope", [0.01, -0.01])
def test_linearity_known_slope(slope):
    vout = np.random.default_rng(3).permutation(POINTS)
    figures = measure.linearity_figures(vout, linear_gain(vout, slope), vdd=1.62)
    assert figures["gain_mid"] == pytest.approx(0.5, rel=1e-12)
    # worst point inside 0.2 V to 1.42 V is 0.2 V, 0.7 V from the middle
    assert figures["gain_error_pct"] == pytest.approx(100 * 0.01 * 0.7, rel=1e-9)


def test_linearity_worst_at_the_top():
    vout = np.concatenate([POINTS, [1.6, 1.78, 1.9]])
    figures = measure.linearity_figures(vout, linear_gain(vout, 0.01), vdd=1.98)
    # inside 0.2 V to 1.78 V the worst point is now 1.78 V, 0.88 V from the middle
    assert figures["gain_error_pct"] == pytest.approx(100 * 0.01 * 0.88, rel=1e-9)


def test_linearity_must_reach_both_ends():
    vout = POINTS[2:]
    with pytest.raises(MeasureError, match="short of"):
        measure.linearity_figures(vout, linear_gain(vout, 0.01), vdd=1.62)
    with pytest.raises(MeasureError, match="short of"):
        measure.linearity_figures(POINTS, linear_gain(POINTS, 0.01), vdd=1.8)


def test_linearity_rejects_signed_gain():
    with pytest.raises(MeasureError, match="positive"):
        measure.linearity_figures(POINTS, -linear_gain(POINTS, 0.01), vdd=1.62)


# noise

def noise_vectors(frequency):
    """Noise of an amplifier device and two bench resistors, shaped 1/sqrt(f), with their parts."""
    shape = np.sqrt(1e6 / frequency)
    parts = {
        "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt.id": 3e-9 * shape,
        "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": 4e-9 * shape,
        "onoise_r.xrf.x0.rbody_thermal": 6e-9 * shape,
        "onoise_r.xrf.x0.rbody_1overf": 0 * shape,
        "onoise_rin_thermal": 8e-9 * shape,
    }
    vectors = dict(parts)
    vectors["onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt"] = 5e-9 * shape
    vectors["onoise_r.xrf.x0.rbody"] = 6e-9 * shape
    vectors["onoise_rin"] = 8e-9 * shape
    vectors["onoise_spectrum"] = np.sqrt(5**2 + 6**2 + 8**2) * 1e-9 * shape
    return vectors


NOISE_FREQUENCY = np.logspace(3, 8, 8)
GAIN_FREQUENCY = np.logspace(3, 8, 11)
GAIN = 2.0 * np.ones(11) * np.exp(0.2j)
BENCH_DEVICES = ["xrf", "^rin$"]


def test_noise_leaves_out_bench_devices_and_parts():
    figures = measure.noise_figures(
        NOISE_FREQUENCY, noise_vectors(NOISE_FREQUENCY), GAIN_FREQUENCY, GAIN, BENCH_DEVICES
    )
    assert figures["vn_nv"] == pytest.approx(5 / 2, rel=1e-9)
    assert figures["vn_total_nv"] == pytest.approx(np.sqrt(125) / 2, rel=1e-9)


def test_noise_pattern_must_match_a_whole_device():
    for pattern in ["nomatch", "thermal", "^vin"]:
        with pytest.raises(MeasureError, match="matches no device"):
            measure.noise_figures(
                NOISE_FREQUENCY, noise_vectors(NOISE_FREQUENCY), GAIN_FREQUENCY, GAIN, [pattern]
            )


def test_noise_must_add_up_to_the_spectrum():
    vectors = noise_vectors(NOISE_FREQUENCY)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.01
    with pytest.raises(MeasureError, match="add up"):
        measure.noise_figures(NOISE_FREQUENCY, vectors, GAIN_FREQUENCY, GAIN, BENCH_DEVICES)


def test_noise_needs_one_megahertz_in_range():
    frequency = np.logspace(3, 5.9, 8)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.noise_figures(frequency, noise_vectors(frequency), GAIN_FREQUENCY, GAIN, BENCH_DEVICES)
