# julbar_tune: transfer followed the bias current over the corners

## What failed

With the tail and fold currents mirrored from IB_TUNE, ITUNE at mid tune was 52.5 uA at tt, 28.4 uA
at ss and 87.9 uA at ff, and at ss the transfer saturated at 56.8 uA, the tail current (schematic,
DC sweeps in a scratch deck with the corner models and julbar_bias).

## Cause

The beta multiplier's current goes as one over the resistance squared and with mobility, so it
spreads from -40% to +60% over the corners, and a converter whose currents are copies of it spreads
as much.

## Fix

The reference is now the VGS of an nmos diode at low current density (0.68 to 0.70 V over the
corners), and the currents inside the converter are made as that voltage, less a native VGS, over
poly resistors of the same kind as the degeneration. The mid-tune current now spreads -30% and +31%
(tune bench, schematic).
