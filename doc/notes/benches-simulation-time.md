# Simulation time of the macro benches

## What failed

The first wake bench, with a 5 ps step and a start-up kick that drew a new Gaussian sample every
10 ps, had not reached 1.5 us of simulated time after 13 CPU minutes. It also saved every node and
grew to 3 GB.

## Cause

The kick source puts a breakpoint at every sample, and ngspice shortens the step after each one. A
200 ns test of the macro took 100,000 time points (2 ps each) with the 10 ps kick, 40,000 without it
at a 5 ps step, and 23,000 at a 10 ps step with the kick held for 200 ps.

## Fix

- The kick holds each sample for 200 ps. Its sigma is scaled so that its density at fs matches the
  .noise figure of the loopgain bench (kick_sigma_ua).
- The transient benches run at a 10 ps step. Trapezoidal integration then reads the carrier about
  3 MHz low, which no row compares more tightly than 5 MHz. The model will run its own transient at
  2 ps.
- The sleep bench, which measures no frequency, runs at 20 ps.
- Every macro bench saves only the nodes that its measures read.

## Figures

One timed run of the wake bench at tt (`signoff sim signoff/julbar.toml wake --corner tt`, 3 us at a
10 ps step, about 220 transistors and the d_cosim logic) took 621 CPU seconds, or 207 CPU seconds for
each simulated microsecond. The tune bench (5 us) took about 20 CPU minutes at tt.

The whole CI run (`bash .ci/run` in a fresh clone, with an empty HOME, on the 8-core machine of this
workplace) took 24 min 13 s of wall time and 148 CPU minutes. Most of it is the macro benches at the
three corners, which signoff runs side by side. On a 2-core machine the same run would take about 75
minutes, so the corner and mismatch benches still to come need the same care with their length.

## Second cut

The wake bench now stops 500 ns after CLK_OK (the mismatch samples 150 ns after it), the push bench
runs 1.9 us and the sleep bench enters sleep at 1.2 us, because the loop wakes in 0.3 to 0.5 us once
its tails settle with the bias. The tune bench runs about 3.3 us to its second CLK_OK.

A clean-clone run of `bash .ci/run` with this design was started and stopped after 40 minutes,
before it finished, because the tune bench of that run (then with an out-of-range VTUNE step) had
stopped with a time step too small at ss and was still running at tt and ff after 38 CPU minutes each.
The machine was shared with layout work at the time, and in that run the push bench took 11 minutes
of wall time for 1.9 us. No whole-run wall or CPU figure exists for the second cut yet, so the 30-minute
and 180 CPU-minute budgets are not shown to hold.

## Third cut

The macro benches now simulate the drawn loop, tune converter and power-down switches from their
extracted layouts. Magic's extraction writes a line for every finger (337 transistors in the loop
against 24 in its schematic), so `scripts/merge_parallel.py` merges parallel fingers into one
instance with m and mult before the benches read it. The loopgain bench gives the same figures on
both netlists (1.43963 and 0.72281 at ss). A 0.4 us slice of the tt wake deck took 7.0 to 7.5 CPU
minutes with the extracted blocks and with their schematics alike, on a loaded machine, so the
extraction itself costs little once the fingers are merged. The start-up kick now begins when PD
falls, which cut the sleep before the wake from 67 to 42 CPU seconds in a scratch run at tt.

The clean-clone run of `bash .ci/run` at the commit that brought the extracted core (64-count
qualifier, detector copy in the wake, tune and mismatch benches, 400 ns mismatch runs, slip bench)
took 41 min 46 s of wall time and 268 CPU minutes (`/usr/bin/time`, user time) on the 8-core
machine. Both are over the 30-minute and 180 CPU-minute budgets, and the run is listed as open.
The mismatch runs have since been cut to 250 ns after CLK_OK, and that change has not been timed
in a whole run. The largest parts are the eight mismatch samples, the three tune runs (about 20 CPU
minutes each at tt on an unloaded machine) and the three slip runs.
