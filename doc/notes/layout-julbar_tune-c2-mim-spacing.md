# julbar_tune layout: room for a larger C2

## What failed

The fast-settle timer capacitor C2 (DELAY to VSS) may grow from 16 x 16 um to 24 x 24 um. A trial
build of the layout with C2 at 24 x 24 um gave three Magic errors of capm.11 (MIM spacing to
unrelated metal3 under 1.34 um), and the plate also ran over three metal3 risers.

## Cause

C2 sits over the native devices with its lower-left corner fixed, so it grows up and to the right.
The IB_TUNE riser (x = 21 um), the DA riser (x = 36 um) and the VSS riser to the ring of M10
(x = 32.6 um) all crossed or came within 1.34 um of the larger MIM. The old bottom-plate tie also
left a via2 under the MIM.

## Fix

- C2 moves 0.7 um to the right, so that IB_TUNE can climb at x = 16.2 um, left of the MIM, to the
  drain bar of M1 and continue from there.
- DA climbs at x = 44.2 um, right of the largest plate, and the VSS riser starts at y = 77.6 um.
- The bottom plate is tied to the VSS bar in the plate margin between the MIM and the generator's
  via3 column, a place that moves with the size.

The script now takes C2's size from a single variable. At 24 x 24 um it is clean in Magic's full
rules and in the KLayout deck, and the LVS difference is the C2 area alone, as expected while the
schematic still has 16 x 16 um.
