# ==================================================================================================
# fit.py    Fits of block runs and worst-case picks
# ==================================================================================================
import math

import numpy as np
from scipy.optimize import minimize_scalar

from .regulator import compression_shape


SCALE_RANGE = (0.02, 10.0)              # V, search of the compression's scale Vk


class FitError(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# One pole
# --------------------------------------------------------------------------------------------------

def fit_one_pole(freq, response):
    """Signed DC gain and pole (Hz) of H = A0 / (1 + j f / fp), by linear least squares.

    H (1 + j f / fp) = A0 is linear in A0 and 1/fp, so both come from one solve over the real and
    imaginary parts. The sign of A0 is kept: an inverted response fits a negative gain.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(freq) < 3 or len(freq) != len(response):
        raise FitError("a one-pole fit needs at least three points of frequency and response")
    columns = np.column_stack([np.ones_like(response), -1j * freq * response])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([response.real, response.imag])
    (gain, inverse_pole), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if inverse_pole <= 0:
        raise FitError(f"the response has no pole in its band (1/fp = {inverse_pole:.3g})")
    return gain, 1 / inverse_pole


def one_pole(freq, gain, pole):
    return gain / (1 + 1j * np.asarray(freq) / pole)


def check_one_pole(freq, response, gain, pole, tolerance=0.05):
    """Raise FitError if A0 / (1 + j f / fp) misses the response by more than the tolerance."""
    response = np.asarray(response, dtype=complex)
    error = np.abs(one_pole(freq, gain, pole) - response) / np.abs(response)
    worst = int(np.argmax(error))
    if error[worst] > tolerance:
        raise FitError(f"one-pole fit (A0 = {gain:.4g}, fp = {pole:.4g} Hz) misses the response by "
                       f"{100 * error[worst]:.1f} % at {freq[worst]:.4g} Hz")
    return float(error[worst])


def fit_conductance_and_capacitance(freq, admittance, tolerance=0.05):
    """G and C of Y = G + j w C by least squares; FitError if Y is no such admittance."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    omega = 2 * math.pi * freq
    weight = 1 / np.abs(admittance)                        # relative error at every frequency
    matrix = np.vstack([np.column_stack([weight, np.zeros_like(omega)]),
                        np.column_stack([np.zeros_like(omega), weight * omega])])
    target = np.concatenate([weight * admittance.real, weight * admittance.imag])
    (conductance, capacitance), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    error = np.abs(conductance + 1j * omega * capacitance - admittance) / np.abs(admittance)
    if conductance <= 0 or capacitance <= 0 or error.max() > tolerance:
        raise FitError(f"G + jwC (G = {conductance:.4g} S, C = {capacitance:.4g} F) misses the admittance by "
                       f"{100 * error.max():.1f} % at {freq[int(np.argmax(error))]:.4g} Hz")
    return conductance, capacitance


def fit_capacitances(freq, current, voltages, tolerance=0.05):
    """Capacitances C_k of i = j w (C_1 v_1 + C_2 v_2 + ...) by least squares; FitError if the sum
    misses the current by more than the tolerance at any frequency."""
    freq = np.asarray(freq, dtype=float)
    current = np.asarray(current, dtype=complex)
    omega = 2 * math.pi * freq
    columns = np.column_stack([1j * omega * np.asarray(voltage, dtype=complex) for voltage in voltages])
    if len(freq) < 2 * len(voltages):
        raise FitError(f"a fit of {len(voltages)} capacitances needs at least {2 * len(voltages)} frequencies")
    weight = 1 / np.abs(current)
    weighted = columns * weight[:, None]
    matrix = np.vstack([weighted.real, weighted.imag])
    target = np.concatenate([(current * weight).real, (current * weight).imag])
    capacitances, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    error = np.abs(columns @ capacitances - current) / np.abs(current)
    if error.max() > tolerance:
        raise FitError(f"capacitances {', '.join(f'{value:.4g}' for value in capacitances)} F miss the current by "
                       f"{100 * error.max():.1f} % at {freq[int(np.argmax(error))]:.4g} Hz")
    return tuple(float(value) for value in capacitances)


# --------------------------------------------------------------------------------------------------
# Pole over a floor
# --------------------------------------------------------------------------------------------------

def fit_pole_over_floor(freq, response):
    """Floor c, step k and pole fz of H = c + k / (1 + j f / fz).

    The split node gives this shape: Cc's current reaches GATE through M4B up to fz, above which
    only the pass device's Cgd is left.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)

    def solve(log_pole):
        shape = 1 / (1 + 1j * freq / 10 ** log_pole)
        columns = np.column_stack([np.ones_like(shape), shape])
        matrix = np.vstack([columns.real, columns.imag])
        target = np.concatenate([response.real, response.imag])
        coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = np.linalg.norm(matrix @ coefficients - target) / np.linalg.norm(target)
        return coefficients, residual

    grid = np.linspace(math.log10(freq[0]), math.log10(freq[-1]), 200)
    start = grid[int(np.argmin([solve(point)[1] for point in grid]))]
    best = minimize_scalar(lambda point: solve(point)[1], bounds=(start - 0.1, start + 0.1), method="bounded")
    (floor, step), residual = solve(best.x)
    return floor, step, 10 ** best.x, residual


# --------------------------------------------------------------------------------------------------
# Static transfer
# --------------------------------------------------------------------------------------------------

def fit_transfer(swing, differential, scale=None):
    """Offset, gain and compression of vd = Vos + x / A0 + c2 x^2 + c3 6 Vk^3 E3(x / Vk) over the
    gate's swing x, with E3 the exponential's terms beyond the second order.

    Near the quiescent gate this is a cubic. Vk sets how fast the third-order term grows toward
    the top of the gate range, where M4B leaves saturation; without such an edge the fit takes the
    largest Vk of its search and stays a cubic. Given a scale, Vk is held at it. Returns
    (Vos, A0, (c2, c3, Vk), residual), the residual being the largest miss in volts. A transfer
    that does not rise with the gate has no gain and is refused.
    """
    swing = np.asarray(swing, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if len(swing) < 8:
        raise FitError(f"the transfer has {len(swing)} points in the gate range, too few for its five parameters")

    def solve(scale):
        columns = np.column_stack([np.ones_like(swing), swing, swing ** 2, compression_shape(swing, scale)])
        coefficients, *_ = np.linalg.lstsq(columns, differential, rcond=None)
        return coefficients, float(np.max(np.abs(columns @ coefficients - differential)))

    if scale is None:
        grid = np.linspace(math.log10(SCALE_RANGE[0]), math.log10(SCALE_RANGE[1]), 300)
        index = int(np.argmin([solve(10 ** point)[1] for point in grid]))
        bounds = (grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)])
        scale = 10 ** minimize_scalar(lambda point: solve(10 ** point)[1], bounds=bounds, method="bounded").x
    (offset, inverse_gain, c2, c3), residual = solve(scale)
    if inverse_gain <= 0:
        raise FitError(f"the transfer falls or is flat against the gate (dvd/dVG = {inverse_gain:.3g})")
    return offset, 1 / inverse_gain, (c2, c3, scale), residual


def drive_drift(drive, current, warm, cool, span):
    """Change of the drive per kelvin that keeps each current, from sweeps span kelvin apart.

    Below 1 pA, or where a current lies outside the other sweeps, the drift is left at zero.
    """
    drive = np.asarray(drive, dtype=float)
    floor = math.log(1e-12)
    base = np.log(np.maximum(np.abs(np.asarray(current, dtype=float)), 1e-15))
    shifted = []
    for wave in (warm, cool):
        level = np.log(np.maximum(np.abs(np.asarray(wave, dtype=float)), 1e-15))
        on = level > floor
        if on.sum() < 2 or np.any(np.diff(level[on]) <= 0):
            raise FitError("the pass current does not rise monotonically with its drive")
        shifted.append(np.interp(base, level[on], drive[on], left=np.nan, right=np.nan))
    valid = (base > floor) & np.isfinite(shifted[0]) & np.isfinite(shifted[1])
    drift = np.zeros_like(drive)
    drift[valid] = (shifted[0][valid] - shifted[1][valid]) / span
    return drift


# --------------------------------------------------------------------------------------------------
# Worst-case picks
# --------------------------------------------------------------------------------------------------

def lowest(figures):
    """(key, value) of the smallest value of a {key: value} mapping."""
    if not figures:
        raise FitError("no figures to pick the lowest from")
    key = min(figures, key=lambda name: figures[name])
    return key, figures[key]


def highest(figures):
    """(key, value) of the largest value of a {key: value} mapping."""
    if not figures:
        raise FitError("no figures to pick the highest from")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def largest_difference(model, reference):
    """(index, difference) of the largest |model - reference| over two equal-length sequences."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.size == 0:
        raise FitError(f"cannot compare {model.size} model points with {reference.size} reference points")
    difference = model - reference
    index = int(np.argmax(np.abs(difference)))
    return index, float(difference[index])


def largest_group(axis, selected):
    """Axis values of the longest run of selected points; of equal runs, the one nearest zero.

    A DC sweep's first point can land on another solution, and its step to the second point then
    looks like a pass through the gate range."""
    groups, current = [], []
    for index, chosen in enumerate(selected):
        if chosen:
            current.append(index)
        elif current:
            groups.append(current)
            current = []
    if current:
        groups.append(current)
    best = max(groups, key=lambda group: (len(group), -min(abs(axis[index]) for index in group)))
    return axis[best]
