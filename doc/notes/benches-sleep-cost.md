# Sleep and sleep-entry benches: simulation time

## What failed

With the synthesised julbar_wake simulated as kit-cell transistors, the sleep bench took 1147 CPU
seconds at ff and the sleep-entry bench 484 at ff and 408 at ss (`signoff sim` of each bench alone,
`/usr/bin/time` user time, on the 8-core machine shared with other runs). Together with the other
macro benches this would not fit the CI budget of 180 CPU minutes.

## Cause

- The sleep-entry bench woke the clock path four times, once for each PD phase, and each wake had to
  run the full qualifier count of 66 divided edges (about 245 ns) before PD could rise. Of the
  1.2 us it simulated, about 60 ns were the sleep entries it measures.
- The sleep bench ran 1.7 us asleep to read the supply current 1.4 to 1.7 us after PD. The start-up
  kick of the harness keeps putting a breakpoint every 200 ps after the loop is off, so the sleeping
  macro took about 13 time points every 200 ps, more than the 10 of the awake macro at a 20 ps step
  (scratch run with KLU at ff, below).

## Fix

- Each sleep-entry phase is now a short run of its own (`alterparam`, `reset` and `tran` in a loop).
  The run starts awake with DET high, and the operating point is computed with the qualifier preloaded
  by `.ic` on the master and slave storage nodes of its nine registers (count 61, both synchroniser
  stages set, CLK_OK low). CLK_OK rises on the third divided edge, about 9 ns in, and PD rises at
  14 ns plus a quarter of CLK_DIV8 and a quarter of TANK for each further phase. Every run ends 7 ns
  after PD, and the script checks that CLK_OUT has stopped 6 ns after PD. It also fails a run in which
  CLK_OK starts high or rises before any divided edge, so that a preload that sets CLK_OK itself
  cannot pass. A register renamed by synthesis stops ngspice on the `.ic` lines.
- The sleep bench uses KLU, a 40 ps maximum step, and a supply-current window 0.4 to 0.7 us after PD
  rises, and ends at the end of that window. The current still decays there, so the figure
  reads high (below). The deck now fails when a measure is missing or CLK_OK has not risen before PD.

## Figures

Sleep-entry bench, `signoff sim signoff/julbar.toml sleep_entry -j 1` (schematic clock path, extracted
julbar_pdsw, synthesised logic as transistors):

| Corner | Run | CPU | clock_margin_ps | sleep_order_ps | phases |
|---|---|---|---|---|---|
| ff | four wakes | 484 s | 1184.1 | 1286.8 | 4 |
| ff | preloaded runs | 46 s | 1164.4 | 1288.5 | 4 |
| ss | four wakes | 408 s | 1231.0 | 2558.6 | 4 |
| ss | preloaded runs | 40 s | 1207.6 | 2558.6 | 4 |

The preloaded runs place PD at other quarter phases of CLK_DIV8 than the long run did. A scratch copy
of the ff deck with the first PD rise moved to the long run's phases (0.68, 0.96, 0.24 and 0.52 of
CLK_DIV8) read every CLK_OK fall and SLEEP rise within 1 ps of the long run and every first broken
CLK_OUT half cycle within 3 ps (clock_margin_ps 1182.3, sleep_order_ps 1286.9).

A broken sequence still fails. In scratch copies of the deck with SLEEP wired to PD inside the
logic, clock_margin_ps read -462.8 at ff and -1067.9 at ss, and sleep_order_ps -392.7 and -778.6.
With SLEEP driven by the logic's output buffer straight from PD, which is what synthesis would give
for a SLEEP that ignores CLK_OK, both figures stay positive (815.3 and 961.7 ps at ff, 626.0 and
1947.4 ps at ss), because the buffer takes 1.3 to 2.6 ns to charge the SLEEP load while the clear of
CLK_OK takes 0.3 to 0.6 ns. That logic error is left to the logic bench.

Sleep bench at VTUNE 0.7 V with PD rising at 0.9 us (`signoff sim signoff/julbar.toml sleep -j 1` and scratch copies of its deck, extracted
loop, tune converter and power-down switches, other blocks from their schematics):

| Corner | Deck | CPU | t_ok | sleep_after_ok_ns | idd_ua | Window after PD |
|---|---|---|---|---|---|---|
| ff | before, 20 ps step, to 2.6 us | 1147 s | 0.5701 us | 1.4267 | 0.368 | 1.4 to 1.7 us |
| ff | KLU, 20 ps step, to 1.6 us (scratch) | 555 s | 0.5700 us | 1.4049 | 0.557 | 0.4 to 0.7 us |
| ff | KLU, 40 ps step, to 1.6 us | 412 s | 0.5805 us | 1.4179 | 0.557 | 0.4 to 0.7 us |
| ss | KLU, 20 ps step, to 1.6 us (scratch) | 524 s | 0.8875 us | 2.5037 | 0.240 | 0.4 to 0.7 us |
| ss | KLU, 40 ps step, to 1.6 us | 310 s | 0.8910 us | 2.4996 | 0.240 | 0.4 to 0.7 us |
| tt | KLU, 40 ps step, to 1.6 us | 452 s | 0.7088 us | 1.5741 | 0.199 | 0.4 to 0.7 us |

CLK_OUT and CLK_OK read below 0.1 uV in every sleep window. The 40 ps step moved the supply current by
0.05% at ff and 0.01% at ss and the sequence by 13 and 4 ps against the 20 ps step, and CLK_OK still
rose after 66 divided edges. The CPU times come from a machine shared with up to four other runs, so
they can spread by some 20% from run to run.

In the KLU run at 20 ps at ff, the supply current averaged over 300 ns windows fell from 3.37 uA
0.1 us after PD to 0.94, 0.68 and 0.557 uA at 0.2, 0.3 and 0.4 us, against 0.368 uA at 1.4 us in
the run before. The figure at 0.4 to 0.7 us therefore reads about half as high again as the one at
1.4 to 1.7 us, which is on the safe side of the 2 uA maximum.

At ss CLK_OK rose only 9 ns (40 ps step) or 13 ns (20 ps step) before PD, which rose at 0.9 us.
The sleep bench now wakes at VTUNE 1.2 V, where the loop is strongest, and PD rises at 1.05 us, so
that the bench also gives the wake time and the TANK amplitude error at the top of the tune range
once the tune bench had taken over the slip. At ss that run (`signoff sim` of the sleep bench, 424
CPU seconds) raised CLK_OK at 0.766 us after PD fell, 264 ns before PD rose, and read 0.240 uA in
sleep. The amplitude error is taken as the RMS about the mean over ten whole TANK cycles, because
peaks sampled at a 40 ps step can read 0.3 dB apart; it read 0.099 dB at ss.
