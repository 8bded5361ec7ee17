# ==================================================================================================
# records.py    Model records outside CI: grid, loop, supply rejection
# ==================================================================================================
"""Run as python3 -m model.records grid|loop|psrr RUN_FOLDER, on the spec folder of a sign-off run.
The model is fitted again from the header and cells that the run left in RUN_FOLDER/model/CORNER."""
import argparse
import contextlib
import csv
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bench import (MODES, VOUT, fit_amplifier, fit_divider, fit_loop_point, fit_output_capacitor, fit_pass,
                    offset_spread)
from .fit import FitError, highest, lowest
from .rawfile import RawFileError
from .regulator import margins, solve_output
from .runner import SimulationError, write_spiceinit

ROOT    = Path(__file__).resolve().parent.parent
OUTPUT  = ROOT / "build" / "records"
STB     = ROOT / "bench" / "stb.sp"
CORNERS = ["tt", "slow", "fast"]
WORKERS = 3
FAILURE = (SimulationError, RawFileError, FitError, ValueError)

GRID_VIN     = [1.6, 2.5, 3.3]
GRID_TEMP    = [-20, 27, 85]
GRID_LOADS   = 20
LOOP_LOADS   = 16
SAMPLES      = 30
WINDOW       = (1.17, 1.23)
LOAD_RANGE   = {mode: setting["sweep"][:2] for mode, setting in MODES.items()}
PSRR_LOAD    = 5e-3
DECADES      = [10.0 ** exponent for exponent in range(1, 9)]


