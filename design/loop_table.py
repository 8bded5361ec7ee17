# ==================================================================================================
# loop_table.py    Loop equations against the simulated loop, per corner
# ==================================================================================================
"""Reads the opinfo runs of `make design-table` and prints the rst tables of doc/design.rst."""
import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]
CASES   = ["sleep_10u", "sleep_200u", "active_10u", "active_5m"]
FIGURE  = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def read_log(path):
    if not path.is_file():
        sys.exit(f"error: no run log at {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, name, where):
    if name not in figures:
        sys.exit(f"error: {where} printed no {name}")
    value = figures[name]
    if math.isnan(value):
        sys.exit(f"error: {where} printed {name} = nan")
    return value


def main(root):
    operating = []
    poles = []
    for corner in CORNERS:
        figures = read_log(Path(root) / corner / "spec" / "opinfo" / corner / "run.log")
        for case in CASES:
            where = f"{corner} {case}"
            get = lambda name: need(figures, f"{name}_{case}", where)
            operating.append((corner, case, get("id1_ua"), get("gm1_us"), get("gm1_us") / get("id1_ua"),
                              get("id4b_ua"), get("gms4b_us"), get("gm4b_us") / get("id4b_ua"),
                              get("gm3b_us") / get("id3b_ua"), get("idp_ua"), get("gmp_ms"), get("c1_pf")))
            ugf = get("ugf_khz")
            poles.append((corner, case, get("gm1eff_us"), ugf, get("fz_khz"), get("f0_khz"), get("fp2_khz"),
                          get("fex_khz"), get("fp2_khz") / ugf, get("fex_khz") / ugf, 180 + get("phugf")))

    show("Operating points (amplifier and pass device)",
         "corner case ID1 gm1 gm/ID1 ID4B gms4B gm/ID4B gm/ID3B IDp gmp C1", operating, 10)
    print()
    show("Poles, predicted and simulated (kHz)",
         "corner case gm1eff UGF fz f0 fp2_pred fp2_sim p2/UGF_pred p2/UGF_sim PM", poles, 11)


def show(title, header, rows, width):
    print(title)
    print()
    print(" ".join(f"{name:>{width}}" for name in header.split()))
    for row in rows:
        print(f"{row[0]:>{width}} {row[1]:>{width}} " + " ".join(f"{v:{width}.3g}" for v in row[2:]))

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: loop_table.py BUILD_FOLDER")
    main(sys.argv[1])
