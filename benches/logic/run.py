#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# The synthesised netlist runs on the kit's functional cell models, with no delays, so that the
# checks made 100 ps after each event hold for it as for the RTL.
DESIGNS = {
    "rtl": [ROOT / "rtl/julbar_wake.sv"],
    "gates": [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v",
              ROOT / "build/wake/orfs/results/sky130hd/julbar_wake/base/1_2_yosys.v"],
}
BENCHES = {
    "julbar_wake_tb": ("failures", "checks"),
    "julbar_wake_reset_tb": ("unknown_outputs", "samples"),
}


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def count(text, name, log):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        fail(f"{log} holds {len(found)} lines of {name}")
    return int(found[0])


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    out.mkdir(parents=True, exist_ok=True)

    figures = {}
    for design, sources in DESIGNS.items():
        for path in sources:
            if not path.is_file():
                fail(f"no {path} (make logic builds the synthesised netlist)")
        for bench, (figure, activity) in BENCHES.items():
            image = out / f"{bench}.{design}.vvp"
            source = ROOT / f"benches/logic/{bench}.sv"
            run(["iverilog", "-g2012", "-DFUNCTIONAL", "-o", str(image), *map(str, sources), str(source)],
                out / f"{bench}.{design}.compile.log")

            # A stopped or unfinished bench prints no count and fails here.
            log = out / f"{bench}.{design}.log"
            text = run(["vvp", "-n", str(image)], log)
            if "$finish called" not in text:
                fail(f"{bench} on the {design} did not reach its end")
            if count(text, activity, log) == 0:
                fail(f"{bench} on the {design} checked nothing")
            value = count(text, figure, log)
            print(f"{figure}_{design} = {value}")
            figures[figure] = figures.get(figure, 0) + value
            for line in text.splitlines():
                if line.startswith(("FAIL", "UNKNOWN")):
                    print(f"{design}: {line}")

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
