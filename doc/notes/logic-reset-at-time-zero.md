# julbar_wake: inputs set at time zero leave the RTL unknown

## What failed

The first version of the self-checking testbench gave its inputs initial values in their declarations (pd high, det low). clk_ok and sleep stayed unknown until the first wake, and the bench counted three failures in the asleep state before any input had moved.

## Cause

The registers of julbar_wake clear on the falling edge of clear_n, as asynchronous clears are written in RTL. A declaration initialiser takes effect at time zero before the always blocks wait on that edge, so clear_n is low from the start with no edge and the registers never clear. The kit's dfrtp cells clear on the level of RESET_B, so the synthesised logic does not share the fault, and the macro benches drive PD with a real edge after time zero.

## Fix

The testbench leaves its inputs unset at time zero and applies them 1 ns later. The reset test (benches/logic/julbar_wake_reset_tb.sv) keeps every input unknown until its own first input and counts any unknown clk_ok or sleep after it, which reads 0 over five orders of first inputs (logic bench).
