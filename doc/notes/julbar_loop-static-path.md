# Loop oscillates through L0 and C0 with a low-Q tank

## What failed

The first loop had a tank of 8 nH with 300 ohm of damping, a loaded tank Q near 2. In an open-loop AC run of the loop alone (ideal bias currents, fbar_static in place of the resonator) the loop gain with the motional branch removed reached 1.02 at a zero-phase point near 1.5 GHz, against 2.14 on the resonator at fs. That loop would have oscillated without its resonator.

## Cause

Below fs the shunt inductor L0 and C0 form an inductive branch. With C_C and the CGS node in series it makes a path whose loss is only a few ohms more than the motional branch at fs. A broad tank still has most of its gain there, and its phase lead at 1.5 GHz is what the static path needs to close the phase condition. Sweeping C_S from 0.3 to 2 pF and C_C from 4 to 16 pF left the static gain between 0.92 and 1.08, so the coupling network is not the lever. Only the tank's selectivity separates the two paths.

## Fix

The tank was raised to a loaded Q near 2.9 (6 nH with about 330 ohm of poly damping) and the M_CG current was set to 0.7 to 2.7 mA. The loopgain bench at tt on the schematic then gives a static gain of 0.58 at VTUNE 0.2 V and 0.74 at 1.2 V, with a motional gain of 1.42 and 2.31. The static row (0.7 at most) is still missed at VTUNE 1.2 V, and a higher tank Q makes the tank phase at fs follow the MIM corner more closely (design review finding 1). This trade is open and is listed in the pending list.
