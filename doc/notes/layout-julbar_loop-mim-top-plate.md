# julbar_loop layout: via4 on a MIM top plate

## What failed

The first filter capacitors joined their top plates with metal5 through via4 placed on each plate.
Magic reported "Can't overlap those layers" and "This layer can't abut or partially overlap between
subcells" on every plate.

## Cause

The top plate of cap_mim_m3_1 is the MIM contact layer (mimcc) with a one-grid rim of metal4. Magic
does not stack via4 on mimcc, in one cell or across the hierarchy, and metal4 painted over the
plate in the parent overlaps the generator's contact.

## Fix

Each top plate is tapped by a metal4 stub that abuts the plate's own metal4 rim at the plate edge
and crosses the plate border into the gap between units, where the bars, via3 and via4 sit. Note
that the generator always draws the bottom plate contact (a metal4 strip over via3) on the right
of each unit, so the stubs leave on the other sides, and units of C_C and C_T are flipped where
that side must stay free.
