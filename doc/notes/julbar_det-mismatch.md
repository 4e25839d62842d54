# julbar_det: threshold spread from mismatch

## What failed

Once the nominal threshold was right, 8 mismatch samples at tt spread it from 131 to 168 mV, sigma 13.7 mV (det bench, schematic).

## Cause

The followers (W 1, L 0.5), their sinks (W 0.5, L 5) and the comparator's pair (W 8, L 1) and loads (W 2, L 1) were small. One mV of offset between DETP and DETR moves the threshold by about 2 mV of amplitude, because the detector output rises by about half the amplitude near the threshold. A one-off run of the comparator alone with 16 mismatch seeds gave an input offset sigma of about 6.7 mV, the larger share.

## Fix

- The followers are W 2 and L 1 and the sinks W 1 and L 8. In weak inversion the larger follower gate still loads TANK by only about 8 fF.
- The comparator pair is W 16 and L 1 and its loads W 4 and L 2 (the same comparator run gave about 3.8 mV).

8 samples at tt now give 130 to 163 mV, sigma 9.5 mV (det bench, schematic). A pair of W 16 and L 2 lowered the offset further but loaded the hold nodes so much that DET had not fallen within the 70 ns that the bench then allowed in 4 of 8 samples, so we kept L 1. The remaining spread is listed as an open point of the block.
