#!/usr/bin/env python3
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MACRO = "signoff/julbar.toml"
CORE = "signoff/julbar_core.toml"
OWN = "signoff/crossings.toml"

# BENCHES
# Block benches of signoff/julbar.toml, then julbar_pdsw's from the core configuration, then the
# macro benches. julbar_cmp has no bench of its own and runs inside the det bench.
BENCHES = [
    ("julbar_bias", "bias", MACRO),
    ("julbar_tune", "tuneconv", MACRO),
    ("julbar_buf", "buf", MACRO),
    ("julbar_det, julbar_cmp", "det", MACRO),
    ("julbar_div8", "div8", MACRO),
    ("julbar_wake", "logic_cosim", MACRO),
    ("julbar_pdsw", "pdsw", CORE),
    ("macro", "loopgain", MACRO),
    ("macro", "nomot", MACRO),
    ("macro", "wake", MACRO),
]


@dataclass
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    corner: str  # corner of signoff/julbar.toml, or of OWN where at is empty
    at: dict = field(default_factory=dict)


# CROSSINGS
# The first three move supply or temperature of a locked corner and keep its passives. The last
# two need corners of their own, because --at sets only vdd, temp and deck parameters.
CROSSINGS = [
    Crossing("ss_1v62_85c", "ss", 1.62, 85, "high", "high", "ss", {"vdd": 1.62, "temp": 85}),
    Crossing("ff_1v62_85c", "ff", 1.62, 85, "low", "low", "ff", {"vdd": 1.62, "temp": 85}),
    Crossing("ff_1v98_m40c", "ff", 1.98, -40, "low", "low", "ff", {"vdd": 1.98, "temp": -40}),
    Crossing("ss_low_rc", "ss", 1.62, -40, "low", "low", "ss_low_rc"),
    Crossing("ff_high_rc", "ff", 1.98, 85, "high", "high", "ff_high_rc"),
]


@dataclass
class Run:
    crossing: Crossing
    block: str
    bench: str
    config: str
    corner: str
    at: dict
    stand_in: str = ""
    out: Path = None
    log: Path = None
    returncode: int = None


@dataclass
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    corners: list = None


# CONFIGURATION
def load_config(path):
    data = tomllib.loads((ROOT / path).read_text())
    if "include" in data:
        parent = load_config(data.pop("include"))
        for key, value in data.items():
            if isinstance(value, list) and isinstance(parent.get(key), list):
                parent[key] = parent[key] + value
            else:
                parent[key] = value
        return parent
    return data


def rows_of(config):
    rows = {}
    for spec in config.get("spec", []):
        if spec.get("samples"):
            continue
        row = Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                  spec.get("stretch", False), spec.get("corners"))
        rows.setdefault(row.figure, []).append(row)
    return rows


def as_printed(config):
    return {f"{bench['name']}.{name}" for bench in config.get("bench", []) for name in bench.get("as_printed", [])}


def bench_names(config):
    return {bench["name"] for bench in config.get("bench", [])}


# RUNS
def plan(out_root):
    macro, core, own = load_config(MACRO), load_config(CORE), load_config(OWN)
    own_corners = {corner["name"] for corner in own.get("corner", [])}
    runs, missing = [], []
    for crossing in CROSSINGS:
        for block, bench, config in BENCHES:
            names = bench_names(core if config == CORE else macro)
            if bench not in names:
                missing.append((block, bench, config))
                continue
            run = Run(crossing, block, bench, config, crossing.corner, crossing.at)
            if not crossing.at:
                if config == MACRO:
                    run.config = OWN
                    if crossing.corner not in own_corners:
                        sys.exit(f"no corner {crossing.corner} in {OWN}")
                else:
                    # The core configuration has no corner with swapped passives, so its own corner
                    # of the same process stands in. julbar_pdsw and its deck hold no kit resistor
                    # or capacitor, so res and cap do not reach the figure.
                    run.corner = crossing.process
                    run.stand_in = f"run at the {crossing.process} corner of {CORE}, res and cap not set"
            run.out = out_root / crossing.name / bench
            run.log = out_root / crossing.name / f"{bench}.log"
            runs.append(run)
    return runs, sorted(set(missing))


def command(run):
    line = ["signoff", "sim", run.config, run.bench, "--corner", run.corner,
            "--samples", "0", "-j", "1", "--out", str(run.out.relative_to(ROOT))]
    for key, value in run.at.items():
        line += ["--at", f"{key}={value:g}"]
    return line


