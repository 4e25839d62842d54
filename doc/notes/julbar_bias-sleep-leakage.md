# julbar_bias: sleep current at the fast corner

## What failed

Twice the sleep current at ff, 1.98 V and 85 C exceeded the 0.2 uA share of the block: 0.17 uA
after the first cut and 1.98 uA after the cascodes were added (schematic, bias bench and a scratch
operating point in sleep).

## Cause

- Logic pmos of L 0.15 um with VSG of 0 leak about 7 nA per um at that corner. One inverter alone
  drew 82 nA.
- The replica node COPY floated to 0.3 V in sleep from the leakage of its lvt copy device, and the
  eight-fold sink M21 then conducted 48 nA.
- The lvt cascodes had their full VDS in sleep because one side was pulled to a rail and the other
  to the opposite rail.

## Fix

Logic pmos are L 0.5 um, COPY is clamped to VSS in sleep, and each cascode node is pulled to the rail
that removes VDS from the lvt device next to it (C3 and C17 to VSS, C2, C4 and C13 to VDD). The
sleep current is now 0.098 uA at ff (bias bench, schematic).