class RecordError(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Run folder and headers
# --------------------------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    vin: float
    temp: float


def read_corners(run_folder):
    corners = {}
    for name in CORNERS:
        folder = run_folder / "model" / name
        header, netlist = folder / "header.spice", folder / "cells.spice"
        for path in (header, netlist):
            if not path.is_file():
                raise RecordError(f"{path}: missing; the sign-off run left no model run at {name}")
        text = header.read_text()
        temp = re.findall(r"^\.temp\s+(\S+)\s*$", text, flags=re.MULTILINE)
        vin = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
        if len(temp) != 1 or len(vin) != 1:
            raise RecordError(f"{header}: expected one '.temp' line and one '.param vdd=' line")
        corners[name] = Corner(name, header.resolve(), netlist.resolve(), float(vin[0]), float(temp[0]))
    return corners


def write_header(corner, folder, vin, temp):
    """The corner's header with its own .temp and .param vdd replaced."""
    text = corner.header.read_text()
    text = re.sub(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vin:g}", text, flags=re.MULTILINE)
    path = folder / "header.spice"
    path.write_text(text)
    return path


def read_values(run_folder):
    path = run_folder / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: missing; the sign-off run wrote no values")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise RecordError(f"{path}: expected the columns row, where, value")
    return rows


def value_of(rows, row, where):
    found = [entry for entry in rows if entry["row"] == row and entry["where"] == where]
    if len(found) != 1:
        raise RecordError(f"values.csv: {len(found)} entries of row {row} at '{where}', one expected")
    return float(found[0]["value"])


def log_loads(mode, count):
    start, stop = LOAD_RANGE[mode]
    return list(np.logspace(math.log10(start), math.log10(stop), count))


# --------------------------------------------------------------------------------------------------
# Jobs, each in its own folder with its own ngspice runs
# --------------------------------------------------------------------------------------------------

@dataclass
class Statics:
    vin: float
    divider: tuple
    cout: float
    amplifiers: dict                   # mode: (Amplifier, bleeder, PassDevice)

    def vout(self, mode, load):
        amplifier, bleeder, pass_device = self.amplifiers[mode]
        return solve_output(load, self.divider[0], self.divider[1], bleeder, amplifier, pass_device)


def attempt(function, folder, *arguments):
    """Run one job; a simulation, raw-file or fit failure comes back as its message."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    with open(folder / "record.log", "w") as log, contextlib.redirect_stdout(log):
        try:
            return function(folder, *arguments), None
        except FAILURE as error:
            return None, " ".join(f"{type(error).__name__}: {error}".split())


def fit_statics(folder, corner, vin, temp, modes, with_loop):
    header = write_header(corner, folder, vin, temp)
    divider = fit_divider(folder, header, corner.netlist)
    pass_device = fit_pass(folder, header, corner.netlist, vin)
    amplifiers = {}
    for mode in modes:
        amplifier, bleeder, _, _ = fit_amplifier(folder, header, corner.netlist, mode, pass_device, divider[0],
                                                 divider[1])
        amplifiers[mode] = (amplifier, bleeder, pass_device)
    cout = fit_output_capacitor(folder, header, corner.netlist) if with_loop else None
    return Statics(vin, divider, cout, amplifiers)


def grid_point(folder, corner, vin, temp):
    statics = fit_statics(folder, corner, vin, temp, list(MODES), False)
    outputs = {}
    for mode in MODES:
        loads = log_loads(mode, GRID_LOADS)
        vout = np.array([statics.vout(mode, load)[0] for load in loads])
        if not np.all(np.isfinite(vout)):
            raise FitError(f"{mode}: the model's VOUT is not finite")
        outputs[mode] = (loads, vout)
    return statics, outputs


def mismatch_job(folder, corner, statics, mode, samples):
    header = write_header(corner, folder, corner.vin, corner.temp)
    amplifier = statics.amplifiers[mode][0]
    load = LOAD_RANGE[mode][0]
    nominal, gate = statics.vout(mode, load)
    target = load + VOUT * statics.divider[1]
    sigma, outputs = offset_spread(folder, header, corner.netlist, mode, target, amplifier.input_error(gate),
                                   samples)
    return sigma, np.array(outputs) - nominal


def loop_job(folder, corner, header, statics, mode, case, load):
    point, _ = fit_loop_point(folder, header, corner.netlist, case, mode, load, statics.amplifiers[mode],
                              statics.cout, statics.divider)
    return margins(point), point


def rejection_job(folder, corner, header, statics, load):
    _, point = loop_job(folder, corner, header, statics, "active", "active_5m", load)
    return point.freq, 20 * np.log10(np.abs(point.supply_rejection()))


def statics_job(folder, corner, modes):
    return fit_statics(folder, corner, corner.vin, corner.temp, modes, True)


class Pool:
    """At most WORKERS jobs at once; a job may add jobs when it ends."""

    def __init__(self):
        self.executor = ProcessPoolExecutor(max_workers=WORKERS)
        self.pending = {}

    def submit(self, key, function, folder, *arguments, then=None):
        future = self.executor.submit(attempt, function, folder, *arguments)
        self.pending[future] = (key, then)

    def run(self):
        results, failures = {}, {}
        while self.pending:
            done, _ = wait(self.pending, return_when=FIRST_COMPLETED)
            for future in done:
                key, then = self.pending.pop(future)
                result, message = future.result()
                if message:
                    failures[key] = message
                    print(f"failed: {describe(key)}: {message}", file=sys.stderr, flush=True)
                    continue
                results[key] = result
                if then:
                    then(key, result)
        self.executor.shutdown()
        return results, failures


def describe(key):
    return " ".join(f"{part:g}" if isinstance(part, float) else str(part) for part in key)


# --------------------------------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def number(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def load_text(load):
    return f"{load * 1e3:.3g} mA" if load >= 1e-3 else f"{load * 1e6:.3g} uA"


def phi(value):
    return 0.5 * (1 + math.erf(value / math.sqrt(2)))


def model_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "model"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes in model/" if dirty else "")


def failure_table(failures):
    rows = [(describe(key), message) for key, message in sorted(failures.items(), key=lambda item: str(item[0]))]
    return table(("Point", "Failure"), rows)


# --------------------------------------------------------------------------------------------------
# Grid: output window and yield
# --------------------------------------------------------------------------------------------------

def record_grid(corners, values, folder):
    transistors = {}
    for name in CORNERS:
        for temp in GRID_TEMP:
            for vin in (GRID_VIN[0], GRID_VIN[-1]):
                where = f"{name} temp={temp:g} vdd={vin:g}"
                transistors[(name, vin, temp)] = (where, value_of(values, "vout_low", where),
                                                  value_of(values, "vout_high", where))
    mismatch_rows = mismatch_points(values)
    pool = Pool()

    def start_mismatch(key, result):
        corner = corners[key[0]]
        if (key[1], key[2]) != (corner.vin, corner.temp):
            return
        for mode in MODES:
            pool.submit((corner.name, "mismatch", mode), mismatch_job, folder / f"{corner.name}_mismatch_{mode}",
                        corner, result[0], mode, SAMPLES)

    for corner in corners.values():
        for vin in GRID_VIN:
            for temp in GRID_TEMP:
                pool.submit((corner.name, vin, temp), grid_point, folder / f"{corner.name}_vin{vin:g}_temp{temp:g}",
                            corner, vin, temp, then=start_mismatch)
    results, failures = pool.run()
    for corner in corners.values():
        if (corner.name, corner.vin, corner.temp) in failures:
            for mode in MODES:
                failures[(corner.name, "mismatch", mode)] = "not run, because the fit at the corner's own VIN and temperature failed"

    out = []

    # every grid point
    rows = []
    for name in CORNERS:
        for vin in GRID_VIN:
            for temp in GRID_TEMP:
                result = results.get((name, vin, temp))
                cells = [name, f"{vin:g}", f"{temp:g}"]
                for mode in MODES:
                    vout = result[1][mode][1] if result else None
                    cells += [number(None if vout is None else vout.min(), 4),
                              number(None if vout is None else vout.max(), 4)]
                rows.append(cells)
    out.append("The model's VOUT at each corner, VIN and temperature, lowest and highest over the loads of "
               "each mode, is given below in volts.")
    out.append(table(("Corner", "VIN (V)", "Temp (C)", "Sleep low", "Sleep high", "Active low", "Active high"),
                     rows))

    # offset spread
    rows, sigma, shifts = [], {}, {}
    for name in CORNERS:
        for mode in MODES:
            result = results.get((name, "mismatch", mode))
            if result:
                shifts[(name, mode)] = result[1]
                rows.append([name, mode, f"{corners[name].vin:g}", f"{corners[name].temp:g}", str(SAMPLES),
                             f"{1e3 * result[0]:.2f}", f"{1e3 * result[1].min():+.2f}",
                             f"{1e3 * result[1].max():+.2f}"])
            else:
                rows.append([name, mode, f"{corners[name].vin:g}", f"{corners[name].temp:g}", str(SAMPLES),
                             "failed", "failed", "failed"])
        spreads = {mode: results[(name, "mismatch", mode)][0] for mode in MODES if (name, "mismatch", mode) in results}
        if len(spreads) == len(MODES):
            sigma[name] = highest(spreads)[1]
    out.append(f"The spread of VOUT over {SAMPLES} mismatch seeds (1 to {SAMPLES}) at each corner's own VIN and "
               "temperature and the lightest load of each mode is given below. A shift is a seed's VOUT less the "
               "model's VOUT without mismatch.")
    out.append(table(("Corner", "Mode", "VIN (V)", "Temp (C)", "Seeds", "Sigma (mV)", "Lowest shift (mV)",
                      "Highest shift (mV)"), rows))

    # window and yield
    rows = []
    size = len(GRID_VIN) * len(GRID_TEMP)
    for name in CORNERS + ["overall"]:
        points = [(key, result) for key, result in results.items()
                  if key[0] in (CORNERS if name == "overall" else [name]) and key[1] != "mismatch"]
        spread = max(sigma.values()) if name == "overall" and len(sigma) == len(CORNERS) else sigma.get(name)
        count = f"{len(points)} of {size * (len(CORNERS) if name == 'overall' else 1)}"
        if not points or spread is None:
            rows.append([name, count] + ["failed"] * 9)
            continue
        low = min(((float(result[1][mode][1].min()), key, mode) for key, result in points for mode in MODES))
        high = max(((float(result[1][mode][1].max()), key, mode) for key, result in points for mode in MODES))
        rows.append([name, count] + yield_cells(low, high, spread))
    out.append("The lowest and highest model VOUT over the grid, the larger sigma of the two modes and the "
               f"untrimmed yield in {WINDOW[0]} to {WINDOW[1]} V, with a part's offset shared by every condition, "
               "are given below. The overall row takes the largest sigma of the three corners. Each row covers the "
               "grid points that fitted, and their count is given.")
    out.append(table(("Corner", "Points", "Lowest (V)", "At", "Highest (V)", "At", "Sigma (mV)",
                      "Low margin (sigma)", "High margin (sigma)", "Yield (%)", "Loss (ppm)"), rows))

    # CI points
    rows = []
    for key, (where, low_ci, high_ci) in transistors.items():
        result = results.get(key)
        low = high = None
        if result:
            low = min(float(result[1][mode][1].min()) for mode in MODES)
            high = max(float(result[1][mode][1].max()) for mode in MODES)
        rows.append(comparison_row(where, low_ci, low, high_ci, high))
    out.append("The transistor figures of the rows vout_low and vout_high at each of their points are set "
               "beside the model's VOUT at the same corner, VIN and temperature below.")
    out.append(table(("Point", "vout_low (V)", "Model (V)", "Diff (mV)", "vout_high (V)", "Model (V)",
                      "Diff (mV)"), rows))

    rows = []
    for where, vin, low_ci, high_ci in mismatch_rows:
        result = results.get(("tt", vin, corners["tt"].temp))
        low = high = None
        if result and all(("tt", mode) in shifts for mode in MODES):
            low = min(float(result[1][mode][1].min() + shifts[("tt", mode)].min()) for mode in MODES)
            high = max(float(result[1][mode][1].max() + shifts[("tt", mode)].max()) for mode in MODES)
        rows.append(comparison_row(where, low_ci, low, high_ci, high))
    out.append(f"The mismatch rows, lowest vout_low_mismatch and highest vout_high_mismatch over their samples, "
               f"are set beside the model's VOUT at the same point plus the lowest and highest shift of its own "
               f"{SAMPLES} seeds in each mode.")
    out.append(table(("Point", "vout_low_mismatch (V)", "Model (V)", "Diff (mV)", "vout_high_mismatch (V)",
                      "Model (V)", "Diff (mV)"), rows))
    return out, failures


def yield_cells(low, high, sigma):
    (low_value, low_key, low_mode), (high_value, high_key, high_mode) = low, high
    fraction = phi((WINDOW[1] - high_value) / sigma) - phi((WINDOW[0] - low_value) / sigma)
    return [f"{low_value:.4f}", point_text(low_key, low_mode), f"{high_value:.4f}",
            point_text(high_key, high_mode), f"{1e3 * sigma:.2f}", f"{(low_value - WINDOW[0]) / sigma:.1f}",
            f"{(WINDOW[1] - high_value) / sigma:.1f}", f"{100 * fraction:.4f}", f"{1e6 * (1 - fraction):.3g}"]


def point_text(key, mode):
    return f"{key[0]}, {key[1]:g} V, {key[2]:g} C, {mode}"


def comparison_row(where, low_ci, low, high_ci, high):
    return [where, f"{low_ci:.4f}", number(low, 4), "failed" if low is None else f"{1e3 * (low - low_ci):+.2f}",
            f"{high_ci:.4f}", number(high, 4), "failed" if high is None else f"{1e3 * (high - high_ci):+.2f}"]


def mismatch_points(values):
    """(where, VIN, lowest vout_low_mismatch, highest vout_high_mismatch) at each VIN of the rows."""
    points = {}
    for entry in values:
        if entry["row"] not in ("vout_low_mismatch", "vout_high_mismatch"):
            continue
        match = re.search(r"vdd=([\d.]+)", entry["where"])
        if not match:
            raise RecordError(f"values.csv: no vdd in '{entry['where']}' of row {entry['row']}")
        points.setdefault(float(match.group(1)), {}).setdefault(entry["row"], []).append(float(entry["value"]))
    if not points:
        raise RecordError("values.csv: no entries of rows vout_low_mismatch and vout_high_mismatch")
    rows = []
    for vin, found in sorted(points.items()):
        if len(found.get("vout_low_mismatch", [])) != SAMPLES or len(found.get("vout_high_mismatch", [])) != SAMPLES:
            raise RecordError(f"values.csv: the mismatch rows at vdd={vin:g} do not hold {SAMPLES} samples each")
        rows.append((f"tt vdd={vin:g}, {SAMPLES} samples", vin, min(found["vout_low_mismatch"]),
                     max(found["vout_high_mismatch"])))
    return rows


# --------------------------------------------------------------------------------------------------
# Loop: margins over load
# --------------------------------------------------------------------------------------------------

def stb_cases():
    """{mode: {case: load}} of the stb bench's range loads, no load left out."""
    text = STB.read_text()
    cases = re.search(r"^set cases = \(([^)]*)\)", text, flags=re.MULTILINE)
    loads = re.search(r"^compose loads values (.*)$", text, flags=re.MULTILINE)
    if not cases or not loads:
        raise RecordError(f"{STB}: no 'set cases' or 'compose loads' line")
    names, values = cases.group(1).split(), loads.group(1).split()
    if len(names) != len(values):
        raise RecordError(f"{STB}: {len(names)} cases but {len(values)} loads")
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    found = {mode: {} for mode in MODES}
    for name, value in zip(names, values):
        load = float(value.rstrip("mun")) * scale.get(value[-1], 1.0)
        mode = name.split("_")[0]
        if load > 0:
            found[mode][name] = load
    return found


def record_loop(corners, values, run_folder, folder):
    stb = stb_cases()
    stb_runs = {name: read_stb_run(run_folder, values, name, stb) for name in CORNERS}
    loads = {}
    for mode in MODES:
        own = log_loads(mode, LOOP_LOADS)
        extra = [load for load in stb[mode].values() if not any(math.isclose(load, item, rel_tol=1e-6) for item in own)]
        loads[mode] = sorted(own + extra)
    pool = Pool()

    def start_points(key, statics):
        corner = corners[key[0]]
        for mode in MODES:
            for index, load in enumerate(loads[mode]):
                case = f"{mode}_{index:02d}"
                pool.submit((corner.name, mode, load), loop_job, folder / corner.name / case, corner,
                            folder / corner.name / "statics" / "header.spice", statics, mode, case, load)

    for corner in corners.values():
        pool.submit((corner.name, "statics"), statics_job, folder / corner.name / "statics", corner, list(MODES),
                    then=start_points)
    results, failures = pool.run()
    for name in CORNERS:
        if (name, "statics") in failures:
            for mode in MODES:
                for load in loads[mode]:
                    failures[(name, mode, load)] = "not run, because the corner's static fit failed"

    def at(name, mode, load):
        for key, result in results.items():
            if key[:2] == (name, mode) and math.isclose(key[2], load, rel_tol=1e-6):
                return result[0]
        return None

    out = []
    for mode in MODES:
        own = log_loads(mode, LOOP_LOADS)
        rows = []
        for load in own:
            cells = [load_text(load)]
            for name in CORNERS:
                result = at(name, mode, load)
                cells += loop_cells(result)
            rows.append(cells)
        header = ["Load"]
        for name in CORNERS:
            header += [f"{name} PM", f"{name} GM", f"{name} UGF", f"{name} p2/UGF"]
        out.append(f"The model's phase margin (deg), gain margin (dB), UGF (kHz) and p2 / UGF in {mode} mode at "
                   f"{LOOP_LOADS} loads, log-spaced over {load_text(LOAD_RANGE[mode][0])} to "
                   f"{load_text(LOAD_RANGE[mode][1])}, are given below. A gain margin of none means that the phase "
                   "does not reach -180 deg below 100 MHz.")
        out.append(table(header, rows))

    # stb loads
    rows = []
    for name in CORNERS:
        for mode in MODES:
            for case, load in stb[mode].items():
                figures = stb_runs[name]
                pm, gain, ugf = figures[f"pm_{case}"], figures[f"gm_{case}_db"], figures[f"ugf_{case}_khz"]
                result = at(name, mode, load)
                if result is None:
                    rows.append([name, case, f"{pm:.1f}", "failed", "failed", f"{gain:.1f}", "failed",
                                 f"{ugf:.0f}", "failed"])
                    continue
                rows.append([name, case, f"{pm:.1f}", f"{result.phase_margin:.1f}", f"{result.phase_margin - pm:+.1f}",
                             f"{gain:.1f}", gain_text(result.gain_margin_db), f"{ugf:.0f}", f"{result.ugf / 1e3:.0f}"])
    out.append("The stb bench's phase margin (deg), gain margin (dB) and UGF (kHz) at its six loads per mode are set "
               "beside the model's at the same loads below.")
    out.append(table(("Corner", "Case", "stb PM", "Model PM", "Diff", "stb GM", "Model GM", "stb UGF", "Model UGF"),
                     rows))

    # worst of each mode
    rows = []
    for name in CORNERS:
        for mode in MODES:
            model = {load: at(name, mode, load) for load in log_loads(mode, LOOP_LOADS)}
            complete = all(result is not None for result in model.values())
            worst_model = lowest({load: result.phase_margin for load, result in model.items()}) if complete else None
            worst_gain = lowest({load: result.gain_margin_db for load, result in model.items()}) if complete else None
            worst_stb = lowest({case: stb_runs[name][f"pm_{case}"] for case in stb[mode]})
            rows.append([name, mode,
                         "failed" if worst_model is None else f"{worst_model[1]:.1f} at {load_text(worst_model[0])}",
                         f"{worst_stb[1]:.1f} at {load_text(stb[mode][worst_stb[0]])}",
                         "failed" if worst_gain is None else f"{gain_text(worst_gain[1])} at {load_text(worst_gain[0])}",
                         f"{value_of(values, f'gm_lowest_{mode}', name):.1f}"])
    out.append(f"The lowest phase margin (deg) and gain margin (dB) of each corner and mode, from the model over its "
               f"{LOOP_LOADS} loads and from the stb bench over its six (rows pm_lowest_MODE and gm_lowest_MODE), "
               "are given below.")
    out.append(table(("Corner", "Mode", "Model PM", "stb PM", "Model GM", "stb GM"), rows))
    return out, {(key[0], key[1], load_text(key[2])) if len(key) == 3 else key: message
                 for key, message in failures.items()}


def loop_cells(result):
    if result is None:
        return ["failed"] * 4
    return [f"{result.phase_margin:.1f}", gain_text(result.gain_margin_db), f"{result.ugf / 1e3:.0f}",
            f"{result.p2 / result.ugf:.2f}"]


def gain_text(value):
    return "none" if math.isinf(value) else f"{value:.1f}"


STB_ROWS = {"pm_sleep_10u": "pm_sleep_light", "pm_sleep_200u": "pm_sleep_full", "pm_active_10u": "pm_active_light",
            "pm_active_5m": "pm_active_full", "pm_min_sleep": "pm_lowest_sleep", "pm_min_active": "pm_lowest_active"}


def read_stb_run(run_folder, values, corner, stb):
    """Figures that the stb bench printed at one corner, held to the rows of values.csv."""
    path = run_folder / "stb" / corner / "run.log"
    if not path.is_file():
        raise RecordError(f"{path}: missing; the sign-off run left no stb run at {corner}")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), flags=re.MULTILINE):
        figures.setdefault(name, float(value))
    wanted = [name for cases in stb.values() for case in cases for name in (f"pm_{case}", f"gm_{case}_db", f"ugf_{case}_khz")]
    missing = [name for name in wanted + list(STB_ROWS) if name not in figures]
    if missing:
        raise RecordError(f"{path}: no figure {', '.join(missing)}")
    for figure, row in STB_ROWS.items():
        if not math.isclose(figures[figure], value_of(values, row, corner), rel_tol=1e-4):
            raise RecordError(f"{path}: {figure} = {figures[figure]:g} differs from row {row} in values.csv")
    return figures


