# Macro benches started from the awake bias

## What failed

Every macro bench began at the operating point with PD high and let the macro sleep for 100 ns
before PD fell. The wake time then depended on how long that sleep lasted. Scratch copies of the
tt wake deck (extracted core, VTUNE 0.7 V, 250 ns after CLK_OK) read:

| Sleep before PD falls | Start | t_ok_us |
|---|---|---|
| 20 ns | operating point as before | 0.436 |
| 100 ns | operating point as before (the benches until now) | 0.582 |
| 600 ns | operating point as before | 0.657 |
| 20 ns | SLEEP held high for the operating point | 0.690 |
| 600 ns | SLEEP held high for the operating point | 0.690 |

So the wake figures in CI read about 0.11 us short at tt against a wake from a long sleep, which is
how the macro is used during link idle.

## Cause

The d_cosim outputs read low until the logic takes its first step, so SLEEP was low at the
operating point and the macro started with its bias and tails on. SLEEP rose a few picoseconds
into the run, and the slow nodes of the sleeping macro (the floating resonator and C_C nodes, the
filter capacitors of the bias and tune lines) had not reached their sleep levels when PD fell.
Giving the sleep bridge an unknown level of VDD changed nothing (0.582 us), so the output is a
defined low and not an unknown.

## Fix

- Every macro deck holds SLEEP at VDD for the operating point with `.ic v(xbench.xdut.sleep)`. The
  operating point is then the settled sleep state, and the run is the same for 20 ns and 600 ns of
  sleep before PD falls.
- PD now falls 20 ns into each run. The tune, slip and push schedules keep their absolute times,
  so their points sit about as far after CLK_OK as before. The nomot bench moved its bump and its
  window 80 ns earlier, 500 ns after PD as before.
- The wake, tune, slip and mismatch figures in the README come from the run that followed this
  change.
