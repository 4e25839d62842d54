# julbar_bias: output current followed the supply

## What failed

IB_DET rose by 27% between VDD 1.5 V and 2.0 V at tt, and the core current by 4.8% (schematic, DC
sweep in a scratch deck, tt corner models). Through the loop's tuning slope this would have used most
of the pushing allowed at tt.

## Cause

The outputs were plain lvt pmos of L 2 um, whose drain voltage followed VDD while the reference
device M4 is a diode. The channel-length modulation of these devices at the low overdrive used here
is large. In the core, M3 and M2 also saw VDD on their drains.

## Fix

- Each output has an lvt cascode whose gate is VCAS, about VDD - 1.2 V, made from the core current.
  The cascode doubles as the sleep switch. Regular-Vt cascodes need more than 1.2 V of VSG and did not
  fit at 1.62 V.
- M2, M3 and M4 have self-cascodes (gate tied to the gate of the device below) of lvt devices with
  low VSG, which fix their drain voltages without a separate bias and start up with the core.

IB_LOOP now moves 5.6%/V at tt between 1.62 V and 1.98 V (same sweep).
