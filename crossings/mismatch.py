#!/usr/bin/env python3
# ==================================================================================================
# mismatch.py    Output yield and spread of the dc mismatch run
# ==================================================================================================
import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

from collect import simple_table

HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\S+(?: \w+=\S+)*) sample (\d+)$")


class Unreadable(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------------------------------

def read_values(path, low_row, high_row):
    """{(row, condition): {sample: volts}} for the two mismatch rows."""
    if not path.exists():
        raise Unreadable(f"{path} does not exist; run the dc bench with --samples first")
    found = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise Unreadable(f"{path}: the first line is not {','.join(HEADER)}")

    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise Unreadable(f"{path}, line {number}: {len(line)} fields, not {len(HEADER)}")
        row, where, value, unit, _ = line
        try:
            volts = float(value)
        except ValueError:
            raise Unreadable(f"{path}, line {number}: the value '{value}' is not a number") from None
        if row not in (low_row, high_row):
            continue
        match = SAMPLE.match(where)
        if not match or not math.isfinite(volts) or unit != "V":
            raise Unreadable(f"{path}, line {number}: expected a finite value in V at 'CORNER ... sample N', got '{where}', '{value}', '{unit}'")
        samples = found.setdefault((row, match[1]), {})
        if int(match[2]) in samples:
            raise Unreadable(f"{path}, line {number}: {row} at {where} is given twice")
        samples[int(match[2])] = volts
    return found


def check_complete(found, low_row, high_row, count):
    conditions = sorted({condition for _, condition in found})
    if not conditions:
        raise Unreadable(f"no sample of {low_row} or {high_row} was found")
    every = set().union(*found.values())
    for row in (low_row, high_row):
        for condition in conditions:
            samples = found.get((row, condition), {})
            if len(samples) != count or set(samples) != every:
                lost = sorted(every - set(samples))[:5]
                raise Unreadable(f"{row} at {condition} has {len(samples)} samples, not {count}" + f" (missing {lost})" * bool(lost))
    if len(every) != count:
        raise Unreadable(f"{len(every)} different samples were read, not {count}")
    return conditions, sorted(every)


# --------------------------------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Yield and spread of VOUT over the mismatch samples of the dc bench.")
    parser.add_argument("values", type=Path, help="spec/values.csv of the run")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--low", type=float, default=1.17, help="lowest output in window, V")
    parser.add_argument("--high", type=float, default=1.23, help="highest output in window, V")
    parser.add_argument("--low-row", default="vout_low_mismatch")
    parser.add_argument("--high-row", default="vout_high_mismatch")
    args = parser.parse_args()

    try:
        found = read_values(args.values, args.low_row, args.high_row)
        conditions, samples = check_complete(found, args.low_row, args.high_row, args.samples)
    except (OSError, UnicodeDecodeError, csv.Error, Unreadable) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Yield over every condition of a sample
    inside = [sample for sample in samples
              if all(found[args.low_row, condition][sample] >= args.low and found[args.high_row, condition][sample] <= args.high
                     for condition in conditions)]

    # Spread of each figure
    body = []
    for condition in conditions:
        for figure, row in (("vout_min", args.low_row), ("vout_max", args.high_row)):
            values = found[row, condition]
            lowest, highest = min(values, key=values.get), max(values, key=values.get)
            body.append([condition, figure, f"{statistics.fmean(values.values()):.4f}", f"{1e3 * statistics.stdev(values.values()):.2f}",
                         f"{values[lowest]:.4f} (sample {lowest})", f"{values[highest]:.4f} (sample {highest})"])

    lowest = min(((found[args.low_row, condition][sample], condition, sample) for condition in conditions for sample in samples))
    highest = max(((found[args.high_row, condition][sample], condition, sample) for condition in conditions for sample in samples))
    print(simple_table(["Figure", "Value"], [
        ["Samples read", f"{len(samples)} at each of {', '.join(conditions)}, {len(samples) * len(conditions)} runs"],
        [f"Yield in {args.low:g} to {args.high:g} V", f"{len(inside)} of {len(samples)} samples ({100 * len(inside) / len(samples):.1f} %)"],
        ["Lowest VOUT (vout_min)", f"{lowest[0]:.4f} V at {lowest[1]}, sample {lowest[2]}"],
        ["Highest VOUT (vout_max)", f"{highest[0]:.4f} V at {highest[1]}, sample {highest[2]}"],
    ]))
    print()
    print(simple_table(["Condition", "Figure", "Mean (V)", "Sigma (mV)", "Lowest (V)", "Highest (V)"], body))
    return 0


if __name__ == "__main__":
    sys.exit(main())
