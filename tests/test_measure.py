from pathlib import Path

import numpy as np
import pytest

from railamp import measure
from railamp.measure import MeasureError, ProbeRun
from railamp.wrdata import Wrdata

CASES = Path(__file__).resolve().parent / "cases"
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


def test_step_sustained_oscillation_is_unsettled():
    output = inverted_output(TIME, 10e-9, 10e-9)
    ringing = TIME >= 3e-6 + 1e-9
    output[ringing] += 0.02 * np.sin(2 * np.pi * 45e6 * (TIME[ringing] - 3e-6))
    figures = measure.step_figures(TIME, output, trapezoid(TIME))
    assert figures["unsettled_edges"] == 1
    assert figures["settle_rise_ns"] > 1900
    assert figures["settle_fall_ns"] == pytest.approx(10 * BAND_RATIO, rel=1e-3)


def second_order(time, start, overshoot, natural=2 * np.pi * 20e6):
    """Unit step response with the given peak overshoot, zero before start."""
    damping = -np.log(overshoot) / np.sqrt(np.pi**2 + np.log(overshoot) ** 2)
    damped = natural * np.sqrt(1 - damping**2)
    elapsed = np.maximum(time - start, 0)
    response = 1 - np.exp(-damping * natural * elapsed) / np.sqrt(1 - damping**2) * np.sin(
        damped * elapsed + np.arccos(damping)
    )
    return np.where(time >= start, response, 0.0)


def overshooting_output(fall_overshoot, rise_overshoot):
    falling = second_order(TIME, 1e-6 + 1e-9, fall_overshoot)
    rising = second_order(TIME, 3e-6 + 1e-9, rise_overshoot)
    return 1.1 - 0.4 * falling + 0.4 * rising


@pytest.mark.parametrize("fall, rise", [(0.20, 0.05), (0.05, 0.20)])
def test_excursion_worse_edge_both_orders(fall, rise):
    figures = measure.excursion_figures(TIME, overshooting_output(fall, rise), trapezoid(TIME))
    assert figures["excursion_fall_pct"] == pytest.approx(100 * fall, rel=1e-3)
    assert figures["excursion_rise_pct"] == pytest.approx(100 * rise, rel=1e-3)
    assert figures["excursion_pct"] == pytest.approx(20, rel=1e-3)


def test_excursion_of_a_clean_edge_is_zero():
    figures = measure.excursion_figures(TIME, inverted_output(TIME, 10e-9, 30e-9), trapezoid(TIME))
    assert figures["excursion_pct"] == 0


def test_excursion_is_taken_beyond_the_final_value():
    """An output that first kicks the wrong way, away from its final value, has no excursion."""
    output = inverted_output(TIME, 10e-9, 10e-9)
    kick = (TIME > 1.001e-6) & (TIME < 1.003e-6)
    output[kick] += 0.1
    figures = measure.excursion_figures(TIME, output, trapezoid(TIME))
    assert figures["excursion_pct"] == 0


def test_excursion_rejects_garbled_arrays():
    output = overshooting_output(0.2, 0.05)
    with pytest.raises(MeasureError, match="NaN"):
        measure.excursion_figures(TIME, np.where(TIME > 2e-6, np.nan, output), trapezoid(TIME))
    with pytest.raises(MeasureError, match="points"):
        measure.excursion_figures(TIME, output[:-1], trapezoid(TIME))
    with pytest.raises(MeasureError, match="does not step"):
        measure.excursion_figures(TIME, output, np.full(TIME.size, 0.9))


def oscillating_plateau(time, rising_pp, falling_pp, period=40e-9):
    """inverted_output with a sustained oscillation of the given peak-to-peak from 500 ns after each edge."""
    output = inverted_output(time, 10e-9, 10e-9)
    for start, stop, pp in [(1.5e-6, 3e-6, falling_pp), (3.5e-6, 5e-6, rising_pp)]:
        late = (time >= start) & (time < stop)
        output[late] += pp / 2 * np.cos(2 * np.pi * (time[late] - start) / period)
    return output


