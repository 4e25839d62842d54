# julbar_loop layout: odd finger counts in the tail mirrors

## What failed

The first tail arrays were built from finger pairs that share their drain, which needs an even nf.
The schematic then moved the follower tail and I_BASE to a base diode of one finger (MTSF 131
fingers, MTB 27, MDB 1), which the pair layout could not draw.

## Cause

In a row of shared diffusion every drain region lies between two fingers, and both must belong to
the same device. A device with an odd finger count therefore needs one finger whose drain is the
end of a diffusion. A dummy beyond that drain does not help unless LVS drops it: we tried it, and a
dummy with its gate on VSS and both diffusions on the drain net stays in the netlist as an extra
transistor, while a dummy with gate and both diffusions on the drain net is dropped as shorted.

## Fix

Each mirror row is now two half-rows mirrored about a centre gap. A device with an odd nf places
its last finger at an inner half-row end, with the drain on the end diffusion and a dummy beyond it
whose gate and diffusions are all on that drain. MDB takes the inner end nearest the array centre,
so the base diode still sits at the centroid of MTSF and MTB.
