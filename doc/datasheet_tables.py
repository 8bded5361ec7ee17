#!/usr/bin/env python3
# ==================================================================================================
# datasheet_tables.py    Electrical characteristics of the datasheet
# ==================================================================================================
import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REGULATOR = "signoff/alrivo.toml"
CORE = "signoff/alrivo_ea.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\w+)((?: \w+=[-+0-9.eE]+)*)(?: sample (\d+))?$")
SOURCES = {"schematic": "schematic", "layout": "extracted"}

# --------------------------------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------------------------------
TABLES = {
    "sleep": ("Sleep mode (MODE low)",
              "The table below gives the characteristics in sleep mode, with MODE low and loads of "
              "10 to 200 uA."),
    "active": ("Active mode (MODE high)",
               "The table below gives the characteristics in active mode, with MODE high and loads "
               "of 10 uA to 5 mA."),
    "protection": ("Protection",
                   "The table below gives the current limit, the under-voltage lockout and the "
                   "behaviour with VREF absent, in both modes."),
    "general": ("Both modes, enable and bias",
                "The table below holds the rows that cover both modes together or belong to "
                "neither, such as the output voltage over both load ranges, line steps, enable, "
                "shutdown, mode changes, the start-up of the bias and the gain of the drawn core."),
}

# Figures of the [[spec]] rows, in the order of the tables. Every row of a figure gets a line of
# its own, with the row's corners, sweep and samples added to the conditions.
FIGURES = {
    # sleep
    "stb.pm_sleep_10u":                  ("sleep", "Phase margin", "10 uA"),
    "stb.pm_sleep_200u":                 ("sleep", "Phase margin", "200 uA"),
    "stb.pm_sleep_0":                    ("sleep", "Phase margin", "no load, divider only"),
    "stb.pm_min_sleep":                  ("sleep", "Phase margin, lowest", "six loads, 10 to 200 uA"),
    "stb.gm_min_sleep_db":               ("sleep", "Gain margin, lowest", "six loads, 10 to 200 uA"),
    "stb.peak_sleep_db":                 ("sleep", "Loop gain above 3 x UGF, highest", "six loads, 10 to 200 uA"),
    "stb.rd_min_sleep":                  ("sleep", "|1 + T|, smallest", "six loads, 10 to 200 uA"),
    "model.p2_ugf_sleep":                ("sleep", "Second pole over UGF", "fitted at 10 and 200 uA"),
    "model.pm_sleep_deg":                ("sleep", "Phase margin, lowest", "fitted at 10 and 200 uA"),
    "iq.iq_sleep_ua":                    ("sleep", "Ground current", "no load"),
    "startup.settle_sleep_us":           ("sleep", "Start-up time to 2 %", "10 us VIN ramp, no load"),
    "startup.overshoot_sleep_pct":       ("sleep", "Start-up overshoot", "10 us VIN ramp, no load"),
    "loadstep.undershoot_sleep_10u_mv":  ("sleep", "Load-step undershoot", "10 to 200 uA in 1 us"),
    "brownout.brownout_sleep_overshoot_pct":
                                         ("sleep", "Brown-out overshoot", "VIN back from 0.8 V in 1 us, no load"),

    # active
    "stb.pm_active_10u":                 ("active", "Phase margin", "10 uA"),
    "stb.pm_active_5m":                  ("active", "Phase margin", "5 mA"),
    "stb.pm_active_0":                   ("active", "Phase margin", "no load, bleeder and divider"),
    "stb.pm_min_active":                 ("active", "Phase margin, lowest", "six loads, 10 uA to 5 mA"),
    "stb.gm_min_active_db":              ("active", "Gain margin, lowest", "six loads, 10 uA to 5 mA"),
    "stb.peak_active_db":                ("active", "Loop gain above 3 x UGF, highest", "six loads, 10 uA to 5 mA"),
    "stb.rd_min_active":                 ("active", "|1 + T|, smallest", "six loads, 10 uA to 5 mA"),
    "model.p2_ugf_active":               ("active", "Second pole over UGF", "fitted at 10 uA and 5 mA"),
    "model.pm_active_deg":               ("active", "Phase margin, lowest", "fitted at 10 uA and 5 mA"),
    "iq.iq_active_ua":                   ("active", "Ground current", "no load"),
    "startup.settle_active_us":          ("active", "Start-up time to 2 %", "10 us VIN ramp, no load"),
    "startup.overshoot_active_pct":      ("active", "Start-up overshoot", "10 us VIN ramp, no load"),
    "loadstep.undershoot_mv":            ("active", "Load-step undershoot", "0.1 to 5 mA in 1 us"),
    "loadstep.undershoot_active_0_mv":   ("active", "Load-step undershoot", "no load to 5 mA in 1 us"),
    "loadstep.undershoot_active_10u_mv": ("active", "Load-step undershoot", "10 uA to 5 mA in 1 us"),
    "loadstep.release_active_10u_mv":    ("active", "Load-release overshoot", "5 mA to 10 uA in 1 us"),
    "psrr.psrr_100k_db":                 ("active", "PSRR", "100 kHz, 5 mA"),
    "noise.vn_uvrms":                    ("active", "Output noise, rms", "10 Hz to 100 kHz, worse of 10 uA and 5 mA"),
    "brownout.brownout_active_overshoot_pct":
                                         ("active", "Brown-out overshoot", "VIN back from 0.8 V in 1 us, no load"),

    # protection
    "overload.short_ma":                 ("protection", "Short-circuit current", "VOUT shorted, both modes"),
    "limit.limit_short_ma":              ("protection", "Short-circuit current", "VOUT at 0.1 Ohm, operating point, both modes"),
    "overload.release_overshoot_pct":    ("protection", "Overshoot after an overload",
                                          "short or 10 Ohm for 30 us, released in 1 us to 5 mA or 10 uA"),
    "limit.limit_pm_deg":                ("protection", "Current-limit loop phase margin", "VOUT shorted or at 10 Ohm"),
    "limit.limit_gm_db":                 ("protection", "Current-limit loop gain margin", "VOUT shorted or at 10 Ohm"),
    "uvlo.uvlo_rise_v":                  ("protection", "Lockout release, rising VIN", "1.2 V/ms ramp"),
    "uvlo.uvlo_fall_v":                  ("protection", "Lockout, falling VIN", "1.2 V/ms ramp"),
    "uvlo.uvlo_hyst_mv":                 ("protection", "Lockout hysteresis", "1.2 V/ms ramp"),
    "uvlo.uvlo_edges":                   ("protection", "Lockout transitions", "ramp up and down, one each way"),
    "brownout.brownout_overshoot_pct":   ("protection", "Brown-out overshoot",
                                          "dips to 0.8 V, 0.3 V and 20 mV below the lockout, 30 us, no load"),
    "startup.fall_mv":                   ("protection", "Fall of VOUT during start-up", "10 us VIN ramp, no load"),
    "startup.vref_absent_mv":            ("protection", "Output with VREF at 0 V", "10 us VIN ramp, no load"),

    # both modes or neither
    "dc.vout_min":                       ("general", "Output voltage, lowest", "each mode's load range"),
    "dc.vout_max":                       ("general", "Output voltage, highest", "each mode's load range"),
    "model.dc_error_mv":                 ("general", "Model DC output error", "against the transistors, across load"),
    "model.dc_error_vin_temp_mv":        ("general", "Model DC output error, other VIN and temperatures",
                                          "fitted at the corner's own, at 1.6 and 3.3 V and -20, 27 and 85 C"),
    "model.pm_error_deg":                ("general", "Model phase-margin error",
                                          "against the transistors, six loads per mode and no load"),
    "model.static_error_mv":             ("general", "Static output error", "offset and load regulation, both modes"),
    "model.vout_low_3s":                 ("general", "Output, lowest less 3 sigma", "fitted offset spread, both modes"),
    "model.vout_high_3s":                ("general", "Output, highest plus 3 sigma", "fitted offset spread, both modes"),
    "linestep.line_mv":                  ("general", "Line-step excursion",
                                          "0.3 V in 1 us, sleep at 200 uA and active at 5 mA"),
    "modes.shutdown_na":                 ("general", "Shutdown current from VIN", "EN low"),
    "modes.enable_us":                   ("general", "Enable time to 98 %", "from the EN edge, no load"),
    "modes.enable_overshoot_pct":        ("general", "Enable overshoot", "from the EN edge, no load"),
    "modes.glitch_to_active_mv":         ("general", "Mode-change excursion", "sleep to active at 100 uA"),
    "modes.glitch_to_sleep_mv":          ("general", "Mode-change excursion", "active to sleep at 100 uA"),
    "modes.glitch_to_active_10u_mv":     ("general", "Mode-change excursion", "sleep to active at 10 uA"),
    "modes.glitch_to_sleep_10u_mv":      ("general", "Mode-change excursion", "active to sleep at 10 uA"),
    "bias.start_us":                     ("general", "Bias start-up to 90 %", "10 us VIN ramp, each mode"),
    "ea_gain.gain_db":                   ("general", "alrivo_ea open-loop gain",
                                          "FB to GATE at 10 Hz, active, pass current 21 uA and 5.011 mA"),
    "dc.tail_vds_mv":                    ("general", "Amplifier tail VDS, lowest", "both load ranges"),
    "dc.mirror_vsd_mv":                  ("general", "M4B VSD, lowest", "both load ranges"),
}

