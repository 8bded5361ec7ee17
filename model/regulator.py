# ==================================================================================================
# regulator.py    Static errors and loop equations of the regulator
# ==================================================================================================
"""The equations of the Alrivo loop design (Alrivo loop design, sections 1 and 4) with parameters
fitted from block runs. Symbols follow that document: beta for the divider, Gm1 for the input pair,
G1 and C1 on GATE, gms4B and gds4T of the split mirror, Cc, gm_p and gds_p of the pass device, C2 on
VOUT."""
import math
from dataclasses import dataclass, field

import numpy as np

VREF = 1.0


# --------------------------------------------------------------------------------------------------
# Static errors
# --------------------------------------------------------------------------------------------------

@dataclass
class PassDevice:
    """Pass current tabulated against GATE at VOUT0 and VIN0, with its output and line conductances."""
    gate: np.ndarray
    current: np.ndarray
    gds: np.ndarray
    gline: np.ndarray
    vout0: float
    vin0: float

    def current_at(self, gate, vout, vin):
        """I_p = I_p0(VG) - gds_p (VOUT - VOUT0) + g_line (VIN - VIN0)."""
        base = np.exp(np.interp(gate, self.gate, np.log(np.maximum(self.current, 1e-15))))
        gds = np.interp(gate, self.gate, self.gds)
        gline = np.interp(gate, self.gate, self.gline)
        return base - gds * (vout - self.vout0) + gline * (vin - self.vin0)

    def gm_at(self, gate):
        """gm_p = -dI_p / dVG."""
        slope = -np.gradient(self.current, self.gate)
        return np.interp(gate, self.gate, slope)

    def gds_at(self, gate):
        return np.interp(gate, self.gate, self.gds)


@dataclass
class Amplifier:
    """Input error against gate voltage, vd = Vos + (VG - VGq) / A0 + higher orders."""
    coefficients: np.ndarray
    gate_quiescent: float
    line: float = 0.0                  # change of vd per volt of VIN at constant GATE

    @property
    def offset(self):
        return self.coefficients[0]

    @property
    def gain(self):
        return 1 / self.coefficients[1]

    def input_error(self, gate, vin_step=0.0):
        return (np.polynomial.polynomial.polyval(gate - self.gate_quiescent, self.coefficients)
                + self.line * vin_step)


def output_voltage(beta, input_error, vref=VREF):
    """VOUT = (VREF + vd) / beta."""
    return (vref + input_error) / beta


def output_current(load, vout, divider_conductance, bleeder):
    """Current that the pass device must deliver: the load, the divider and the bleeder."""
    return load + vout * divider_conductance + bleeder


def solve_output(load, beta, divider_conductance, bleeder, amplifier, pass_device, vin_step=0.0):
    """VOUT at one load: the gate voltage that carries the current, then the input error it needs."""
    vin = pass_device.vin0 + vin_step
    vout = VREF / beta
    for _ in range(6):
        wanted = output_current(load, vout, divider_conductance, bleeder)
        gate = gate_for_current(wanted, vout, vin, pass_device)
        vout = output_voltage(beta, amplifier.input_error(gate, vin_step))
    return vout, gate


