# Tune line still charging at CLK_OK at ss, 1.62 V and 85 C with VTUNE 0.2 V

## What failed

The wake_settled bench (`signoff sim signoff/julbar.toml wake_settled --corner ss --at temp=85`,
extracted core, kick from PD falling) read TANK 158.8 mV at CLK_OK against 178.6 mV in the run from
the awake operating point, 1.02 dB under against the 1 dB of wake_settled_amplitude. CLK_OK rose
1.12 us after PD. TANK stopped near 156 mV at 0.85 us and then climbed over microseconds.

## Cause

The tune line. A scratch copy of the wake deck (same corner, 10 ps step, inner lines saved) showed
NG_TUNE at 0.24 V when CLK_OK rose against 0.514 V at the awake operating point, still climbing at
about 0.25 V/us. julbar_pdsw holds the line at VSS in sleep, and after the wake only ITUNE recharges
MDT, CFT and the tune tail gates, about 11 pF. At VTUNE 0.2 V and this corner ITUNE is about 2 uA,
so the tune tail, about 41 uA of the 0.92 mA in M_CG, was missing at CLK_OK. The IB_LOOP and base
lines were within 2.5% of their awake values by then. The loop has its least excess gain at this
corner (motional gain 1.165 in the crossings table), so that share of the current is worth about
1 dB of TANK.

## Attempts

Scratch copies of the same wake deck with a current mirrored from BOOST into ITUNE, added at the bench
level to the extracted julbar_tune, each against 178.5 mV from the awake operating point (TANK peak
over 5 ns from CLK_OK):

| Mirror on BOOST into ITUNE | CLK_OK after PD | TANK at CLK_OK | Error |
|---|---|---|---|
| none | 1.13 us | 158.9 mV | -1.01 dB |
| 20/2 um, 4 fingers, R 2/46 um (one unit current) | 1.08 us | 174.0 mV | -0.22 dB |
| 40/2 um, 8 fingers, R 4/46 um (two unit currents) | 1.01 us | 182.2 mV | +0.18 dB |
| 80/2 um, 16 fingers, R 8/46 um (four unit currents) | 0.96 us | 184.7 mV | +0.30 dB |
| 20/1 um, 4 fingers, R 0.35/4 um (two unit currents, kept) | 1.02 us | 182.0 mV | +0.17 dB |

One unit current charges NG_TUNE only to 0.39 V by the end of the FAST window, so the line still
slews after it. Two units take it to 0.64 V, above its final value, from where MDT pulls it back
within a few hundred nanoseconds, because MDT's current grows exponentially with the excess. Four
units leave it higher still, and TANK reads high at CLK_OK.

## Fix

julbar_tune mirrors a quarter of its replica M9 into ITUNE through M36 and R13 (20/1 um with a
0.35/4 um resistor), about two unit currents while FAST is high. Its gate is BOOST, so it stops with
the replica when FAST falls, and no switch is needed. The device is drawn in julbar_tune's layout,
with its drain on metal4 to the ITUNE output. The wake_settled bench on the extracted core then
reads 0.15 dB (181.5 mV against 178.5 mV, CLK_OK 1.02 us after PD).

The mirror adds about 50 nA of leakage into ITUNE in sleep at ff and 85 C, and delays the
tuneconv bench's settle by up to 5 ns on the extracted block (290 ns at ss against 300 ns).
