import shutil

import numpy as np
import pytest

from cases.write_cases import write as write_wrdata
from railamp import measure
from railamp.measure import MeasureError, PowerupEnd
from railamp.wrdata import Wrdata
from test_measure import BAND_RATIO, decay, second_order
from test_post import CASES, failed, figures, post

TIME = np.arange(0, 5e-6, 0.05e-9)
FIRST = 1e-6 + 1e-9
SECOND = 3e-6 + 1e-9


def inputs(time, low=0.7, step=0.4):
    """vip up at 1 us and down at 3 us, vin the other way, both with 2 ns edges."""
    up = np.clip((time - 1e-6) / 2e-9, 0, 1) - np.clip((time - 3e-6) / 2e-9, 0, 1)
    return low + step * up, low + step - step * up


def outputs(time, fall_tau, rise_tau, overshoot_p=None, overshoot_n=None, step=0.4):
    """outp falls at 1 us and rises at 3 us, outn the other way.

    Falling outputs settle with fall_tau. A rising output settles with
    rise_tau, or as a second-order step with the given overshoot.
    """
    def rising(start, overshoot):
        if overshoot is None:
            return 1 - decay(time, start, rise_tau)
        return second_order(time, start, overshoot)

    outp = 1.1 - step * (1 - decay(time, FIRST, fall_tau)) + step * rising(SECOND, overshoot_p)
    outn = 0.7 + step * rising(FIRST, overshoot_n) - step * (1 - decay(time, SECOND, fall_tau))
    return outp, outn


# step

