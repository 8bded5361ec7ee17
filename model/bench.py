# ==================================================================================================
# bench.py    Model bench: block runs, fit and comparison at one corner
# ==================================================================================================
"""Run by signoff as the command bench 'model'. Works in $SIGNOFF_DIR with the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, prints 'name = value' figures, and exits non-zero when a
simulation, a raw file or a fit fails."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import decks
from .fit import (FitError, check_one_pole, drive_drift, fit_capacitances, fit_conductance_and_capacitance,
                  fit_one_pole, fit_pole_over_floor, fit_transfer, highest, largest_difference, largest_group,
                  lowest)
from .rawfile import RawFileError, read_raw
from .regulator import VREF, Amplifier, LoopPoint, PassDevice, gate_for_current, margins, solve_output
from .runner import SimulationError, mismatch_header, run, write_spiceinit

ROOT       = Path(__file__).resolve().parent.parent
TOP        = ROOT / "netlist" / "alrivo_ldo.spice"
VOUT       = decks.VOUT_HELD
VOUT_STEP  = 0.01
LINE_STEP  = 0.1
DRIVE_STEP = 0.002
TEMP_STEP  = 10.0
SAMPLES    = 8

# Each mode's load range as the dc bench sweeps it, the small-signal cases of the model's own rows,
# and the loads of the stb bench under its case names.
MODES = {
    "sleep":  {"sweep": (10e-6, 200e-6, 10e-6),
               "cases": {"sleep_10u": 10e-6, "sleep_200u": 200e-6},
               "loop":  {"sleep_10u": 10e-6, "sleep_18u": 18.2e-6, "sleep_33u": 33.1e-6, "sleep_60u": 60.3e-6,
                         "sleep_110u": 110e-6, "sleep_200u": 200e-6, "sleep_0": 0.0}},
    "active": {"sweep": (10e-6, 5e-3, 50e-6),
               "cases": {"active_10u": 10e-6, "active_5m": 5e-3},
               "loop":  {"active_10u": 10e-6, "active_35u": 34.7e-6, "active_120u": 120e-6, "active_420u": 417e-6,
                         "active_1m4": 1.44e-3, "active_5m": 5e-3, "active_0": 0.0}},
}

# VIN and temperatures of the rows vout_low and vout_high of the dc bench
OTHER_VIN  = (1.6, 3.3)
OTHER_TEMP = (-20.0, 27.0, 85.0)

SEARCH_SWEEP   = (-0.3, 0.3, 0.001)
TRANSFER_STEPS = 1000
SHIFT_MARGIN   = 0.01
OFFSET_SPAN    = 0.02
OFFSET_STEPS   = 200


def figure(name, value):
    if not math.isfinite(value):
        raise FitError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}")


# --------------------------------------------------------------------------------------------------
# Block fits
# --------------------------------------------------------------------------------------------------

def fit_divider(folder, header, netlist):
    """beta and the divider's conductance at DC, its unloaded ratio and input admittance from VOUT,
    and the FB node's admittance with VOUT at AC ground."""
    run(folder, "divider", decks.divider(header, netlist))
    dc = read_raw(folder / "divider_dc.raw", ["v(fb)", "i(vo)"])
    ac = read_raw(folder / "divider_ac.raw", ["v(fb)", "i(vo)"])
    node = read_raw(folder / "divider_fb.raw", ["v(fb)", "i(vfbd)"])
    beta = float(dc["v(fb)"][0]) / VOUT
    conductance = abs(float(dc["i(vo)"][0])) / VOUT
    if not np.allclose(node["axis"], ac["axis"]):
        raise FitError("the divider's two AC runs have different frequencies")
    feedback_admittance = -node["i(vfbd)"] / node["v(fb)"]
    if feedback_admittance[0].real <= 0:
        raise FitError(f"the FB node's conductance is {feedback_admittance[0].real:.3g} S, not positive")
    return beta, conductance, ac["axis"], ac["v(fb)"], -ac["i(vo)"], feedback_admittance


def fit_output_capacitor(folder, header, netlist):
    run(folder, "cout", decks.output_capacitor(header, netlist))
    ac = read_raw(folder / "cout_ac.raw", ["i(vo)"])
    low = ac["axis"] < 1e6
    return float(np.median(np.abs(ac["i(vo)"][low].imag) / (2 * math.pi * ac["axis"][low])))


