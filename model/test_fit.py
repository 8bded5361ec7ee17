# ==================================================================================================
# test_fit.py    Fits and worst-case picks on synthetic data
# ==================================================================================================
import math

import numpy as np
import pytest

from model.fit import (SCALE_RANGE, FitError, check_one_pole, drive_drift, fit_capacitances,
                       fit_conductance_and_capacitance, fit_one_pole, fit_pole_over_floor, fit_transfer, highest,
                       largest_difference, largest_group, lowest, one_pole)
from model.regulator import compression_shape

FREQ  = np.logspace(1, 7, 121)
GAIN  = 224.0
POLE  = 1.2e3


# --------------------------------------------------------------------------------------------------
# One pole
# --------------------------------------------------------------------------------------------------

def test_one_pole_returns_its_pole_within_two_percent():
    gain, pole = fit_one_pole(FREQ, one_pole(FREQ, GAIN, POLE))
    assert abs(pole / POLE - 1) < 0.02
    assert abs(gain / GAIN - 1) < 0.02


def test_one_pole_with_a_second_pole_far_above_stays_within_two_percent():
    response = one_pole(FREQ, GAIN, POLE) / (1 + 1j * FREQ / 5e6)
    band = FREQ <= 1e5
    gain, pole = fit_one_pole(FREQ[band], response[band])
    assert abs(pole / POLE - 1) < 0.02


def test_fitted_response_passes_its_own_check():
    response = one_pole(FREQ, GAIN, POLE)
    gain, pole = fit_one_pole(FREQ, response)
    assert check_one_pole(FREQ, response, gain, pole) < 1e-6


def test_gain_off_by_a_factor_of_two_is_caught():
    response = one_pole(FREQ, GAIN, POLE)
    with pytest.raises(FitError):
        check_one_pole(FREQ, response, 2 * GAIN, POLE)
    with pytest.raises(FitError):
        check_one_pole(FREQ, 2 * response, GAIN, POLE)


def test_pole_off_by_a_factor_of_two_is_caught():
    response = one_pole(FREQ, GAIN, POLE)
    with pytest.raises(FitError):
        check_one_pole(FREQ, response, GAIN, 2 * POLE)
    with pytest.raises(FitError):
        check_one_pole(FREQ, response, GAIN, POLE / 2)


def test_swapped_sign_is_caught():
    response = one_pole(FREQ, GAIN, POLE)
    with pytest.raises(FitError):
        check_one_pole(FREQ, -response, GAIN, POLE)
    gain, pole = fit_one_pole(FREQ, -response)
    assert gain < 0
    with pytest.raises(FitError):
        check_one_pole(FREQ, response, gain, pole)


def test_response_without_a_pole_is_refused():
    with pytest.raises(FitError):
        fit_one_pole(FREQ, GAIN * (1 + 1j * FREQ / POLE))


# --------------------------------------------------------------------------------------------------
# Split node and gate admittance
# --------------------------------------------------------------------------------------------------

def test_pole_over_floor_recovers_cgd_eta_cc_and_the_split_zero():
    floor, step, zero, residual = fit_pole_over_floor(FREQ, 0.35e-12 + 6.8e-12 / (1 + 1j * FREQ / 5.2e5))
    assert abs(floor / 0.35e-12 - 1) < 0.02
    assert abs(step / 6.8e-12 - 1) < 0.02
    assert abs(zero / 5.2e5 - 1) < 0.02
    assert residual < 1e-3


def test_conductance_and_capacitance_are_recovered():
    omega = 2 * math.pi * FREQ
    conductance, capacitance = fit_conductance_and_capacitance(FREQ, 22e-9 + 1j * omega * 2.5e-12)
    assert abs(conductance / 22e-9 - 1) < 0.02
    assert abs(capacitance / 2.5e-12 - 1) < 0.02


def test_admittance_with_a_swapped_sign_is_caught():
    omega = 2 * math.pi * FREQ
    with pytest.raises(FitError):
        fit_conductance_and_capacitance(FREQ, -(22e-9 + 1j * omega * 2.5e-12))


# --------------------------------------------------------------------------------------------------
# Static transfer
# --------------------------------------------------------------------------------------------------

SWING = np.linspace(-0.26, 0.26, 400)


def test_transfer_returns_offset_gain_and_compression():
    differential = 0.6e-3 + SWING / 90 + 2e-3 * SWING ** 2 + 4e-3 * compression_shape(SWING, 0.08)
    offset, gain, (c2, c3, scale), residual = fit_transfer(SWING, differential)
    assert offset == pytest.approx(0.6e-3, abs=1e-7)
    assert gain == pytest.approx(90, rel=0.01)
    assert c2 == pytest.approx(2e-3, rel=0.02)
    assert c3 == pytest.approx(4e-3, rel=0.02)
    assert scale == pytest.approx(0.08, rel=0.02)
    assert residual < 1e-7


def test_transfer_without_an_edge_stays_a_cubic():
    differential = -0.1e-3 + SWING / 230 - 6e-4 * SWING ** 2 + 1e-3 * SWING ** 3
    offset, gain, (c2, c3, scale), residual = fit_transfer(SWING, differential)
    assert gain == pytest.approx(230, rel=0.01)
    assert c3 == pytest.approx(1e-3, rel=0.05)
    assert scale > SCALE_RANGE[1] / 2
    assert residual < 1e-6


