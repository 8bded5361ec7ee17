# ==================================================================================================
# fit.py    Fits of block runs and worst-case picks
# ==================================================================================================
import math

import numpy as np
from scipy.optimize import minimize_scalar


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

def fit_transfer(gate, differential, gate_quiescent, order=6):
    """Input error against gate voltage, vd = Vos + (VG - VGq) / A0 + higher orders.

    Returns the polynomial coefficients in (VG - VGq), lowest order first, so that
    coefficients[0] is the offset at VGq and 1 / coefficients[1] the small-signal gain there.
    """
    gate = np.asarray(gate, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if len(gate) <= order + 2:
        raise FitError(f"the transfer has {len(gate)} points in the gate range, too few for order {order}")
    # fitted on a scaled axis for conditioning, returned in volts
    coefficients = np.polynomial.Polynomial.fit(gate - gate_quiescent, differential, order).convert().coef
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(gate - gate_quiescent, coefficients) - differential))
    return coefficients, residual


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
