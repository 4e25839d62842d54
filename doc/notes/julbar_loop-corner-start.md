# Loop does not start at the slow corner, and the static path stays above 0.7

## What failed

The first cut did not oscillate at ss (1.62 V, -40 C, passives high) with VTUNE at 0.2 V. The
loopgain bench gave a motional loop gain of 0.94 there, against 1.42 at tt and 1.68 at ff, and the
largest static-path gain was 0.72 to 0.78 at VTUNE 1.2 V at every corner.

## Cause

The base current of M_CG was a mirror of IB_LOOP, the beta multiplier's output, which moves from
64 uA (ss) to 162 uA (ff). The beta multiplier holds gm constant for its own 4 um devices, not for
the 0.15 um M_CG in moderate inversion, so the loop gain followed the current. With IB_LOOP replaced
by an ideal, corner-flat 100 uA in a scratch copy of the loopgain bench, the motional gain at VTUNE
0.2 V was 1.46 (ss), 1.44 (tt) and 1.41 (ff), so a flatter base current is enough for the start.

The static path does not follow the base current. At VTUNE 1.2 V the M_CG current is mostly I_TUNE,
the stage's 1/g is small next to the follower's output resistance and the static path impedance,
and the static gain saturates near 0.75 to 0.79. Its peak lies either near 1.55 GHz (through L0
and C_C) or near 2.6 GHz (through C0), on both sides of the tank.

## Attempts

Each figure is from the schematic: the loopgain bench (small-signal gains) and a loop-only
transient with the bench's loads (frequency span over VTUNE 0.2, 0.7 and 1.2 V), both scratch
copies run at the corner named.

| Attempt | motional gain, ss, 0.2 V | static gain, largest | span ss / tt / ff |
|---|---|---|---|
| first cut | 0.94 | 0.78 (ff) | no start / 11.5 / 8.9 MHz |
| I_BASE 10 x IB_LOOP | 1.19 | 0.78 (ff) | 9.9 / 9.9 / 9.7 MHz, TANK only 0.31 Vpp at ss, 0.2 V |
| L_T 4 nH, tank loaded Q near 4.3, ideal flat 100 uA | 1.16 | 0.65 (ff) | not run |
| the same with I_BASE 14 x IB_LOOP | 1.63 (at 1.2 V; the 0.2 V zero-phase point left the window) | 0.64 (ff) | 4.6 / 2.5 / 5.0 MHz |
| base from the tune block's unit current, 27 x (built) | 1.48 | 0.77 (ff) | 9.1 / 9.4 / 9.5 MHz |

A more selective tank lowers the static gain but detunes with the MIM corner, which costs the start
at ss, and a larger base current removes the amplitude change over tune from which most of the span
comes (see the note on the tuning span). A res_generic_nd resistor in the beta multiplier narrowed
IB_LOOP to 76 to 121 uA but broke the bias's fast settle at ff, so it was not kept.

## Fix

julbar_tune has a unit current (VREF less a native VGS, over poly) that spreads 0.80 to 1.27 of its
tt value, against 0.64 to 1.60 for IB_LOOP. Two more units of it (M34, 37 uA at tt) now feed a base
diode in the loop, and both I_BASE (27 x, 1.0 mA at tt) and the follower tail (131 x, 4.9 mA at
tt) mirror that diode. The start and the span now hold at every corner on the schematic. The static
path gain is still 0.77 at ff, so the static_loop_gain row stays open. Closing it needs a selective
element that does not move with the MIM corner, or a bias that tracks the tank, and is listed.
