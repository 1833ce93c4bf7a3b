import operator
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from railamp.measure import MeasureError, complex_array, frequency_scale

REACH = 10
RELOCATIONS = 60
SETTLED = 1e-10


class Fit(NamedTuple):
    """Signed gain at DC, roots of s / (2 pi) sorted by magnitude, and rms errors over the points."""

    dc_gain: float
    poles_hz: np.ndarray
    zeros_hz: np.ndarray
    magnitude_error_db: float
    phase_error_deg: float


class Doublet(NamedTuple):
    pole_hz: float
    zero_hz: float
    split: float
    position: float


class Factor(NamedTuple):
    pair: bool
    pole: bool
    sign: float


# counts

def count(value, name, least):
    try:
        number = operator.index(value)
    except TypeError:
        raise MeasureError(f"{name} must be a whole number, not {value!r}") from None
    if number < least:
        raise MeasureError(f"{name} must be at least {least}, not {number}")
    return number


def checked_counts(poles, zeros, points):
    poles = count(poles, "pole count", 1)
    zeros = count(zeros, "zero count", 0)
    if zeros > poles:
        raise MeasureError(f"{zeros} zeros for {poles} poles, the fit needs a proper response")
    unknowns = poles + zeros + 1
    if points < 2 * unknowns:
        raise MeasureError(
            f"{points} points cannot support {poles} poles and {zeros} zeros, at least {2 * unknowns} are needed"
        )
    return poles, zeros


# linear algebra

def solve_scaled(rows, target):
    if not (np.all(np.isfinite(rows)) and np.all(np.isfinite(target))):
        raise MeasureError("pole-zero fit met non-finite values")
    scale = np.linalg.norm(rows, axis=0)
    scale[scale == 0] = 1
    solution = np.linalg.lstsq(rows / scale, target, rcond=None)[0] / scale
    return solution, np.linalg.norm(rows @ solution - target) / np.sqrt(target.size)


def solve_real(matrix, target):
    return solve_scaled(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]))


def split_roots(roots):
    """Real roots and the upper member of each complex pair."""
    is_complex = np.abs(roots.imag) > 1e-9 * np.abs(roots)
    upper = roots[is_complex & (roots.imag > 0)]
    if 2 * upper.size != np.count_nonzero(is_complex):
        raise MeasureError("complex roots do not come in conjugate pairs")
    return roots[~is_complex].real, upper


# pole relocation

