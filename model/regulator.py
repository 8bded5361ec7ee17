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
    """Pass current tabulated against the gate drive u = VIN - VG at VOUT0, VIN0 and the fit's temperature.

    GATE is referred to VIN because the amplifier's mirror is, so GATE follows VIN at constant drive.
    The output conductance gds_p, the line conductance g_line (VIN at constant drive) and the
    drive's temperature coefficient are tabulated on the same drive axis.
    """
    drive: np.ndarray
    current: np.ndarray
    gds: np.ndarray
    gline: np.ndarray
    drive_drift: np.ndarray            # V/K, change of the drive that carries the same current
    vout0: float
    vin0: float

    def current_at(self, gate, vout, vin, temp_step=0.0):
        """I_p = I_p0(u - du/dT dT) - gds_p (VOUT - VOUT0) + g_line (VIN - VIN0)."""
        drive = vin - gate
        shifted = drive - np.interp(drive, self.drive, self.drive_drift) * temp_step
        base = np.exp(np.interp(shifted, self.drive, np.log(np.maximum(self.current, 1e-15))))
        return (base - np.interp(drive, self.drive, self.gds) * (vout - self.vout0)
                + np.interp(drive, self.drive, self.gline) * (vin - self.vin0))

    def gm_at(self, gate):
        """gm_p = -dI_p / dVG at VIN0."""
        return np.interp(self.vin0 - gate, self.drive, np.gradient(self.current, self.drive))

    def gds_at(self, gate):
        return np.interp(self.vin0 - gate, self.drive, self.gds)


@dataclass
class Amplifier:
    """Input error that holds GATE at its drive, with the gate's swing x = (VG - VIN) - (VGq - VIN0):

        vd = Vos + x / A0 + c2 x^2 + c3 6 Vk^3 E3(x / Vk) + k_line (VIN - VIN0) + k_temp (T - T0)

    where E3(u) = e^u - 1 - u - u^2 / 2, so the compression is c2 x^2 + c3 x^3 near VGq and its
    third-order term grows over the scale Vk toward the top of the gate range.
    """
    offset: float                      # Vos at the quiescent gate VGq
    gain: float                        # A0
    compression: tuple                 # c2 (1/V), c3 (1/V^2), Vk (V)
    gate_quiescent: float
    line: float = 0.0                  # k_line, change of vd per volt of VIN at constant drive
    drift: float = 0.0                 # k_temp, change of vd per kelvin at constant drive
    sweep: tuple = field(default=None, repr=False)   # measured vd, output current and VG at VIN0

    def operating_point(self, current):
        """vd, VG and dI/dvd where the measured transfer gives the output current, by interpolation.

        The small-signal runs start here rather than from the fit, so that their operating point
        does not depend on the fit's parameters.
        """
        if self.sweep is None:
            raise ValueError("the amplifier has no measured transfer")
        differential, output, gate = (np.asarray(wave, dtype=float) for wave in self.sweep)
        order = np.argsort(differential)
        differential, output, gate = differential[order], output[order], gate[order]
        crossed = np.nonzero((output[:-1] - current) * (output[1:] - current) <= 0)[0]
        if not len(crossed):
            raise ValueError(f"the measured transfer never carries {current:.4g} A")
        index = int(crossed[0])
        slope = (output[index + 1] - output[index]) / (differential[index + 1] - differential[index])
        fraction = (current - output[index]) / (output[index + 1] - output[index])
        return (differential[index] + fraction * (differential[index + 1] - differential[index]),
                gate[index] + fraction * (gate[index + 1] - gate[index]), -slope)

    def input_error(self, gate, vin_step=0.0, temp_step=0.0):
        swing = gate - vin_step - self.gate_quiescent
        c2, c3, scale = self.compression
        return (self.offset + swing / self.gain + c2 * swing ** 2 + c3 * compression_shape(swing, scale)
                + self.line * vin_step + self.drift * temp_step)


def compression_shape(swing, scale):
    """6 Vk^3 E3(x / Vk), which is x^3 near x = 0 and for a large Vk."""
    ratio = np.asarray(swing, dtype=float) / scale
    return 6 * scale ** 3 * (np.expm1(ratio) - ratio - ratio ** 2 / 2)


def output_voltage(beta, input_error, vref=VREF):
    """VOUT = (VREF + vd) / beta."""
    return (vref + input_error) / beta


def output_current(load, vout, divider_conductance, bleeder):
    """Current that the pass device must deliver: the load, the divider and the bleeder."""
    return load + vout * divider_conductance + bleeder


def solve_output(load, beta, divider_conductance, bleeder, amplifier, pass_device, vin_step=0.0, temp_step=0.0):
    """VOUT and VG at one load, at VIN0 + vin_step and the fit's temperature plus temp_step.

    Each pass takes the gate voltage that carries the current at the last VOUT, then the VOUT that
    its input error gives, so each pass multiplies an error in VOUT by (gds_p + G_div) / (gm_p A0 beta).
    """
    vin = pass_device.vin0 + vin_step
    vout = VREF / beta
    for _ in range(6):
        wanted = output_current(load, vout, divider_conductance, bleeder)
        gate = gate_for_current(wanted, vout, vin, pass_device, temp_step)
        vout = output_voltage(beta, amplifier.input_error(gate, vin_step, temp_step))
    return vout, gate


def gate_for_current(wanted, vout, vin, pass_device, temp_step=0.0):
    """Bisection over the drive, on which the pass current rises monotonically."""
    low, high = pass_device.drive[0], pass_device.drive[-1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if pass_device.current_at(vin - middle, vout, vin, temp_step) < wanted:
            low = middle
        else:
            high = middle
    return vin - 0.5 * (low + high)


# --------------------------------------------------------------------------------------------------
# Loop
# --------------------------------------------------------------------------------------------------

@dataclass
class LoopPoint:
    """Small-signal parameters at one operating point, from the amplifier's four AC runs, the pass
    device, the divider's two AC runs and the output capacitor."""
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
    divider_ratio: np.ndarray = field(repr=False)                   # vFB / vOUT, FB unloaded
    feedback_admittance: np.ndarray = field(default=None, repr=False)  # FB node with VOUT at AC ground
    input_capacitance: float = 0.0     # C_in, the pair's gate as seen at FB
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

    def feedback(self, freq):
        """beta(s) = (G_t + s C_ff) / (G_t + G_b + s (C_ff + C_fb + C_in)).

        The divider's own run gives the unloaded ratio and the FB node's admittance Y_fb, so the
        pair's gate loads it as beta(s) = ratio(s) Y_fb / (Y_fb + s C_in).
        """
        if self.feedback_admittance is None:
            return self.divider_ratio
        load = 2j * math.pi * freq * self.input_capacitance
        return self.divider_ratio * self.feedback_admittance / (self.feedback_admittance + load)

    def pass_admittance(self, freq):
        """y_m(s) = gm_p - s Cgd."""
        return self.gm_pass - 2j * math.pi * freq * self.cgd

    def loop_gain(self):
        """T(s) = beta(s) Gm1(s) y_m(s) / (Y1(s) Y2(s) + Yc(s) y_m(s)) on the runs' frequencies."""
        freq = self.freq
        pass_admittance = self.pass_admittance(freq)
        return (self.feedback(freq) * self.gm1_at(freq) * pass_admittance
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
        feedback = self.feedback(freq) * self.gm1_at(freq) + self.compensation_admittance(freq)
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
