import re
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


def real_array(values, name):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} is complex where a real vector is expected")
    values = values.astype(float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{name} needs at least two points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def complex_array(values, name, length):
    values = np.asarray(values, dtype=complex)
    if values.shape != (length,):
        raise MeasureError(f"{name} has {values.size} points where the scale has {length}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def matching_real(values, name, length):
    values = real_array(values, name)
    if values.size != length:
        raise MeasureError(f"{name} has {values.size} points where the scale has {length}")
    return values


def frequency_scale(frequency):
    frequency = real_array(frequency, "frequency")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    return frequency


def unwrapped_phase_deg(response):
    """Phase in degrees, unwrapped from the lowest frequency.

    The first phase is taken in (-270, 90] rather than (-180, 180]. A response
    that is negative at DC then starts at -180 and shows a margin near zero or
    below, never one near 360.
    """
    phase = np.unwrap(np.angle(response))
    if phase[0] > np.pi / 2:
        phase -= 2 * np.pi
    return np.degrees(phase)


def loglog_at(frequency, values, target, name):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(
            f"{name} is needed at {target:g} Hz, outside the data"
            f" ({frequency[0]:g} Hz to {frequency[-1]:g} Hz)"
        )
    above = int(np.searchsorted(frequency, target))
    if frequency[above] == target:
        if values[above] <= 0:
            raise MeasureError(f"{name} is not positive at {target:g} Hz")
        return float(values[above])
    below = above - 1
    if values[below] <= 0 or values[above] <= 0:
        raise MeasureError(f"{name} is not positive near {target:g} Hz")
    fraction = np.log(target / frequency[below]) / np.log(frequency[above] / frequency[below])
    return float(np.exp(np.log(values[below]) + fraction * np.log(values[above] / values[below])))


def unity_crossings(frequency, magnitude, phase):
    """Frequency and phase at every point where the magnitude falls through 1, in log-log."""
    crossings = []
    for index in np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)):
        upper = np.log(magnitude[index])
        lower = np.log(magnitude[index + 1])
        fraction = upper / (upper - lower)
        log_frequency = np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((float(np.exp(log_frequency)), float(crossing_phase)))
    return crossings


def lag_frequency(frequency, response, degrees=45):
    """Lowest frequency at which response lags its value at the lowest frequency by degrees, log-interpolated."""
    frequency = frequency_scale(frequency)
    response = complex_array(response, "response", frequency.size)
    if np.any(response == 0):
        raise MeasureError("response is zero, so it has no phase")
    lag = -np.degrees(np.unwrap(np.angle(response / response[0])))
    beyond = np.flatnonzero(lag >= degrees)
    if not beyond.size:
        raise MeasureError(
            f"response never lags by {degrees:g} degrees between {frequency[0]:g} Hz and {frequency[-1]:g} Hz"
        )
    index = beyond[0]
    share = (degrees - lag[index - 1]) / (lag[index] - lag[index - 1])
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


def fall_frequency(frequency, response, db=3.0):
    """Lowest frequency at which |response| has fallen db below its value at the lowest frequency, log-interpolated."""
    frequency = frequency_scale(frequency)
    response = complex_array(response, "response", frequency.size)
    magnitude = np.abs(response)
    if magnitude[0] == 0:
        raise MeasureError("response is zero at the lowest frequency")
    fall = 20 * np.log10(magnitude[0] / np.maximum(magnitude, 1e-300))
    beyond = np.flatnonzero(fall >= db)
    if not beyond.size:
        raise MeasureError(
            f"response never falls {db:g} dB between {frequency[0]:g} Hz and {frequency[-1]:g} Hz"
        )
    index = beyond[0]
    share = (db - fall[index - 1]) / (fall[index] - fall[index - 1])
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


# step

class Edge(NamedTuple):
    time: float
    rising: bool
    start: int
    end: int


def input_edges(time, source, tolerance):
    """Edges of the input, each with its 50 % time and the sample range around it.

    start is the last sample before the edge with the input still within
    tolerance of its old level, and end is the last sample within tolerance of
    the new level before the next edge (or the last sample of the record).
    """
    low = source.min()
    high = source.max()
    middle = (low + high) / 2
    above = source >= middle
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size < 2:
        raise MeasureError(f"found {crossings.size} input edges, at least two are needed")

    edges = []
    for number, index in enumerate(crossings):
        rising = bool(above[index + 1])
        old_level, new_level = (low, high) if rising else (high, low)
        fraction = (middle - source[index]) / (source[index + 1] - source[index])
        edge_time = time[index] + fraction * (time[index + 1] - time[index])

        before = np.flatnonzero(np.abs(source[: index + 1] - old_level) <= tolerance)
        if before.size == 0:
            raise MeasureError(f"the input is not at its old level before the edge at {edge_time:.6g} s")

        last = crossings[number + 1] if number + 1 < crossings.size else time.size - 1
        after = np.flatnonzero(np.abs(source[index + 1 : last + 1] - new_level) <= tolerance)
        if after.size == 0:
            raise MeasureError(f"the input never reaches its new level after the edge at {edge_time:.6g} s")

        edges.append(Edge(float(edge_time), rising, int(before[-1]), int(index + 1 + after[-1])))
    return edges


