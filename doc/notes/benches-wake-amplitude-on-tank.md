# Wake amplitude read on a limiting buffer

## What failed

The first wake bench compared the CLK_OUT swing over the 5 ns after CLK_OK with its final swing. The
buffer limits, so the figure read 0.01 to 0.08 dB at every corner while TANK was still 2.4 to 2.8 dB
below its final amplitude. The row could not fail.

## Fix

The wake, tune and mismatch benches compare TANK over the 5 ns after CLK_OK with TANK settled at the
same VTUNE. The CLK_OUT swing is kept as an own figure (clk_out_amp_err_db), and the frequency over
the 20 TANK cycles after CLK_OK against the final frequency is an own row (f_err_ok_mhz). The wake
run stops 400 ns after CLK_OK, and final_drift_db, the TANK change over its last 200 ns, shows that
the final amplitude is settled.

## Shown to fail

One wake run at tt with the qualifying count of julbar_wake cut from 32 to 4 divided cycles (a
scratch copy of the logic, not a CI fault) gave CLK_OK at 0.29 us, amp_err_db 1.94 dB against the
1 dB row, f_err_ok_mhz 2.20 MHz against its 2 MHz row and 21.8% tail error. The same bench with the
full count gave 0.30 dB, 0.36 MHz and 3.5%.
