#!/usr/bin/env python3

import argparse
import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- characteristics: typed out by scripts/datasheet.py -->"
END = "<!-- end of characteristics -->"
RESULTS_BEGIN = "<!-- results: typed out by scripts/datasheet.py -->"
RESULTS_END = "<!-- end of results -->"
CORNERS = ("tt", "ss", "ff")

# SOURCES
EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
MODEL = "model estimate"

# ROWS
# row, parameter, conditions, source
ENTRIES = [
    ("frequency", "Oscillation frequency", "VTUNE 0.7 V, settled", EXTRACTED),
    ("tune_span", "Tuning span", "VTUNE 0.2 to 1.2 V", EXTRACTED),
    ("pushing", "Supply pushing", "VDD 1.62 to 1.98 V, tt", EXTRACTED),
    ("output_swing", "CLK_OUT swing", "100 fF load, lowest over VTUNE", EXTRACTED),
    ("active_power", "Active power", "tt, highest over VTUNE", EXTRACTED),
    ("sleep_current", "Sleep current", "PD high, 0.4 to 0.7 us after PD rises", EXTRACTED),
    ("wake_time", "Wake time, PD to CLK_OK", "VTUNE 0.7 V", EXTRACTED),
    ("wake_time_tune_low", "Wake time", "VTUNE 0.2 V", EXTRACTED),
    ("wake_time_tune_high", "Wake time", "VTUNE 1.2 V", EXTRACTED),
    ("wake_time_mismatch", "Wake time, 8 mismatch samples", "tt, VTUNE 0.2 V", EXTRACTED),
    ("wake_amplitude", "TANK amplitude error at CLK_OK", "VTUNE 0.7 V", EXTRACTED),
    ("wake_settled_amplitude", "TANK amplitude error at CLK_OK",
     "ss, 1.62 V, 85 C, VTUNE 0.2 V, against a run from the awake operating point", EXTRACTED),
    ("wake_frequency_at_ok", "Frequency error at CLK_OK", "20 cycles after CLK_OK", EXTRACTED),
    ("detector_margin", "Detector margin", "settled TANK over the trip level, VTUNE 0.2 V", EXTRACTED),
    ("device_stress", "Largest M_CG or M_SF terminal voltage", "VTUNE 1.2 V", EXTRACTED),
    ("no_motional_oscillation", "TANK swing without the motional branch", "end of run", EXTRACTED),
    ("motional_loop_gain", "Small-signal motional loop gain", "VTUNE 0.2 V", EXTRACTED),
    ("static_loop_gain", "Static-path loop gain", "0.5 to 5 GHz, both tune ends", EXTRACTED),
    ("det_threshold_mismatch", "Detector threshold, 8 mismatch samples", "VREF 1.2 V, TANK peak at the trip on a 0.25 mV/ns ramp", SCHEMATIC),
    ("tune_slope", "Tune converter slope", "VTUNE 0.2 to 1.2 V", EXTRACTED),
    ("bias_startup_time", "Bias start-up", "PD falling to 90% of the reference", SCHEMATIC),
    ("phase_noise_1m", "Phase noise at 1 MHz", "VTUNE 0.7 V", MODEL),
    ("phase_noise_10m_stretch", "Phase noise at 10 MHz", "VTUNE 0.7 V", MODEL),
    ("model_frequency", "Model against transistor transient", "frequency difference", MODEL),
]


def read_values(path):
    values = defaultdict(list)
    units = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: unparsed value {record['value']!r} in row {record['row']}")
            if math.isnan(value):
                raise SystemExit(f"{path}: NaN in row {record['row']}")
            values[record["row"]].append((record["where"], value))
            units[record["row"]] = record["unit"]
    return values, units


def number(value):
    return f"{value:.4g}"


def table(values, units, run):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Source |",
             "|---|---|---|---|---|---|---|"]
    missing = []
    for row, parameter, conditions, source in ENTRIES:
        if row not in values:
            missing.append(row)
            continue
        points = values[row]
        numbers = [value for _, value in points]
        typical = [value for where, value in points if where == "tt"]
        lines.append(f"| {parameter} | {conditions} | {number(min(numbers))} | "
                     f"{number(typical[0]) if typical else ''} | {number(max(numbers))} | "
                     f"{units.get(row, '')} | {source} |")
    lines.append("")
    lines.append(f"Minimum and maximum are taken over tt, ss and ff (or over the mismatch samples), "
                 f"from {run}.")
    return lines, missing


def read_rows(config):
    settings = tomllib.loads(config.read_text())
    included = settings.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows + settings.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def results(rows, values):
    lines = ["| Row | Limit | tt | ss | ff | Bench |", "|---|---|---|---|---|---|"]
    for row in rows:
        points = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        if not points:
            lines.append(f"| {row['name']} | {limit_text(row)} | not measured | | | {bench} |")
            continue
        # A row with 'at' conditions is judged at a corner and prints as "ss temp=85.0".
        cells = {corner: "" for corner in CORNERS}
        samples = []
        for where, value in points:
            corner, _, condition = where.partition(" ")
            if corner in CORNERS and not condition.startswith("sample"):
                cells[corner] = number(value) + (f" at {condition}" if condition else "")
            else:
                samples.append(value)
        cells = [cells[corner] for corner in CORNERS]
        if samples:
            cells[0] = f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)"
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {bench} |")
    return lines


def replace_between(path, begin, end, lines):
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"{path}: no markers {begin}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run that made the values, as the datasheet names it")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "julbar.toml")
    args = parser.parse_args()

    values, units = read_values(args.values)
    lines, missing = table(values, units, args.run)
    if missing:
        print("rows missing from the run: " + ", ".join(missing), file=sys.stderr)
        return 1

    replace_between(args.datasheet, BEGIN, END, lines)
    replace_between(args.readme, RESULTS_BEGIN, RESULTS_END, results(read_rows(args.config), values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
