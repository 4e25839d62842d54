#!/usr/bin/env python3

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from model import spice, waveform  # noqa: E402

VTUNE = 0.2
CYCLES = 10
SPAN = 6e-9  # holds CYCLES whole cycles near 2.15 GHz

# WAKE
# The wake runs from a settled sleep until a few cycles after CLK_OK, or to the end of the 2 us
# that the specification allows, plus the 20 ns before PD falls.
WAKE_END = 2.1e-6
WAKE_AFTER = 8e-9

# AWAKE REFERENCE
# The loop grows from the kick at the awake operating point in about 0.2 us at ss and 85 C. The
# settled swing is read at the end, and once more 200 ns earlier to show that it has settled.
AWAKE_END = 0.56e-6
AWAKE_LATE = 0.54e-6
AWAKE_EARLY = 0.34e-6


class BenchError(RuntimeError):
    pass


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def first_edge(t, x, level, falling=False):
    """First crossing of level, rising or falling."""
    x = np.asarray(x, dtype=float)
    crossings = waveform.rising_crossings(t, -x if falling else x, -level if falling else level)
    if crossings.size == 0:
        raise BenchError(f"no {'falling' if falling else 'rising'} edge through {level:.3g} V")
    return crossings[0]


def swing(t, tank, start):
    """Fundamental amplitude of TANK over CYCLES whole cycles from the first rising crossing after start."""
    crossings = waveform.whole_cycles(t, tank, start, start + SPAN)
    if crossings.size < CYCLES + 1:
        raise BenchError(f"fewer than {CYCLES} whole TANK cycles after {start:.4g} s")
    f = CYCLES / (crossings[CYCLES] - crossings[0])
    return abs(waveform.fundamental(t, tank, f, crossings[0], CYCLES))


def db(ratio):
    return 20 * math.log10(ratio)


def figures(wake, awake, vdd):
    """Wake time and the TANK amplitude at CLK_OK against the awake reference."""
    t, pd, clk_ok, tank = wake
    t_pd = first_edge(t, pd, vdd / 2, falling=True)
    t_ok = first_edge(t, clk_ok, vdd / 2)
    if t_ok <= t_pd:
        raise BenchError("CLK_OK rose before PD fell")
    at_ok = swing(t, tank, t_ok)

    t_ref, tank_ref = awake
    settled = swing(t_ref, tank_ref, AWAKE_LATE)
    earlier = swing(t_ref, tank_ref, AWAKE_EARLY)
    return {
        "t_ok_us": (t_ok - t_pd) * 1e6,
        "amp_err_db": abs(db(at_ok / settled)),
        "ref_drift_db": abs(db(earlier / settled)),
        "tank_ok_mv": at_ok * 1e3,
        "tank_ref_mv": settled * 1e3,
    }


def main():
    try:
        corner = spice.corner_from_environment()
        folder = Path(corner["SIGNOFF_DIR"])
        vdd = float(corner["SIGNOFF_VDD"])

        # The qualifier's d_cosim names its compiled logic under $ROOT, which only signoff's own
        # decks expand, so these decks include a copy with the path written out.
        cosim = (ROOT / "spice" / "julbar_wake_cosim.spice").read_text()
        (folder / "julbar_wake_cosim.spice").write_text(cosim.replace("$ROOT", str(ROOT)))

        decks = {}
        for name, values in (("awake.sp", {"vtune": VTUNE, "t_end": AWAKE_END}),
                             ("wake.sp", {"vtune": VTUNE, "t_end": WAKE_END, "after": WAKE_AFTER})):
            decks[name] = spice.write_deck(name, folder, corner["SIGNOFF_HEADER"],
                                           corner["SIGNOFF_NETLIST"], values, templates=HERE)

        spice.run_ngspice(decks["awake.sp"], ["awake.txt"])
        t_ref, (tank_ref,) = spice.read_columns(folder / "awake.txt", 1, repeats=True)
        spice.run_ngspice(decks["wake.sp"], ["wake.txt"])
        t, (pd, clk_ok, tank) = spice.read_columns(folder / "wake.txt", 3, repeats=True)

        results = figures((t, pd, clk_ok, tank), (t_ref, tank_ref), vdd)
    except (spice.SimulationError, waveform.WaveformError, BenchError) as error:
        print(f"wake_settled: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        say(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