def settling_time(time, output, edge, band):
    final = output[edge.end]
    window = slice(edge.start, edge.end + 1)
    deviation = output[window] - final
    window_time = time[window]

    # an output still outside the band near the end of its window has not
    # settled, and the whole window is then the only bound that can be given
    tail = window_time >= window_time[-1] - 0.1 * (window_time[-1] - edge.time)
    if np.any(np.abs(deviation[tail]) > band):
        return float(window_time[-1] - edge.time), False

    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        raise MeasureError(f"output does not move at the edge at {edge.time:.6g} s")
    last = outside[-1]
    level = np.sign(deviation[last]) * band
    fraction = (deviation[last] - level) / (deviation[last] - deviation[last + 1])
    entry = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    if entry < edge.time:
        raise MeasureError(f"output settles before the input edge at {edge.time:.6g} s")
    return float(entry - edge.time), True


def step_waveforms(time, output, source):
    """Checked time, output and input of a step run, and the input's step."""
    time = real_array(time, "time")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be rising")
    output = matching_real(output, "output", time.size)
    source = matching_real(source, "input", time.size)
    amplitude = source.max() - source.min()
    if amplitude <= 0:
        raise MeasureError("the input does not step")
    return time, output, source, amplitude


def step_record(time, output, source):
    """Checked step waveforms and the input's edges.

    Plateaus are found within 1 % of the step, not within the settling band,
    because an input taken behind the source resistance carries the virtual
    ground's kick of a few tenths of a mV.
    """
    time, output, source, amplitude = step_waveforms(time, output, source)
    return time, output, source, input_edges(time, source, 0.01 * amplitude)


def step_figures(time, output, source, band_fraction=1e-3):
    """Settling of an inverting amplifier after each edge of an input step.

    The band is band_fraction of each edge's input step, and settling is
    measured from the input's 50 % time to the output's last entry into the
    band around its value at the end of the window. An edge whose output is
    still outside the band in the last 10 % of its window counts as unsettled
    and is given the whole window.
    """
    time, output, source, edges = step_record(time, output, source)
    falls = []
    rises = []
    steps = []
    unsettled = 0
    for edge in edges:
        band = band_fraction * abs(source[edge.end] - source[edge.start])
        step = output[edge.end] - output[edge.start]
        steps.append(abs(step))
        if (step < 0) == edge.rising and abs(step) > band:
            seconds, settled = settling_time(time, output, edge, band)
        else:
            # an output that does not follow the edge never settles to it
            seconds, settled = float(time[edge.end] - edge.time), False
        (falls if edge.rising else rises).append(seconds)
        unsettled += not settled

    return {
        "settle_ns": max(falls + rises) * 1e9,
        "settle_fall_ns": max(falls) * 1e9,
        "settle_rise_ns": max(rises) * 1e9,
        "step_mv": steps[0] * 1e3,
        "unsettled_edges": unsettled,
    }


def excursion_figures(time, output, source):
    """Largest excursion of an inverting amplifier's output beyond its final value, for each edge.

    After each input edge the output of an inverting amplifier moves the other
    way, and the excursion is how far it goes past the value at the end of the
    window in that direction (undershoot when it falls, overshoot when it
    rises), from the input's 50 % time to the end of the window, in percent of
    the input step. An output that never gets past its final value reads 0.
    """
    time, output, source, edges = step_record(time, output, source)
    falls = []
    rises = []
    for edge in edges:
        step = abs(source[edge.end] - source[edge.start])
        final = output[edge.end]
        after = output[(time >= edge.time) & (np.arange(time.size) <= edge.end)]
        beyond = final - after.min() if edge.rising else after.max() - final
        (falls if edge.rising else rises).append(100 * max(beyond, 0.0) / step)

    return {
        "excursion_pct": max(falls + rises),
        "excursion_fall_pct": max(falls),
        "excursion_rise_pct": max(rises),
    }


