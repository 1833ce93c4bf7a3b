import control
import numpy as np
import pytest

from railamp.measure import MeasureError
from railamp.model import fit

FREQUENCY = np.logspace(0, 9, 181)


def polynomial(roots_hz):
    """Coefficients of prod(1 - s/r) in s, highest power first."""
    roots = 2 * np.pi * np.asarray(roots_hz, dtype=complex)
    return np.atleast_1d(np.real(np.poly(roots) / np.prod(-roots)))


def sampled(gain, poles, zeros=()):
    system = control.tf(gain * polynomial(zeros), polynomial(poles))
    return control.frequency_response(system, 2 * np.pi * FREQUENCY).complex


def assert_roots(found, expected):
    expected = np.asarray(expected, dtype=complex)
    assert found.shape == expected.shape
    assert np.all(np.abs(found - expected) <= 0.01 * np.abs(expected)), found


# fit

@pytest.mark.parametrize("poles", [(-1e3, -50e6), (-50e6, -1e3)])
def test_two_poles_either_order(poles):
    result = fit.fit_response(FREQUENCY, sampled(1e4, poles), 2, 0)
    assert result.dc_gain == pytest.approx(1e4, rel=0.01)
    assert_roots(result.poles_hz, [-1e3, -50e6])
    assert result.zeros_hz.size == 0
    assert result.magnitude_error_db < 1e-3
    assert result.phase_error_deg < 1e-2


@pytest.mark.parametrize("zero, below_crossing", [(-8e6, True), (100e6, False)])
def test_zero_either_side_of_crossing(zero, below_crossing):
    response = sampled(1e4, [-2e3, -200e6], [zero])
    crossing = FREQUENCY[np.argmax(np.abs(response) < 1)]
    assert (abs(zero) < crossing) == below_crossing

    result = fit.fit_response(FREQUENCY, response, 2, 1)
    assert result.dc_gain == pytest.approx(1e4, rel=0.01)
    assert_roots(result.poles_hz, [-2e3, -200e6])
    assert_roots(result.zeros_hz, [zero])


def test_three_stage():
    gain = 10 ** (85 / 20)
    poles = [-300, -24e6 - 32e6j, -24e6 + 32e6j, -300e6]
    zeros = [-25e6, -55e6]
    result = fit.fit_response(FREQUENCY, sampled(-gain, poles, zeros), 4, 2)
    assert result.dc_gain == pytest.approx(-gain, rel=0.01)
    assert_roots(result.poles_hz, poles)
    assert_roots(result.zeros_hz, zeros)


def test_noisy_response_with_rhp_zero():
    poles = [-200, -9e6, -80e6, -300e6, -3e9]
    zeros = [-11e6, -27e6, 2.5e9]
    random = np.random.default_rng(7)
    noise = 1 + 1e-5 * (random.standard_normal(FREQUENCY.size) + 1j * random.standard_normal(FREQUENCY.size))
    result = fit.fit_response(FREQUENCY, sampled(2e4, poles, zeros) * noise, 5, 3)
    assert_roots(result.poles_hz, poles)
    assert_roots(result.zeros_hz, zeros)


@pytest.mark.parametrize(
    "change, counts, message",
    [
        (lambda f, h: (f, np.where(f == f[5], np.nan, h)), (2, 0), "NaN"),
        (lambda f, h: (f, h[:-1]), (2, 0), "180 points where the scale has 181"),
        (lambda f, h: ([], []), (2, 0), "two points"),
        (lambda f, h: (f[::-1], h[::-1]), (2, 0), "rising"),
        (lambda f, h: (f[:8], h[:8]), (3, 1), "cannot support 3 poles and 1 zeros"),
        (lambda f, h: (f, h), (1, 2), "2 zeros for 1 poles"),
    ],
)
def test_fit_garbled_input(change, counts, message):
    frequency, response = change(FREQUENCY, sampled(1e4, [-1e3, -50e6]))
    with pytest.raises(MeasureError, match=message):
        fit.fit_response(frequency, response, *counts)


def test_fit_count_beyond_data():
    with pytest.raises(MeasureError, match="outside the data"):
        fit.fit_response(FREQUENCY, sampled(1e4, [-1e3, -50e6]), 3, 0)


# doublets

POLES = [-300, -30e6, -80e6, -500e6]
ZEROS = [-24e6, -112e6]


@pytest.mark.parametrize("order", [1, -1])
def test_doublets_both_orders(order):
    pairs = fit.doublets(POLES[::order], ZEROS[::order], 20e6)
    assert [pair.pole_hz for pair in pairs] == pytest.approx([30e6, 80e6])
    assert [pair.zero_hz for pair in pairs] == pytest.approx([24e6, 112e6])
    assert [pair.split for pair in pairs] == pytest.approx([1.25, 1.4])
    assert [pair.position for pair in pairs] == pytest.approx([1.2, 4.0])
    assert fit.worst_split(pairs[::order]) == pytest.approx(1.4)
    assert fit.lowest_position(pairs[::order]) == pytest.approx(1.2)


@pytest.mark.parametrize("zeros", [[38e6, 44e6], [44e6, 38e6]])
def test_doublets_closest_pair_first(zeros):
    pairs = fit.doublets([300, 30e6, 45e6], zeros, 20e6)
    assert [(pair.pole_hz, pair.zero_hz) for pair in pairs] == [(30e6, 38e6), (45e6, 44e6)]


def test_doublets_garbled():
    with pytest.raises(MeasureError, match="only 1 non-dominant"):
        fit.doublets(POLES[:2], ZEROS, 20e6)
    with pytest.raises(MeasureError, match="NaN"):
        fit.doublets([-300, np.nan, -80e6], ZEROS, 20e6)
    with pytest.raises(MeasureError, match="unity-gain"):
        fit.doublets(POLES, ZEROS, 0)
    with pytest.raises(MeasureError, match="no doublets"):
        fit.worst_split([])