@pytest.mark.parametrize("falling_pp, rising_pp", [(20e-3, 4e-3), (4e-3, 20e-3)])
def test_plateau_ring_both_orders(falling_pp, rising_pp):
    output = oscillating_plateau(TIME, rising_pp, falling_pp)
    figures = measure.plateau_ring_figures(TIME, output, trapezoid(TIME), 500e-9)
    assert figures["ring_fall_mv"] == pytest.approx(falling_pp * 1e3, rel=1e-6)
    assert figures["ring_rise_mv"] == pytest.approx(rising_pp * 1e3, rel=1e-6)
    assert figures["ring_mv"] == pytest.approx(20, rel=1e-6)


def test_plateau_ring_of_a_settled_step():
    figures = measure.plateau_ring_figures(TIME, inverted_output(TIME, 10e-9, 30e-9), trapezoid(TIME), 500e-9)
    assert figures["ring_mv"] < 1e-6


def test_plateau_ring_needs_a_long_window():
    output = inverted_output(TIME, 10e-9, 10e-9)
    with pytest.raises(MeasureError, match="not longer"):
        measure.plateau_ring_figures(TIME, output, trapezoid(TIME), 2.5e-6)
    coarse = TIME[::2000]
    with pytest.raises(MeasureError, match="fewer than 10"):
        measure.plateau_ring_figures(coarse, output[::2000], trapezoid(coarse), 500e-9)


def kick_case(name):
    data = Wrdata(CASES / f"kick_{name}.txt")
    return data.real("time"), data.real("v(out)"), data.real("v(vin_src)")


def test_kick_settled():
    # a 10 mV step answered by a 20 MHz ring that decays with 30 ns
    figures = measure.kick_figures(*kick_case("settled"), 200e-9)
    assert figures["ring_mv"] < 1e-6
    assert figures["kick_mv"] == pytest.approx(-10, abs=1e-6)


def test_kick_ringing():
    # the same step followed by a 12.5 MHz oscillation of 40 mV peak-to-peak about 0.89 V
    figures = measure.kick_figures(*kick_case("ringing"), 200e-9)
    assert figures["ring_mv"] == pytest.approx(40, rel=1e-6)


def test_kick_rejects_other_inputs():
    time, output, source = kick_case("settled")
    with pytest.raises(MeasureError, match="does not step"):
        measure.kick_figures(time, output, np.full(time.size, 0.9), 200e-9)
    back = np.where(time > 1e-6, 0.9, source)
    with pytest.raises(MeasureError, match="2 input edges"):
        measure.kick_figures(time, output, back, 200e-9)
    with pytest.raises(MeasureError, match="ends less than"):
        measure.kick_figures(time, output, source, 1.6e-6)
    with pytest.raises(MeasureError, match="fewer than 10"):
        measure.kick_figures(time, output, source, 50e-9)
    with pytest.raises(MeasureError, match="points"):
        measure.kick_figures(time, output[:-1], source, 200e-9)


