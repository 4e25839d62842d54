# julbar_wake: count carry at the slow corner

## What failed

The first run of the stock OpenROAD flow on julbar_wake (flow/config.mk without ADDER_MAP_FILE, 3.5 ns clock with the 5% derate) closed with a setup slack of -0.52 ns at ss_n40C_1v60 after routing. Three count registers missed, the worst being count[5]. The repair after the clock tree sized and swapped pins but stopped at -0.55 ns.

## Cause

Synthesis mapped the count increment onto the kit's half adders, so the carry rippled through five sky130_fd_sc_hd__ha cells and a mux2_4 before count[5]. At -40 C and 1.60 V each half adder takes about 0.36 ns, and the path from the clock pin was 3.5 ns of logic against a 3.5 ns period.

## Fix

flow/config.mk sets ADDER_MAP_FILE empty, so ABC maps the increment from plain gates and shortens the carry to an and4b and a nand4. The routed logic then meets timing at both corners, with the margins of the flow bench:

| Corner | Setup slack | Hold slack |
|---|---|---|
| ss_n40C_1v60 | 0.27 ns | 0.29 ns |
| ff_n40C_1v95 | 1.50 ns | 0.10 ns |

The same synthesis feeds the sleep benches. It has 25 cells (nine dfrtp_1 registers) and 408 transistors, against 26 cells and 466 transistors with the half adders.
