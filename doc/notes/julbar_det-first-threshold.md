# julbar_det: first threshold too high

## What failed

The first detector and comparator did not raise DET on a ramp up to 225 mV peak at tt (det bench, schematic). The detector output crossed the replica at about 185 mV, and the comparator switched only at DETP - DETR = +20 mV.

## Cause

- The comparator's cross-coupled load devices were 1.2 times the diode loads. That made a latch with about 20 mV of hysteresis at the input, worth about 40 mV of TANK amplitude.
- The followers ran at 1 uA with W 1 and L 0.5, which is moderate inversion, and the coupling capacitor of 26 fF passed only 0.83 of the swing to the gate. Together they gave 43 mV of rectified shift at 150 mV peak.
- The detector gate sat VREF/16 below the replica, too large an offset for that shift.

## Fix

- The cross-coupled devices are 0.9 times the diode loads, which keeps the gain and leaves a few millivolts of hysteresis.
- The followers run at 0.5 uA and the coupling capacitor is 167 fF, so 0.9 of the swing reaches the gate and the rectified shift at 150 mV peak is larger.
- The detector gate sits VREF/22 below the replica.

The threshold is now 145.5 mV at tt with VREF = 1.2 V (det bench, schematic).
