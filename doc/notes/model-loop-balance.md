# Model loop balance from driven stage runs

The model finds the oscillation where the stages cancel the motional branch of the resonator. The
motional branch (Rm, Lm, Cm) is replaced by a sinusoidal current source between the resonator's inner
node and RES_B, while Rs, R0, C0, L0 and every real load of the loop stay in the circuit. The
fundamental of the port voltage over the drive current is the impedance Z(f, I) that the stages
present to the motional branch, and the loop balances where Z(f, I) + Zm(f) = 0. The drive amplitude
is the motional current of the transistor transient, and one driven run holds six windows:

| Window | Frequency | Drive | Use |
|---|---|---|---|
| 1 | f_tran | I | settles the run (50 ns) |
| 2, 3 | f_tran -/+ 8 MHz | I | parabola of Z in f |
| 4 | f_tran | I | repeat of window 1, for the drift |
| 5 | f_tran | 1.02 I | dZ/dI |
| 6 | f_tran | I, 100 uA more tail current at CGS | dZ/dI_tail, for the tune slope K |

The model then solves both parts of the balance for f and I, so the amplitude follows the stages
and not the transient. K comes from solving again with the tail current moved by +-50 uA.

## What failed

- The first driven run measured Z(f, I) drifting by about 0.08 ohm every 4 ns for more than 100 ns
  at tt, while the transistor transient's frequency settled within 0.01 MHz after 30 ns. The bias
  and bypass nodes around M_CG settle slowly from the operating point, and at a fixed drive amplitude
  the loop cannot correct its amplitude as the oscillator does.
- A drive 10% above the settled amplitude moved Z from -0.54 - 1.24j to +5.9 - 6.4j ohm at tt. The port
  voltage is a difference of two large swings, so the loop is stiff in amplitude and converts
  amplitude into phase strongly. A 10% step is far outside the linear range.
- ngspice does not expand .param values in the control block, so a noise sweep written as
  `{f_noise}` ran at 0 Hz and stopped the deck.

## Fix

- Window 4 repeats window 1, and the drift between them is removed as a linear ramp in time from
  every window (drive_drift_ohm is printed, and the bench fails above 1 ohm).
- The amplitude step is 2%.
- The bench writes the analysis settings into the deck as numbers.

## Step size

The driven run at 5 ps and at 2 ps (scratch runs at tt, same netlists as the bench) gave impedances
that differ by 0.09 ohm in the real part and 0.075 ohm in the reactance at every window, which is
about 0.08 MHz of frequency. The bench runs the driven stages at 5 ps and the transient at 2 ps.

## Figures

`signoff sim signoff/julbar.toml model --corner CORNER`, VTUNE 0.7 V. julbar_loop, julbar_tune and
julbar_pdsw are their extracted layouts, the other blocks their schematics. The phase noise is an
estimate of the model.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_tran_mhz (transient, 2 ps) | 2151.43 | 2133.01 | 2165.31 |
| tran_retries | 0 | 0 | 0 |
| f_model_mhz | 2151.31 | 2132.92 | 2165.24 |
| f_err_mhz | 0.126 | 0.084 | 0.072 |
| motional current, transient / model (mA) | 4.569 / 4.523 | 3.016 / 2.989 | 6.267 / 6.224 |
| tune_khz_per_ua | -4.20 | -5.44 | -5.69 |
| drive_drift_ohm | 0.31 | 0.26 | 0.19 |