def plateau_ring_figures(time, output, source, tail_seconds):
    """Peak-to-peak of the output over the last tail_seconds of each window after an input edge, in mV.

    fall and rise name the direction of the output, as in step_figures.
    """
    time, output, source, edges = step_record(time, output, source)
    falls = []
    rises = []
    for edge in edges:
        window = slice(edge.start, edge.end + 1)
        window_time = time[window]
        if window_time[-1] - tail_seconds <= edge.time:
            raise MeasureError(f"the window after the edge at {edge.time:.6g} s is not longer than {tail_seconds:g} s")
        tail = output[window][window_time >= window_time[-1] - tail_seconds]
        if tail.size < 10:
            raise MeasureError(
                f"fewer than 10 samples in the last {tail_seconds:g} s after the edge at {edge.time:.6g} s"
            )
        (falls if edge.rising else rises).append(float(np.ptp(tail)) * 1e3)
    return {"ring_mv": max(falls + rises), "ring_fall_mv": max(falls), "ring_rise_mv": max(rises)}


def kick_figures(time, output, source, tail_seconds):
    """Response of a loop to one small input step, and what is left of it at the end of the record.

    ring_mv is the output's peak-to-peak over the last tail_seconds, and
    kick_mv the move of its mean there from the output before the step,
    about minus the input step while the loop holds the output.
    """
    time, output, source, amplitude = step_waveforms(time, output, source)
    middle = (source.min() + source.max()) / 2
    above = source >= middle
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size != 1:
        raise MeasureError(f"found {crossings.size} input edges where one is expected")
    index = crossings[0]
    fraction = (middle - source[index]) / (source[index + 1] - source[index])
    edge_time = time[index] + fraction * (time[index + 1] - time[index])
    step = source[-1] - source[0]
    if abs(abs(step) - amplitude) > 0.01 * amplitude:
        raise MeasureError("the input does not stay at its new level after the step")

    if time[-1] - tail_seconds <= edge_time:
        raise MeasureError(f"the record ends less than {tail_seconds:g} s after the input step")
    tail = output[time >= time[-1] - tail_seconds]
    if tail.size < 10:
        raise MeasureError(f"fewer than 10 samples in the last {tail_seconds:g} s")
    return {"kick_mv": float((tail.mean() - output[index]) * 1e3), "ring_mv": float(np.ptp(tail) * 1e3)}


def extremes_figures(time, out1, load_current):
    """Range of the stage 1 output and the peak load current over a whole step record."""
    time = real_array(time, "time")
    out1 = matching_real(out1, "v(xdut.out1)", time.size)
    load_current = matching_real(load_current, "load current", time.size)
    return {
        "out1_min_v": float(out1.min()),
        "out1_max_v": float(out1.max()),
        "load_peak_ma": float(np.abs(load_current).max() * 1e3),
    }


# ac

def ac_figures(frequency, out, inp, inn):
    """Open-loop gain v(out) / (v(inp) - v(inn)) taken from a closed-loop AC run."""
    frequency = frequency_scale(frequency)
    out = complex_array(out, "v(out)", frequency.size)
    inp = complex_array(inp, "v(inp)", frequency.size)
    inn = complex_array(inn, "v(inn)", frequency.size)
    if frequency[0] > 1:
        raise MeasureError(f"the lowest frequency is {frequency[0]:g} Hz, DC gain needs 1 Hz or below")

    difference = inp - inn
    if np.any(difference == 0):
        raise MeasureError("v(inp) - v(inn) is zero")
    gain = out / difference
    magnitude = np.abs(gain)
    phase = unwrapped_phase_deg(gain)

    crossings = unity_crossings(frequency, magnitude, phase)
    if not crossings:
        raise MeasureError("the open-loop gain never falls through 1")
    unity_frequency, unity_phase = crossings[0]

    return {
        "dc_gain_db": float(20 * np.log10(magnitude[0])),
        "ugf_mhz": unity_frequency / 1e6,
        "ugf_phase_deg": unity_phase,
    }


# loop

class ProbeRun(NamedTuple):
    inn: np.ndarray
    fb: np.ndarray
    probe: np.ndarray


def loop_gain(voltage_inn, current_probe):
    """Loop gain T of a loop broken at inn, from the two runs of the double injection.

    The probe is vprobe from fb (+) to inn (-) and iprobe from ground into inn.
    Run 1 has vprobe at AC 1, run 2 has iprobe at AC 1. With v1 = v(inn) of
    run 1 and i2 = i(vprobe) of run 2,

        T = (v1 - i2) / (1 + i2 - v1),

    which is Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(fb)/v(inn)
    and Ti = -i(vprobe) / (1 + i(vprobe)). T is positive at DC for negative
    feedback.
    """
    return (voltage_inn - current_probe) / (1 + current_probe - voltage_inn)


