# Tuning span collapses once the common-gate stage limits

## What failed

The plan's span formula predicts about 14 MHz over VTUNE for the chosen C_S and currents. Exploratory transients of the loop alone with ideal bias currents gave 6.3 MHz for an M_CG current of 0.8 to 2.4 mA, and the sign was opposite to the small-signal zero-phase frequency, which rose with current.

## Cause

The amplitude is set by M_CG cutting off for part of each cycle. In steady state its large-signal input conductance settles wherever the loop gain is exactly one, and that value depends on the tank, the follower and C_S but not on the bias current. A larger current buys amplitude, not a lower 1/g, so the first-order term R_rest B/g hardly moves. The span that remains comes from second-order effects (conduction angle, the bias dependence of the CGS node capacitance).

## Fix

We widened the current ratio instead of the current. I_BASE was cut to 0.7 mA, the tune mirror was raised to 20 times ITUNE (0 to 2.0 mA), and the tank damping was raised so that VTUNE 0.2 V still starts. In the same exploratory loop run this gave 10.4 MHz (2161.8, 2154.6 and 2151.3 MHz at ITUNE 0, 50 and 100 uA). The macro figure is the tune bench's. A span that holds 8 MHz at every corner needs a limiting mechanism that leaves M_CG's small-signal conductance in charge, which is the next design step.
