#!/usr/bin/env python3
# ==================================================================================================
# collect.py    Crossing-corner results as reStructuredText tables
# ==================================================================================================
import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROW_LINE = re.compile(r"^row (\w[\w.+-]*), (not measured|measured|met|missed)(?: on the [\w ]+)?: (.*)$")
ROW_VALUE = re.compile(r"^(\S+)(?: (\S+))? \(([^)]*)\) at ([^;]*)(?:; (.*))?$")
FIGURE = re.compile(r"^\w+=\S+$")
END_LINE = "Not a sign-off."

DIGITS = {"V": "{:.4f}", "uA": "{:.3f}"}


@dataclass
class RowResult:
    name: str
    verdict: str
    text: str
    value: float = math.nan
    unit: str = ""
    limits: str = ""
    where: str = ""


@dataclass
class BenchRun:
    bench: str
    corner: str
    exit_code: str = ""
    runs: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def failed_runs(self):
        return [(point, text) for point, good, text in self.runs if not good]

    @property
    def bad_rows(self):
        return [row for row in self.rows if row.verdict in ("missed", "not measured")]

    @property
    def passed(self):
        return not (self.problems or self.failed_runs or self.bad_rows)


# --------------------------------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------------------------------

def figures_only(summary):
    """True when a run's summary is a plain list of name=value items."""
    summary = re.sub(r" and \d+ more$", "", summary)
    return all(FIGURE.match(item) for item in summary.split(", "))


def read_row(match):
    row = RowResult(match[1], match[2], match[3])
    if row.verdict in ("met", "missed", "measured"):
        found = ROW_VALUE.match(row.text)
        if not found:
            raise ValueError(f"row {row.name}: cannot read '{row.text}'")
        row.value, row.unit, row.limits, row.where = float(found[1]), found[2] or "", found[3], found[4]
    return row


def read_bench(folder, bench, corner):
    result = BenchRun(bench, corner)
    log = folder / f"{bench}-{corner}.log"
    status = folder / f"{bench}-{corner}.status"
    if not log.exists():
        result.problems.append(f"no log {log}: the bench was not run")
        return result
    result.exit_code = status.read_text().strip() if status.exists() else "?"

    lines = log.read_text(errors="replace").splitlines()
    for line in lines:
        if line.startswith(f"{bench} ") and ": " in line:
            point, summary = line[len(bench) + 1:].split(": ", 1)
            good = figures_only(summary) and "error:" not in summary
            result.runs.append((point, good, summary))
        elif match := ROW_LINE.match(line):
            result.rows.append(read_row(match))
        elif "error:" in line.lower() or line.startswith("SIGNOFF ERROR"):
            result.problems.append(line.strip())

    # Unfinished runs
    if result.exit_code not in ("0", "1"):
        result.problems.append(f"signoff sim exited with code {result.exit_code}")
    if not any(line.startswith(END_LINE) for line in lines):
        last = next((line.strip() for line in reversed(lines) if line.strip()), "empty log")
        if last not in result.problems:
            result.problems.append(f"signoff sim did not finish: {last}")
    if not result.runs and not result.problems:
        result.problems.append("no run was reported")
    return result


def netlist_commit(root):
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "netlist"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "netlist"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{commit}, with uncommitted changes" if changed else commit


# --------------------------------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------------------------------

def simple_table(header, body):
    """A reStructuredText simple table."""
    widths = [max(len(str(line[column])) for line in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def shown(line):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()

    return "\n".join([rule, shown(header), rule, *map(shown, body), rule])


def limit_text(row):
    bars = dict(re.findall(r"at (least|most) (\S+?)(?:,|$)", row.limits))
    if len(bars) == 2:
        return f"{bars['least']} to {bars['most']} {row.unit}".strip()
    return " ".join([">=" if "least" in bars else "<=", *bars.values(), row.unit]).strip()


def number(row):
    return DIGITS.get(row.unit, "{:.1f}").format(row.value)


def corner_table(config, corners):
    entries = {entry["name"]: entry for entry in tomllib.loads(config.read_text()).get("corner", [])}
    body = []
    for name in corners:
        entry = entries.get(name)
        if entry is None:
            body.append([name, "not in " + config.name, "", "", "", ""])
            continue
        body.append([name, entry["process"], f"{entry['vdd']:g}", f"{entry['temp']:g}", entry.get("res", "typ"), entry.get("cap", "typ")])
    return simple_table(["Corner", "MOS", "VIN (V)", "Temp (C)", "rhigh", "MIM"], body)


def verdict_table(results, benches, corners):
    body = []
    for bench in benches:
        line = [bench]
        for corner in corners:
            run = results[bench, corner]
            if any(problem.startswith("no log") for problem in run.problems):
                line.append("not run")
            elif run.problems or run.failed_runs:
                line.append("error")
            else:
                met = sum(row.verdict == "met" for row in run.rows)
                line.append(f"{'pass' if run.passed else 'fail'} {met}/{len(run.rows)}")
        body.append(line)
    return simple_table(["Bench", *corners], body)


def figure_table(results, benches, corners):
    body = []
    for bench in benches:
        names = list(dict.fromkeys(row.name for corner in corners for row in results[bench, corner].rows))
        for name in names:
            line, limits = [name], ""
            for corner in corners:
                row = next((row for row in results[bench, corner].rows if row.name == name), None)
                if row is None or math.isnan(row.value):
                    line.append("no value")
                    continue
                limits = limits or limit_text(row)
                line.append(number(row) + " x" * (row.verdict == "missed"))
            body.append([line[0], limits, *line[1:]])
    return simple_table(["Row", "Limit", *corners], body)


def failure_table(results, benches, corners):
    body = []
    for bench in benches:
        for corner in corners:
            run = results[bench, corner]
            body += [[bench, corner, "run", problem] for problem in run.problems]
            body += [[bench, corner, f"run {point}", text] for point, text in run.failed_runs]
            body += [[bench, corner, row.name, f"{row.verdict}: {row.text}"] for row in run.bad_rows]
    return simple_table(["Bench", "Corner", "Item", "Result"], body) if body else "Nothing failed."


# --------------------------------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Tabulate the crossing-corner runs.")
    parser.add_argument("folder", type=Path, help="folder with BENCH-CORNER.log and .status files")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--benches", required=True, help="names with spaces between them")
    parser.add_argument("--corners", required=True, help="names with spaces between them")
    parser.add_argument("--root", type=Path, default=Path("."))
    args = parser.parse_args()
    benches, corners = args.benches.split(), args.corners.split()

    try:
        results = {(bench, corner): read_bench(args.folder, bench, corner) for bench in benches for corner in corners}
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    missing = [run for run in results.values() if any(problem.startswith("no log") for problem in run.problems)]
    failed = [run for run in results.values() if not run.passed]
    parts = [
        f"Netlist commit: {netlist_commit(args.root)}",
        "Corners\n\n" + corner_table(args.config, corners),
        "Verdicts (rows met out of rows judged)\n\n" + verdict_table(results, benches, corners),
        "Worst figure of each row (x marks a missed row)\n\n" + figure_table(results, benches, corners),
        "Failures\n\n" + failure_table(results, benches, corners),
        f"{len(failed)} of {len(results)} bench runs failed or missed a row.",
    ]
    text = "\n\n".join(parts) + "\n"
    (args.folder / "tables.rst").write_text(text)
    print(text, end="")
    if missing:
        print(f"error: {len(missing)} bench runs have no log, so this record is incomplete", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