def test_extremes():
    out1 = 1.2 + 0.3 * np.sin(2 * np.pi * TIME / 1e-6)
    load = np.where(TIME < 2e-6, 2e-3, -5e-3) * np.exp(-TIME / 3e-6)
    figures = measure.extremes_figures(TIME, out1, load)
    assert figures["out1_min_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["out1_max_v"] == pytest.approx(1.5, abs=1e-6)
    assert figures["load_peak_ma"] == pytest.approx(5 * np.exp(-2 / 3), rel=1e-4)
    with pytest.raises(MeasureError, match="load current"):
        measure.extremes_figures(TIME, out1, load[:10])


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


DECADES = np.linspace(0, 9, 91)


def piecewise_gain(points_db, phase_deg=-100.0):
    """Loop gain straight in log-log between (decade, dB) points, with |T| = 1 at 1 MHz."""
    decades, levels = zip(*points_db)
    magnitude = 10 ** (np.interp(DECADES, decades, levels) / 20)
    return magnitude * np.exp(1j * np.radians(phase_deg))


def test_hf_peak_on_a_shelf():
    gain = piecewise_gain([(0, 60), (3, 60), (6, 0), (7, -20), (8, -5), (9, -30)])
    assert measure.hf_peak_db(10**DECADES, gain) == pytest.approx(-5, abs=1e-9)
    figures = measure.loop_figures(10**DECADES, *runs_for(gain))
    assert figures["hf_peak_db"] == pytest.approx(-5, abs=1e-6)
    assert figures["crossover_mhz"] == pytest.approx(1, rel=1e-9)


def test_hf_peak_at_the_window_start():
    # -40 dB a decade above 1 MHz reads -40 log10(4) dB at 4 MHz, between grid points
    gain = piecewise_gain([(0, 60), (3, 60), (6, 0), (9, -120)])
    assert measure.hf_peak_db(10**DECADES, gain) == pytest.approx(-40 * np.log10(4), abs=1e-9)


def test_hf_peak_window_starts_at_the_first_crossover():
    # the shelf climbs back above 1 near 100 MHz, which must stay in the window
    gain = piecewise_gain([(0, 60), (3, 60), (6, 0), (7, -10), (8, 3), (9, -30)])
    assert measure.hf_peak_db(10**DECADES, gain) == pytest.approx(3, abs=1e-9)


def test_hf_peak_needs_the_window_in_the_sweep():
    gain = piecewise_gain([(0, 60), (8.5, 0), (9, -10)])
    with pytest.raises(MeasureError, match="below 4 times"):
        measure.hf_peak_db(10**DECADES, gain)
    with pytest.raises(MeasureError, match="does not fall"):
        measure.hf_peak_db(10**DECADES, piecewise_gain([(0, 60), (9, 10)]))


def loop_case(name):
    data = Wrdata(CASES / f"loop_gain_{name}.txt")
    return data.real("frequency"), data.complex("t")


def test_gain_margin_of_a_double_pole():
    # (1 MHz / jf) / (1 + jf / 4 MHz)^2 passes -180 degrees at 4 MHz with |T| = 1/8
    frequency, gain = loop_case("double_pole")
    assert measure.gain_margin_db(frequency, gain) == pytest.approx(20 * np.log10(8), abs=0.1)


def test_gain_margin_without_a_crossing():
    # (1 MHz / jf) / (1 + jf / 4 MHz) only nears -180 degrees, so 1 GHz is read
    frequency, gain = loop_case("single_pole")
    assert measure.gain_margin_db(frequency, gain) == pytest.approx(20 * np.log10(1e3 * np.hypot(1, 250)), abs=1e-6)


def phase_gain(levels_db, phases_deg):
    """Loop gain straight in log-log and in phase between (decade, value) points on DECADES."""
    decades, levels = zip(*levels_db)
    magnitude = 10 ** (np.interp(DECADES, decades, levels) / 20)
    decades, phases = zip(*phases_deg)
    return magnitude * np.exp(1j * np.radians(np.interp(DECADES, decades, phases)))


@pytest.mark.parametrize("first_db, second_db", [(-8, -3), (-3, -8)])
def test_gain_margin_least_over_crossings_both_orders(first_db, second_db):
    # the phase falls through -180 at 10^7 Hz, rises back through it at 10^8 Hz
    # (a peak with rising phase) and falls again past 10^8.5 Hz
    levels = [(0, 60), (6, 0), (7, first_db), (8, second_db), (9, -60)]
    phases = [(0, 0), (6, -120), (7, -180), (7.5, -220), (8, -180), (8.25, -150), (8.5, -180), (9, -260)]
    gain = phase_gain(levels, phases)
    third_db = (second_db - 60) / 2
    assert measure.gain_margin_db(10**DECADES, gain) == pytest.approx(-max(first_db, second_db, third_db), abs=1e-9)


def test_gain_margin_leaves_out_crossings_below_the_crossover():
    # -180 degrees with |T| = 100 at 100 Hz lies below the crossover at 1 MHz
    levels = [(0, 60), (2, 40), (6, 0), (7, -12), (9, -40)]
    gain = phase_gain(levels, [(0, -90), (2, -180), (4, -100), (7, -180), (9, -200)])
    assert measure.gain_margin_db(10**DECADES, gain) == pytest.approx(12, abs=1e-9)


def test_gain_margin_of_a_loop_below_one():
    # an output out of regulation: |T| never reaches 1, and every crossing counts
    gain = phase_gain([(0, -30), (5, -30), (7, -50), (9, -90)], [(0, 0), (5, -90), (6, -180), (9, -270)])
    assert measure.gain_margin_db(10**DECADES, gain) == pytest.approx(40, abs=1e-9)


def test_gain_margin_needs_a_crossover():
    gain = phase_gain([(0, 60), (9, 10)], [(0, 0), (9, -90)])
    with pytest.raises(MeasureError, match="does not fall"):
        measure.gain_margin_db(10**DECADES, gain)


def branch_gain(phases):
    """A loop through a capacitor: |T| rises, peaks and falls through 1 at 1 MHz and 10 MHz."""
    magnitude = 10 ** (np.interp(DECADES, [0, 5, 6.1, 6.5, 7.1, 9], [-120, 20, -2, 10, -2, -40]) / 20)
    phase = np.interp(DECADES, [0, 4, 6, 7, 9], [90, 90, phases[0], phases[1], -300])
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-120, -160), (-160, -120)])
def test_branch_least_margin_both_orders(first, second):
    figures = measure.branch_figures(10**DECADES, *runs_for(branch_gain((first, second))))
    assert figures["pm_deg"] == pytest.approx(20, abs=1e-6)
    assert figures["crossover_mhz"] == pytest.approx(1 if first < second else 10, rel=1e-9)


