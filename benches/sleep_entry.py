#!/usr/bin/env python3
"""Read the sleep-entry runs and print the order of CLK_OK, SLEEP and the last CLK_OUT cycles."""

import os
import sys
from pathlib import Path

import numpy as np

PHASES = 4
F0 = 2.15e9
HALF = 0.5 / F0
SHORT = 0.8 * HALF   # a half cycle shorter than this is a runt
LONG = 1.25 * HALF   # a half cycle longer than this means the clock stopped
WINDOW = 6e-9        # CLK_OUT must have stopped this long after PD rises


def fail(message):
    print(f"sleep_entry: {message}", file=sys.stderr)
    sys.exit(1)


def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(edges, start):
    later = edges[edges > start]
    return later[0] if len(later) else None


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    half = vdd / 2

    awake = 0
    clock_margins = []
    order_margins = []
    for number in range(PHASES):
        data_file = run / f"sleep_entry_{number}.txt"
        if not data_file.is_file():
            fail(f"no {data_file}")
        data = np.loadtxt(data_file, skiprows=1)
        time, pd, clk_ok, sleep, clk_out, clk_div8 = data.T

        pd_rises = crossings(time, pd, half, True)
        if len(pd_rises) != 1:
            fail(f"phase {number}: {len(pd_rises)} PD rises in the run, not one")
        t_pd = pd_rises[0]
        ok_rises = crossings(time, clk_ok, half, True)
        ok_falls = crossings(time, clk_ok, half, False)
        sleep_rises = crossings(time, sleep, half, True)
        div_rises = crossings(time, clk_div8, half, True)
        out_edges = np.sort(np.concatenate([crossings(time, clk_out, half, True),
                                            crossings(time, clk_out, half, False)]))

        # The preload must leave CLK_OK to the qualifier, which sets it on a divided edge.
        if clk_ok[0] > 0.1 * vdd:
            fail(f"phase {number}: CLK_OK is high at the start of the run")
        if len(ok_rises) and not np.any(div_rises < ok_rises[0]):
            fail(f"phase {number}: CLK_OK rose before any divided edge")

        # CLK_OK must be high when PD rises, or this phase proves nothing.
        if np.interp(t_pd, time, clk_ok) < 0.9 * vdd:
            print(f"phase {number}: CLK_OK is low when PD rises")
            continue
        awake += 1
        # A SLEEP that leads PD is looked for too, since that is the order being checked.
        t_ok = first_after(ok_falls, t_pd)
        t_sleep = first_after(sleep_rises, t_pd - 5e-9)
        if t_ok is None or t_sleep is None:
            fail(f"phase {number}: CLK_OK or SLEEP did not move after PD rose")

        # The first half cycle of CLK_OUT that is cut short or never ends. Every half cycle
        # that starts while CLK_OK is high must be whole.
        window_end = t_pd + WINDOW
        if time[-1] < window_end:
            fail(f"phase {number}: the run ends {(window_end - time[-1]) * 1e9:.2f} ns before the window")
        edges = out_edges[(out_edges > t_pd - 5e-9) & (out_edges < window_end)]
        if len(edges) < 4:
            fail(f"phase {number}: CLK_OUT was not running before PD rose")
        if window_end - edges[-1] < LONG:
            fail(f"phase {number}: CLK_OUT did not stop")
        broken = edges[-1]
        for start, end in zip(edges[:-1], edges[1:]):
            if end - start < SHORT or end - start > LONG:
                broken = start
                break
        last_div = div_rises[div_rises < t_pd]
        phase = ((t_pd - last_div[-1]) * F0 / 8) if len(last_div) else float("nan")

        clock_margins.append(broken - t_ok)
        order_margins.append(t_sleep - t_ok)
        print(f"phase {number}: PD at {t_pd * 1e9:.3f} ns, {phase:.2f} of CLK_DIV8, "
              f"CLK_OK falls {(t_ok - t_pd) * 1e12:.0f} ps later, SLEEP {(t_sleep - t_pd) * 1e12:.0f} ps, "
              f"first broken CLK_OUT half cycle {(broken - t_pd) * 1e12:.0f} ps")

    print(f"phases = {awake}")
    if not clock_margins:
        fail("CLK_OK was high at none of the PD rises")
    print(f"clock_margin_ps = {min(clock_margins) * 1e12:.1f}")
    print(f"sleep_order_ps = {min(order_margins) * 1e12:.1f}")


if __name__ == "__main__":
    main()
