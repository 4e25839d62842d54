# julbar_pdsw layout: guard rings of unequal height abutted

## What failed

Magic's full rules reported that a layer may not abut or partially overlap between subcells, where the ring of the 2 um inverter nmos touched the 1 um clamps, and n-well spacing (nwell.2a) between the two pmos.

## Cause

Rings of equal height can share an edge. Rings of unequal height overlap only along part of that edge, which the rules forbid. The two pmos were placed 0.6 um apart, each with its own n-well.

## Fix

Only devices of equal height share rings. MIN and MIP stand 0.6 um from the clamps, and an n-well rectangle joins the wells of MCP and MIP. Each script also deletes its own .mag before it starts, because Magic otherwise loads the old cell from build/layout and draws over it.
