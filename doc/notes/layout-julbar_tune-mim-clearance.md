# julbar_tune layout: wires and vias too close to the MIM capacitors

## What failed

Magic's full rules reported capm.11 (MIM capacitor spacing to unrelated metal3 under 1.34 um) at the edges of C1, and capm.8 with via2.4 (via2 within 0.1 um of the MIM capacitor) where VDD was taken into the bottom plate of C1.

## Cause

The metal3 risers of the mirror sources and of VTUNE passed within 1.2 um and 0.6 um of the C1 capacitor layer, and the bottom plate was contacted by a via2 inside the capacitor outline.

## Fix

C1 moved 0.9 um right and 0.2 um up, so every unrelated metal3 keeps at least 1.4 um from it. The bottom plates of C1 and C3 are contacted through metal3 extensions outside the capacitor layer, and the top plates of C2 and C3 leave on metal4 to a via3 at least 1.34 um from their capacitor edge.
