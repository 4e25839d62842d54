# Loop tails still settling when CLK_OK rises

## What failed

In the first cut the mirror-gate lines NG_LOOP and NG_TUNE were filtered by about 18 kOhm, and the
lines also carry about 17 pF of tail gates, so they settled over several hundred nanoseconds. NG_LOOP
was still rising by 20 to 100 mV after CLK_OK, and TANK was 2.4 to 2.8 dB below its final amplitude
when CLK_OK rose. The wake bench did not see it because it compared CLK_OUT, the output of a
limiting buffer.

## Cause

The filter was sized for bias noise at 1 MHz without counting the tail gates, and nothing shorted it
during the wake. With the amplitude error moved onto TANK, the wake bench at tt gave 1.20 dB.

## Fix

- MFL and MFT short the two filters while julbar_tune's FAST window is high (about 180 ns at tt
  after SLEEP falls), and the filter resistors were cut from about 18 kOhm to about 4.5 kOhm, so the
  lines follow their diodes within about 100 ns. The IB_LOOP noise row on the bias is unchanged.
- A longer window (the timer capacitor at 24 x 24 um) was tried and dropped: with the filters shorted
  while the carrier grows, the tails read 7.8% off at CLK_OK at tt.
- The wake bench now measures the amplitude error on TANK, and the tail currents at CLK_OK through
  replica devices on the mirror lines, averaged over 5 ns because the lines carry carrier ripple.

Figures, wake bench on the schematic (`signoff sim signoff/julbar.toml wake --corner C`), before and
after the filter change, with the FAST switches in both:

| Corner | TANK error at CLK_OK, 18 kOhm | 4.5 kOhm |
|---|---|---|
| tt | 1.20 dB | 0.22 dB |
| ss | 2.04 dB | 0.27 dB |
| ff | 0.78 dB | 0.17 dB |

The base line fed from julbar_tune's unit current (see the note on the corner start) still sits 1.6 to
4.9% from its final value when CLK_OK rises, because the unit line of julbar_tune relaxes through its
42 kHz filter after its own fast-settle window. The own row on tail settling (2%) is therefore open.