# --------------------------------------------------------------------------------------------------
# Supply rejection
# --------------------------------------------------------------------------------------------------

def record_psrr(corners, values, run_folder, folder):
    bench = {name: value_of(values, "psrr", name) for name in CORNERS}
    bench_curve = read_psrr_curve(run_folder / "psrr" / "tt" / "curve_psrr.txt")
    pool = Pool()

    def start_point(key, statics):
        corner = corners[key[0]]
        pool.submit((corner.name, "active_5m"), rejection_job, folder / corner.name / "active_5m", corner,
                    folder / corner.name / "statics" / "header.spice", statics, PSRR_LOAD)

    for corner in corners.values():
        pool.submit((corner.name, "statics"), statics_job, folder / corner.name / "statics", corner, ["active"],
                    then=start_point)
    results, failures = pool.run()
    for name in CORNERS:
        if (name, "statics") in failures:
            failures[(name, "active_5m")] = "not run, because the corner's static fit failed"
    rejection = {name: results[(name, "active_5m")] for name in CORNERS if (name, "active_5m") in results}

    out = []
    rows = []
    for freq in DECADES:
        cells = [frequency_text(freq)]
        for name in CORNERS:
            cells.append(number(curve_at(rejection.get(name), freq), 1))
        if bench_curve is not None:
            value = curve_at(bench_curve, freq)
            cells.append("not run" if value is None else f"{value:.1f}")
        rows.append(cells)
    header = ["Frequency"] + [f"Model {name}" for name in CORNERS]
    if bench_curve is not None:
        header.append("psrr bench tt")
    out.append("The model's supply rejection in dB in active mode at 5 mA is given below at each decade"
               + (", with the psrr bench's curve at tt." if bench_curve is not None else "."))
    out.append(table(header, rows))

    rows = []
    for name in CORNERS:
        model = curve_at(rejection.get(name), 1e5)
        rows.append([name, f"{bench[name]:.2f}", number(model, 2),
                     "failed" if model is None else f"{model - bench[name]:+.2f}"])
    out.append("The psrr bench's figure at 100 kHz (row psrr) is set beside the model's below, in dB.")
    out.append(table(("Corner", "psrr bench", "Model", "Diff"), rows))
    return out, failures


