# julbar_loop layout: C_S top plate left open

## What failed

LVS found one net more in the layout than in the schematic: the top plate of C_S was a net of its
own, and CGS lacked one capacitor plate.

## Cause

The metal4 bridge from the C_S top plate ended over the metal3 CGS spine with no via3 between them.

## Fix

A via3 array joins the bridge to the spine.
