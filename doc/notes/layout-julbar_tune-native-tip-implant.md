# julbar_tune layout: abutted natives broke the tip implant spacing

## What failed

With the native devices (nfet_03v3_nvt) placed on a shared guard ring, Magic's full rules reported 44 markers of hvntm.2 (HVNTM spacing under 0.7 um) between every pair of neighbours.

## Cause

The tip implant HVNTM is grown around each native device and cut back by 0.185 um around the p+ ring. A shared ring leaves the two implant shapes 0.66 um apart, just under the rule.

## Fix

The native rings now stand 0.6 um apart instead of sharing an edge, which puts the implant shapes 1.26 um apart. The native row grew by 3.6 um.