def fit_pass(folder, header, netlist, vin, temp=None):
    """The pass device over its drive, with gds_p, g_line and, given the temperature, the drive's drift."""
    temps = (temp + TEMP_STEP, temp - TEMP_STEP) if temp is not None else ()
    run(folder, "pass", decks.pass_dc(header, netlist, vin, VOUT_STEP, LINE_STEP, DRIVE_STEP, temps))
    base = read_raw(folder / "pass_dc.raw", ["i(vo)"])
    vout = read_raw(folder / "pass_vout.raw", ["i(vo)"])
    line = read_raw(folder / "pass_line.raw", ["i(vo)"])
    current = np.abs(base["i(vo)"])
    gds = (current - np.abs(vout["i(vo)"])) / VOUT_STEP
    gline = (np.abs(line["i(vo)"]) - current) / LINE_STEP
    drift = np.zeros_like(current)
    if temps:
        warm, cool = (read_raw(folder / f"pass_temp{index}.raw", ["i(vo)"])["i(vo)"] for index in range(2))
        drift = drive_drift(base["axis"], current, warm, cool, 2 * TEMP_STEP)
    return PassDevice(base["axis"], current, gds, gline, drift, VOUT, vin)


def fit_amplifier(folder, header, netlist, mode, pass_device, beta, divider_conductance, temp=None):
    """Offset, gain, compression and line sensitivity of the transfer over the gate range that the
    mode's loads need, its drift given the temperature, and the bias and bleeder currents.

    A coarse sweep finds the input range in which GATE covers the mode's loads, and a fine sweep
    over that range gives the fit.
    """
    run(folder, f"search_{mode}", decks.amplifier_dc(header, netlist, mode, SEARCH_SWEEP, LINE_STEP, "search"))
    search = read_raw(folder / f"search_dc_{mode}.raw", ["v(gate)", "i(vbl)"])
    bleeder = abs(float(np.median(search["i(vbl)"])))
    gate = search["v(gate)"]

    start, stop, _ = MODES[mode]["sweep"]
    gates = [pass_device_gate(pass_device, start * 0.5 + VOUT * divider_conductance + bleeder),
             pass_device_gate(pass_device, stop * 1.2 + VOUT * divider_conductance + bleeder)]

    # The window stops short of the amplifier's lowest GATE, where the pass device is in dropout.
    # The fine sweep goes on to no load, where the small-signal runs start as well.
    low, high = max(min(gates) - 0.05, gate.min() + 0.03), max(gates) + 0.05
    top = max(high, pass_device_gate(pass_device, VOUT * divider_conductance + bleeder) + 0.02)
    inside = (gate >= low) & (gate <= top)
    inside[:-1] |= (gate[:-1] - low) * (gate[1:] - low) <= 0     # a steep transfer can step over
    inside[1:] |= (gate[:-1] - top) * (gate[1:] - top) <= 0      # the whole range in one point
    if not inside.any():
        raise FitError(f"{mode}: GATE never enters {low:.3f} to {top:.3f} V for FB within "
                       f"{1e3 * SEARCH_SWEEP[0]:.0f} to {1e3 * SEARCH_SWEEP[1]:.0f} mV of VREF")
    reach = largest_group(search["axis"], inside)
    first, last = reach.min() - 2 * SEARCH_SWEEP[2], reach.max() + 2 * SEARCH_SWEEP[2]
    sweep = (first, last, (last - first) / TRANSFER_STEPS)

    # The runs at VIN + LINE_STEP and at the other temperatures sweep wider, because an offset that
    # moves with them, as when the keep-alive sinks differ, can leave the window in the first sweep.
    wide = (first - SHIFT_MARGIN, last + SHIFT_MARGIN, (last - first + 2 * SHIFT_MARGIN) / TRANSFER_STEPS)
    temps = (temp + TEMP_STEP, temp - TEMP_STEP) if temp is not None else ()
    run(folder, f"amplifier_{mode}", decks.amplifier_dc(header, netlist, mode, sweep, LINE_STEP, temps=temps,
                                                        wide=wide))
    traces = ["v(gate)", "i(vo)", "i(vbl)", "v(xbias.nrs)", "v(nrep)"]
    dc = read_raw(folder / f"amplifier_dc_{mode}.raw", traces)
    bias = float(np.median(dc["v(xbias.nrs)"] / (3 * dc["v(nrep)"]))) * 1e-6
    quiescent = 0.5 * (low + high)

    def transfer(name, shift, scale=None):
        """Fit of one run over the same drive window, its gate shifted by the run's VIN step."""
        data = dc if name == "dc" else read_raw(folder / f"amplifier_{name}_{mode}.raw", ["v(gate)"])
        swing = data["v(gate)"] - shift - quiescent
        inside = (swing >= low - quiescent) & (swing <= high - quiescent)
        *fitted, residual = fit_transfer(swing[inside], data["axis"][inside], scale)
        if residual > 50e-6:
            raise FitError(f"{mode}: the transfer of run {name} misses its fit by {residual * 1e6:.1f} uV")
        return fitted, residual, int(inside.sum())

    (offset, gain, compression), residual, count = transfer("dc", 0.0)
    print(f"* {mode}: transfer fitted over {count} points, GATE {low:.3f} to {high:.3f} V")
    scale = compression[2]
    line = (transfer("line", LINE_STEP, scale)[0][0] - offset) / LINE_STEP
    drift = 0.0
    if temps:
        drift = (transfer("temp0", 0.0, scale)[0][0] - transfer("temp1", 0.0, scale)[0][0]) / (2 * TEMP_STEP)
    amplifier = Amplifier(offset, gain, compression, quiescent, line, drift,
                          (dc["axis"], dc["i(vo)"], dc["v(gate)"]))
    return amplifier, bleeder, bias, residual