@pytest.mark.parametrize("fall_tau, rise_tau", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_step_of_the_difference_both_orders(fall_tau, rise_tau):
    # the difference falls when outp falls and outn rises, at 1 us, so it
    # settles with both time constants there and at 3 us
    outp, outn = outputs(TIME, fall_tau, rise_tau)
    figures = measure.differential_step_figures(TIME, outp, outn, *inputs(TIME))

    slower = max(fall_tau, rise_tau)
    faster = min(fall_tau, rise_tau)

    def remaining(elapsed):
        return 0.5 * (np.exp(-elapsed / slower) + np.exp(-elapsed / faster)) - 1e-3

    low, high = 0.0, 20 * slower
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if remaining(middle) > 0 else (low, middle)
    assert figures["settle_fall_ns"] == pytest.approx(low * 1e9, rel=2e-3)
    assert figures["settle_rise_ns"] == pytest.approx(low * 1e9, rel=2e-3)
    assert figures["step_mv"] == pytest.approx(800, rel=1e-6)
    assert figures["unsettled_edges"] == 0
    assert figures["excursion_pct"] == 0
    assert figures["rise_overshoot_pct"] == 0


def test_step_band_is_a_thousandth_of_the_differential_step():
    outp, outn = outputs(TIME, 20e-9, 20e-9)
    figures = measure.differential_step_figures(TIME, outp, outn, *inputs(TIME))
    assert figures["settle_ns"] == pytest.approx(20 * BAND_RATIO, rel=1e-3)


@pytest.mark.parametrize("overshoot_p, overshoot_n", [(0.03, 0.01), (0.01, 0.03)])
def test_rising_overshoot_of_each_output(overshoot_p, overshoot_n):
    outp, outn = outputs(TIME, 10e-9, 10e-9, overshoot_p, overshoot_n)
    figures = measure.differential_step_figures(TIME, outp, outn, *inputs(TIME))
    assert figures["rise_overshoot_p_pct"] == pytest.approx(100 * overshoot_p, rel=1e-3)
    assert figures["rise_overshoot_n_pct"] == pytest.approx(100 * overshoot_n, rel=1e-3)
    assert figures["rise_overshoot_pct"] == pytest.approx(3, rel=1e-3)
    assert figures["excursion_pct"] > 0


def test_swapped_outputs_do_not_settle():
    outp, outn = outputs(TIME, 10e-9, 10e-9)
    figures = measure.differential_step_figures(TIME, outn, outp, *inputs(TIME))
    assert figures["unsettled_edges"] == 2


def test_step_rejects_garbled_arrays():
    outp, outn = outputs(TIME, 10e-9, 10e-9)
    vip, vin = inputs(TIME)
    with pytest.raises(MeasureError, match="NaN"):
        measure.differential_step_figures(TIME, outp, np.where(TIME > 2e-6, np.nan, outn), vip, vin)
    with pytest.raises(MeasureError, match="points"):
        measure.differential_step_figures(TIME, outp, outn, vip, vin[:-1])


# common mode over a run

@pytest.mark.parametrize("low_a, low_b, peak_p, peak_n", [(0.12, 0.05, 2e-3, -3e-3), (0.05, 0.12, -3e-3, 2e-3)])
def test_common_mode_extremes_both_orders(low_a, low_b, peak_p, peak_n):
    time = np.linspace(0, 1e-6, 1001)
    wave = np.sin(2 * np.pi * time / 1e-6)
    outp = 0.9 + 0.3 * wave + 0.02 * wave
    outn = 0.9 - 0.3 * wave + 0.02 * wave
    out1p = 1.1 + 0.05 * wave
    out1n = 1.1 - 0.05 * wave - 0.04 * wave**2
    tails = [0.3 - (0.3 - low_a) * wave**2, 0.3 - (0.3 - low_b) * wave**2]
    loads = [peak_p * wave, peak_n * wave]
    figures = measure.common_mode_figures(time, outp, outn, out1p, out1n, tails, loads)
    assert figures["out_cm_min_v"] == pytest.approx(0.88, abs=1e-6)
    assert figures["out_cm_max_v"] == pytest.approx(0.92, abs=1e-6)
    assert figures["out1_cm_min_v"] == pytest.approx(1.08, abs=1e-6)
    assert figures["out1_cm_max_v"] == pytest.approx(1.1, abs=1e-6)
    assert figures["tail2_margin_min_v"] == pytest.approx(0.05, abs=1e-6)
    assert figures["load_peak_ma"] == pytest.approx(3, rel=1e-6)


def test_common_mode_needs_tails_and_loads():
    time = np.linspace(0, 1e-6, 11)
    level = np.full(time.size, 0.9)
    with pytest.raises(MeasureError, match="tail"):
        measure.common_mode_figures(time, level, level, level, level, [], [level])
    with pytest.raises(MeasureError, match="load"):
        measure.common_mode_figures(time, level, level, level, level, [level], [])
    with pytest.raises(MeasureError, match="points"):
        measure.common_mode_figures(time, level, level, level, level, [level[:-1]], [level])


# step on vocm

VOCM_TIME = np.arange(0, 23e-6, 1e-9)
VOCM_FIRST = 3e-6 + 1e-9
VOCM_SECOND = 13e-6 + 1e-9


def vocm_step(time):
    up = np.clip((time - 3e-6) / 2e-9, 0, 1) - np.clip((time - 13e-6) / 2e-9, 0, 1)
    return 0.9 + 0.1 * up


def common_mode(time, up_tau, down_tau):
    return 0.9 + 0.1 * (1 - decay(time, VOCM_FIRST, up_tau)) - 0.1 * (1 - decay(time, VOCM_SECOND, down_tau))


@pytest.mark.parametrize("up_tau, down_tau", [(1e-6, 0.4e-6), (0.4e-6, 1e-6)])
def test_vocm_step_settling_both_orders(up_tau, down_tau):
    common = common_mode(VOCM_TIME, up_tau, down_tau)
    bump = 1e-3 * np.exp(-(((VOCM_TIME - 5e-6) / 0.2e-6) ** 2))
    outp = common + 0.3 + bump
    outn = common - 0.3 - bump
    figures = measure.common_mode_step_figures(VOCM_TIME, outp, outn, vocm_step(VOCM_TIME))

    # settling to 1 % of the vocm step, against the value at the end of each
    # window, which lies 0.1 V exp(-window / tau) short of the new level
    def settle_ns(tau, window):
        return -tau * np.log(1e-2 + np.exp(-window / tau)) * 1e9

    rise = settle_ns(up_tau, 13e-6 - VOCM_FIRST)
    fall = settle_ns(down_tau, VOCM_TIME[-1] - VOCM_SECOND)
    assert figures["cm_settle_rise_ns"] == pytest.approx(rise, rel=2e-3)
    assert figures["cm_settle_fall_ns"] == pytest.approx(fall, rel=2e-3)
    assert figures["cm_settle_ns"] == pytest.approx(1e3 * np.log(100), rel=2e-3)
    assert figures["cm_unsettled_edges"] == 0
    assert figures["cm_excursion_pct"] < 1e-4
    assert figures["diff_move_mv"] == pytest.approx(2, rel=1e-6)


def test_vocm_step_overshoot():
    common = 0.9 + 0.1 * second_order(VOCM_TIME, VOCM_FIRST, 0.04, 2 * np.pi * 0.5e6)
    common -= 0.1 * (1 - decay(VOCM_TIME, VOCM_SECOND, 0.5e-6))
    figures = measure.common_mode_step_figures(VOCM_TIME, common + 0.3, common - 0.3, vocm_step(VOCM_TIME))
    assert figures["cm_excursion_rise_pct"] == pytest.approx(4, rel=1e-3)
    assert figures["cm_excursion_fall_pct"] == 0


def test_inverted_common_mode_does_not_settle():
    common = 1.8 - common_mode(VOCM_TIME, 0.5e-6, 0.5e-6)
    figures = measure.common_mode_step_figures(VOCM_TIME, common + 0.3, common - 0.3, vocm_step(VOCM_TIME))
    assert figures["cm_unsettled_edges"] == 2


# common-mode error over the swing

def swing(vdd, error_low, error_high):
    """outp from 0.2 V to vdd - 0.2 V about vdd / 2, with an error that runs linearly between the ends."""
    outp = np.linspace(0.2, vdd - 0.2, 25)
    outn = vdd - outp
    error = np.interp(outp, [0.2, vdd / 2, vdd - 0.2], [error_low, 0.5e-3, error_high])
    vocm = np.full(outp.size, vdd / 2)
    return outp + error, outn + error, vocm


@pytest.mark.parametrize("error_low, error_high", [(-7e-3, 5e-3), (5e-3, -7e-3)])
def test_cm_error_worst_point_both_orders(error_low, error_high):
    figures = measure.common_mode_error_figures(*swing(1.62, error_low, error_high), 1.62)
    assert figures["cm_error_mv"] == pytest.approx(-7, rel=1e-6)
    assert figures["cm_error_abs_mv"] == pytest.approx(7, rel=1e-6)
    assert figures["cm_error_mid_mv"] == pytest.approx(0.5, rel=1e-6)


def test_cm_error_of_a_common_mode_that_is_off():
    """A common mode 150 mV high takes the outputs past 0.2 V and vdd - 0.2 V, and is measured."""
    outp, outn, vocm = swing(1.62, 0, 0)
    figures = measure.common_mode_error_figures(outp + 0.15, outn + 0.15, vocm, 1.62)
    assert figures["cm_error_mv"] == pytest.approx(150.5, rel=1e-6)
    assert figures["cm_error_mid_mv"] == pytest.approx(150.5, rel=1e-6)


def test_cm_error_must_cover_the_swing():
    outp, outn, vocm = swing(1.98, 1e-3, 1e-3)
    with pytest.raises(MeasureError, match="outp - outn spans"):
        measure.common_mode_error_figures(outp[3:-3], outn[3:-3], vocm[3:-3], 1.98)
    with pytest.raises(MeasureError, match="short of"):
        measure.common_mode_error_figures(outp, outn, vocm, 2.2)
    with pytest.raises(MeasureError, match="NaN"):
        measure.common_mode_error_figures(outp, np.where(outn > 1, np.nan, outn), vocm, 1.98)


# differential linearity

@pytest.mark.parametrize("slope", [0.01, -0.01])
def test_differential_linearity_known_slope(slope):
    vdiff = np.random.default_rng(5).permutation(np.linspace(-1.22, 1.22, 25))
    figures = measure.differential_linearity_figures(vdiff, 0.5 * (1 + slope * vdiff), 1.62)
    assert figures["gain_mid"] == pytest.approx(0.5, rel=1e-12)
    assert figures["gain_error_pct"] == pytest.approx(100 * 0.01 * 1.22, rel=1e-9)


def test_differential_linearity_must_reach_both_ends():
    vdiff = np.linspace(-1.22, 1.1, 25)
    with pytest.raises(MeasureError, match="short of"):
        measure.differential_linearity_figures(vdiff, np.ones(vdiff.size), 1.62)
    with pytest.raises(MeasureError, match="positive"):
        measure.differential_linearity_figures(vdiff, -np.ones(vdiff.size), 1.5)


# power-up

REFERENCE = PowerupEnd(0.901, 0.901, 0.9, 1e-3)


@pytest.mark.parametrize("first, second", [((0.896, 0.902, 1.01e-3), (0.905, 0.903, 0.98e-3)),
                                           ((0.905, 0.903, 0.98e-3), (0.896, 0.902, 1.01e-3))])
def test_powerup_worst_start_both_orders(first, second):
    ends = {
        "low": PowerupEnd(first[0], first[1], 0.9, first[2]),
        "high": PowerupEnd(second[0], second[1], 0.9, second[2]),
    }
    figures = measure.powerup_figures(ends, REFERENCE)
    assert figures["out_error_mv"] == pytest.approx(5, rel=1e-6)
    assert figures["out_shift_mv"] == pytest.approx(-5, rel=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(4, rel=1e-6)
    assert figures["supply_error_pct"] == pytest.approx(-2, rel=1e-6)
    assert figures["out_error_op_mv"] == pytest.approx(1, rel=1e-6)
    assert figures["supply_op_ua"] == pytest.approx(1000, rel=1e-9)


def test_powerup_output_at_a_rail():
    ends = {"high": PowerupEnd(1.78, 0.02, 0.9, 1.5e-3), "low": PowerupEnd(0.9, 0.9, 0.9, 1e-3)}
    figures = measure.powerup_figures(ends, REFERENCE)
    assert figures["out_error_mv"] == pytest.approx(880, rel=1e-6)
    assert figures["out_shift_mv"] == pytest.approx(-881, rel=1e-6)
    assert figures["supply_error_pct"] == pytest.approx(50, rel=1e-6)


def test_powerup_rejects_bad_runs():
    with pytest.raises(MeasureError, match="no power-up"):
        measure.powerup_figures({}, REFERENCE)
    with pytest.raises(MeasureError, match="draws"):
        measure.powerup_figures({"low": REFERENCE}, PowerupEnd(0.9, 0.9, 0.9, -1e-3))
    with pytest.raises(MeasureError, match="NaN"):
        measure.powerup_figures({"low": PowerupEnd(np.nan, 0.9, 0.9, 1e-3)}, REFERENCE)


@pytest.mark.parametrize("values", [[-3, 2], [2, -3]])
def test_signed_worst_both_orders(values):
    assert measure.signed_worst(values) == -3


def test_signed_worst_needs_values():
    with pytest.raises(MeasureError):
        measure.signed_worst([])


# command line

def write_step(folder, overshoot_n=None, time=TIME):
    outp, outn = outputs(time, 10e-9, 20e-9, overshoot_n=overshoot_n)
    vip, vin = inputs(time)
    wave = np.sin(2 * np.pi * time / time[-1])
    vectors = {
        "time": time,
        "v(outp)": outp,
        "v(outn)": outn,
        "v(vip_src)": vip,
        "v(vin_src)": vin,
        "v(vocm)": np.full(time.size, 0.9),
        "v(xdut.out1p)": 1.1 + 0.1 * wave,
        "v(xdut.out1n)": 1.1 - 0.1 * wave,
        "i(vloadp)": 50e-12 * np.gradient(outp, time),
        "i(vloadn)": 50e-12 * np.gradient(outn, time),
        "tail2a": 0.3 - 0.2 * wave**2,
        "tail2b": 0.3 - 0.1 * wave**2,
    }
    write_wrdata(folder / "step.txt", vectors)
    return vectors


def test_fd_step(tmp_path):
    write_step(tmp_path, overshoot_n=0.015, time=np.arange(0, 5e-6, 0.2e-9))
    values = figures(post("fd_step", "--dir", str(tmp_path)))
    assert values["step_mv"] == pytest.approx(800, rel=1e-4)
    assert values["rise_overshoot_n_pct"] == pytest.approx(1.5, rel=2e-3)
    assert values["rise_overshoot_p_pct"] == 0
    assert values["unsettled_edges"] == 0
    assert values["out1_cm_min_v"] == pytest.approx(1.1, abs=1e-9)
    assert values["tail2_margin_min_v"] == pytest.approx(0.1, abs=1e-5)

    # the falling edge of outp, 0.4 V in 10 ns into 50 pF
    assert values["load_peak_ma"] == pytest.approx(2, rel=0.03)


def test_fd_step_needs_both_tails(tmp_path):
    vectors = write_step(tmp_path, time=np.arange(0, 5e-6, 1e-9))
    del vectors["tail2b"]
    write_wrdata(tmp_path / "step.txt", vectors)
    assert "tail2b" in failed(post("fd_step", "--dir", str(tmp_path)))


def test_fd_step_full_ringing(tmp_path):
    vectors = write_step(tmp_path, time=np.arange(0, 5e-6, 0.5e-9))
    time = vectors["time"]

    # 6 mV peak-to-peak of difference over the last 500 ns before the second edge
    late = (time >= 2.4e-6) & (time < 3e-6)
    vectors["v(outp)"][late] += 1.5e-3 * np.cos(2 * np.pi * 25e6 * (time[late] - 2.4e-6))
    vectors["v(outn)"][late] -= 1.5e-3 * np.cos(2 * np.pi * 25e6 * (time[late] - 2.4e-6))
    write_wrdata(tmp_path / "step.txt", vectors)
    values = figures(post("fd_step_full", "--dir", str(tmp_path)))
    assert values["ring_fall_mv"] == pytest.approx(6, rel=1e-3)
    assert values["ring_rise_mv"] < 1e-3
    assert values["unsettled_edges"] == 1


@pytest.mark.parametrize("sink, source", [("ringing", "settled"), ("settled", "ringing")])
def test_fd_kick_worst_point_both_orders(sink, source, tmp_path):
    shutil.copy(CASES / f"fd_kick_{sink}.txt", tmp_path / "kick_sink.txt")
    shutil.copy(CASES / f"fd_kick_{source}.txt", tmp_path / "kick_source.txt")
    values = figures(post("fd_kick", "--dir", str(tmp_path), "--boost", "sink", "--boost", "source"))
    ringing, settled = ("sink", "source") if sink == "ringing" else ("source", "sink")
    assert values[f"ring_{ringing}_mv"] == pytest.approx(40, rel=1e-6)
    assert values[f"ring_{settled}_mv"] < 1e-6
    assert values[f"kick_{settled}_mv"] == pytest.approx(-10, abs=1e-6)
    assert values["ring_max_mv"] == pytest.approx(40, rel=1e-6)


def test_fd_kick_needs_its_points(tmp_path):
    shutil.copy(CASES / "fd_kick_settled.txt", tmp_path / "kick_sink.txt")
    assert "kick_source.txt" in failed(post("fd_kick", "--dir", str(tmp_path), "--boost", "sink", "--boost", "source"))
    assert "--boost" in failed(post("fd_kick", "--dir", str(tmp_path)))
    shutil.copy(CASES / "kick_settled.txt", tmp_path / "kick_source.txt")
    assert "v(outp)" in failed(post("fd_kick", "--dir", str(tmp_path), "--boost", "sink", "--boost", "source"))


def test_fd_linearity_over_the_differential_swing(tmp_path):
    # 1.62 V leaves +-1.22 V of difference; points out to +-1.3 V are left out
    vdiff = np.linspace(-1.3, 1.3, 27)
    write_wrdata(tmp_path / "lin.txt", {"vdiff": vdiff, "gain": 1 + 0.002 * vdiff})
    values = figures(post("fd_linearity", "--dir", str(tmp_path), SIGNOFF_VDD="1.62"))
    assert values["gain_mid"] == pytest.approx(1, rel=1e-9)
    assert values["gain_error_pct"] == pytest.approx(0.2 * 1.2, rel=1e-5)
    assert "SIGNOFF_VDD" in failed(post("fd_linearity", "--dir", str(tmp_path)))
    assert "short of" in failed(post("fd_linearity", "--dir", str(tmp_path), "--vdd", "1.98"))


def test_fd_cm_error(tmp_path):
    outp, outn, vocm = swing(1.8, 3e-3, -8e-3)
    write_wrdata(tmp_path / "cm.txt", {"outp": outp, "outn": outn, "vocm": vocm})
    values = figures(post("fd_cm_error", "--dir", str(tmp_path), "--vdd", "1.8"))
    assert values["cm_error_mv"] == pytest.approx(-8, rel=1e-6)
    assert "SIGNOFF_VDD" in failed(post("fd_cm_error", "--dir", str(tmp_path)))
    write_wrdata(tmp_path / "cm.txt", {"outp": outp, "outn": outn})
    assert "vocm" in failed(post("fd_cm_error", "--dir", str(tmp_path), "--vdd", "1.8"))


def test_fd_vocm_step(tmp_path):
    time = VOCM_TIME[::10]
    common = common_mode(time, 1e-6, 1e-6)
    vectors = {"time": time, "v(outp)": common + 0.2, "v(outn)": common - 0.2}
    vectors.update({"v(vocm_src)": vocm_step(time), "v(vocm)": vocm_step(time)})
    write_wrdata(tmp_path / "vocm.txt", vectors)
    values = figures(post("fd_vocm_step", "--dir", str(tmp_path)))
    assert values["cm_settle_ns"] == pytest.approx(1e3 * np.log(100), rel=1e-2)
    assert values["cm_step_mv"] == pytest.approx(100, rel=1e-3)
    assert values["diff_move_mv"] < 1e-5


def write_noise(folder, gain_name="vdiff"):
    frequency = np.logspace(5, 7, 21)
    first = np.full(frequency.size, 40e-9)
    second = np.full(frequency.size, 30e-9)
    vectors = {
        "frequency": frequency,
        "onoise_spectrum": np.hypot(first, second),
        "onoise_rfirst": first,
        "onoise_rfirst_thermal": first,
        "onoise_rsecond": second,
    }
    write_wrdata(folder / "noise.txt", vectors)
    write_wrdata(folder / "gain.txt", {"frequency": frequency, gain_name: np.full(frequency.size, 2 + 0j)})


def test_fd_noise_referred_by_the_differential_gain(tmp_path):
    write_noise(tmp_path)
    values = figures(post("fd_noise", "--dir", str(tmp_path), "--exclude", "^rsecond$"))
    assert values["vn_nv"] == pytest.approx(20, rel=1e-6)
    assert values["vn_total_nv"] == pytest.approx(25, rel=1e-6)
    assert "--exclude" in failed(post("fd_noise", "--dir", str(tmp_path)))
    write_noise(tmp_path, "v(out)")
    assert "vdiff" in failed(post("fd_noise", "--dir", str(tmp_path), "--exclude", "^rsecond$"))


def test_fd_powerup_case():
    values = figures(post("fd_powerup", "--dir", str(CASES / "fd_powerup")))
    assert values["out_error_mv"] == pytest.approx(5, rel=1e-6)
    assert values["out_shift_mv"] == pytest.approx(-5, rel=1e-6)
    assert values["cm_error_mv"] == pytest.approx(4, rel=1e-6)
    assert values["supply_error_pct"] == pytest.approx(-2, rel=1e-6)
    assert values["supply_op_ua"] == pytest.approx(1000, rel=1e-6)
    assert values["cm_error_op_mv"] == pytest.approx(1, rel=1e-6)


def test_fd_powerup_needs_every_start(tmp_path):
    for path in (CASES / "fd_powerup").iterdir():
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "powerup_lowhigh.txt").unlink()
    assert "powerup_lowhigh.txt" in failed(post("fd_powerup", "--dir", str(tmp_path)))
    shutil.copy(CASES / "wrdata_garbled.txt", tmp_path / "powerup_lowhigh.txt")
    failed(post("fd_powerup", "--dir", str(tmp_path)))


def test_fd_powerup_reads_the_last_sample(tmp_path):
    for path in (CASES / "fd_powerup").iterdir():
        shutil.copy(path, tmp_path / path.name)
    data = Wrdata(tmp_path / "powerup_high.txt")
    vectors = {name: data.real(name) for name in data.names}
    vectors["outp"][-1] = 1.75
    write_wrdata(tmp_path / "powerup_high.txt", vectors)
    values = figures(post("fd_powerup", "--dir", str(tmp_path)))
    assert values["out_error_mv"] == pytest.approx(850, rel=1e-6)


def test_fd_usage_errors(tmp_path):
    failed(post("fd_step", "--dir", str(tmp_path), "--vdd", "1.8"))
    failed(post("fd_step", "--dir", str(tmp_path), "--boost", "sink"))
    failed(post("fd_powerup", "--dir", str(tmp_path), "--exclude", "r1"))
    assert "step.txt" in failed(post("fd_step", "--dir", str(tmp_path)))
