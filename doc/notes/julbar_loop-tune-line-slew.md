# TANK short of its final amplitude at CLK_OK at ff with VTUNE 0.2 V

## What failed

wake_amplitude_over_tune read 1.12 dB at ff in the clean-clone CI run (tune bench, first wake at
VTUNE 0.2 V), against 1 dB. The same wake at VTUNE 1.2 V read 0.33 dB, and tt and ss read 0.28 and
0.15 dB.

## Cause

Scratch copies of the ff wake deck at VTUNE 0.2 V, run 900 ns past CLK_OK with the inner lines
saved (schematic, 32-count logic), show two lines still moving when CLK_OK rises:

- The tune line. julbar_pdsw holds ITUNE and NG_TUNE at VSS in sleep, and after the wake the tune
  diode MDT recharges them with ITUNE alone. At VTUNE 0.2 V ITUNE is about 11 uA at ff, and the line
  carries the MTT gates and the NG_TUNE filter capacitor (about 11 pF while FAST shorts RFT), so it
  slews for about 700 ns. At CLK_OK the tune tail was 80% below its final value, and it is still
  about a fifth of the M_CG current there.
- The base line. IB_BASE charges the 21 pF of MTB and MTSF gates with 50 uA and reaches its final
  voltage about 350 ns after FAST ends. The base tail was 1.4% low at CLK_OK at VTUNE 0.2 V and 7%
  low at VTUNE 1.2 V.

At tt the tune converter gives less ITUNE at 0.2 V, so the unsettled tune tail is a smaller part of
the M_CG current, and ss is slower to reach DET in the first place.

## Attempts

Scratch runs of the ff wake deck at VTUNE 0.2 V, schematic:

| Attempt | CLK_OK after PD | TANK error at CLK_OK | base tail at CLK_OK | tune tail at CLK_OK |
|---|---|---|---|---|
| as built, 32 counts | 0.42 us | 1.18 dB | -1.4% | -80% |
| base line at four times the current (M34 and R12 four times wider, MDB 32/2 um, the same tail currents) | 0.25 us | 1.34 dB | 0.1% | -100% |
| 64 counts in julbar_wake, as built otherwise (kept) | 0.53 us | 0.46 dB | 0.0% | -35% |

The stronger base line settles, but the loop then reaches DET sooner and CLK_OK comes earlier while
the tune tail is still slewing, so the error grows. TANK itself rises with a time constant near
130 ns once the tails have settled, which the 32-cycle count (119 ns) did not cover.

## Fix

julbar_wake counts 64 divided cycles (238 ns) instead of 32 before CLK_OK. The wake time grows by
about 120 ns, against a 2 us limit. The base line at four times the current, which would also halve
the base line's noise, is not built because it changes both drawn blocks. The slew of the tune line
at small ITUNE is removed by a precharge current in julbar_tune (note on the tune line precharge).