def test_branch_margin_is_wrapped():
    # a phase of -250 degrees at the crossover is +110, so the margin is -70 and not 290
    figures = measure.branch_figures(10**DECADES, *runs_for(branch_gain((-250, -60))))
    assert figures["pm_deg"] == pytest.approx(-70, abs=1e-6)
    assert figures["crossover_mhz"] == pytest.approx(1, rel=1e-9)


def test_branch_rejects_swapped_runs():
    voltage_run, current_run = runs_for(branch_gain((-120, -120)))
    with pytest.raises(MeasureError, match="swapped"):
        measure.branch_figures(10**DECADES, current_run, voltage_run)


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


def test_noise_instance_names():
    assert measure.noise_instance("m.xdut.xs1.xmbp.msky130_fd_pr__nfet_01v8") == "xs1.xmbp"
    assert measure.noise_instance("r.xdut.xs1.xrbp.rbody") == "xs1.xrbp"
    assert measure.noise_instance("r.xrf.x0.rbody") == "xrf.x0"
    assert measure.noise_instance("rinp") == "rinp"


def test_noise_shares_add_an_instance_up():
    vectors = noise_vectors(NOISE_FREQUENCY)
    shape = np.sqrt(1e6 / NOISE_FREQUENCY)
    # a resistor of the amplifier, its head and body apart, with 3 and 4 nV as the device's 5 nV
    vectors["onoise_r.xdut.xr1.rhead"] = 3e-9 * shape
    vectors["onoise_r.xdut.xr1.rbody"] = 4e-9 * shape
    vectors["onoise_spectrum"] = np.sqrt(5**2 + 6**2 + 8**2 + 3**2 + 4**2) * 1e-9 * shape
    shares = measure.noise_shares(NOISE_FREQUENCY, vectors, BENCH_DEVICES)
    assert shares == pytest.approx({"xm1": 50.0, "xr1": 50.0}, rel=1e-9)

    # unequal shares in both orders
    vectors["onoise_r.xdut.xr1.rbody"] = 1e-9 * shape
    vectors["onoise_spectrum"] = np.sqrt(5**2 + 6**2 + 8**2 + 3**2 + 1**2) * 1e-9 * shape
    shares = measure.noise_shares(NOISE_FREQUENCY, vectors, BENCH_DEVICES)
    assert shares == pytest.approx({"xm1": 100 * 25 / 35, "xr1": 100 * 10 / 35}, rel=1e-9)
    vectors["onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt"] = 1e-9 * shape
    vectors["onoise_spectrum"] = np.sqrt(1 + 6**2 + 8**2 + 3**2 + 1**2) * 1e-9 * shape
    shares = measure.noise_shares(NOISE_FREQUENCY, vectors, BENCH_DEVICES)
    assert shares == pytest.approx({"xm1": 100 / 11, "xr1": 1000 / 11}, rel=1e-9)