def pass_device_gate(pass_device, wanted):
    return gate_for_current(wanted, VOUT, pass_device.vin0, pass_device)


def fit_loop_point(folder, header, netlist, case, mode, load, statics, cout, divider):
    """Small-signal parameters at one operating point from the four AC runs."""
    beta, divider_conductance, divider_freq, divider_ratio, divider_admittance, feedback_admittance = divider
    amplifier, bleeder, pass_device = statics
    target = load + VOUT * divider_conductance
    input_error, gate_guess, sensitivity = amplifier.operating_point(target)
    fb_guess = VREF + input_error
    run(folder, f"amplifier_ac_{case}", decks.amplifier_ac(header, netlist, mode, case, target, gate_guess, fb_guess,
                                                           sensitivity))

    op = read_raw(folder / f"amplifier_op_{case}.raw", ["v(gate)", "i(vo)"])
    if abs(float(op["i(vo)"][0]) - target) > 0.02 * target:
        raise FitError(f"{case}: the servo left the output current at {float(op['i(vo)'][0]):.4g} A, not {target:.4g} A")
    gate = float(op["v(gate)"][0])

    drive = read_raw(folder / f"amplifier_fb_{case}.raw", ["v(gate)", "i(vo)"])
    short = read_raw(folder / f"amplifier_gm_{case}.raw", ["i(vgsh)"])
    output = read_raw(folder / f"amplifier_out_{case}.raw", ["i(vgsh)", "i(vo)"])
    supply = read_raw(folder / f"amplifier_vin_{case}.raw", ["v(gate)", "i(vo)"])
    into_fb = read_raw(folder / f"amplifier_fbin_{case}.raw", ["v(gate)", "v(fb)", "i(vfbin)"])
    freq = drive["axis"]
    if not np.allclose(freq, divider_freq):
        raise FitError(f"{case}: the amplifier and divider runs have different frequencies")

    # Gm1 with GATE shorted
    band = freq <= 3e6
    gm1, mirror_pole = fit_one_pole(freq[band], short["i(vgsh)"][band])
    check_one_pole(freq[freq <= 1e6], short["i(vgsh)"][freq <= 1e6], gm1, mirror_pole, 0.05)

    # VOUT to GATE through Cc and the split node
    omega = 2 * math.pi * freq
    cgd, eta_cc, split_zero, residual = fit_pole_over_floor(freq, output["i(vgsh)"] / (1j * omega))
    if residual > 0.15:
        raise FitError(f"{case}: the split-node fit misses the run by {100 * residual:.1f} %")

    # Y1 up to the expected UGF. Above it the assist's devices on GATE add poles of their own in
    # active mode (about 10 % of |Y1| near 1 MHz at 5 mA).
    band = freq <= beta * gm1 / (2 * math.pi * eta_cc)
    g1, c1 = fit_conductance_and_capacitance(freq[band], short["i(vgsh)"][band] / drive["v(gate)"][band], 0.15)
    gain = gm1 / g1

    # VOUT node with GATE shorted
    output_admittance = -output["i(vo)"] + divider_admittance + 1j * omega * cout

    # The pair's gate at FB over the band of the FB node's pole. GATE reaches FB as well, through
    # the tail and about -2.5 fF, which matters only where the open loop swings GATE far more than
    # the closed loop does, so its term is fitted beside C_in and left out of the loop.
    band = (freq >= 1e5) & (freq <= 2e6)
    input_capacitance, _ = fit_capacitances(freq[band], into_fb["i(vfbin)"][band],
                                            (into_fb["v(fb)"][band], into_fb["v(gate)"][band]), 0.15)
    if input_capacitance <= 0:
        raise FitError(f"{case}: the pair's gate at FB fits {input_capacitance:.3g} F, not a capacitance")

    point = LoopPoint(gm1=gm1, mirror_pole=mirror_pole, g1=g1, c1=c1, cgd=cgd, eta_cc=eta_cc,
                      split_zero=split_zero, gm_pass=float(pass_device.gm_at(gate)), beta=beta,
                      freq=freq, output_admittance=output_admittance, divider_ratio=divider_ratio,
                      feedback_admittance=feedback_admittance, input_capacitance=input_capacitance,
                      gate_from_vin=supply["v(gate)"], output_from_vin=supply["i(vo)"])
    return point, gain


