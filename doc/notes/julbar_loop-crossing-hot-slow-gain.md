# julbar_loop: start margin short at ss, 1.62 V and 85 C on the drawn loop

## What failed

The crossings run on the extracted core (`make crossings` at commit fd21f61) gave a motional loop
gain at VTUNE 0.2 V of 1.165 at the ss_1v62_85c crossing, against the 1.3 of motional_loop_gain.
The same crossing gave 1.390 on the schematic (crossings table at commit d884edc). At the locked ss
corner (1.62 V, -40 C) the extracted loop reads 1.44.

| Crossing | Schematic | Extracted |
|---|---|---|
| ss_1v62_85c | 1.390 | 1.165 |
| ss_low_rc | 1.639 | 1.550 |
| ff_high_rc | 1.750 | 1.609 |

The loop still starts there. The wake bench at the same crossing (VTUNE 0.7 V) raised CLK_OK after
0.67 us with TANK at 781 mVpp, and the gain at VTUNE 1.2 V is 1.86.

## Cause

Mobility falls with temperature, so M_CG and M_SF have the least conductance at ss and 85 C, and
at VTUNE 0.2 V the common-gate current is I_BASE alone. The drawn loop adds 370 fF of wiring on
RES_A and 689 fF on CGS (pending row loop-wiring), which costs about 0.2 of gain at every ss point.
The locked ss corner is cold, where the same devices are faster, so the locked rows do not see the
hot slow case.

## Fix

No circuit was changed. The case is listed in signoff/pending. Shorter RES_A and CGS wiring in the
loop's floorplan would win back most of the 0.2, and a base current with a share that rises with
temperature would hold the stage's conductance at 85 C.