def test_noise_shares_need_their_frequency_and_a_sum():
    vectors = noise_vectors(NOISE_FREQUENCY)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.noise_shares(NOISE_FREQUENCY, vectors, BENCH_DEVICES, at=1e9)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.01
    with pytest.raises(MeasureError, match="add up"):
        measure.noise_shares(NOISE_FREQUENCY, vectors, BENCH_DEVICES)


# split node

def test_mim_units_of_one_size():
    # Cc1 as four 21 um units against one 42 um square, with Rc1 + R_A of 2.3 kOhm
    array = measure.mim_capacitance(21, 21, 4)
    square = measure.mim_capacitance(42, 42)
    assert array == pytest.approx(4 * 2e-15 * 21.15**2, rel=1e-12)
    assert square == pytest.approx(2e-15 * 42.15**2, rel=1e-12)
    assert measure.zero_hz(2.3e3, array) == pytest.approx(measure.zero_hz(2.3e3, square), rel=0.02)

    # one unit alone, as a device probe reads it, is four times off
    assert measure.zero_hz(2.3e3, measure.mim_capacitance(21, 21)) > 3.5 * measure.zero_hz(2.3e3, square)


def test_mim_corner_constants():
    assert measure.mim_capacitance(30, 30, 1, 2.23e-15, 0.245) == pytest.approx(2.23e-15 * 30.245**2, rel=1e-12)


@pytest.mark.parametrize("sizes", [(0, 21, 1), (21, -1, 1), (21, 21, 0), (21, 21, 2.5), (21, 21, float("nan"))])
def test_mim_rejects_bad_sizes(sizes):
    with pytest.raises(MeasureError):
        measure.mim_capacitance(*sizes)


def test_split_zero():
    cc1 = measure.mim_capacitance(21, 21, 4)
    figures = measure.split_figures(0.7, 1.7e3, 0.55e3, cc1, 25e6)
    zero = 1 / (2 * np.pi * 2.25e3 * cc1)
    assert figures["fz1_mhz"] == pytest.approx(zero / 1e6, rel=1e-12)
    assert figures["zero1_over_ugf"] == pytest.approx(zero / 25e6, rel=1e-12)
    assert figures["cc1_pf"] == pytest.approx(3.5786, rel=1e-4)
    assert figures["r_a_kohm"] == pytest.approx(1.7)
    with pytest.raises(MeasureError, match="outside"):
        measure.split_figures(1.2, 1.7e3, 0.55e3, cc1, 25e6)


def test_split_half_known_values():
    # top: g_top = 1.0 + 0.2 + 0.05 mS; bottom in triode: gm 0.2 mS, gds 0.25 mS
    figures = measure.split_half_figures(1e-3, 0.2e-3, 0.05e-3, 0.2e-3, 0.25e-3, 0.05, 0.1)
    g_top, gm_top, gm_bottom, gds_bottom = 1.25e-3, 1e-3, 0.2e-3, 0.25e-3
    gm1 = (gm_top * gds_bottom + g_top * gm_bottom) / (g_top + gds_bottom)
    assert gm1 == pytest.approx(1e-3 / 3, rel=1e-12)
    assert figures["gtop_over_gm1"] == pytest.approx(3.75, rel=1e-12)
    assert figures["bottom_vds_over_vdsat"] == pytest.approx(0.5, rel=1e-12)