def test_transfer_held_at_a_scale_returns_the_offset_of_a_shifted_run():
    differential = 0.6e-3 + 2e-4 + SWING / 90 + 4e-3 * compression_shape(SWING, 0.08)
    offset, _, (_, _, scale), _ = fit_transfer(SWING, differential, 0.08)
    assert offset == pytest.approx(0.8e-3, abs=1e-7)
    assert scale == 0.08


def test_falling_transfer_is_refused():
    with pytest.raises(FitError):
        fit_transfer(SWING, 0.6e-3 - SWING / 90)


def test_transfer_with_too_few_points_is_refused():
    with pytest.raises(FitError):
        fit_transfer([-0.1, 0.0, 0.1], [0.0, 1e-3, 2e-3])


# --------------------------------------------------------------------------------------------------
# Pass device and the pair's gate
# --------------------------------------------------------------------------------------------------

def test_drive_drift_is_recovered_from_two_temperatures():
    drive = np.linspace(0.0, 2.5, 1251)
    current = 1e-15 + 1e-7 * np.exp((drive - 0.5) / 0.045)
    warm = 1e-15 + 1e-7 * np.exp((drive - 0.5 + 10 * 1.5e-3) / 0.045)
    cool = 1e-15 + 1e-7 * np.exp((drive - 0.5 - 10 * 1.5e-3) / 0.045)
    drift = drive_drift(drive, current, warm, cool, 20)
    on = (current > 1e-9) & (current < 1e-2)
    assert np.allclose(drift[on], -1.5e-3, rtol=1e-3)
    assert np.all(drift[current < 1e-12] == 0)


def test_drive_drift_refuses_a_current_that_falls_with_drive():
    drive = np.linspace(0.0, 2.5, 1251)
    current = 1e-7 * np.exp((0.5 - drive) / 0.045)
    with pytest.raises(FitError):
        drive_drift(drive, current, current, current, 20)


def test_two_capacitances_are_recovered():
    omega = 2 * math.pi * FREQ
    fb = 1 / (1 + 1j * FREQ / 1e8)
    gate = 30 / (1 + 1j * FREQ / 2e4)
    current = 1j * omega * (123e-15 * fb - 2.5e-15 * gate)
    cin, cx = fit_capacitances(FREQ, current, (fb, gate))
    assert cin == pytest.approx(123e-15, rel=1e-6)
    assert cx == pytest.approx(-2.5e-15, rel=1e-6)


def test_a_resistive_current_is_not_taken_for_a_capacitance():
    with pytest.raises(FitError):
        fit_capacitances(FREQ, 5e-6 * np.ones_like(FREQ), (np.ones_like(FREQ),))


# --------------------------------------------------------------------------------------------------
# Worst-case picks, each with unequal values in both orders
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [{"sleep": 93.2, "active": 76.8}, {"active": 76.8, "sleep": 93.2}])
def test_lowest_in_both_orders(figures):
    assert lowest(figures) == ("active", 76.8)


@pytest.mark.parametrize("figures", [{"sleep": 8.5, "active": 4.0}, {"active": 4.0, "sleep": 8.5}])
def test_highest_in_both_orders(figures):
    assert highest(figures) == ("sleep", 8.5)


@pytest.mark.parametrize("model, reference, index, difference", [
    ([1.2010, 1.1990], [1.2000, 1.2000], 0, 1.0e-3),
    ([1.1990, 1.2010], [1.2000, 1.2000], 1, 1.0e-3),
    ([1.2004, 1.1970], [1.2000, 1.2000], 1, -3.0e-3),
    ([1.1970, 1.2004], [1.2000, 1.2000], 0, -3.0e-3),
])
def test_largest_difference_in_both_orders(model, reference, index, difference):
    found_index, found = largest_difference(model, reference)
    assert found_index == index
    assert found == pytest.approx(difference, abs=1e-12)


def test_picks_refuse_nothing_to_pick():
    with pytest.raises(FitError):
        lowest({})
    with pytest.raises(FitError):
        highest({})
    with pytest.raises(FitError):
        largest_difference([1.2], [1.2, 1.2])


@pytest.mark.parametrize("selected, expected", [
    ([True, True, False, False, True, True, True, False], [0.0, 0.001, 0.002]),
    ([False, True, True, True, False, False, True, True], [-0.003, -0.002, -0.001]),
])
def test_largest_group_takes_the_longest_run_in_both_orders(selected, expected):
    axis = np.array([-0.004, -0.003, -0.002, -0.001, 0.0, 0.001, 0.002, 0.003])
    assert list(largest_group(axis, np.array(selected))) == pytest.approx(expected)


@pytest.mark.parametrize("axis", [np.array([-0.150, -0.149, -0.148, -0.127, -0.126, -0.125]),
                                  np.array([0.125, 0.126, 0.127, 0.148, 0.149, 0.150])])
def test_largest_group_of_equal_runs_takes_the_one_nearest_zero(axis):
    selected = np.array([True, True, False, False, True, True])
    group = largest_group(axis, selected)
    assert np.all(np.abs(group) < 0.128)
