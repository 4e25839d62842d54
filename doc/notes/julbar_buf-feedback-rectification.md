# julbar_buf: feedback gate rectified the clock

## What failed

At ss, 1.62 V and -40 C the first cut (one 40 kohm resistor in series with a minimum standard transmission gate on the AMP1 side) held AC_IN about 90 mV below the average of AMP1 while the tank was driven. A 1 um lvt nmos in the gate and a 100 kohm resistor left about 100 mV. AMP1 then crossed the second stage's trip point off-centre, and the second stage's duty cycle fell to 0.33. With the gate replaced by a short, AC_IN and AMP1 had the same average.

## Cause

At the self-bias point (about 0.8 V at ss) neither device of the gate has more than about 0.1 V of overdrive. Its conductance swings strongly with the 1.2 Vpp on AMP1, so the gate passes more charge in one half-cycle than in the other and pumps a DC offset onto AC_IN. A wider standard gate did not help, because the overdrive, not the width, is the problem.

## Fix

- The gate is placed between two equal resistors (R1 and R2, 81 kohm each). The resistors and their end capacitance filter the swing, so the gate sees nearly DC on both sides.
- The gate's nmos is nfet_01v8_lvt (W 1 um), which keeps it on at mid-rail at ss. The pmos stays a minimum standard device because it is off in sleep with VDD across it.

With both changes the averages of AC_IN and AMP1 agree within 2 mV at ss (buf bench, schematic), and the bias point still settles in 10 ns.