# --------------------------------------------------------------------------------------------------
# Offset spread
# --------------------------------------------------------------------------------------------------

def offset_spread(folder, header, netlist, mode, target, centre, samples=SAMPLES):
    """Spread of VOUT from the amplifier's offset and the divider's ratio over fixed seeds 1 to samples."""
    sweep = (centre - OFFSET_SPAN, centre + OFFSET_SPAN, 2 * OFFSET_SPAN / OFFSET_STEPS)
    outputs = []
    for sample in range(1, samples + 1):
        sample_folder = folder / f"mismatch_{mode}_{sample}"
        sample_folder.mkdir(exist_ok=True)
        write_spiceinit(sample_folder)
        (sample_folder / "header.spice").write_text(mismatch_header(header, sample))
        run(sample_folder, "offset", decks.offset_sample(sample_folder / "header.spice", netlist, sample, mode, sweep))
        data = read_raw(sample_folder / f"offset_{mode}_{sample}.raw", ["i(vo)", "v(fb2)"])
        current = data["i(vo)"]
        if not (current.max() > target > current.min()):
            raise FitError(f"mismatch sample {sample}, {mode}: the offset lies outside the sweep")
        order = np.argsort(current)
        vd = float(np.interp(target, current[order], data["axis"][order]))
        beta = float(data["v(fb2)"][0]) / VOUT
        outputs.append((VREF + vd) / beta)
    return float(np.std(outputs, ddof=1)), outputs


# --------------------------------------------------------------------------------------------------
# Closed loop
# --------------------------------------------------------------------------------------------------

def other_points(vin, temp):
    """(VIN, temperature) of the dc bench's output rows, the corner's own point left out."""
    return [(other_vin, other_temp) for other_temp in OTHER_TEMP for other_vin in OTHER_VIN
            if not (math.isclose(other_vin, vin) and math.isclose(other_temp, temp))]


def closed_loop(folder, header, netlist, mode, points=()):
    """Loads and VOUT of the whole regulator at the corner's point, then at each of points."""
    run(folder, f"closed_loop_{mode}", decks.closed_loop(header, netlist, TOP, mode, MODES[mode]["sweep"], points))
    names = [f"closed_loop_{mode}.raw"] + [f"closed_loop_{mode}_{index}.raw" for index in range(len(points))]
    sweeps = [read_raw(folder / name, ["v(vout)"]) for name in names]
    return [(data["axis"], data["v(vout)"]) for data in sweeps]


def model_against_points(sweeps, points, beta, divider_conductance, bleeder, amplifier, pass_device, temp):
    """Largest |VOUT model - VOUT transistors| over the sweeps at points, and where it lies.

    The model is the one fitted at the corner's VIN0 and temperature, moved to each point by its
    line and temperature terms alone.
    """
    if len(sweeps) != len(points) or not points:
        raise FitError(f"{len(sweeps)} closed-loop sweeps for {len(points)} points")
    worst = None
    for (loads, vout), (vin, point_temp) in zip(sweeps, points):
        model = [solve_output(load, beta, divider_conductance, bleeder, amplifier, pass_device,
                              vin - pass_device.vin0, point_temp - temp)[0] for load in loads]
        index, difference = largest_difference(model, vout)
        if worst is None or abs(difference) > abs(worst[0]):
            worst = (difference, vin, point_temp, float(loads[index]))
    return worst