# Every bench ends by printing the core bias current and the output. These rows share two lines,
# since a line per bench would only repeat the same few values.
SHARED = {
    "ibias_ua":       ("general", "Core bias current", "end of every testbench"),
    "vout_end":       ("general", "Output voltage", "end of every testbench"),
    "ibias_start_ua": ("general", "Core bias current", "before the first event of every testbench that starts at its VIN"),
    "vout_start":     ("general", "Output voltage", "before the first event of every testbench that starts at its VIN"),
}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    config: str
    locked: bool
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    corners: list = None
    at: dict = None
    samples: int = 0


@dataclass
class Value:
    row: Row
    corner: str
    point: dict
    sample: int
    value: float
    netlist: str


@dataclass
class Line:
    table: str
    parameter: str
    conditions: str
    rows: list = field(default_factory=list)
    values: list = field(default_factory=list)


# --------------------------------------------------------------------------------------------------
# Configurations
# --------------------------------------------------------------------------------------------------

def load_config(path, locked=False):
    """Spec rows and corners of a configuration, those of its included files first."""
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    specs, corners = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        inner_specs, inner_corners = load_config(ROOT / include, locked=True)
        specs += inner_specs
        corners += inner_corners
    specs += [(spec, locked) for spec in data.get("spec", [])]
    corners += data.get("corner", [])
    return specs, corners