def starting_poles(number, low, high):
    peaks = np.geomspace(low, high, number // 2 + 2)[1:-1]
    poles = [complex(-peak / 100, sign * peak) for peak in peaks for sign in (1, -1)]
    if number % 2:
        poles.append(complex(-np.sqrt(low * high)))
    return np.array(poles)


def partial_fractions(s, real, upper):
    columns = [1 / (s - pole) for pole in real]
    for pole in upper:
        columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
        columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
    return np.column_stack(columns)


def numerator_basis(s, poles, zeros):
    denominator = np.prod(s[:, None] - poles[None, :], axis=1)
    return s[:, None] ** np.arange(zeros + 1)[None, :] / denominator[:, None]


def sigma_residues(response, weight, numerator, basis):
    """Residues of the relocation function sigma, divided by its constant term.

    The constant term is left free and the mean of Re sigma over the points is
    held at 1 (relaxed vector fitting). With the constant pinned at 1, a pole
    was seen to settle below the data with a zero on top of it once the
    response carried relative noise of 1e-5.
    """
    sigma = np.column_stack([np.ones(response.size), basis])
    matrix = np.column_stack([numerator, -response[:, None] * sigma]) * weight[:, None]
    scale = np.linalg.norm(response * weight) / response.size
    constraint = np.concatenate([np.zeros(numerator.shape[1]), sigma.real.sum(axis=0)]) * scale
    rows = np.vstack([matrix.real, matrix.imag, constraint])
    target = np.zeros(rows.shape[0])
    target[-1] = response.size * scale
    solution = solve_scaled(rows, target)[0][numerator.shape[1] :]
    if abs(solution[0]) > 1e-8:
        return solution[1:] / solution[0]

    # a vanishing constant cannot be divided out, so it is pinned at 1 instead
    matrix = np.column_stack([numerator, -response[:, None] * basis]) * weight[:, None]
    return solve_real(matrix, response * weight)[0][numerator.shape[1] :]


def relocated_poles(real, upper, residues):
    size = real.size + 2 * upper.size
    state = np.zeros((size, size))
    drive = np.zeros(size)
    state[: real.size, : real.size] = np.diag(real)
    drive[: real.size] = 1
    for number, pole in enumerate(upper):
        index = real.size + 2 * number
        state[index : index + 2, index : index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
        drive[index] = 2
    poles = np.linalg.eigvals(state - np.outer(drive, residues))
    return np.where(poles.real > 0, -np.conj(poles), poles)


def relocate(s, response, poles, zeros):
    """Poles of a fit whose numerator has exactly the requested degree, weighted by 1/|H|.

    With more poles than the data holds, relocation can drive a pole onto the
    imaginary axis at a sample. It then stops and keeps the best poles so far,
    and the refinement and the range check judge them.
    """
    weight = 1 / np.abs(response)
    roots = starting_poles(poles, np.abs(s[0]), np.abs(s[-1]))
    best = None
    for _ in range(RELOCATIONS):
        real, upper = split_roots(roots)
        numerator = numerator_basis(s, roots, zeros)
        basis = partial_fractions(s, real, upper)
        if not (np.all(np.isfinite(numerator)) and np.all(np.isfinite(basis))):
            break
        error = solve_real(numerator * weight[:, None], response * weight)[1]
        if best is None or error < best[0]:
            best = (error, roots)

        moved = relocated_poles(real, upper, sigma_residues(response, weight, numerator, basis))
        if not np.all(np.isfinite(moved)):
            break
        change = np.max(np.abs(np.sort_complex(moved) - np.sort_complex(roots)) / np.abs(moved))
        roots = moved
        if change < SETTLED:
            break
    return best[1]


def numerator_roots(s, response, poles, zeros):
    numerator = response * np.prod(1 - s[:, None] / poles[None, :], axis=1)
    weight = 1 / np.abs(numerator)
    powers = s[:, None] ** np.arange(zeros + 1)[None, :]
    coefficients = solve_real(powers * weight[:, None], numerator * weight)[0]
    roots = np.roots(coefficients[::-1])
    if coefficients[0] == 0 or roots.size != zeros or not np.all(np.isfinite(roots)):
        raise MeasureError(f"the data cannot support {zeros} zeros")
    return coefficients[0], roots


# refinement on log magnitude and phase

def factors_of(roots, pole):
    """Factors 1 + sign s / w for real roots and 1 + 2 zeta s / w + (s / w)^2 for pairs."""
    real, upper = split_roots(roots)
    factors = []
    values = []
    for root in real:
        if root == 0:
            raise MeasureError(f"the starting {'pole' if pole else 'zero'} lies at 0 Hz")
        factors.append(Factor(False, pole, -np.sign(root)))
        values.append(np.log(abs(root)))
    for root in upper:
        damping = -root.real / abs(root)
        factors.append(Factor(True, pole, 1.0))
        values += [np.log(abs(root)), np.log(damping) if pole else damping]
    return factors, values


def log_ratio(parameters, s, response, factors, gain_sign):
    """Complex log of model over data, and its derivatives by the parameters."""
    model = np.full(s.size, gain_sign * np.exp(parameters[0]), dtype=complex)
    columns = [np.ones(s.size, dtype=complex)]
    index = 1
    for factor in factors:
        scaled = s * np.exp(-parameters[index])
        if factor.pair:
            damping = np.exp(parameters[index + 1]) if factor.pole else parameters[index + 1]
            value = 1 + 2 * damping * scaled + scaled**2
            derivatives = [
                -(2 * damping * scaled + 2 * scaled**2) / value,
                2 * scaled * (damping if factor.pole else 1) / value,
            ]
        else:
            value = 1 + factor.sign * scaled
            derivatives = [-factor.sign * scaled / value]
        direction = -1 if factor.pole else 1
        model *= value**direction
        columns += [direction * derivative for derivative in derivatives]
        index += len(derivatives)
    return np.log(model / response), np.column_stack(columns)


def roots_of(parameters, factors, pole):
    roots = []
    index = 1
    for factor in factors:
        frequency = np.exp(parameters[index])
        if factor.pair:
            damping = np.exp(parameters[index + 1]) if factor.pole else parameters[index + 1]
            index += 2
            if factor.pole == pole:
                offset = np.sqrt(complex(damping**2 - 1))
                roots += [frequency * (-damping + offset), frequency * (-damping - offset)]
        else:
            index += 1
            if factor.pole == pole:
                roots.append(complex(-factor.sign * frequency))
    roots = np.array(roots, dtype=complex)
    return roots[np.lexsort((roots.imag, np.abs(roots)))]


def refine(s, response, gain, pole_roots, zero_roots):
    pole_factors, pole_values = factors_of(pole_roots, True)
    zero_factors, zero_values = factors_of(zero_roots, False)
    factors = pole_factors + zero_factors
    arguments = (s, response, factors, np.sign(gain))

    def residual(parameters):
        error = log_ratio(parameters, *arguments)[0]
        return np.concatenate([error.real, error.imag])

    def jacobian(parameters):
        columns = log_ratio(parameters, *arguments)[1]
        return np.vstack([columns.real, columns.imag])

    start = np.array([np.log(abs(gain)), *pole_values, *zero_values])
    result = least_squares(residual, start, jac=jacobian, method="lm", xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if result.status <= 0 or not np.all(np.isfinite(result.fun)):
        raise MeasureError(f"pole-zero fit did not converge ({result.message})")

    error = log_ratio(result.x, *arguments)[0]
    return (
        np.sign(gain) * np.exp(result.x[0]),
        roots_of(result.x, factors, True),
        roots_of(result.x, factors, False),
        error,
    )


def fit_response(frequency_hz, response, poles, zeros):
    """Fit H(s) = gain prod(1 - s/z) / prod(1 - s/p) with real coefficients to a frequency response.

    Starting poles come from vector fitting weighted by 1/|H|, and the gain and
    zeros from a polynomial fit over them. All are then refined together on the
    error in log magnitude and phase, with the poles held in the left
    half-plane. A root that ends more than a decade outside the data is not
    placed by it, and the counts are then rejected.
    """
    frequency_hz = frequency_scale(frequency_hz)
    response = complex_array(response, "response", frequency_hz.size)
    if np.any(response == 0):
        raise MeasureError("response is zero at some frequency")
    poles, zeros = checked_counts(poles, zeros, frequency_hz.size)

    # scaling to the middle of the band keeps s near 1 at both ends
    reference = np.sqrt(frequency_hz[0] * frequency_hz[-1])
    s = 1j * frequency_hz / reference

    with np.errstate(all="ignore"):
        try:
            pole_roots = relocate(s, response, poles, zeros)
            gain, zero_roots = numerator_roots(s, response, pole_roots, zeros)
            gain, pole_roots, zero_roots, error = refine(s, response, gain, pole_roots, zero_roots)
        except np.linalg.LinAlgError as failure:
            raise MeasureError(f"pole-zero fit did not converge ({failure})") from None
        poles_hz = pole_roots * reference
        zeros_hz = zero_roots * reference

    low = frequency_hz[0] / REACH
    high = frequency_hz[-1] * REACH
    for name, roots in (("pole", poles_hz), ("zero", zeros_hz)):
        for size in np.abs(roots):
            if not low <= size <= high:
                raise MeasureError(
                    f"fit placed a {name} at {size:.3g} Hz, more than a decade outside the data"
                    f" ({frequency_hz[0]:g} Hz to {frequency_hz[-1]:g} Hz),"
                    f" so the data cannot support {poles} poles and {zeros} zeros"
                )

    return Fit(
        dc_gain=float(gain),
        poles_hz=poles_hz,
        zeros_hz=zeros_hz,
        magnitude_error_db=float(20 / np.log(10) * np.sqrt(np.mean(error.real**2))),
        phase_error_deg=float(np.degrees(np.sqrt(np.mean(error.imag**2)))),
    )


# doublets

def magnitudes(roots, name):
    try:
        roots = np.asarray(roots, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} are not numbers") from None
    if roots.ndim != 1 or roots.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of frequencies")
    if not np.all(np.isfinite(roots)):
        raise MeasureError(f"{name} hold NaN or infinite values")
    roots = np.sort(np.abs(roots))
    if roots[0] == 0:
        raise MeasureError(f"{name} hold a root at 0 Hz")
    return roots


def doublets(poles_hz, zeros_hz, ugf_hz):
    """Each zero paired with the nearest non-dominant pole in log magnitude, ordered by pole.

    The lowest pole is taken as the dominant one and left out. The closest
    pairs are formed first and a pole is used only once.
    """
    poles = magnitudes(poles_hz, "poles")[1:]
    zeros = magnitudes(zeros_hz, "zeros")
    try:
        ugf_hz = float(ugf_hz)
    except (TypeError, ValueError):
        raise MeasureError(f"unity-gain frequency {ugf_hz!r} is not a number") from None
    if not np.isfinite(ugf_hz) or ugf_hz <= 0:
        raise MeasureError(f"unity-gain frequency must be positive, not {ugf_hz!r}")
    if poles.size < zeros.size:
        raise MeasureError(f"{zeros.size} zeros but only {poles.size} non-dominant poles to pair them with")

    distance = np.abs(np.log(zeros[:, None] / poles[None, :]))
    free_zeros = set(range(zeros.size))
    free_poles = set(range(poles.size))
    pairs = []
    for flat in np.argsort(distance, axis=None, kind="stable"):
        zero, pole = np.unravel_index(flat, distance.shape)
        if zero in free_zeros and pole in free_poles:
            free_zeros.remove(zero)
            free_poles.remove(pole)
            pairs.append((poles[pole], zeros[zero]))

    return [
        Doublet(
            pole_hz=float(pole),
            zero_hz=float(zero),
            split=float(max(pole, zero) / min(pole, zero)),
            position=float(min(pole, zero) / ugf_hz),
        )
        for pole, zero in sorted(pairs)
    ]


def worst_split(pairs):
    if not pairs:
        raise MeasureError("no doublets to judge")
    return max(pair.split for pair in pairs)


def lowest_position(pairs):
    if not pairs:
        raise MeasureError("no doublets to judge")
    return min(pair.position for pair in pairs)
