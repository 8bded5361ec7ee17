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
    assert 60 < expected < 89


def test_loop_gain_sign_is_positive_at_low_frequency():
    point = two_pole_point(g1=2e-8, c1=2.5e-12, g2=1.5e-6, c2=1e-15)
    gain = point.loop_gain()
    assert gain[0].real > 0
    assert abs(gain[0]) == pytest.approx(point.dc_loop_gain(), rel=0.01)


def test_loop_without_a_crossing_is_refused():
    point = two_pole_point(g1=2e-8, c1=2.5e-12, g2=1.5e-6, c2=100e-12, gm1=1e-14)
    with pytest.raises(ValueError):
        margins(point)


def test_static_output_follows_its_equation():
    gate = np.linspace(0.0, 2.5, 2501)
    current = np.maximum(2.5 - 0.7 - gate, 0) ** 2 * 5e-3 + 1e-12
    pass_device = PassDevice(gate, current, np.full_like(gate, 1e-6), np.zeros_like(gate), 1.2, 2.5)
    amplifier = Amplifier(np.array([0.5e-3, 1 / 100]), 1.5)
    vout, gate_found = solve_output(1e-3, 5 / 6, 1 / 1.44e6, 0.0, amplifier, pass_device)
    wanted = 1e-3 + vout / 1.44e6
    assert pass_device.current_at(gate_found, vout, 2.5) == pytest.approx(wanted, rel=1e-4)
    assert vout == pytest.approx((VREF + 0.5e-3 + (gate_found - 1.5) / 100) / (5 / 6), abs=1e-6)
