# julbar_tune: ITUNE saturated below VTUNE 1.2 V at the slow corner

## What failed

The first cut was a native nmos pair with split current tails and a degeneration resistor, with
ITUNE mirrored from a pmos diode on the drain of the VTUNE device. At ss, 1.62 V and -40 C, ITUNE
stopped rising at VTUNE 1.0 V and reached only 65 uA (schematic, DC sweep in a scratch deck).

## Cause

A native device needs its drain at least at its gate voltage to stay in saturation, so the VTUNE
device needs 1.2 V on its drain at full scale. The pmos diode on that drain left only 0.66 V at ss.
An lvt or regular nmos input would fix the top end but cannot conduct at VTUNE 0.2 V, and a pmos
input runs out of headroom at the top for the same reason.

## Fix

The drain of the VTUNE device (M27) goes straight to VDD. The current is taken from the reference
side instead: M28's drain is the folding node, fed by a fixed current (M29) and leaving the
difference to ITUNE through the cascode M30. The converter now reaches 77.7 uA at ss and 95.6 uA at
tt with a near-linear slope (tune bench, schematic).