def test_split_half_limits():
    # a shorted bottom device leaves the top device alone, so gm1 is its gm
    alone = measure.split_half_figures(1e-3, 0.2e-3, 0.05e-3, 0.2e-3, 1e3, 0.05, 0.1)
    assert alone["gtop_over_gm1"] == pytest.approx(1.25, rel=1e-6)

    # a bottom device with no gds makes the half a plain device of gm_bottom
    plain = measure.split_half_figures(1e-3, 0.2e-3, 0.05e-3, 0.2e-3, 1e-12, 0.05, 0.1)
    assert plain["gtop_over_gm1"] == pytest.approx(6.25, rel=1e-6)


@pytest.mark.parametrize(
    "values",
    [
        (1e-3, 0.2e-3, 0.05e-3, 0.2e-3, -0.25e-3, 0.05, 0.1),
        (1e-3, 0.2e-3, 0.05e-3, 0.2e-3, 0.25e-3, 0.05, 0.0),
        (0.0, 0.2e-3, 0.05e-3, 0.2e-3, 0.25e-3, 0.05, 0.1),
        (1e-3, float("nan"), 0.05e-3, 0.2e-3, 0.25e-3, 0.05, 0.1),
    ],
)
def test_split_half_rejects_bad_values(values):
    with pytest.raises(MeasureError):
        measure.split_half_figures(*values)


# drive

def test_drive_limit_interpolates_the_exit():
    current = np.arange(0, 11) * 0.5e-3
    output = 0.9 - 0.5 * current - 16 * np.clip(current - 3e-3, 0, None)
    # 9.75 mV at 3.5 mA and 18 mV at 4 mA
    assert measure.drive_limit(current, output, 10e-3) == pytest.approx(3.5e-3 + 0.5e-3 * 0.25 / 8.25, rel=1e-9)
    assert measure.drive_limit(-current, 1.8 - output, 10e-3) == pytest.approx(3.5e-3 + 0.5e-3 * 0.25 / 8.25, rel=1e-9)
    assert measure.drive_limit(current, output, 5e-3) == pytest.approx(3e-3 + 0.5e-3 * 3.5 / 8.25, rel=1e-9)


def test_drive_limit_rejects_bad_sweeps():
    current = np.arange(0, 11) * 0.5e-3
    output = 0.9 - 16 * np.clip(current - 3e-3, 0, None)
    with pytest.raises(MeasureError, match="end of the sweep"):
        measure.drive_limit(current[:6], output[:6], 10e-3)
    with pytest.raises(MeasureError, match="zero load"):
        measure.drive_limit(current[1:], output[1:], 10e-3)
    with pytest.raises(MeasureError, match="one way"):
        measure.drive_limit(np.r_[current, 1e-3], np.r_[output, 0.9], 10e-3)
    with pytest.raises(MeasureError, match="points"):
        measure.drive_limit(current, output[:-1], 10e-3)



# probe pairs of a fully differential loop

def test_paired_run_reads_a_differential_pair():
    voltage_run = network(FREQUENCY, vprobe=1)
    current_run = network(FREQUENCY, iprobe=1)
    common = 0.3 + 0.1j

    def antiphase(run):
        return ProbeRun(*(values + common for values in run)), ProbeRun(*(common - values for values in run))

    pairs = [measure.paired_run(*antiphase(run), -1) for run in (voltage_run, current_run)]
    for pair, single in zip(pairs, (voltage_run, current_run)):
        for paired_values, single_values in zip(pair, single):
            np.testing.assert_allclose(paired_values, single_values, rtol=1e-6, atol=1e-12)
    figures = measure.loop_figures(FREQUENCY, *pairs)
    assert figures == pytest.approx(measure.loop_figures(FREQUENCY, voltage_run, current_run), rel=1e-6)


