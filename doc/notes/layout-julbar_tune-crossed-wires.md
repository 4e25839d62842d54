# julbar_tune layout: crossed wires shorted seven nets

## What failed

The first complete layout was DRC clean, but extraction joined FAST, SLEEP, FAST_B, FAST0, FA, DELAY and SA into one net, and ITUNE, VC and VSS into another.

## Cause

Three wires crossed on the same layer:
- the metal3 riser that took SA from M25 up to R8 ran straight through the metal3 tracks of the fast-settle timer;
- the metal2 riser from the M33 gate to VC crossed the metal2 ITUNE output;
- the via stack that tied the degeneration resistors' ring to the VSS column landed on the VC wire.

## Fix

SA now climbs on metal4 over the timer, the M33 gate takes VC from the metal3 riser above it, and the ring tie reaches the VSS column through metal1. The rule kept since then is metal2 horizontal and metal3 vertical outside the devices, with the timer as the only place where metal3 runs horizontally. A Magic extraction of the flattened layout is run after every routing change, because DRC does not see shorts.
