# ==================================================================================================
# test_regulator.py    Loop and static equations on known circuits
# ==================================================================================================
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model.regulator import VREF, Amplifier, LoopPoint, PassDevice, margins, solve_output

FREQ = np.logspace(1, 8, 281)


def two_pole_point(g1, c1, g2, c2, gm1=5e-6, gm_pass=3e-4, beta=5 / 6, mirror_pole=1e12):
    """A loop with no compensation path: T = beta Gm1 gm_p / ((G1 + s C1) (G2 + s C2))."""
    omega = 2 * math.pi * FREQ
    return LoopPoint(gm1=gm1, mirror_pole=mirror_pole, g1=g1, c1=c1, cgd=0.0, eta_cc=0.0, split_zero=1e6,
                     gm_pass=gm_pass, beta=beta, freq=FREQ, output_admittance=g2 + 1j * omega * c2,
                     divider_ratio=np.full(len(FREQ), beta, dtype=complex))


# --------------------------------------------------------------------------------------------------
# Loop
# --------------------------------------------------------------------------------------------------

def test_two_pole_loop_margins_match_the_closed_form():
    # p1 = 127 Hz, p2 = 2.4 MHz, T0 = 5000: crossover near 0.6 MHz
    point = two_pole_point(g1=2e-7, c1=250e-12, g2=1.5e-6, c2=0.1e-12, gm1=1.8e-6)
    t0 = point.dc_loop_gain()
    p1, p2 = 2e-7 / (2 * math.pi * 250e-12), 1.5e-6 / (2 * math.pi * 0.1e-12)
    ugf = brentq(lambda f: t0 / math.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2)) - 1, p1, 100 * p2)
    expected = 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))
    result = margins(point)
    assert result.ugf == pytest.approx(ugf, rel=0.01)
    assert result.phase_margin == pytest.approx(expected, abs=0.5)
    assert result.gain_margin_db == math.inf                   # two poles never reach -180 deg


def test_non_dominant_pole_matches_the_closed_form():
    # The phase of two real poles reaches -135 deg where atan(f / p1) + atan(f / p2) = 135 deg,
    # at f = (p1 + p2 + sqrt((p1 + p2)^2 + 4 p1 p2)) / 2.
    point = two_pole_point(g1=2e-7, c1=250e-12, g2=1.5e-6, c2=0.1e-12, gm1=1.8e-6)
    p1, p2 = 2e-7 / (2 * math.pi * 250e-12), 1.5e-6 / (2 * math.pi * 0.1e-12)
    expected = (p1 + p2 + math.sqrt((p1 + p2) ** 2 + 4 * p1 * p2)) / 2
    assert margins(point).p2 == pytest.approx(expected, rel=0.02)


def test_loop_gain_sign_is_positive_at_low_frequency():
    point = two_pole_point(g1=2e-8, c1=2.5e-12, g2=1.5e-6, c2=1e-15)
    gain = point.loop_gain()
    assert gain[0].real > 0
    assert abs(gain[0]) == pytest.approx(point.dc_loop_gain(), rel=0.01)


def test_loop_without_a_crossing_is_refused():
    point = two_pole_point(g1=2e-8, c1=2.5e-12, g2=1.5e-6, c2=100e-12, gm1=1e-14)
    with pytest.raises(ValueError):
        margins(point)


def test_gate_capacitance_loads_the_divider_as_its_pole():
    # one 240 kOhm unit on top with 0.79 pF across it, five below, 20 fF on FB, 120 fF of gate
    omega = 2 * math.pi * FREQ
    top, bottom = 1 / 240e3 + 1j * omega * 0.79e-12, 1 / 1.2e6 + 1j * omega * 20e-15
    point = two_pole_point(g1=2e-7, c1=250e-12, g2=1.5e-6, c2=0.1e-12)
    point.divider_ratio = top / (top + bottom)
    point.feedback_admittance = top + bottom
    point.input_capacitance = 120e-15
    expected = top / (top + bottom + 1j * omega * 120e-15)
    assert np.allclose(point.feedback(FREQ), expected, rtol=1e-9)
    assert abs(point.feedback(FREQ)[0]) == pytest.approx(5 / 6, rel=1e-6)


def test_gate_capacitance_lowers_the_phase_margin():
    omega = 2 * math.pi * FREQ
    top, bottom = 1 / 240e3 + 1j * omega * 0.79e-12, 1 / 1.2e6 + 1j * omega * 20e-15
    point = two_pole_point(g1=2e-7, c1=250e-12, g2=1.5e-6, c2=0.1e-12, gm1=1.8e-6)
    point.divider_ratio = top / (top + bottom)
    point.feedback_admittance = top + bottom
    unloaded = margins(point).phase_margin
    point.input_capacitance = 120e-15
    assert margins(point).phase_margin < unloaded - 1


# --------------------------------------------------------------------------------------------------
# Static output
# --------------------------------------------------------------------------------------------------

THRESHOLD = 0.7
DEVICE    = 5e-3           # A/V^2
OUTPUT_G  = 1 / 1.44e6