def curve_at(curve, freq):
    if curve is None:
        return None
    frequencies, values = curve
    if freq < frequencies[0] * (1 - 1e-9) or freq > frequencies[-1] * (1 + 1e-9):
        return None
    return float(np.interp(math.log10(freq), np.log10(frequencies), values))


def read_psrr_curve(path):
    if not path.is_file():
        return None
    rows = [line for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    if data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: expected two columns of numbers, frequency and rejection")
    return data[:, 0], data[:, 1]


def frequency_text(freq):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1, "Hz")):
        if freq >= scale:
            return f"{freq / scale:g} {unit}"


# --------------------------------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------------------------------

TITLES = {
    "grid": "Output window and yield over corner, VIN and temperature",
    "loop": "Loop margins over load",
    "psrr": "Supply rejection at 5 mA, active",
}

RUNS = {
    "grid": (f"Static model (divider, pass device, amplifier transfer per mode) fitted at each corner with VIN "
             f"{', '.join(f'{vin:g}' for vin in GRID_VIN)} V and {', '.join(f'{temp:g}' for temp in GRID_TEMP)} C, "
             f"VOUT at {GRID_LOADS} log-spaced loads per mode, and {SAMPLES} mismatch seeds per mode at each "
             "corner's own VIN and temperature."),
    "loop": (f"Loop fitted with the amplifier_ac deck at {LOOP_LOADS} log-spaced loads per mode and at the stb "
             "bench's loads, at each corner's own VIN and temperature."),
    "psrr": ("Supply rejection from the amplifier_ac deck with VIN driven, active mode at 5 mA, at each corner's "
             "own VIN and temperature."),
}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("what", choices=list(TITLES))
    parser.add_argument("run_folder", type=Path, help="spec folder of a sign-off run")
    args = parser.parse_args()

    started = time.monotonic()
    corners = read_corners(args.run_folder)
    values = read_values(args.run_folder)
    folder = OUTPUT / args.what
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    if args.what == "grid":
        out, failures = record_grid(corners, values, folder)
    elif args.what == "loop":
        out, failures = record_loop(corners, values, args.run_folder, folder)
    else:
        out, failures = record_psrr(corners, values, args.run_folder, folder)

    minutes, seconds = divmod(round(time.monotonic() - started), 60)
    runs = sum(1 for _ in folder.rglob("*.sp"))
    conditions = ", ".join(f"{corner.name} ({corner.vin:g} V, {corner.temp:g} C)" for corner in corners.values())
    head = [f"{TITLES[args.what]}\n{'=' * len(TITLES[args.what])}",
            f"{RUNS[args.what]} Corners {conditions}, with the cells and headers of {args.run_folder}/model, "
            f"model code at {model_commit()}. {runs} ngspice runs in {folder.relative_to(ROOT)}, at most "
            f"{WORKERS} at a time, wall time {minutes} min {seconds} s."]
    if failures:
        out.append(f"{len(failures)} job{'s' if len(failures) > 1 else ''} failed.")
        out.append(failure_table(failures))
    text = "\n\n".join(head + out) + "\n"
    (folder / "tables.rst").write_text(text)
    print(text)
    if failures:
        print(f"error: {len(failures)} job{'s' if len(failures) > 1 else ''} failed; see the table above and record.log in each job's folder",
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
