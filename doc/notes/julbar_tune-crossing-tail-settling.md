# julbar_tune: loop tails not settled at CLK_OK at the crossings

## What failed

The wake bench misses wake_tails_settled (2% from final when CLK_OK rises) at all five crossings, as
it does at the locked corners, where the row is already open (`make crossings` on the working tree at commit 9ea100b,
schematic, VTUNE 0.7 V).

| Crossing | loop line (%) | tune line (%) | base line (%) | tail_err_pct |
|---|---|---|---|---|
| ss_1v62_85c | 0.19 | 2.47 | 3.42 | 3.42 |
| ff_1v62_85c | 0.40 | 0.66 | 4.31 | 4.31 |
| ff_1v98_m40c | 1.03 | 2.42 | 3.28 | 3.28 |
| ss_low_rc | 0.30 | 2.37 | 1.73 | 2.37 |
| ff_high_rc | 0.48 | 0.92 | 5.84 | 5.84 |

## Cause

The base line mirrors julbar_tune's unit current, and the tune line is made from the same unit. As
at the locked corners, the unit line is not yet at its final level when the fast-settle window
(R6 and C2) closes, and it relaxes through R3 and C1, the 42 kHz noise filter. That time constant
scales with the resistor and capacitor corners. The base-line error is larger with high passives
at both process corners (ss 3.42% against 1.73%, ff 5.84% against 3.28 to 4.31%), and the worst
figure at the crossings is above the 4.9% listed for the locked ff corner. These figures come from
the wake run alone, and the unit line itself was not probed here.

## Fix

No circuit was changed. The fast-settle replica would have to leave PTF closer to its final level,
or the window would have to last until CLK_OK rises.

## With the 64-count qualifier on the extracted core

`make crossings` at commit fd21f61 (64-count logic, extracted loop, tune converter and power-down
switches) gave wake_tails_settled 0.22% at ss_1v62_85c, 0.37% at ff_1v62_85c, 0.99% at
ff_1v98_m40c, 0.29% at ss_low_rc and 0.56% at ff_high_rc, all within 2%. The longer count gives the
tails time to settle before CLK_OK rises, so the row holds at every crossing without a circuit change.
