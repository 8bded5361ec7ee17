# ==================================================================================================
# test_bench.py    Comparisons of the model bench on synthetic regulators
# ==================================================================================================
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model import decks
from model.bench import lowest_phase_margin, model_against_points, other_points, tian_loop_gain
from model.regulator import Amplifier, PassDevice, solve_output

BETA     = 5 / 6
OUTPUT_G = 1 / 1.44e6
LOADS    = np.linspace(10e-6, 5e-3, 25)
POINTS   = [(1.6, -20.0), (3.3, -20.0), (1.6, 27.0), (3.3, 27.0), (1.6, 85.0), (3.3, 85.0)]


# --------------------------------------------------------------------------------------------------
# Output at other VIN and temperatures
# --------------------------------------------------------------------------------------------------

def synthetic_regulator(gain):
    """Square-law pass device whose drive falls 1.8 mV/K, amplifier of the given gain, at 2.5 V and 27 C."""
    drive = np.linspace(0.0, 2.5, 2501)
    current = np.maximum(drive - 0.5, 0) ** 2 * 20e-3 + 1e-12
    pass_device = PassDevice(drive, current, np.full_like(drive, 2e-6), np.full_like(drive, 2e-6),
                             np.full_like(drive, -1.8e-3), 1.2, 2.5)
    amplifier = Amplifier(0.5e-3, gain, (0.0, 0.0, 10.0), 1.75, line=0.2e-3, drift=-4e-6)
    return amplifier, pass_device


def transistor_sweeps(gain):
    amplifier, pass_device = synthetic_regulator(gain)
    return [(LOADS, np.array([solve_output(load, BETA, OUTPUT_G, 0.0, amplifier, pass_device, vin - 2.5,
                                           temp - 27)[0] for load in LOADS]))
            for vin, temp in POINTS]


def test_model_that_matches_the_transistors_shows_no_difference():
    amplifier, pass_device = synthetic_regulator(40)
    difference, *_ = model_against_points(transistor_sweeps(40), POINTS, BETA, OUTPUT_G, 0.0, amplifier,
                                          pass_device, 27)
    assert abs(difference) < 1e-9


def test_model_with_half_the_gain_is_flagged():
    amplifier, pass_device = synthetic_regulator(20)
    difference, vin, temp, load = model_against_points(transistor_sweeps(40), POINTS, BETA, OUTPUT_G, 0.0,
                                                       amplifier, pass_device, 27)
    assert abs(difference) > 5e-3
    assert (vin, temp) in POINTS and load in LOADS


def test_comparison_refuses_missing_sweeps():
    amplifier, pass_device = synthetic_regulator(40)
    with pytest.raises(Exception):
        model_against_points(transistor_sweeps(40)[:-1], POINTS, BETA, OUTPUT_G, 0.0, amplifier, pass_device, 27)


@pytest.mark.parametrize("vin, temp, count", [(2.5, 27.0, 6), (1.6, -20.0, 5), (3.3, 85.0, 5)])
def test_other_points_leave_out_only_the_corners_own(vin, temp, count):
    points = other_points(vin, temp)
    assert len(points) == count
    assert (vin, temp) not in points


# --------------------------------------------------------------------------------------------------
# Loop gain of the transistors
# --------------------------------------------------------------------------------------------------

FREQ = np.logspace(1, 9, 321)


def two_pole_loop(gain=5000, p1=127.0, p2=2.4e6):
    return gain / ((1 + 1j * FREQ / p1) * (1 + 1j * FREQ / p2))


def test_phase_margin_of_a_two_pole_loop():
    ugf = brentq(lambda f: abs(5000 / ((1 + 1j * f / 127) * (1 + 1j * f / 2.4e6))) - 1, 1e3, 1e8)
    expected = 180 - math.degrees(math.atan(ugf / 127) + math.atan(ugf / 2.4e6))
    assert lowest_phase_margin(FREQ, two_pole_loop()) == pytest.approx(expected, abs=0.1)


def test_lowest_of_several_crossings_is_taken():
    # a bump lifts |T| over 1 again near 20 MHz, where the phase is near -173 deg
    loop = two_pole_loop()
    bump = 2 * np.exp(-((np.log10(FREQ) - 7.3) / 0.05) ** 2)
    loop = (np.abs(loop) + bump) * np.exp(1j * np.angle(loop))
    first = lowest_phase_margin(FREQ[FREQ < 5e6], loop[FREQ < 5e6])
    assert first > 70
    assert lowest_phase_margin(FREQ, loop) < 10


def test_loop_without_a_crossing_fails():
    with pytest.raises(Exception):
        lowest_phase_margin(FREQ, 0.5 * np.ones_like(FREQ))


def test_tian_gain_of_a_loop_with_its_own_impedances():
    # The divider side drives FB from -A v(FBEA) through Zo, and the amplifier loads FBEA with Za,
    # so T = A Za / (Za + Zo). The voltage run then sees Tv = A + Zo / Za, and in the current run
    # the probe carries v (1 + A) / Zo of the injected ampere.
    gain = two_pole_loop()
    za = 1 / (2j * math.pi * FREQ * 120e-15)
    zo = 200e3 + 0 * FREQ
    fbea = za / (zo + za * (1 + gain))
    voltage = {"v(xdut.fbea)": fbea, "v(xdut.fb)": fbea - 1}
    node = 1 / (1 / za + (1 + gain) / zo)
    current = {"i(v.xdut.vprobe)": node * (1 + gain) / zo}
    assert np.allclose(tian_loop_gain(voltage, current), gain * za / (za + zo), rtol=1e-9)


# --------------------------------------------------------------------------------------------------
# Top level broken at FB
# --------------------------------------------------------------------------------------------------

TOP = """* top
.subckt alrivo_ldo VIN VOUT VSS VREF EN MODE
XEA    VIN   VSS   IB    VREFI FB    VOUT  GATE  D1  TA  TAIL  SPLIT  MODE  alrivo_ea
XFB    VOUT  FB    VSS                                        alrivo_fb
XNEW   VIN   GATE  VOUT  VREFI
+      VSS                                                    alrivo_new
.ends alrivo_ldo
"""


def test_open_top_moves_only_the_amplifiers_fb(tmp_path):
    (tmp_path / "top.spice").write_text(TOP)
    text = decks.open_top(tmp_path / "top.spice")
    lines = text.splitlines()
    assert lines[0].split()[1] == "alrivo_ldo_open"
    assert "FBEA" in next(line for line in lines if line.endswith("alrivo_ea")).split()
    assert "FB" in next(line for line in lines if line.endswith("alrivo_fb")).split()
    assert any(line.split()[-1] == "alrivo_new" for line in lines)
    assert any(line.startswith("VPROBE FBEA") for line in lines)


def test_open_top_without_the_amplifier_fails(tmp_path):
    (tmp_path / "top.spice").write_text(TOP.replace("alrivo_ea", "alrivo_other"))
    with pytest.raises(ValueError):
        decks.open_top(tmp_path / "top.spice")