# --------------------------------------------------------------------------------------------------
# Loop gain of the transistors
# --------------------------------------------------------------------------------------------------

def transistor_loops(folder, header, netlist, mode):
    """{case: (frequency, T)} from Tian's two injections at FB, as in the stb bench."""
    loads = MODES[mode]["loop"]
    run(folder, f"loop_{mode}", decks.loop_gain(header, netlist, TOP, mode, list(loads.values())))
    traces = ["v(xdut.fb)", "v(xdut.fbea)", "i(v.xdut.vprobe)"]
    loops = {}
    for index, case in enumerate(loads):
        voltage = read_raw(folder / f"loop_{mode}_{index}_v.raw", traces)
        current = read_raw(folder / f"loop_{mode}_{index}_i.raw", traces)
        loops[case] = (voltage["axis"], tian_loop_gain(voltage, current))
    return loops


def tian_loop_gain(voltage, current):
    """T = (Tv Ti - 1) / (Tv + Ti + 2), with the probes and signs of the stb bench."""
    forward = -voltage["v(xdut.fb)"] / voltage["v(xdut.fbea)"]
    probe = current["i(v.xdut.vprobe)"]
    backward = probe / (1 - probe)
    return (forward * backward - 1) / (forward + backward + 2)


def lowest_phase_margin(freq, gain):
    """Lowest 180 - |phase| over every unity crossing, the phase wrapped to +-180 deg as in the
    stb bench."""
    magnitude = np.abs(gain) - 1
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for index in np.nonzero(magnitude[:-1] * magnitude[1:] <= 0)[0]:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        at = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append(180 - abs(at - 360 * math.floor((at + 180) / 360)))
    if not found:
        raise FitError(f"the loop gain does not cross unity between {freq[0]:.3g} and {freq[-1]:.3g} Hz")
    return min(found)