def paired_run(first, second, sign):
    """One probe run of a loop broken at two points at once, from the runs of its two probes.

    A fully differential loop is broken in both feedback paths, with the
    injections in antiphase for the differential loop (sign -1) and in phase
    for the common-mode loop (sign +1). Half the difference or half the sum of
    the two probes' vectors then reads as one probe of that loop, so that an
    injection of 1 on the pair is an injection of 1 on the loop.
    """
    if sign not in (1, -1):
        raise MeasureError(f"a probe pair is read with sign 1 or -1, not {sign!r}")
    return ProbeRun(*((np.asarray(one) + sign * np.asarray(other)) / 2 for one, other in zip(first, second)))


def check_injection(run, injected, name):
    across = run.fb - run.inn
    tolerance = 1e-6 * (1 + np.abs(run.fb) + np.abs(run.inn))
    if np.any(np.abs(across - injected) > tolerance):
        raise MeasureError(
            f"{name} run does not have v(fb) - v(inn) = {injected} (probe orientation or runs swapped)"
        )


def probe_run(run, name, length):
    fields = zip(ProbeRun._fields, run)
    return ProbeRun(*(complex_array(values, f"{name} run {field}", length) for field, values in fields))


def loop_response(frequency, voltage_run, current_run, reach_one=True):
    frequency = frequency_scale(frequency)
    voltage_run = probe_run(voltage_run, "voltage", frequency.size)
    current_run = probe_run(current_run, "current", frequency.size)
    check_injection(voltage_run, 1, "voltage")
    check_injection(current_run, 0, "current")

    with np.errstate(divide="ignore", invalid="ignore"):
        gain = loop_gain(voltage_run.inn, current_run.probe)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is not finite")
    if reach_one and np.abs(gain).max() < 1:
        raise MeasureError("loop gain never reaches 1")
    return frequency, gain


def hf_peak_db(frequency, gain, factor=4):
    """Highest |T| in dB from factor times the first unity crossing to the end of the sweep.

    The first crossing is the lowest frequency at which |T| falls through 1, so
    that a shelf which rises above 1 again further up stays inside the window.
    """
    magnitude = np.abs(gain)
    crossings = unity_crossings(frequency, magnitude, np.zeros(frequency.size))
    if not crossings:
        raise MeasureError("loop gain does not fall through 1 within the sweep")
    start = factor * crossings[0][0]
    if start >= frequency[-1]:
        raise MeasureError(
            f"the sweep ends at {frequency[-1]:g} Hz, below {factor} times the crossover ({start:g} Hz)"
        )
    peak = max(loglog_at(frequency, magnitude, start, "|T|"), magnitude[frequency > start].max())
    return float(20 * np.log10(peak))


def loop_figures(frequency, voltage_run, current_run):
    frequency, gain = loop_response(frequency, voltage_run, current_run)
    if gain[0].real == 0:
        raise MeasureError("loop gain has no real part at the lowest frequency")
    magnitude = np.abs(gain)
    phase = unwrapped_phase_deg(gain)

    crossings = unity_crossings(frequency, magnitude, phase)
    if not crossings:
        raise MeasureError("loop gain does not fall through 1 within the sweep")
    crossover, crossover_phase = min(crossings, key=lambda crossing: crossing[1])

    return {
        "pm_deg": 180 + crossover_phase,
        "t_dc_sign": 1 if gain[0].real > 0 else -1,
        "t_dc_db": float(20 * np.log10(magnitude[0])),
        "crossover_mhz": crossover / 1e6,
        "hf_peak_db": hf_peak_db(frequency, gain),
    }


def gain_margin_db(frequency, gain):
    """Least -20 log10 |T| over the phase crossings of -180 degrees above the loop crossover.

    Every crossing of -180 + 360 k degrees counts, falling or rising, so that
    a loop whose phase comes back up through a peak is read as well. The
    crossover is the first unity crossing, as in hf_peak_db. A loop gain that
    stays below 1 over the whole sweep (an output driven out of regulation)
    has no crossover, and every crossing in the sweep counts. With no
    crossing the margin is read at the last frequency of the sweep (1 GHz in
    the loop bench), so every point has a finite figure.
    """
    magnitude = np.abs(gain)
    phase = unwrapped_phase_deg(gain)
    if magnitude.max() < 1:
        crossover = 0.0
    else:
        crossings = unity_crossings(frequency, magnitude, phase)
        if not crossings:
            raise MeasureError("loop gain does not fall through 1 within the sweep")
        crossover = crossings[0][0]

    margins = []
    turns = np.floor((phase + 180) / 360)
    for index in np.flatnonzero(turns[:-1] != turns[1:]):
        low, high = sorted((turns[index], turns[index + 1]))
        for turn in np.arange(low + 1, high + 1):
            target = 360 * turn - 180
            fraction = (target - phase[index]) / (phase[index + 1] - phase[index])
            log_frequency = np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])
            if np.exp(log_frequency) <= crossover:
                continue
            log_magnitude = np.log(magnitude[index]) + fraction * np.log(magnitude[index + 1] / magnitude[index])
            margins.append(-20 * log_magnitude / np.log(10))
    if margins:
        return float(min(margins))
    return float(-20 * np.log10(magnitude[-1]))