def simulate(run):
    run.log.parent.mkdir(parents=True, exist_ok=True)
    with run.log.open("w") as log:
        log.write("$ " + " ".join(command(run)) + "\n")
        log.flush()
        run.returncode = subprocess.run(command(run), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                        stdin=subprocess.DEVNULL).returncode
    print(f"{run.crossing.name:14} {run.bench:12} exit {run.returncode}", flush=True)
    return run


# PARSING
FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S+)")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
VERDICT = re.compile(r"^row (\w+), (met|missed) on the (\w+)")


def parse(run):
    text = run.log.read_text(errors="replace").splitlines()
    figures, verdicts, said = {}, {}, ""
    for line in text:
        head, colon, tail = line.partition(": ")
        if colon and head.split(" ")[0] == run.bench and "mismatch" not in head.split(" "):
            said = tail.strip()
            for pair in tail.split(", "):
                match = FIGURE.fullmatch(pair.strip())
                if match:
                    figures[match[1]] = match[2]
        match = VERDICT.match(line)
        if match:
            verdicts[match[1]] = match[2] == "met"
    # signoff shortens a long line ("and 9 more"), so the values come from the deck's own log.
    # A voided run keeps what the deck printed before it stopped, so those figures are listed too.
    logs = sorted((run.out / "spec" / run.bench).glob("*/run.log"))
    voided = not figures
    if len(logs) == 1:
        printed = {}
        for line in logs[0].read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                printed.setdefault(match[1], []).append(float(match[2]))
        shortened = any(re.search(r" and \d+ more$", line) for line in text)
        for name, found in printed.items():
            if name in figures or shortened or voided:
                low, high = min(found), max(found)
                figures[name] = f"{low:.6g}" if low == high else f"{low:.6g}..{high:.6g}"

    values = {}
    table = run.out / "spec" / "values.csv"
    if table.exists():
        with table.open() as handle:
            for entry in csv.DictReader(handle):
                values[entry["row"]] = entry["value"]
    reason = ""
    if voided:
        errors = [line for line in text if re.search(r"error|void|fail|timed? ?out", line, re.I)]
        reason = said or (errors or text[-1:] or ["no output"])[-1].strip()
        reason = re.sub(r"; see \S+$", "", reason)
    return figures, verdicts, values, reason, voided


def numbers(text):
    try:
        return [float(part) for part in text.split("..")]
    except ValueError:
        return None


def judge(row, value, printed_as):
    if value is None:
        return False
    if row.low is not None and min(value) < row.low:
        return False
    if row.high is not None and max(value) > row.high:
        return False
    if row.high is not None and row.low is None and min(value) < 0 and not printed_as:
        return False
    return True


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f"at least {row.low:g}"
    return f"at most {row.high:g}"


# TABLE
def records(run, rows, printed):
    figures, verdicts, values, reason, voided = parse(run)
    crossing = run.crossing.name
    out = []
    if voided:
        out.append([run.block, run.bench, crossing, "(run)", "voided", "", "", "", "not met", reason])
    expected = {figure.split(".", 1)[1] for figure in rows if figure.split(".", 1)[0] == run.bench}
    for name in list(figures) + sorted(expected - set(figures)):
        key = f"{run.bench}.{name}"
        text = figures.get(name, "missing")
        value = numbers(text)
        shown = text if value is not None or name in figures else "no figure"
        if key not in rows:
            out.append([run.block, run.bench, crossing, name, shown, "", "none", "", "no limit",
                        "voided run" if voided else run.stand_in])
            continue
        for row in rows[key]:
            exact = numbers(values[row.name]) if row.name in values and value is not None else value
            met = judge(row, exact, key in printed)

            # signoff's own verdict wins, since it also catches a figure that lacks its unit's prefix.
            if row.name in verdicts and verdicts[row.name] != met and exact is not None:
                met = verdicts[row.name]
            word = "met" if met and not voided else "not met"
            notes = [run.stand_in] if run.stand_in else []
            if voided and name in figures:
                notes.append(f"voided run ({reason})")
            elif name not in figures:
                notes.append("not printed" + (f" ({reason})" if reason else ""))
            elif value is None:
                notes.append("not a number")
            if row.stretch:
                notes.append("stretch row")
            if row.corners:
                notes.append(f"row held at {', '.join(row.corners)} only")
            out.append([run.block, run.bench, crossing, name, shown, row.unit, limit_text(row), row.name,
                        word, "; ".join(notes)])
    return out


