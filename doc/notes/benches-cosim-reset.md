# The d_cosim logic does not survive a reset

## What failed

The first tune and push benches ran their points one after another in one deck, with alterparam and
reset between them. Every run after the first stopped with "mismatched XSPICE/co-simulator input
counts: 3/0". Putting two macros side by side in one deck failed the same way for the second logic
instance, and two Verilator builds of the logic in one deck crashed ngspice.

## Cause

The Icarus interface of d_cosim holds one simulation per ngspice process. A reset reloads the circuit
but does not bring the co-simulator back, and a second instance finds no ports.

## Fix

Each tune or supply point now shares one transient with the others. The tune bench wakes the macro at
VTUNE 0.2 V, steps VTUNE to 0.7 and 1.2 V while it is awake, then puts it to sleep and wakes it again
at 1.2 V. The push bench steps VDD from 1.62 to 1.98 V while the macro is awake. The tune bench also
shows that CLK_OK stays high while VTUNE moves (clk_ok_hold).