def branch_figures(frequency, voltage_run, current_run):
    """Margin of a local loop broken inside the amplifier, at its least-margin crossover.

    A loop through a capacitor has no DC gain to take the sign from, so the
    margin is 180 degrees plus the phase at the crossover, wrapped into
    (-180, 180].
    """
    frequency, gain = loop_response(frequency, voltage_run, current_run)
    crossings = unity_crossings(frequency, np.abs(gain), np.degrees(np.unwrap(np.angle(gain))))
    if not crossings:
        raise MeasureError("loop gain does not fall through 1 within the sweep")
    margin, crossover = min((180 - (-phase) % 360, crossover) for crossover, phase in crossings)
    return {"pm_deg": margin, "crossover_mhz": crossover / 1e6}


# drive

def drive_limit(current, output, tolerance):
    """Largest load current of a sweep from zero that keeps the output within tolerance of its value at zero.

    current is the swept load current, starting at 0 and moving one way.
    The output's first departure beyond tolerance is interpolated between the
    sweep points, and a sweep that never leaves the tolerance has no answer.
    """
    current = real_array(current, "load current")
    output = matching_real(output, "output", current.size)
    if current[0] != 0:
        raise MeasureError(f"the sweep starts at {current[0]:g} A, not at zero load")
    steps = np.diff(current)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the load current does not move one way")
    deviation = np.abs(output - output[0])
    outside = np.flatnonzero(deviation > tolerance)
    if outside.size == 0:
        raise MeasureError(
            f"the output stays within {tolerance * 1e3:g} mV up to {abs(current[-1]) * 1e3:g} mA, the end of the sweep"
        )
    last = outside[0]
    fraction = (tolerance - deviation[last - 1]) / (deviation[last] - deviation[last - 1])
    return float(abs(current[last - 1] + fraction * (current[last] - current[last - 1])))


# linearity

def linearity_figures(vout, gain, vdd, headroom=0.2, reach=0.02, middle=0.9):
    """Incremental gain error over vout from headroom to vdd - headroom, against the gain at middle."""
    return gain_error_figures(vout, gain, headroom, vdd - headroom, middle, reach)


def differential_linearity_figures(vdiff, gain, vdd, headroom=0.2, reach=0.02):
    """Incremental gain error over outp - outn from -(vdd - 2 headroom) to vdd - 2 headroom, against the gain at 0.

    That is the swing of each output from headroom to vdd - headroom with the
    common mode at vdd / 2. The span is taken on the differential output, so
    that a common mode away from vdd / 2 still gives a figure.
    """
    span = vdd - 2 * headroom
    return gain_error_figures(vdiff, gain, -span, span, 0.0, reach)


def gain_error_figures(vout, gain, low, high, middle, reach):
    vout = real_array(vout, "vout")
    gain = matching_real(gain, "gain", vout.size)
    if np.any(gain <= 0):
        raise MeasureError("gain must be a positive magnitude")
    if not low < middle < high:
        raise MeasureError(f"{middle} V lies outside the output range {low:g} V to {high:g} V")
    if vout.min() > low + reach or vout.max() < high - reach:
        raise MeasureError(
            f"points span {vout.min():.4g} V to {vout.max():.4g} V, short of {low:g} V to {high:g} V"
        )

    order = np.argsort(vout, kind="stable")
    gain_middle = float(np.interp(middle, vout[order], gain[order]))
    inside = (vout >= low) & (vout <= high)
    error = np.abs(gain[inside] / gain_middle - 1)
    return {"gain_error_pct": float(100 * error.max()), "gain_mid": gain_middle}


# noise

# ngspice names BSIM4 contributions onoise.<device> with parts such as
# onoise.<device>.id, and resistors onoise_<device> with onoise_<device>_thermal.
NOISE_VECTOR = re.compile(r"onoise[._](.+)")


