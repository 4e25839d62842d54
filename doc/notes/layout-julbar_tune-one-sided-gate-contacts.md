# julbar_tune layout: one-sided gate contacts move the fingers

## What failed

Gate vias of devices drawn with `topc 0` or `botc 0` landed 0.155 um off their contacts, and metal1 came within 0.12 um of the diffusion stripes. Unused gate contacts of small devices (W 0.42 to 2 um, L 0.15 and 0.5 um) also broke the metal1 minimum area (met1.6).

## Cause

When the generator drops the gate contacts on one side, it shortens the guard ring by 0.31 um but keeps the fingers where they were, so the fingers are no longer centred in the ring. A lone gate contact of a short device is a metal1 pad of about 0.07 um2, under the 0.083 um2 minimum.

## Fix

The device helper works out the offset from the ring height that the generator reports, and places stripes and gate contacts from the finger centre. Every device whose gate is wired on one side only is drawn without the contacts on the other side. Gate vias of single-finger devices sit 0.12 um above the contact so that the via pad clears the stripes.
