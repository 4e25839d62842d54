# julbar_buf: no clock at the slow corner

## What failed

With standard-Vt devices in the self-biased inverter, the buf bench gave a clean CLK_OUT at tt but none at ss, 1.62 V and -40 C (schematic). AMP1 swung only 0.5 Vpp for a 0.3 V peak tank, the second stage never reached the rails and CLK_OUT stayed at VSS.

## Cause

The inverter biases itself where both devices carry the same current. At ss and -40 C the nfet_01v8 threshold is about 0.78 V and the pfet_01v8 threshold about 0.97 V, which add up to more than the 1.62 V supply. Both devices sit in weak inversion, and the stage has too little transconductance for the load at 2.15 GHz.

## Fix

- The first two stages use nfet_01v8_lvt and pfet_01v8_lvt (the lvt pmos needs L 0.35). Their thresholds at the same corner are about 0.72 and 0.60 V, which leaves some overdrive on both sides.
- The second stage uses the same devices and ratio as the first, so it trips at the bias point the first stage sets.
- The first stage was widened to W 1.5/4.5 um and the second to 2/7 um after the wire loads were added. At 0.2 V peak and ss this gives 1560 mVpp and a duty cycle of 0.44 (buf bench, schematic).

The lvt pmos of the second stage leaks about 0.4 uA/um at ff and 85 C when it is off in sleep, which is why that stage has its own hvt header.
