# julbar_tune layout: adding the IB_BASE output

## What failed

The base reference output (M34, R12 and the sleep clamp M35) was added to the drawn block. The
first build gave 16 Magic errors of met2.2 at the top heads of the degeneration strips, and LVS
then reported that M35 reached VSS only through the substrate.

## Cause

- The five source tracks over the strip heads were 0.44 um apart. That clears a via1 pad but not
  the larger via2 pad where each mirror source drops onto its track, which came 0.12 um from the
  next track.
- M35 stands 0.6 um from the ring of M31, because a shared ring would put its source strap on top
  of the FOLD contact of M31. Its source is tied to its own ring, and that ring had no metal to VSS.

## Fix

- The head tracks are 0.47 um apart, and the lowest still keeps 1.4 um from C1 (capm.11).
- A metal1 strap joins the ring of M35 to the VSS rail.
- M34 takes four units in the outer rows of the mirror array, which grew from 4 x 8 to 4 x 9, and
  R12 two strips of the degeneration group. The block is 5.72 um wider.