def device_noise(vectors):
    """Whole-device output noise vectors by device name, leaving out their parts."""
    devices = {}
    for name, values in vectors.items():
        match = NOISE_VECTOR.fullmatch(name)
        if match and name != "onoise_spectrum":
            devices[match.group(1)] = values
    parts = {
        name
        for name in devices
        for other in devices
        if other != name and (name.startswith(other + "_") or name.startswith(other + "."))
    }
    return {name: values for name, values in devices.items() if name not in parts}


def own_noise(frequency, vectors, exclude):
    """Device noise vectors and the names of the excluded ones, checked against onoise_spectrum."""
    if "onoise_spectrum" not in vectors:
        raise MeasureError("no onoise_spectrum vector")
    spectrum = matching_real(vectors["onoise_spectrum"], "onoise_spectrum", frequency.size)

    devices = {
        name: matching_real(values, f"noise of {name}", frequency.size)
        for name, values in device_noise(vectors).items()
    }
    if not devices:
        raise MeasureError("no device noise vectors (run .noise with pts_per_summary)")

    # Contributions are densities in V/rtHz, as onoise_spectrum is, so they add in power.
    total = sum(values**2 for values in devices.values())
    if not np.allclose(np.sqrt(total), spectrum, rtol=1e-4, atol=0):
        raise MeasureError("device noise does not add up to onoise_spectrum")

    excluded = set()
    for pattern in exclude:
        matches = {name for name in devices if re.search(pattern, name, re.IGNORECASE)}
        if not matches:
            raise MeasureError(f"exclude pattern {pattern!r} matches no device")
        excluded |= matches
    if not set(devices) - excluded:
        raise MeasureError("every device is excluded")
    return devices, excluded


def noise_figures(frequency, vectors, gain_frequency, gain, exclude, at=1e6):
    """Input-referred noise density at `at` Hz, in nV/rtHz.

    vectors holds ngspice's noise1 vectors by name (onoise_spectrum and the
    onoise_<device> vectors with their parts). exclude holds regular
    expressions searched for in the whole-device names, and each must find one.
    """
    frequency = frequency_scale(frequency)
    gain_frequency = frequency_scale(gain_frequency)
    gain = complex_array(gain, "v(out)", gain_frequency.size)
    devices, excluded = own_noise(frequency, vectors, exclude)
    total = sum(values**2 for values in devices.values())
    own = [values**2 for name, values in devices.items() if name not in excluded]

    gain_at = loglog_at(gain_frequency, np.abs(gain), at, "gain")
    own_at = loglog_at(frequency, sum(own), at, "noise power")
    total_at = loglog_at(frequency, total, at, "noise power")
    return {
        "vn_nv": float(np.sqrt(own_at) / gain_at * 1e9),
        "vn_total_nv": float(np.sqrt(total_at) / gain_at * 1e9),
    }


def noise_instance(device):
    """The instance of a noise device: r.xdut.xs1.xrbp.rbody is xs1.xrbp, rinp stays rinp."""
    parts = device.split(".")
    if len(parts) < 3:
        return device
    parts = parts[1:-1]
    return ".".join(parts[1:] if parts[0] == "xdut" and len(parts) > 1 else parts)


def noise_shares(frequency, vectors, exclude, at=1e6):
    """Share in percent of each instance in the noise power at `at` Hz, of the devices not excluded.

    The elements of one instance, such as the head and body of a resistor,
    add up to its share. Powers are interpolated in log frequency, so that
    the shares add up to 100.
    """
    frequency = frequency_scale(frequency)
    devices, excluded = own_noise(frequency, vectors, exclude)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"noise shares are needed at {at:g} Hz, outside the data")
    powers = {}
    for name, values in devices.items():
        if name not in excluded:
            instance = noise_instance(name)
            power = float(np.interp(np.log(at), np.log(frequency), values**2))
            powers[instance] = powers.get(instance, 0.0) + power
    total = sum(powers.values())
    if not total > 0:
        raise MeasureError(f"no noise power at {at:g} Hz")
    return {instance: 100 * power / total for instance, power in powers.items()}


# split node

def mim_capacitance(width, length, multiplier=1, area_cap=2e-15, width_offset=0.15):
    """Capacitance in F of multiplier units of sky130_fd_pr__cap_mim_m3_1, each width by length um.

    The kit model gives a unit area_cap (W + dw) (L + dw), with area_cap in
    F/um2 and the width offset dw in um. Nominal values are the defaults.
    """
    if not (width > 0 and length > 0):
        raise MeasureError(f"MIM unit of {width} um by {length} um has no area")
    if not (np.isfinite(multiplier) and multiplier >= 1 and multiplier == int(multiplier)):
        raise MeasureError(f"MIM multiplier {multiplier} is not a whole number of units")
    if not (area_cap > 0 and width + width_offset > 0):
        raise MeasureError(f"MIM constants {area_cap} F/um2 and {width_offset} um give no capacitance")
    return multiplier * area_cap * (width + width_offset) * (length + width_offset)