def gate_for_current(wanted, vout, vin, pass_device):
    """Bisection on the monotonic pass characteristic."""
    low, high = pass_device.gate[0], pass_device.gate[-1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if pass_device.current_at(middle, vout, vin) > wanted:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# --------------------------------------------------------------------------------------------------
# Loop
# --------------------------------------------------------------------------------------------------

@dataclass
class LoopPoint:
    """Small-signal parameters at one operating point, from the amplifier's four AC runs, the pass
    device, the divider and the output capacitor."""
    gm1: float                         # Gm1, pair with degeneration
    mirror_pole: float                 # Hz, pole of Gm1 through the mirror
    g1: float                          # conductance on GATE with VOUT at AC ground
    c1: float                          # capacitance on GATE with VOUT at AC ground, Cgd included
    cgd: float                         # pass device GATE to VOUT
    eta_cc: float                      # share of Cc's current that reaches GATE, times Cc
    split_zero: float                  # Hz, fz = gms4B / (2 pi eta Cc)
    gm_pass: float
    beta: float
    freq: np.ndarray = field(repr=False)
    output_admittance: np.ndarray = field(repr=False)   # VOUT node with GATE at AC ground
    divider_ratio: np.ndarray = field(repr=False)
    gate_from_vin: np.ndarray = field(default=None, repr=False)     # vG / vIN, FB and VOUT held
    output_from_vin: np.ndarray = field(default=None, repr=False)   # current into VOUT / vIN, same

    def gm1_at(self, freq):
        """Gm1(s) = Gm1 / (1 + s / w_m)."""
        return self.gm1 / (1 + 1j * freq / self.mirror_pole)

    def gate_admittance(self, freq):
        """Y1(s) = G1 + s C1."""
        return self.g1 + 2j * math.pi * freq * self.c1

    def compensation_admittance(self, freq):
        """Yc(s) = s (Cgd + eta Cc / (1 + s / wz)), VOUT to GATE through Cc and the split node."""
        s = 2j * math.pi * freq
        return s * (self.cgd + self.eta_cc / (1 + 1j * freq / self.split_zero))

    def pass_admittance(self, freq):
        """y_m(s) = gm_p - s Cgd."""
        return self.gm_pass - 2j * math.pi * freq * self.cgd

    def loop_gain(self):
        """T(s) = beta(s) Gm1(s) y_m(s) / (Y1(s) Y2(s) + Yc(s) y_m(s)) on the runs' frequencies."""
        freq = self.freq
        pass_admittance = self.pass_admittance(freq)
        return (self.divider_ratio * self.gm1_at(freq) * pass_admittance
                / (self.gate_admittance(freq) * self.output_admittance
                   + self.compensation_admittance(freq) * pass_admittance))

    def supply_rejection(self):
        """vIN / vOUT of the closed loop on the runs' frequencies.

        VIN enters GATE as Jg = Y1 (vG / vIN) and VOUT as Jo = iO + y_m (vG / vIN), both measured
        with FB and VOUT held. Then
            Y1 vG - (beta Gm1 + Yc) vOUT = Jg
            y_m vG + Y2 vOUT            = Jo
        """
        if self.gate_from_vin is None:
            raise ValueError("the operating point has no run with VIN driven")
        freq = self.freq
        y1 = self.gate_admittance(freq)
        pass_admittance = self.pass_admittance(freq)
        drive_gate = y1 * self.gate_from_vin
        drive_out = self.output_from_vin + pass_admittance * self.gate_from_vin
        feedback = self.divider_ratio * self.gm1_at(freq) + self.compensation_admittance(freq)
        determinant = y1 * self.output_admittance + feedback * pass_admittance
        vout = (y1 * drive_out - pass_admittance * drive_gate) / determinant
        return 1 / vout

    def dc_loop_gain(self):
        """T0 = beta Gm1 / G1 gm_p / G2."""
        return self.beta * self.gm1 / self.g1 * self.gm_pass / self.output_admittance[0].real

    def ugf_formula(self):
        """UGF = beta Gm1 / (2 pi eta Cc)."""
        return self.beta * self.gm1 / (2 * math.pi * self.eta_cc)


@dataclass
class Margins:
    ugf: float
    phase_margin: float
    gain_margin_db: float
    p2: float


def margins(point):
    """UGF, phase margin, gain margin and the non-dominant pole of T(jw).

    p2 is taken as in the loop design: the frequency at which the phase beyond the dominant
    pole's -90 deg reaches -45 deg.
    """
    freq = point.freq
    gain = point.loop_gain()
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise ValueError("the loop gain does not cross unity inside the frequency grid")
    index = int(np.nonzero(above)[0][-1])
    ugf = crossing(freq, np.log(magnitude), index, 0.0)
    phase_ugf = np.interp(math.log(ugf), np.log(freq[index:index + 2]), phase[index:index + 2])

    gain_margin = math.inf
    below = np.nonzero(phase <= -180)[0]
    if len(below) and below[0] > 0:
        index = below[0] - 1
        fraction = (-180 - phase[index]) / (phase[index + 1] - phase[index])
        log_magnitude = math.log(magnitude[index]) + fraction * math.log(magnitude[index + 1] / magnitude[index])
        gain_margin = -20 * log_magnitude / math.log(10)

    late = np.nonzero(phase <= -135)[0]
    if not len(late):
        raise ValueError("the loop's phase never reaches -135 deg inside the frequency grid")
    p2 = crossing(freq, phase, late[0] - 1, -135.0)
    return Margins(ugf, 180 + phase_ugf, gain_margin, p2)


def crossing(freq, values, index, level):
    """Frequency between freq[index] and freq[index + 1] where values pass level, on a log axis."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return freq[index] * (freq[index + 1] / freq[index]) ** fraction
