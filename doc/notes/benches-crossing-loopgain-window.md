# loopgain bench: zero-phase point outside its window at the ff crossings

## What failed

At ff_1v62_85c (ff transistors, 1.62 V, 85 C) and ff_1v98_m40c (ff transistors, 1.98 V, -40 C), both
with resistors and capacitors low, signoff voided the loopgain run because the measure f_zero found
nothing at VTUNE 0.2 V (`make crossings` on the working tree at commit 9ea100b, schematic). motional_loop_gain has no
figure there, and static_loop_gain was left unjudged by signoff.

## Cause

The bench looks for the motional zero-phase point between 2.12 and 2.18 GHz. With low MIM capacitance
and fast transistors the point at VTUNE 0.2 V moves just above 2.18 GHz. A scratch copy of each run's
deck with the window widened to 2.4 GHz (schematic, same corner) found it:

| Crossing | zero phase at VTUNE 0.2 V | motional gain there | at VTUNE 1.2 V |
|---|---|---|---|
| ff_1v62_85c | 2180.5 MHz | 1.52 | 2176.8 MHz, 1.85 |
| ff_1v98_m40c | 2183.3 MHz | 2.15 | 2179.6 MHz, 2.68 |

Both gains clear the 1.3 of motional_loop_gain, so the start itself is not at risk at these
crossings. The same runs show the static path above its limit, which the note on the static path at
the crossings covers.

## Fix

No bench was changed. The window of f_zero in the loopgain bench could be widened past the
resonator's parallel resonance (about 2207 MHz for the bench model), for example to 2.12 to 2.25 GHz.