def zero_hz(resistance, capacitance):
    if not (resistance > 0 and capacitance > 0):
        raise MeasureError(f"a zero needs a positive R and C, not {resistance} Ohm and {capacitance} F")
    return 1 / (2 * np.pi * resistance * capacitance)


def split_figures(ratio_a, r_a, rc1, cc1, ugf_hz):
    """Outer compensation zero 1 / (2 pi (Rc1 + R_A) Cc1) against the open-loop unity-gain frequency."""
    if not 0 < ratio_a < 1:
        raise MeasureError(f"split ratio {ratio_a} lies outside (0, 1)")
    fz1 = zero_hz(rc1 + r_a, cc1)
    return {
        "split_ratio_a": float(ratio_a),
        "r_a_kohm": r_a / 1e3,
        "rc1_kohm": rc1 / 1e3,
        "cc1_pf": cc1 * 1e12,
        "fz1_mhz": fz1 / 1e6,
        "zero1_over_ugf": fz1 / ugf_hz,
    }


def split_half_figures(gm_top, gmbs_top, gds_top, gm_bottom, gds_bottom, vds_bottom, vdsat_bottom):
    """g_top / gm1 and the bottom device's Vds / Vdsat of one split-length half.

    g_top is gm + gmbs + gds of the top device, the conductance that the
    split node sees through it. gm1 is the short-circuit drain current of
    the top device per volt on both gates, with the tail held still as in
    differential operation. With a = g_top / (g_top + gds_bottom) that is
    gm1 = a gm_bottom + (1 - a) gm_top. The split-node sink is left out, as
    in split_ratio_a.
    """
    values = {
        "gm_top": gm_top,
        "gmbs_top": gmbs_top,
        "gds_top": gds_top,
        "gm_bottom": gm_bottom,
        "gds_bottom": gds_bottom,
        "vds_bottom": vds_bottom,
        "vdsat_bottom": vdsat_bottom,
    }
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
    for name in ("gm_top", "gds_top", "gm_bottom", "gds_bottom", "vds_bottom", "vdsat_bottom"):
        if values[name] <= 0:
            raise MeasureError(f"{name} is {values[name]:g}, where a positive value is expected")
    g_top = gm_top + gmbs_top + gds_top
    ratio = g_top / (g_top + gds_bottom)
    gm1 = ratio * gm_bottom + (1 - ratio) * gm_top
    return {"gtop_over_gm1": float(g_top / gm1), "bottom_vds_over_vdsat": float(vds_bottom / vdsat_bottom)}


# fully differential

def signed_worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=abs)


def differential_step_figures(time, outp, outn, vip, vin, band_fraction=1e-3):
    """Step figures of a fully differential amplifier in a gain of -1 on each side.

    Settling and excursion are those of outp - outn against vip - vin, as in
    step_figures and excursion_figures. rise_overshoot_*_pct is how far each
    output's rising edge passes its final value, in percent of that side's
    input step.
    """
    time = real_array(time, "time")
    outp = matching_real(outp, "v(outp)", time.size)
    outn = matching_real(outn, "v(outn)", time.size)
    vip = matching_real(vip, "v(vip_src)", time.size)
    vin = matching_real(vin, "v(vin_src)", time.size)

    figures = step_figures(time, outp - outn, vip - vin, band_fraction)
    figures.update(excursion_figures(time, outp - outn, vip - vin))
    for side, output, source in [("p", outp, vip), ("n", outn, vin)]:
        figures[f"rise_overshoot_{side}_pct"] = excursion_figures(time, output, source)["excursion_rise_pct"]
    figures["rise_overshoot_pct"] = max(figures["rise_overshoot_p_pct"], figures["rise_overshoot_n_pct"])
    return figures


def common_mode_figures(time, outp, outn, out1p, out1n, tails, load_currents):
    """Extremes of the output and stage-1 common modes over a run, the least stage-2 tail margin and the peak load current.

    tails holds Vds - Vdsat of each stage-2 tail device over the run.
    """
    time = real_array(time, "time")
    outp = matching_real(outp, "v(outp)", time.size)
    outn = matching_real(outn, "v(outn)", time.size)
    out1p = matching_real(out1p, "v(xdut.out1p)", time.size)
    out1n = matching_real(out1n, "v(xdut.out1n)", time.size)
    if not tails:
        raise MeasureError("no stage-2 tail margin")
    tails = [matching_real(tail, "tail margin", time.size) for tail in tails]
    if not load_currents:
        raise MeasureError("no load current")
    load_currents = [matching_real(current, "load current", time.size) for current in load_currents]

    out_cm = (outp + outn) / 2
    out1_cm = (out1p + out1n) / 2
    return {
        "out_cm_min_v": float(out_cm.min()),
        "out_cm_max_v": float(out_cm.max()),
        "out1_cm_min_v": float(out1_cm.min()),
        "out1_cm_max_v": float(out1_cm.max()),
        "tail2_margin_min_v": float(min(tail.min() for tail in tails)),
        "load_peak_ma": float(max(np.abs(current).max() for current in load_currents) * 1e3),
    }


