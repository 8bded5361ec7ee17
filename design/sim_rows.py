#!/usr/bin/env python3
# ==================================================================================================
# sim_rows.py    Rows of make sim, marked as pending or stretch
# ==================================================================================================
import argparse
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b")


def config_rows(path):
    """The [[spec]] rows of a configuration and the files it includes."""
    data = tomllib.loads(Path(path).read_text())
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += config_rows(include)
    return rows


def pending_rows(path, name):
    """Row patterns of the pending list that belong to the configuration NAME."""
    patterns = []
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(name, parts[0]):
            patterns.append(parts[2])
    return patterns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    parser.add_argument("--config", default="signoff/alrivo.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--benches", nargs="+", required=True)
    args = parser.parse_args()

    # every row of the benches run, mismatch rows aside, must be printed
    specs = config_rows(args.config)
    stretch = {spec["name"] for spec in specs if spec.get("stretch")}
    expected = {spec["name"] for spec in specs
                if spec["figure"].split(".")[0] in args.benches and not spec.get("samples")}
    pending = pending_rows(args.pending, Path(args.config).stem)
    rows, unexpected, printed = 0, [], set()
    for line in Path(args.log).read_text().splitlines():
        found = ROW.match(line)
        if not found:
            continue
        rows += 1
        name, state = found.groups()
        printed.add(name)
        if state == "not measured":
            mark = "not measured"
            unexpected.append(name)
        elif any(fnmatch.fnmatch(name, pattern) for pattern in pending):
            mark = "pending"
        elif name in stretch:
            mark = "stretch"
        else:
            mark = ""
            if state != "met":
                unexpected.append(name)
        print(f"{line}  [{mark}]" if mark else line)

    if rows == 0:
        print(f"error: {args.log} holds no row", file=sys.stderr)
        return 1
    status = 0
    if unexpected:
        print(f"error: rows not measured, or missed and not pending: {', '.join(unexpected)}", file=sys.stderr)
        status = 1
    if expected - printed:
        print(f"error: rows of the benches run that {args.log} does not print: "
              f"{', '.join(sorted(expected - printed))}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