def read_rows(config):
    specs, corners = load_config(ROOT / config)
    rows = {}
    for spec, locked in specs:
        rows[spec["name"]] = Row(spec["name"], spec["figure"], config, locked,
                                 spec.get("min"), spec.get("max"), spec.get("unit", ""),
                                 spec.get("stretch", False), spec.get("corners"),
                                 spec.get("at"), spec.get("samples", 0))
    return rows, [corner["name"] for corner in corners]


# --------------------------------------------------------------------------------------------------
# Values
# --------------------------------------------------------------------------------------------------

def read_values(path, config, rows, corners):
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    values = []
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(HEADER)}")
    if len(lines) == 1:
        raise DatasheetError(f"{path} holds no values")
    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{place}: {len(fields)} fields, expected {len(HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in rows:
            raise DatasheetError(f"{place}: row {name} is not in {config}")
        row = rows[name]
        if unit != row.unit:
            raise DatasheetError(f"{place}: row {name} in {unit or 'no unit'}, its configuration says "
                                 f"{row.unit or 'no unit'}")
        if netlist not in SOURCES:
            raise DatasheetError(f"{place}: unknown netlist '{netlist}'")
        match = WHERE.match(where)
        if not match or match[1] not in corners:
            raise DatasheetError(f"{place}: cannot read where '{where}'")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: value '{text}' is not finite")
        point = dict(token.split("=") for token in match[2].split())
        values.append(Value(row, match[1], point, int(match[3] or 0), value, netlist))
    return values


# --------------------------------------------------------------------------------------------------
# Lines
# --------------------------------------------------------------------------------------------------

def build_lines(rows):
    lines = {}
    for row in rows:
        figure = row.figure.partition(".")[2]
        if figure in SHARED:
            key = figure
            table, parameter, conditions = SHARED[figure]
        elif row.figure in FIGURES:
            key = row.name
            table, parameter, conditions = FIGURES[row.figure]
            conditions = ", ".join([conditions] + qualifiers(row))
        else:
            raise DatasheetError(f"row {row.name} of {row.config} has figure {row.figure}, which has no "
                                 f"place in the datasheet")
        line = lines.setdefault(key, Line(table, parameter, conditions))
        line.rows.append(row)

    # shared lines need one limit and unit
    for line in lines.values():
        first = line.rows[0]
        for row in line.rows[1:]:
            if (row.low, row.high, row.unit) != (first.low, first.high, first.unit):
                raise DatasheetError(f"rows {first.name} and {row.name} share a line but not a limit")

    order = list(FIGURES) + list(SHARED)
    return sorted(lines.values(), key=lambda line: order.index(figure_key(line.rows[0].figure)))


def figure_key(figure):
    suffix = figure.partition(".")[2]
    return figure if figure in FIGURES else suffix


def qualifiers(row):
    words = []
    at = dict(row.at or {})
    if "vdd" in at:
        words.append(f"VIN {enumerate_values(at.pop('vdd'))} V")
    if "temp" in at:
        words.append(f"{enumerate_values(at.pop('temp'))} C")
    for name, setting in at.items():
        words.append(f"{name} {enumerate_values(setting)}")
    if row.samples:
        words.append(f"{row.samples} mismatch samples")
    if row.corners:
        words.append(f"{enumerate_values(row.corners)} only")
    return words


def enumerate_values(setting):
    items = [str(item) for item in (setting if isinstance(setting, list) else [setting])]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# --------------------------------------------------------------------------------------------------
# Figures of a line
# --------------------------------------------------------------------------------------------------

def fails(value):
    row = value.row
    return (row.low is not None and value.value < row.low) or (row.high is not None and value.value > row.high)


def margin(value):
    row = value.row
    sides = []
    if row.low is not None:
        sides.append(value.value - row.low)
    if row.high is not None:
        sides.append(row.high - value.value)
    return min(sides)


def typical(line):
    """The tt figure, the worst of several, and the words that say which one it is."""
    points = [value for value in line.values if value.corner == "tt"]
    if not points:
        return ""
    unit = line.rows[0].unit
    if any(value.sample for value in points):
        mean = statistics.mean(value.value for value in points)
        return f"{number(mean, unit)} (mean)"
    if len(points) == 1:
        return number(points[0].value, unit)

    first = line.rows[0]
    if first.low is None and first.high is None:
        middle = statistics.median(value.value for value in points)
        return f"{number(middle, unit)} (median of {len(points)})"
    worst = min(points, key=margin)
    if len({tuple(sorted(value.point.items())) for value in points}) == len(points):
        return f"{number(worst.value, unit)} ({point_text(worst.point)})"
    return f"{number(worst.value, unit)} (worst of {len(points)})"


def point_text(point):
    point = dict(point)
    words = []
    if "vdd" in point:
        words.append(f"{point.pop('vdd')} V")
    if "temp" in point:
        words.append(f"{point.pop('temp')} C")
    words += [f"{name} {setting}" for name, setting in point.items()]
    return ", ".join(words)


def limit_text(line):
    row = line.rows[0]
    if row.low is not None and row.high is not None:
        words = [f"{row.low} to {row.high}"]
    elif row.low is not None:
        words = [f"at least {row.low}"]
    elif row.high is not None:
        words = [f"at most {row.high}"]
    else:
        return "none"
    if row.stretch:
        words.append("stretch")
    if not row.locked:
        words.append("design")
    if any(fails(value) for value in line.values):
        words.append("unmet")
    return ", ".join(words)


def source_text(line):
    if line.rows[0].figure.startswith("model."):
        return "model"
    if not line.values:
        return "extracted" if line.rows[0].config == CORE else "schematic"
    return ", ".join(sorted({SOURCES[value.netlist] for value in line.values}))


def number(value, unit):
    if unit == "V":
        return f"{value:.4f}"
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def cells(line):
    unit = line.rows[0].unit
    if line.values:
        numbers = [value.value for value in line.values]
        low, middle, high = number(min(numbers), unit), typical(line), number(max(numbers), unit)
    else:
        low, middle, high = "", "not run", ""
    return [line.parameter, line.conditions, low, middle, high, limit_text(line), unit, source_text(line)]


# --------------------------------------------------------------------------------------------------
# reStructuredText
# --------------------------------------------------------------------------------------------------

def escape(text):
    return re.sub(r"([|*`\\])", r"\\\1", text)


def simple_table(title, header, body):
    body = [[escape(cell) for cell in row] for row in body]
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    lines = [f".. table:: {title}", ""]
    lines += ["   " + rule, "   " + text(header), "   " + rule]
    lines += ["   " + text(row) for row in body]
    lines += ["   " + rule, ""]
    return lines


def corner_words(config):
    words = []
    for corner in load_config(ROOT / config)[1]:
        parts = [corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C"]
        if "res" in corner:
            parts.append(f"{corner['res']} passives")
        words.append(f"{corner['name']} ({', '.join(parts)})")
    return enumerate_values(words)


def paragraph(text):
    return textwrap.wrap(text, 100) + [""]


def render(lines, label, sources):
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source"]
    out = textwrap.wrap(f".. Generated by doc/datasheet_tables.py from {' and '.join(sources)} ({label}). "
                        "Do not edit by hand. Run make datasheet instead.", 100, subsequent_indent="   ")
    out += [""]
    out += paragraph(
        f"The figures below come from the {label}. Every testbench of {REGULATOR} simulates the "
        "extracted netlist of the drawn core alrivo_ea together with the schematics of the other "
        "blocks, which carry estimated wire loads, so signoff labels these figures schematic. "
        f"Figures of {CORE} come from the extracted alrivo_ea alone and are labelled extracted, and "
        "figures of the model bench are labelled model.")
    out += paragraph(
        f"Min and Max are taken over the corners {corner_words(REGULATOR)}, and over every sweep "
        "point and mismatch sample of a row. Typ is the tt corner. Where a row has several points "
        "at tt, the one nearest its limit is given and named, and a mismatch row gives the mean of "
        "its samples. Limits are those of the specification unless marked design, which marks a "
        "row of the project's own. A row that misses its limit anywhere is marked unmet, and a row "
        "without a value in this run is marked not run.")
    for table, (title, sentence) in TABLES.items():
        body = [cells(line) for line in lines if line.table == table]
        if not body:
            continue
        out += paragraph(sentence)
        out += simple_table(title, header, body)
    return "\n".join(out)


# --------------------------------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------------------------------

def relative(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(arguments):
    regulator_rows, regulator_corners = read_rows(REGULATOR)
    core_rows, core_corners = read_rows(CORE)
    values = read_values(arguments.values, REGULATOR, regulator_rows, regulator_corners)
    sources = [relative(arguments.values)]
    if arguments.core:
        values += read_values(arguments.core, CORE, core_rows, core_corners)
        sources.append(relative(arguments.core))

    lines = build_lines(list(regulator_rows.values()) + list(core_rows.values()))
    owner = {id(row): line for line in lines for row in line.rows}
    for value in values:
        owner[id(value.row)].values.append(value)

    arguments.output.write_text(render(lines, arguments.label, sources) + "\n")
    unmet = [line for line in lines if "unmet" in limit_text(line)]
    missing = [line for line in lines if not line.values]
    print(f"{relative(arguments.output)}: {len(lines)} lines, {len(unmet)} unmet, {len(missing)} not run")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Writes the electrical characteristics of the datasheet.")
    parser.add_argument("values", type=Path, help=f"spec/values.csv of a run of {REGULATOR}")
    parser.add_argument("--core", type=Path, help=f"spec/values.csv of a run of {CORE}")
    parser.add_argument("--label", required=True, help='the run, e.g. "signoff run at commit 2005a3d"')
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet_tables.rst")
    try:
        main(parser.parse_args())
    except DatasheetError as error:
        sys.exit(f"error: {error}")