def git_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "xschem", "spice", "benches", "rtl", "signoff"],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    return head, sorted(line[3:] for line in changed if line.strip())


def markdown(runs, missing, table, line, jobs, state):
    head, changed = state
    missed = [entry for entry in table if entry[8] == "not met"]
    text = ["# Crossings", "",
            f"Generated by `{line}` (scripts/crossings.py, {jobs} simulations at a time) at commit {head}. "
            "Do not edit it by hand. As in CI, julbar_loop, julbar_tune and julbar_pdsw are simulated from their "
            "extracted layouts and every other block from its schematic (`signoff sim --samples 0`). Each run's "
            "deck and log are under build/crossings.", ""]
    if changed:
        text += ["The working tree held uncommitted changes to these design files: "
                 + ", ".join(f"`{path}`" for path in changed) + ".", ""]
    text += ["The locked corners (tt, ss, ff) are judged by `make signoff`. Here each block's bench, loopgain, nomot and "
             "wake run where process, supply, temperature and passives cross. The first three crossings move "
             "the supply or temperature of a locked corner and keep that corner's passives. Each figure is set against "
             "the limit of its row in signoff/julbar.toml (julbar_pdsw: signoff/julbar_core.toml). Rows that "
             "judge mismatch samples are left out, and rows held at tt only are still compared but say so.", ""]

    text += ["## Crossings", "",
             "| Crossing | Transistors | VDD (V) | Temp (C) | Res | Cap | signoff sim |",
             "|---|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        at = " ".join(f"--at {key}={value:g}" for key, value in crossing.at.items())
        config = MACRO if crossing.at else OWN
        text.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:.2f} | {crossing.temp:g} | "
                    f"{crossing.res} | {crossing.cap} | `{config} --corner {crossing.corner} {at}`".rstrip() + " |")
    text += ["",
             "`signoff sim --at` sets vdd, temp and deck parameters only. It cannot choose the resistor and "
             "capacitor corners (the corner keys res and cap), which signoff maps to the kit's rescap model "
             "files. The ss_low_rc and ff_high_rc corners therefore stand in signoff/crossings.toml, which "
             "includes signoff/julbar.toml and adds only those two corners. The pdsw bench lives in "
             "signoff/julbar_core.toml, which has no such corners, so at ss_low_rc and ff_high_rc it runs at that "
             "file's ss and ff corners with the other passives. julbar_pdsw and its bench hold no kit resistor "
             "or capacitor, so its figure does not depend on them.", ""]
    if missing:
        text += ["These benches are not in their configuration and were not run: "
                 + ", ".join(f"{bench} ({config})" for _, bench, config in missing) + ".", ""]
    text += ["julbar_cmp has no bench of its own. It is simulated inside the det bench, loopgain, nomot and wake.", ""]

    text += ["## Not met", ""]
    if missed:
        text += ["| Block | Bench | Crossing | Figure | Value | Unit | Limit | Row | Note |",
                 "|---|---|---|---|---|---|---|---|---|"]
        text += ["| " + " | ".join(entry[:8] + [entry[9]]) + " |" for entry in missed]
    else:
        text.append("Every figure with a limit was met.")
    text += ["", "## Figures", "",
             "| Block | Bench | Crossing | Figure | Value | Unit | Limit | Row | Met | Note |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    text += ["| " + " | ".join(entry) + " |" for entry in table]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=2, help="simulations at a time")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--command", default="make crossings", help="command named at the top of the table")
    args = parser.parse_args()
    if args.j < 1:
        sys.exit("-j must be at least 1")

    state = git_state()
    out_root = ROOT / args.out
    runs, missing = plan(out_root)
    rows = rows_of(load_config(MACRO))
    rows.update({key: value for key, value in rows_of(load_config(CORE)).items() if key.startswith("pdsw.")})
    printed = as_printed(load_config(MACRO)) | as_printed(load_config(CORE))

    # Longest benches first, so that the two slots finish together.
    order = sorted(runs, key=lambda run: run.bench not in ("wake", "loopgain"))
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        list(pool.map(simulate, order))

    table = [entry for run in runs for entry in records(run, rows, printed)]
    table.sort(key=lambda entry: [bench for _, bench, _ in BENCHES].index(entry[1]))
    doc = ROOT / args.doc
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(markdown(runs, missing, table, args.command, args.j, state))

    missed = [entry for entry in table if entry[8] == "not met"]
    print(f"{len(table)} figures, {len(missed)} not met; table in {args.doc}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