def test_paired_run_reads_a_common_mode_pair():
    voltage_run = network(FREQUENCY, vprobe=1)
    current_run = network(FREQUENCY, iprobe=1)
    odd = 0.2 - 0.4j

    def in_phase(run):
        return ProbeRun(*(values + odd for values in run)), ProbeRun(*(values - odd for values in run))

    pairs = [measure.paired_run(*in_phase(run), 1) for run in (voltage_run, current_run)]
    figures = measure.loop_figures(FREQUENCY, *pairs)
    assert figures == pytest.approx(measure.loop_figures(FREQUENCY, voltage_run, current_run), rel=1e-6)


def test_paired_run_catches_an_injection_in_the_wrong_phase():
    # both probes injected in phase, read as a differential pair: no net injection
    voltage_run = network(FREQUENCY, vprobe=1)
    current_run = network(FREQUENCY, iprobe=1)
    pairs = [measure.paired_run(run, run, -1) for run in (voltage_run, current_run)]
    with pytest.raises(MeasureError, match="orientation"):
        measure.loop_figures(FREQUENCY, *pairs)


@pytest.mark.parametrize("sign", [0, 2, -0.5])
def test_paired_run_rejects_other_signs(sign):
    run = network(FREQUENCY[:3], vprobe=1)
    with pytest.raises(MeasureError, match="sign"):
        measure.paired_run(run, run, sign)


# lag

def test_lag_frequency_of_one_pole():
    frequency = np.logspace(2, 8, 121)
    response = 5 / (1 + 1j * frequency / 2e5)
    assert measure.lag_frequency(frequency, response) == pytest.approx(2e5, rel=5e-3)
    assert measure.lag_frequency(frequency, response, 30) == pytest.approx(2e5 * np.tan(np.radians(30)), rel=5e-3)
    # an inverting response lags from its own phase at the lowest frequency
    assert measure.lag_frequency(frequency, -response) == pytest.approx(2e5, rel=5e-3)


def test_lag_frequency_takes_the_lower_pole():
    frequency = np.logspace(2, 8, 121)
    response = 1 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 3e6))
    assert measure.lag_frequency(frequency, response) == pytest.approx(1e4, rel=2e-2)


def test_lag_frequency_rejects_bad_input():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(MeasureError, match="never lags"):
        measure.lag_frequency(frequency, 1 / (1 + 1j * frequency / 1e7))
    with pytest.raises(MeasureError, match="zero"):
        measure.lag_frequency(frequency, np.zeros(frequency.size, dtype=complex))
    with pytest.raises(MeasureError, match="rising"):
        measure.lag_frequency(frequency[::-1], 1 / (1 + 1j * frequency / 1e3))
    with pytest.raises(MeasureError, match="points"):
        measure.lag_frequency(frequency, np.ones(3, dtype=complex))


def test_fall_frequency_of_one_pole():
    frequency = np.logspace(2, 8, 121)
    response = -5 / (1 + 1j * frequency / 2e5)
    assert measure.fall_frequency(frequency, response) == pytest.approx(2e5, rel=5e-3)
    assert measure.fall_frequency(frequency, response, 20) == pytest.approx(2e5 * np.sqrt(99), rel=5e-3)


def test_fall_frequency_reads_a_pole_that_a_zero_follows():
    # a zero at twice the pole keeps the lag below 20 degrees, while the magnitude still falls 3 dB near the pole
    frequency = np.logspace(2, 8, 241)
    response = (1 + 1j * frequency / 2e4) / (1 + 1j * frequency / 1e4)
    with pytest.raises(MeasureError, match="never lags"):
        measure.lag_frequency(frequency, response)
    assert measure.fall_frequency(frequency, response) == pytest.approx(1e4 * np.sqrt(2), rel=5e-3)


def test_fall_frequency_rejects_bad_input():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(MeasureError, match="never falls"):
        measure.fall_frequency(frequency, 1 / (1 + 1j * frequency / 1e7))
    with pytest.raises(MeasureError, match="zero"):
        measure.fall_frequency(frequency, np.zeros(frequency.size, dtype=complex))
    with pytest.raises(MeasureError, match="points"):
        measure.fall_frequency(frequency, np.ones(3, dtype=complex))
