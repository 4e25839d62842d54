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

## Fourth cut

The clean-clone run of `bash .ci/run` at commit d884edc passed (SIGNOFF OPEN for julbar, PASS for
julbar_core) in 46 min 56 s of wall time and 282 CPU minutes, with three scratch simulations on the
machine for part of it. The run folders gave each run's wall time, which on a full machine is close
to its CPU time: tune 28 to 32 minutes a corner, sleep 15 to 17, slip 13 to 15, push 10, wake 9,
each mismatch sample 7 to 8, nomot 5 to 6, and every block bench under a minute.

These changes followed, none of which moves a limit or a corner:
- The detector copy had a julbar_bias of its own, 75 transistors beside the macro's 340 or so. It
  now takes its two bias currents from eight replica devices (note on the detector margin). Hand
  runs of the tt wake deck took 493 CPU seconds with the old copy and 302 without any copy, and the
  signoff run with the new copy 396 (all three with trtol 7, see below).
- The tune bench no longer sleeps and wakes again at VTUNE 1.2 V. The slip bench now wakes at 1.2 V
  and gives that wake time and amplitude error before its first step. The tune bench holds each
  point 400 ns before a 100 ns window of 200 carrier cycles and ends at 2.4 us instead of 3.8 us.
- The sleep bench raises PD at 0.9 us and averages the supply current from 1.4 to 1.7 us after it,
  ending at 2.6 us instead of 6.2 us. A scratch copy of the ff deck with PD at 1.2 us read 0.386 uA
  at the same distance from PD and 0.354 uA 4 us after it, so the figure now reads about 9% high.
- The nomot bench reads TANK 250 to 300 ns after its bump and ends at 0.9 us instead of 1.5 us.
- The slip bench holds VDD for 300 ns and the return to 1.2 V for 200 ns, and ends at 2.1 us.
- The wake bench runs 400 ns after CLK_OK instead of 500 ns, and the push bench ends at 1.75 us
  instead of 1.9 us.
- signoff starts its runs in the order of the rows, so the slip rows now come first among the own
  rows. In the run below they had started 16 minutes in, and slip at ff was the last run to end.

Tried and dropped: ngspice lowers trtol from 7 to 1 in a deck that holds XSPICE devices, and
`set xtrtol=7` restores it. That cut the tt wake deck from 563 to 493 CPU seconds with the same
figures (2.6% fewer time points), but the sleep bench then stopped with time-reversal errors from
the Icarus shim of d_cosim, which cannot step back when ngspice rejects a time point.

The clean-clone run at commit 2710af4, with every change above but the last two, passed in
30 min 9 s of wall time and 178.5 CPU minutes of user time (1.8 minutes of system time).

The clean-clone run at commit d3d915a, with all of them, passed (SIGNOFF OPEN for julbar, SIGNOFF
PASS for julbar_core) in 30 min 41 s of wall time and 186 CPU minutes of user time (1.8 minutes of
system time), so both figures are still just over the 30-minute and 180 CPU-minute budgets, and the
CPU time moved by 4% between the two runs. Its runs took 14.5 to 16 minutes for tune, 10 to 12 for
slip, 9 for push, 6.5 to 7.5 for sleep, 5.5 to 6.5 for wake, 5.3 to 6 for each mismatch sample and
3.5 for nomot. The slip runs started 16 to 18 minutes in, behind the eight mismatch samples, whose
row is locked and so comes before every own row, and slip at ff ended last. The run stays listed in
signoff/pending.

A further clean-clone run, at commit 2d098d5 (documents and the crossings script changed since
d3d915a, no bench), passed the same way in 29 min 3 s of wall time and 183 CPU minutes of user time
(1.8 minutes of system time). The wall time is within its budget there, and the CPU time is still
about 2% over.

The detector copy then drew from a copy of VDD inside its own subcircuit instead of a second
supply in each bench, with the same figures (tt wake: 0.581606 us, 10.3432 dB). The clean-clone run
at that commit, a2563b0, passed in 28 min 13 s of wall time and 173 CPU minutes of user time
(1.7 minutes of system time), within both budgets. Across the last three runs of the same benches
the CPU time spread from 173 to 186 minutes, so the budget holds with no margin and stays listed.

## Fifth cut

The model, the logic's flow, the sleep bench on the synthesised logic and the sleep-entry bench
came in with this cut, and the settled-sleep start (note on the benches started from the awake
bias) made every wake 0.1 to 0.3 us longer. These changes made room for them, none of which moves a
limit or a corner:
- Every transient macro deck uses KLU. A 0.35 us slice of the tt mismatch deck took 68.5 CPU
  seconds with KLU and 79.3 with the default solver, with the same iteration count and figures
  (t_ok_us 0.581609 in both full runs).
- The slip bench is gone. Its steps run at the end of the tune bench, which wakes once at VTUNE
  0.2 V and ends at 3.5 us, and the wake at VTUNE 1.2 V is taken in the sleep bench. At ss the two
  benches took 694 and 502 CPU seconds, the merged tune bench 1009.
- The wake bench carries no detector copy, because no row reads its margin at VTUNE 0.7 V (256 CPU
  seconds at tt).
- The mismatch and nomot decks let the truncation error set the step above 10 ps, up to 40 ps,
  because neither reads a frequency. A tt mismatch sample took 205 CPU seconds against 253 and read
  the same wake time (0.8291 against 0.8297 us), amplitude error and margin (5.469 against
  5.473 dB).
- PD falls 20 ns into each run instead of 100 ns, now that the operating point is the settled
  sleep, and the nomot bench ends 80 ns earlier.

The clean-clone run of `bash .ci/run` at commit 32787bf, with all of these, ended with SIGNOFF OPEN
for julbar and SIGNOFF PASS for julbar_core in 24 min 57 s of wall time and 158 CPU minutes of user
time (2.1 minutes of system time), within the 30-minute and 180 CPU-minute budgets. Its longest runs
were the three tune runs (16 to 20 minutes each, started first). Each sleep run took 6 to 8
minutes, the push run 6.6, each mismatch sample 4 to 5.3, each wake run 4, each model run 1.3 to
1.6, the flow 1.2 and each sleep-entry run under 1 (wall time of the run folders). The faults check,
with the planted model fault's reruns, took 269 seconds.

The planted fault loop_base_diode then came in, whose fault copy rebuilds the layout and reruns the
model bench at three corners. The clean-clone run at commit 7514631 passed the same way (three of
the four faults of julbar caught) in 25 min 59 s of wall time and 168 CPU minutes of user time (2.2
minutes of system time), within both budgets.
