# ==================================================================================================
# plot_curves.py    Typical curves for the datasheet
# ==================================================================================================
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

CORNER    = "tt"
TITLE     = "* run at tt, 2.5 V, 27 C"
EXTRACTED = "* alrivo_ea, extracted"
CONDITION = "tt, 2.5 V, 27 C; schematic with the extracted alrivo_ea"
DOC       = Path(__file__).resolve().parent
SIZE      = (6.4, 4.0)
DPI       = 100

# File, bench and number of columns, scale included
CURVES = {
    "curve_dc_sleep.txt":             ("dc",       2),
    "curve_dc_active.txt":            ("dc",       2),
    "curve_loop_sleep_10u.txt":       ("stb",      3),
    "curve_loop_sleep_200u.txt":      ("stb",      3),
    "curve_loop_active_10u.txt":      ("stb",      3),
    "curve_loop_active_5m.txt":       ("stb",      3),
    "curve_loadstep_active_100u.txt": ("loadstep", 3),
    "curve_startup_sleep.txt":        ("startup",  3),
    "curve_startup_active.txt":       ("startup",  3),
    "curve_psrr.txt":                 ("psrr",     2),
    "curve_noise_load_10u.txt":       ("noise",    2),
    "curve_noise_load_5m.txt":        ("noise",    2),
}

plain = FuncFormatter(lambda value, position: f"{value:g}")


# --------------------------------------------------------------------------------------------------
# Run folders and data
# --------------------------------------------------------------------------------------------------
def find_runs(specs):
    runs, errors = {}, []
    for bench in sorted({bench for bench, _ in CURVES.values()}):
        found = [spec / bench / CORNER for spec in specs if (spec / bench / CORNER).is_dir()]
        if not found:
            errors.append(f"no {CORNER} run of bench {bench} in {', '.join(map(str, specs))}")
            continue
        if len(found) > 1:
            errors.append(f"bench {bench} has a {CORNER} run in more than one folder: "
                          f"{', '.join(map(str, found))}")
            continue
        run = found[0]

        # The footnote states the corner and the extracted core, so hold the run to both
        deck, cells = run / "run.sp", run / "cells.spice"
        if not deck.is_file() or deck.read_text().splitlines()[:1] != [TITLE]:
            errors.append(f"{deck} does not start with the title line '{TITLE}'")
        elif not cells.is_file() or EXTRACTED not in cells.read_text():
            errors.append(f"{cells} does not hold the extracted alrivo_ea")
        runs[bench] = run
    return runs, errors


def load_curves(runs):
    curves, errors = {}, []
    for name, (bench, columns) in CURVES.items():
        if bench not in runs:
            continue
        path = runs[bench] / name
        if not path.is_file():
            errors.append(f"no {name} in {runs[bench]}")
            continue
        rows = [line for line in path.read_text().splitlines()[1:] if line.strip()]
        if len(rows) < 2:
            errors.append(f"{path} holds no curve")
            continue
        try:
            data = np.loadtxt(rows, ndmin=2)
        except ValueError as error:
            errors.append(f"{path} cannot be read: {error}")
            continue
        if data.shape[1] != columns:
            errors.append(f"{path} has {data.shape[1]} columns, {columns} expected")
        elif not np.isfinite(data).all():
            errors.append(f"{path} holds values that are not numbers")
        else:
            curves[name] = data.T
    return curves, errors


# --------------------------------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------------------------------
def new_figure(title, label, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.012, f"{CONDITION}; {label}", fontsize=7, color="0.35")
    for axis in axes[:, 0]:
        axis.grid(True, which="major", color="0.85")
        axis.grid(True, which="minor", color="0.93", linewidth=0.5)
        axis.tick_params(labelsize=8)
    return figure, list(axes[:, 0])


def save(figure, name):
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote {DOC / name}")


def plot_vout_load(curves, label):
    figure, (axis,) = new_figure("Output voltage over load current", label)
    for mode in ("sleep", "active"):
        load, vout = curves[f"curve_dc_{mode}.txt"]
        axis.plot(load * 1e3, vout, label=mode)
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(plain)
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.set_xlabel("Load current (mA)", fontsize=9)
    axis.set_ylabel("VOUT (V)", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, "curve_vout_load.png")


