#!/usr/bin/env python3

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "julbar_wake"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = LIB_DIR / "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")


def figure(text, name):
    match = re.search(rf"^{name} = (-?[0-9.]+)$", text, re.M)
    if not match:
        fail(f"no {name} in the timing report")
    return float(match.group(1))


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow/run")).resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, JULBAR_ROOT=str(ROOT), WORK_HOME=str(work), NUM_CORES="2")
    env.pop("MAKEFLAGS", None)
    env.pop("MAKELEVEL", None)

    # FLOW
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={work}", "NUM_CORES=2"], out / "flow.log", env)

    results = work / "results/sky130hd" / DESIGN / "base"
    logs = work / "logs/sky130hd" / DESIGN / "base"
    reports = work / "reports/sky130hd" / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.json",
                 reports / "5_route_drc.rpt"):
        if not path.is_file():
            fail(f"the flow left no {path}")

    # TIMING AND ANTENNAS ON THE ROUTED RESULT
    env.update(FLOW_RESULTS=str(results), SLOW_LIB=str(SLOW_LIB), FAST_LIB=str(FAST_LIB))
    report_log = out / "report.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(ROOT / "flow/report.tcl")],
        report_log, env)
    report = report_log.read_text()
    if re.search(r"^\[(ERROR|WARNING) STA", report, re.M):
        fail(f"OpenSTA complained while reading the routed result, see {report_log}")
    slack_slow = min(figure(report, "setup_slow_ns"), figure(report, "hold_slow_ns"))
    slack_fast = min(figure(report, "setup_fast_ns"), figure(report, "hold_fast_ns"))
    antennas = figure(report, "antenna_nets")
    if not re.search(r"Found \d+ pin violations", report):
        fail("no antenna pin count in the report")
    antenna_pins = int(re.search(r"Found (\d+) pin violations", report).group(1))
    limit_lines = [line for line in report.splitlines() if re.search(r"\(VIOLATED\)", line)]

    # ROUTING DRC
    metrics = json.loads((logs / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        fail("no DRC count in the routing metrics")
    drc = int(metrics["detailedroute__route__drc_errors"])
    drc_report = (reports / "5_route_drc.rpt").read_text()
    drc_listed = len(re.findall(r"^\s*violation type", drc_report, re.M | re.I))
    if drc_listed != drc:
        fail(f"the DRC report lists {drc_listed} violations against {drc} in the metrics")

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {int(antennas) + antenna_pins}")
    print(f"limit_violations = {len(limit_lines)}")
    print(f"slack_slow_ns = {slack_slow:.4f}")
    print(f"slack_fast_ns = {slack_fast:.4f}")
    print(f"violations = {drc + int(antennas) + antenna_pins + len(limit_lines)}")


if __name__ == "__main__":
    main()
