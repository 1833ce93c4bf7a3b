from typing import NamedTuple

import numpy as np

from railamp.measure import MeasureError, step_waveforms

BAND_FRACTION = 1e-3
TAIL_SECONDS = 2e-6
OSCILLATION_VOLTS = 1e-3
OSCILLATION_CROSSINGS = 4


class LargeStepError(MeasureError):
    pass


class Edge(NamedTuple):
    rising: bool
    input_step: float
    excursion_pct: float
    settle_seconds: float
    settled: bool
    tail_pp: float
    oscillating: bool


def plateaus(time, source, tolerance):
    """(edge time, input step, first index, last index) of each plateau after an input edge.

    The plateau runs from the edge to the last sample at its new level before
    the next edge, so the next edge's own ramp is left out.
    """
    low = source.min()
    high = source.max()
    middle = (low + high) / 2
    above = source >= middle
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size == 0:
        raise LargeStepError("the input has no edge")

    result = []
    for number, index in enumerate(crossings):
        rising = bool(above[index + 1])
        old_level, new_level = (low, high) if rising else (high, low)
        fraction = (middle - source[index]) / (source[index + 1] - source[index])
        edge_time = time[index] + fraction * (time[index + 1] - time[index])

        stop = crossings[number + 1] if number + 1 < crossings.size else time.size - 1
        level = np.flatnonzero(np.abs(source[index + 1 : stop + 1] - new_level) <= tolerance)
        if level.size == 0:
            raise LargeStepError(f"the input never reaches its new level after the edge at {edge_time:.6g} s")
        before = np.flatnonzero(np.abs(source[: index + 1] - old_level) <= tolerance)
        if before.size == 0:
            raise LargeStepError(f"the input is not at its old level before the edge at {edge_time:.6g} s")

        result.append((float(edge_time), float(new_level - old_level), int(before[-1]), int(index + 1 + level[-1])))
    return result


def entry_time(time, deviation, band):
    """Time of the last entry of deviation into +-band, interpolated between samples."""
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    level = np.sign(deviation[last]) * band
    fraction = (deviation[last] - level) / (deviation[last] - deviation[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def edge_result(time, output, edge_time, input_step, start, end, band_fraction, tail_seconds, oscillation_volts):
    window = slice(start, end + 1)
    window_time = time[window]
    window_output = output[window]
    if window_time[-1] - edge_time < 2 * tail_seconds:
        raise LargeStepError(
            f"the plateau after the edge at {edge_time:.6g} s is shorter than twice the tail of {tail_seconds:g} s"
        )

    tail = window_time >= window_time[-1] - tail_seconds
    if np.count_nonzero(tail) < 10:
        raise LargeStepError(f"fewer than 10 samples in the tail after the edge at {edge_time:.6g} s")
    final = float(window_output[tail].mean())
    tail_pp = float(np.ptp(window_output[tail]))
    above = window_output[tail] >= final
    crossings = int(np.count_nonzero(above[1:] != above[:-1]))
    oscillating = tail_pp > oscillation_volts and crossings >= OSCILLATION_CROSSINGS

    # the amplifier inverts, so the output must move against the input
    direction = -np.sign(input_step)
    moved = direction * (final - output[start])
    follows = moved >= 0.5 * abs(input_step)

    after = window_time >= edge_time
    beyond = direction * (window_output[after] - final)
    excursion_pct = 100 * max(0.0, float(beyond.max())) / abs(input_step)

    band = band_fraction * abs(input_step)
    deviation = window_output - final
    settled = follows and not oscillating and bool(np.all(np.abs(deviation[tail]) <= band))
    if settled:
        settle_seconds = entry_time(window_time, deviation, band) - edge_time
        if settle_seconds < 0:
            raise LargeStepError(f"the output settles before the input edge at {edge_time:.6g} s")
    else:
        settle_seconds = float(window_time[-1] - edge_time)

    return Edge(bool(direction > 0), input_step, excursion_pct, settle_seconds, settled, tail_pp, oscillating)


def large_step_edges(
    time,
    output,
    source,
    band_fraction=BAND_FRACTION,
    tail_seconds=TAIL_SECONDS,
    oscillation_volts=OSCILLATION_VOLTS,
):
    time, output, source, amplitude = step_waveforms(time, output, source)

    edges = [
        edge_result(time, output, *plateau, band_fraction, tail_seconds, oscillation_volts)
        for plateau in plateaus(time, source, 0.01 * amplitude)
    ]
    if {edge.rising for edge in edges} != {True, False}:
        raise LargeStepError("the output needs a rising and a falling edge")
    return edges


def large_step_figures(time, output, source, **settings):
    """Figures of the worse edge of each direction, and of both together."""
    edges = large_step_edges(time, output, source, **settings)
    figures = {"excursion_pct": max(edge.excursion_pct for edge in edges)}
    for rising, name in [(False, "fall"), (True, "rise")]:
        chosen = [edge for edge in edges if edge.rising == rising]
        figures[f"excursion_{name}_pct"] = max(edge.excursion_pct for edge in chosen)
        figures[f"{name}_settled"] = int(all(edge.settled for edge in chosen))
        figures[f"settle_{name}_ns"] = max(edge.settle_seconds for edge in chosen) * 1e9
    figures["unsettled_edges"] = sum(not edge.settled for edge in edges)
    figures["oscillating_plateaus"] = sum(edge.oscillating for edge in edges)
    figures["tail_pp_mv"] = max(edge.tail_pp for edge in edges) * 1e3
    figures["step_mv"] = max(abs(edge.input_step) for edge in edges) * 1e3
    return figures
