# julbar_cmp: input pair headroom

## What failed

The first comparator used pfet_01v8 for the input pair, the tail and the bias diode. In the det bench at tt (first netlist, schematic level) the pmos bias diode sat at 0.40 V for 10 uA and the pair's common source at 1.60 V with the inputs at 0.44 V, which leaves no room for the tail at 1.62 V.

## Cause

The kit's pfet_01v8 needs about 1.4 V of source-gate voltage for 10 uA at W 4 and L 2, because its threshold is near 1 V. The detector outputs sit at 0.45 to 0.56 V, so the pair's source would need to be near 1.9 V.

## Fix

The pair, the tail and the bias diode are pfet_01v8_lvt, which needs 0.9 V for the same current. The pair is W 16 and L 1, in weak inversion. With DETR at 0.47 V at ss, 1.62 V and -40 C, the tail keeps enough headroom for VREF up to 1.3 V (det bench, schematic).