def square_law(gds, drive_drift=0.0, gline=0.0):
    """I = k (u - Vt)^2 over the drive u = VIN - VG, at VOUT0 = 1.2 V and VIN0 = 2.5 V."""
    drive = np.linspace(0.0, 2.5, 2501)
    current = np.maximum(drive - THRESHOLD, 0) ** 2 * DEVICE + 1e-12
    return PassDevice(drive, current, np.full_like(drive, gds), np.full_like(drive, gline),
                      np.full_like(drive, drive_drift), 1.2, 2.5)


def fixed_point(load, gds, amplifier, vin_step=0.0, drive_shift=0.0):
    """VOUT of the square-law regulator, solved in closed form for the drive and by brentq for VOUT."""
    def residual(vout):
        wanted = load + vout * OUTPUT_G + gds * (vout - 1.2)
        drive = THRESHOLD + math.sqrt(wanted / DEVICE) + drive_shift
        gate = 2.5 + vin_step - drive
        return (VREF + amplifier.input_error(gate, vin_step)) / (5 / 6) - vout
    return brentq(residual, 1.17, 1.23, xtol=1e-12)


def test_static_output_follows_its_equation():
    pass_device = square_law(1e-6)
    amplifier = Amplifier(0.5e-3, 100, (0.0, 0.0, 10.0), 1.5)
    vout, gate_found = solve_output(1e-3, 5 / 6, OUTPUT_G, 0.0, amplifier, pass_device)
    wanted = 1e-3 + vout * OUTPUT_G
    assert pass_device.current_at(gate_found, vout, 2.5) == pytest.approx(wanted, rel=1e-4)
    assert vout == pytest.approx(fixed_point(1e-3, 1e-6, amplifier), abs=1e-7)


def test_output_solve_converges_with_a_large_output_conductance():
    # gds_p = 20 mS against gm_p = 4.5 mS: each pass cuts the error only by about 19, so a single
    # pass from VREF / beta leaves it near 0.3 mV
    pass_device = square_law(20e-3)
    amplifier = Amplifier(0.5e-3, 100, (0.0, 0.0, 10.0), 1.0)
    vout, _ = solve_output(1e-3, 5 / 6, OUTPUT_G, 0.0, amplifier, pass_device)
    assert vout == pytest.approx(fixed_point(1e-3, 20e-3, amplifier), abs=1e-7)
    assert abs(vout - VREF / (5 / 6)) > 3e-3


def test_gate_follows_vin_at_constant_drive():
    pass_device = square_law(1e-6)
    amplifier = Amplifier(0.5e-3, 100, (2e-3, 5e-3, 0.1), 1.5)
    base, gate = solve_output(1e-3, 5 / 6, OUTPUT_G, 0.0, amplifier, pass_device)
    raised, raised_gate = solve_output(1e-3, 5 / 6, OUTPUT_G, 0.0, amplifier, pass_device, vin_step=0.8)
    assert raised_gate - gate == pytest.approx(0.8, abs=1e-6)
    assert raised == pytest.approx(base, abs=1e-7)


def test_line_and_drift_move_the_output_by_their_terms():
    pass_device = square_law(1e-6, drive_drift=-1.5e-3)
    amplifier = Amplifier(0.5e-3, 100, (0.0, 0.0, 10.0), 1.5, line=0.4e-3, drift=-5e-6)
    vout, _ = solve_output(1e-3, 5 / 6, OUTPUT_G, 0.0, amplifier, pass_device, vin_step=0.8, temp_step=58)
    # the drive falls by 87 mV, so the gate rises by as much and vd by 0.87 mV through the gain
    shifted = Amplifier(0.5e-3 + 0.4e-3 * 0.8 - 5e-6 * 58, 100, (0.0, 0.0, 10.0), 1.5)
    expected = fixed_point(1e-3, 1e-6, shifted, 0.8, -1.5e-3 * 58)
    assert vout == pytest.approx(expected, abs=1e-7)
    assert vout - solve_output(1e-3, 5 / 6, OUTPUT_G, 0.0, amplifier, pass_device)[0] > 0.5e-3


def test_operating_point_is_read_from_the_measured_transfer():
    differential = np.linspace(-2e-3, 4e-3, 601)
    gate = 1.8 + 100 * differential
    output = 1e-6 * np.exp((2.0 - gate) / 0.04)
    amplifier = Amplifier(0.0, 100, (0.0, 0.0, 10.0), 1.8, sweep=(differential[::-1], output[::-1], gate[::-1]))
    wanted = 1e-6 * math.exp(0.15 / 0.04)
    input_error, gate_found, sensitivity = amplifier.operating_point(wanted)
    assert gate_found == pytest.approx(1.85, abs=1e-3)
    assert input_error == pytest.approx(0.5e-3, abs=1e-5)
    assert sensitivity == pytest.approx(wanted * 100 / 0.04, rel=0.02)
    with pytest.raises(ValueError):
        amplifier.operating_point(1.0)
