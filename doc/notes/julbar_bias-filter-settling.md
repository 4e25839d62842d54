# julbar_bias: output filter too slow to settle after sleep

## What failed

The first cut put a transmission gate across the filter resistor R5 for a timed window after SLEEP
fell. IB_LOOP took 2.5 us at tt and 2.9 us at ss to reach 90% of its final value (schematic,
transient in a scratch deck with the corner models, nominal resistors).

## Cause

In sleep VPF sits at VDD, and awake it sits about 1 V lower. C1 (4 pF) and the output gates (about
2 pF more) must lose some 6 pC, and the only current that can remove it through the switch is the
core's 10 uA. The window closed before VPF arrived, and R5 with C1 (3.7 us) did the rest.

A first booster that shared the core node (an 8x diode and sink switched onto VP) moved the core's
own equilibrium, because a small ratio error between the booster's diode and sink acts as a pmos
ratio error inside the beta multiplier.

## Fix

The booster now acts on VPF only. M13 and M55 form an 8x replica of M4 and its cascode on node BOOST,
M21 sinks eight copies of the core current from BOOST (mirrored through M17 and M18, not from VN, so
that switching it does not kick the core), and a transmission gate ties BOOST to VPF during the
window. The window starts when START falls, so the timer does not run while the core is still off.
IB_LOOP now settles within 2% in 90 ns at tt, 165 ns at ss and 59 ns at ff (bias bench, schematic).
