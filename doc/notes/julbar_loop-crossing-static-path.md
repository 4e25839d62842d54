# julbar_loop: static path oscillates at ff, 1.98 V and -40 C

## What failed

static_loop_gain (0.7 at most) is already open at the locked corners. At the crossings the loopgain
bench gave these largest real parts of the open-loop gain with the motional branch removed
(`make crossings` on the working tree at commit 9ea100b, schematic).

| Crossing | VTUNE 0.2 V | VTUNE 1.2 V | Peak at 1.2 V |
|---|---|---|---|
| ss_1v62_85c | 0.557 | 0.683 | 1.52 GHz |
| ff_1v62_85c | 0.650 | 0.775 | 2.78 GHz |
| ff_1v98_m40c | 0.951 | 1.169 | 2.90 GHz |
| ss_low_rc | 0.690 | 0.890 | 2.80 GHz |
| ff_high_rc | 0.632 | 0.745 | 1.54 GHz |

signoff voided the ff_1v62_85c and ff_1v98_m40c runs for another reason (see the note on the
loopgain window at the crossings), so their figures are read from the run logs.

At ff_1v98_m40c the static gain passes 1. A scratch copy of that run's deck (schematic, same corner)
found the phase of the static loop crossing zero at 2.855 GHz with a real part of 1.16 at VTUNE
1.2 V, and at 2.750 GHz with 0.93 at VTUNE 0.2 V. The nomot bench at the same crossing
(`signoff sim signoff/julbar.toml nomot --corner ff --at vdd=1.98 --at temp=-40 --schematic`,
VTUNE 1.2 V) then oscillated without the motional branch, with TANK at 1289 mVpp, DET at 1.98 V and
CLK_OK high. Both no_motional_oscillation (10 mVpp at most) and no_motional_detect (0.2 V at most)
fail there, so the macro can start and qualify a clock on the static path alone.

## Cause

With low resistors and capacitors the static path peaks above the tank, near 2.8 to 2.9 GHz, and
there its gain is larger than at the 1.5 GHz peak that the high passives give. Fast transistors at
-40 C and 1.98 V add the most stage gain, so the peak passes 1 there. As at the locked corners, the
gain is highest at VTUNE 1.2 V, where most of the common-gate current is ITUNE. The bench model's C0
is an ideal capacitor, so only the on-chip passives and transistors move between these runs.

## Fix

No circuit was changed. The static path needs less gain above the tank at ff and low temperature,
for example a series element that rolls the follower off above 2.5 GHz, or a tank whose selectivity
does not move with the MIM corner. The nomot bench is not part of this target, and is worth running
at ff_1v98_m40c after any change.

## On the extracted core

`make crossings` at commit fd21f61 ran the same cases on the drawn loop, with the nomot bench added
at every crossing. The static path gain (VTUNE 1.2 V) is 1.163 at ff_1v98_m40c, 0.806 at ss_low_rc,
0.743 at ff_high_rc, 0.7003 at ff_1v62_85c and 0.678 at ss_1v62_85c. The nomot bench oscillates at
ff_1v98_m40c (TANK 859 mVpp, DET at 1.98 V) and stays below 5 mVpp at the four other crossings.
