# julbar_pdsw: clamps too slow at ss and 85 C

## What failed

At the ss_1v62_85c crossing (ss transistors, 1.62 V, 85 C, resistors and capacitors high) the pdsw
bench gave clamp_ns 100.35 against the 100 ns of pdsw_clamp_time (`make crossings` on the working tree at commit 9ea100b,
schematic). The same run gave 73.6 ns at the locked ss corner (1.62 V, -40 C), which stands in for
ss_low_rc, and between 41 and 69 ns at the ff crossings.

| Crossing | clamp_ns | clamp_mv |
|---|---|---|
| ss_1v62_85c | 100.35 | 55.0 |
| ss (1.62 V, -40 C) | 73.6 | 41.3 |
| ff_1v62_85c | 68.9 | 41.5 |

## Cause

The last nodes to arrive are NG_LOOP and NG_TUNE, which both cross 100 mV 100.3 ns after SLEEP. Their
clamps (MCL and MCT, W 1 um, L 0.15 um) discharge the bench's 20 pF mirror gate and also sink the
current that the diode node pushes through the 18 kOhm filter resistor. At ss and 85 C the clamp's
on-resistance is highest, so the gate settles at 55 mV instead of about 40 mV, and the approach to
100 mV is both slower and closer to the final level. The row itself is judged on the extracted
switches in the core configuration, which this target does not run.

## Fix

No circuit was changed. Doubling the width of MCL and MCT would roughly halve the on-resistance and
both the time and the final level.

## On the extracted core

`make crossings` at commit fd21f61 ran the pdsw bench on the extracted switches, as the core
configuration does. clamp_ns reads 90.3 ns at ss_1v62_85c and 34.7 to 65.6 ns at the other
crossings, so the row holds at every crossing. The bench's loads no longer match the drawn loop's
mirror filters (about 5.2 kOhm at tt for their res_high_po of 0.69 by 10 um in a scratch operating
point, instead of 18 kOhm, and 8 pF of MIM plus the tail gates instead of 20 pF), and the bench
keeps the diode current on while the bias stops in sleep. That bench is listed in signoff/pending
for renewal.