# --------------------------------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    write_spiceinit(folder)

    divider = fit_divider(folder, header, netlist)
    beta, divider_conductance = divider[0], divider[1]
    cout = fit_output_capacitor(folder, header, netlist)
    pass_device = fit_pass(folder, header, netlist, vin, temp)
    figure("beta", beta)
    figure("cout_pf", cout * 1e12)
    figure("fb_conductance_us", divider[5][0].real * 1e6)
    figure("fb_capacitance_pf", divider[5][0].imag / (2 * math.pi * divider[2][0]) * 1e12)

    # static errors at the corner's own point, then at the dc bench's other points
    points = other_points(vin, temp)
    statics, extremes, elsewhere = {}, [], {}
    for mode, setting in MODES.items():
        amplifier, bleeder, bias, residual = fit_amplifier(folder, header, netlist, mode, pass_device, beta,
                                                           divider_conductance, temp)
        statics[mode] = (amplifier, bleeder, pass_device)
        (loads, vout_sim), *others = closed_loop(folder, header, netlist, mode, points)
        vout_model = np.array([solve_output(load, beta, divider_conductance, bleeder, amplifier, pass_device)[0]
                               for load in loads])
        index, difference = largest_difference(vout_model, vout_sim)
        extremes += [vout_model.min(), vout_model.max()]
        line = (solve_output(loads[-1], beta, divider_conductance, bleeder, amplifier, pass_device, LINE_STEP)[0]
                - vout_model[-1]) / LINE_STEP

        figure("dc_error_mv", 1e3 * abs(difference))
        figure(f"dc_error_{mode}_mv", 1e3 * abs(difference))
        figure(f"offset_{mode}_mv", 1e3 * amplifier.offset)
        figure(f"transfer_gain_{mode}_db", 20 * math.log10(amplifier.gain))
        figure(f"compression_c2_{mode}_per_v", amplifier.compression[0])
        figure(f"compression_c3_{mode}_per_v2", amplifier.compression[1])
        figure(f"compression_scale_{mode}_v", amplifier.compression[2])
        figure(f"line_sensitivity_{mode}_mv_per_v", 1e3 * amplifier.line)
        figure(f"drift_{mode}_uv_per_k", 1e6 * amplifier.drift)
        figure(f"load_regulation_{mode}_mv", 1e3 * (vout_model[-1] - vout_model[0]))
        figure(f"line_regulation_{mode}_mv_per_v", 1e3 * line)
        figure(f"ibias_{mode}_ua", bias * 1e6)
        figure(f"bleeder_{mode}_ua", bleeder * 1e6)
        print(f"* {mode}: largest difference {1e3 * difference:+.3f} mV at {loads[index] * 1e6:.0f} uA, "
              f"transfer fitted within {residual * 1e6:.1f} uV")

        elsewhere[mode] = model_against_points(others, points, beta, divider_conductance, bleeder, amplifier,
                                               pass_device, temp)
        difference, other_vin, other_temp, load = elsewhere[mode]
        figure(f"dc_error_vin_temp_{mode}_mv", 1e3 * abs(difference))
        print(f"* {mode}: at the other VIN and temperatures, largest difference {1e3 * difference:+.3f} mV at "
              f"{other_vin:g} V, {other_temp:g} C, {load * 1e6:.0f} uA")

    figure("static_error_mv", 1e3 * max(abs(value - VREF / beta) for value in extremes))
    figure("dc_error_vin_temp_mv", 1e3 * max(abs(value[0]) for value in elsewhere.values()))

    # loop at the stb bench's loads, against the transistors' loop gain broken at FB the same way
    pm_errors = {}
    for mode, setting in MODES.items():
        transistors = transistor_loops(folder, header, netlist, mode)
        pm, p2_ratio, ugf, a0, t0 = {}, {}, {}, {}, {}
        for case, load in setting["loop"].items():
            point, gain = fit_loop_point(folder, header, netlist, case, mode, load, statics[mode], cout, divider)
            result = margins(point)
            pm_transistor = lowest_phase_margin(*transistors[case])
            pm_errors[case] = result.phase_margin - pm_transistor
            figure(f"pm_model_{case}_deg", result.phase_margin)
            figure(f"pm_transistor_{case}_deg", pm_transistor)
            figure(f"cin_{case}_ff", point.input_capacitance * 1e15)
            if case not in setting["cases"]:
                continue
            pm[case], ugf[case] = result.phase_margin, result.ugf
            p2_ratio[case] = result.p2 / result.ugf
            a0[case], t0[case] = 20 * math.log10(gain), 20 * math.log10(point.dc_loop_gain())
            figure(f"ugf_{case}_khz", result.ugf / 1e3)
            figure(f"p2_{case}_khz", result.p2 / 1e3)
            figure(f"p2_ugf_{case}", result.p2 / result.ugf)
            figure(f"pm_{case}_deg", result.phase_margin)
            figure(f"gm_{case}_db", min(result.gain_margin_db, 99))
            figure(f"a0_{case}_db", a0[case])
            figure(f"t0_{case}_db", t0[case])
            figure(f"gm1_{case}_us", point.gm1 * 1e6)
            figure(f"eta_cc_{case}_pf", point.eta_cc * 1e12)
            figure(f"split_zero_{case}_khz", point.split_zero / 1e3)
            figure(f"ugf_formula_{case}_khz", point.ugf_formula() / 1e3)
            figure(f"gm_pass_{case}_ms", point.gm_pass * 1e3)
            rejection = np.abs(point.supply_rejection())
            figure(f"psrr_{case}_100k_db", 20 * math.log10(np.interp(5.0, np.log10(point.freq), rejection)))
        figure(f"pm_{mode}_deg", lowest(pm)[1])
        figure(f"p2_ugf_{mode}", lowest(p2_ratio)[1])
        figure(f"ugf_{mode}_khz", highest(ugf)[1] / 1e3)
        figure(f"a0_{mode}_db", lowest(a0)[1])
        figure(f"t0_{mode}_db", lowest(t0)[1])
    case, worst = highest({case: abs(error) for case, error in pm_errors.items()})
    figure("pm_error_deg", worst)
    print(f"* loop: largest phase-margin difference {pm_errors[case]:+.2f} deg at {case}")

    # offset spread at the lightest load of each mode
    spread = {}
    for mode, setting in MODES.items():
        load = setting["sweep"][0]
        amplifier, bleeder, _ = statics[mode]
        gate = solve_output(load, beta, divider_conductance, bleeder, amplifier, pass_device)[1]
        target = load + VOUT * divider_conductance
        spread[mode], _ = offset_spread(folder, header, netlist, mode, target, amplifier.input_error(gate))
        figure("offset_sigma_mv", 1e3 * spread[mode])
    sigma = highest(spread)[1]
    figure("vout_low_3s", min(extremes) - 3 * sigma)
    figure("vout_high_3s", max(extremes) + 3 * sigma)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RawFileError, FitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
