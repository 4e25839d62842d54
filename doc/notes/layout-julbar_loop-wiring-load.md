# julbar_loop layout: wiring load on RES_A and CGS

## What failed

The first extraction put 65 fF directly between RES_A and CGS, in parallel with the resonator and
C_C, and far more capacitance to ground on both nets than the schematic's estimated wire loads
(30 fF on RES_A and 20 fF on CGS).

## Cause

The drains of the tail arrays are RF nodes. The follower tail drains are RES_A, and the I_BASE and
I_TUNE drains are CGS. Their metal2 collecting lines ran side by side in each mirror row, under the
VSS bottom plates of the filter MIMs, and every line crosses the source strips of its row.

## Fix

The drain lines were narrowed to what their current needs (RES_A 1.5 um, CGS 1.2 um, the bias nets
0.5 um), and the VSS source line now runs between the first drain line and the others, so RES_A and
CGS never run side by side. RES_A to CGS fell to 21 fF. The load to ground stays far above the
estimates (see the layout section of the block document), because the arrays sit under the MIM
plane to keep the core small. With the kit's metal2 to metal3 overlap of 86 aF/um2, the plane above
the drain lines accounts for about 60 fF on each net; taking the arrays out from under it would
cost about 6000 um2 of core area.