def plot_loop(curves, label, mode, loads):
    figure, (gain, phase) = new_figure(f"Loop gain, {mode} mode", label, rows=2)
    for load, text in loads:
        frequency, magnitude, degrees = curves[f"curve_loop_{mode}_{load}.txt"]
        gain.plot(frequency, magnitude, label=text)
        phase.plot(frequency, degrees, label=text)
    gain.axhline(0, color="0.3", linewidth=0.8, linestyle="--")
    phase.axhline(-180, color="0.3", linewidth=0.8, linestyle="--")
    phase.set_xscale("log")
    phase.set_xlim(10, 1e9)
    gain.set_ylabel("Gain (dB)", fontsize=9)
    phase.set_ylabel("Phase (deg)", fontsize=9)
    phase.set_xlabel("Frequency (Hz)", fontsize=9)
    gain.legend(fontsize=8)
    save(figure, f"curve_loop_{mode}.png")


def plot_loadstep(curves, label):
    figure, (voltage, current) = new_figure("Load step from 0.1 to 5 mA in 1 us, active mode",
                                            label, rows=2)
    time, vout, load = curves["curve_loadstep_active_100u.txt"]
    voltage.plot(time * 1e6, vout)
    current.plot(time * 1e6, load * 1e3, color="C1")
    voltage.ticklabel_format(axis="y", useOffset=False)
    voltage.set_ylabel("VOUT (V)", fontsize=9)
    current.set_ylabel("Load (mA)", fontsize=9)
    current.set_xlabel("Time (us)", fontsize=9)
    current.set_xlim(0, time[-1] * 1e6)
    save(figure, "curve_loadstep.png")


def plot_startup(curves, label):
    figure, (axis,) = new_figure("Start-up from a 10 us VIN ramp, no load", label)
    time, vin, _ = curves["curve_startup_sleep.txt"]
    axis.plot(time * 1e6, vin, color="0.5", label="VIN")
    for mode, style in (("sleep", "-"), ("active", "--")):
        time, _, vout = curves[f"curve_startup_{mode}.txt"]
        axis.plot(time * 1e6, vout, linestyle=style, label=f"VOUT, {mode}")
    axis.set_xlim(0, time[-1] * 1e6)
    axis.set_xlabel("Time (us)", fontsize=9)
    axis.set_ylabel("Voltage (V)", fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, "curve_startup.png")


def plot_psrr(curves, label):
    figure, (axis,) = new_figure("Supply rejection, active mode, 5 mA", label)
    frequency, rejection = curves["curve_psrr.txt"]
    axis.plot(frequency, rejection)
    axis.set_xscale("log")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("Frequency (Hz)", fontsize=9)
    axis.set_ylabel("PSRR (dB)", fontsize=9)
    save(figure, "curve_psrr.png")


def plot_noise(curves, label):
    figure, (axis,) = new_figure("Output noise density, active mode", label)
    for load, text, style in (("10u", "10 uA", "-"), ("5m", "5 mA", "--")):
        frequency, density = curves[f"curve_noise_load_{load}.txt"]
        axis.plot(frequency, density * 1e9, linestyle=style, label=text)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(plain)
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("Frequency (Hz)", fontsize=9)
    axis.set_ylabel("Noise density (nV/\u221aHz)", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, "curve_noise.png")


# --------------------------------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet's typical curves into doc/.")
    parser.add_argument("spec", nargs="+", type=Path,
                        help="spec folder of a signoff run or of one signoff sim per bench")
    parser.add_argument("--label", required=True, help="the run, for the footnote")
    args = parser.parse_args()

    missing = [str(spec) for spec in args.spec if not spec.is_dir()]
    if missing:
        sys.exit(f"error: no folder {', '.join(missing)}")
    runs, errors = find_runs(args.spec)
    curves, load_errors = load_curves(runs)
    errors += load_errors
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    plot_vout_load(curves, args.label)
    plot_loop(curves, args.label, "sleep", (("10u", "10 uA"), ("200u", "200 uA")))
    plot_loop(curves, args.label, "active", (("10u", "10 uA"), ("5m", "5 mA")))
    plot_loadstep(curves, args.label)
    plot_startup(curves, args.label)
    plot_psrr(curves, args.label)
    plot_noise(curves, args.label)


if __name__ == "__main__":
    main()