def common_mode_step_figures(time, outp, outn, vocm_source, band_fraction=1e-2):
    """Settling and excursion of the output common mode after each edge of a step on vocm.

    The common mode follows vocm, so the figures of step_figures and
    excursion_figures are taken against the inverted source. diff_move_mv is
    the largest move of outp - outn from its value at the start of the run.
    """
    time = real_array(time, "time")
    outp = matching_real(outp, "v(outp)", time.size)
    outn = matching_real(outn, "v(outn)", time.size)
    vocm_source = matching_real(vocm_source, "v(vocm_src)", time.size)

    common = (outp + outn) / 2
    figures = step_figures(time, common, -vocm_source, band_fraction)
    figures.update(excursion_figures(time, common, -vocm_source))
    figures = {f"cm_{name}": value for name, value in figures.items()}
    difference = outp - outn
    figures["diff_move_mv"] = float(np.abs(difference - difference[0]).max() * 1e3)
    return figures


def common_mode_error_figures(outp, outn, vocm, vdd, headroom=0.2, reach=0.02):
    """Output common mode against vocm over the points of a differential sweep, in mV.

    The sweep must take outp - outn from -(vdd - 2 headroom) to
    vdd - 2 headroom, the swing of each output from headroom to
    vdd - headroom with the common mode at vdd / 2. cm_error_mv is the
    largest magnitude over the points, with its sign, and cm_error_mid_mv
    the error at the point of least outp - outn.
    """
    outp = real_array(outp, "outp")
    outn = matching_real(outn, "outn", outp.size)
    vocm = matching_real(vocm, "vocm", outp.size)
    difference = outp - outn
    span = vdd - 2 * headroom
    if difference.min() > -span + reach or difference.max() < span - reach:
        raise MeasureError(
            f"outp - outn spans {difference.min():.4g} V to {difference.max():.4g} V, short of +-{span:g} V"
        )

    error = (outp + outn) / 2 - vocm
    middle = int(np.argmin(np.abs(difference)))
    return {
        "cm_error_mv": signed_worst(error * 1e3),
        "cm_error_abs_mv": float(np.abs(error).max() * 1e3),
        "cm_error_mid_mv": float(error[middle] * 1e3),
    }


class PowerupEnd(NamedTuple):
    outp: float
    outn: float
    vocm: float
    supply: float


def powerup_figures(ends, reference, target=0.9):
    """State at the end of power-up runs, each against the run started at the operating point.

    ends maps each start to its PowerupEnd, and reference is the end of the
    run from the operating point. Each figure is the largest magnitude over
    the starts (and both outputs), with its sign: out_error_mv from target,
    out_shift_mv from the same output of the reference, cm_error_mv of the
    output common mode from vocm, and supply_error_pct of the supply current
    against the reference.
    """
    if not ends:
        raise MeasureError("no power-up run")
    if not reference.supply > 0:
        raise MeasureError(f"the run from the operating point draws {reference.supply:g} A")
    for end in list(ends.values()) + [reference]:
        if not all(np.isfinite(value) for value in end):
            raise MeasureError("a power-up run ends with NaN or infinite values")

    outputs = [value for end in ends.values() for value in (end.outp, end.outn)]
    return {
        "out_error_mv": signed_worst(1e3 * (value - target) for value in outputs),
        "out_shift_mv": signed_worst(
            1e3 * value
            for end in ends.values()
            for value in (end.outp - reference.outp, end.outn - reference.outn)
        ),
        "cm_error_mv": signed_worst(1e3 * ((end.outp + end.outn) / 2 - end.vocm) for end in ends.values()),
        "supply_error_pct": signed_worst(100 * (end.supply / reference.supply - 1) for end in ends.values()),
        "out_error_op_mv": signed_worst(1e3 * (value - target) for value in (reference.outp, reference.outn)),
        "cm_error_op_mv": 1e3 * ((reference.outp + reference.outn) / 2 - reference.vocm),
        "supply_op_ua": reference.supply * 1e6,
    }
