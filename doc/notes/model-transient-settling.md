# Settling of the model transient under a weak loop

The model bench starts from a 2 ps transistor transient of the loop on the MBVD resonator. A
4.5 mA kick starts the motional branch near the amplitude of the design at tt, and the frequency and
motional current are read from 20 ns to 36 ns. The run is settled when the frequency of the two halves
of that window differs by at most 0.1 MHz and the motional current by at most 2%.

## What failed

- With the IB_LOOP output of julbar_bias drawn as one unit (the planted fault below), the bench stopped
  at tt with "transient not settled: 0.183 MHz between halves". A 140 ns scratch run of the same
  netlist showed the motional current still falling from 3.2 mA at 10 ns to 2.15 mA at 134 ns, with a
  time constant near 50 ns. A loop with little excess gain settles its amplitude slowly.
- At ss the same fault leaves no oscillation. The motional current fell from 0.051 to 0.037 mA
  between the halves while the frequency moved only 0.047 MHz, so a check on frequency alone took
  the ringing of a dead loop as settled. The driven run then found its balance outside the driven
  frequencies.
- With R9 drawn W 1 (a scratch variant), the loop at tt was dying at 0.89 mA, and the model solved
  its balance at -2.45 mA. The power I^2 R_L/2 of a negative current is positive, so the bench printed
  pn_1m_dbc = -113.3 as if it were a figure.

## Fix

- A run that is not settled is repeated once. The second run is kicked at the motional current of
  the first run's second half, and is read from 60 ns to 76 ns. If it is still not settled, the
  bench fails and prints both runs' drift. tran_retries is printed. A clean run settles the first
  time at every corner, so it costs no more than before.
- The motional current must hold within 2% between the halves as well as the frequency.
- The loop balance must lie within 25% of the driven amplitude, for the operating point and for the
  tune slope's +-50 uA solutions. The stages are linear in amplitude from a 2% step only.

## Planted fault

tests/faults/loop_bias_unit.patch draws M37, the IB_LOOP output of julbar_bias, as one unit
(W 10 um) instead of ten, while R9 stays sized for ten. IB_LOOP falls from 104 to 25 uA at tt (scratch
.op of julbar_bias alone into 0.7 V), and VB_CG, the replica's gate voltage at that current, falls
with it. The loop runs with less power, and the noise of the VB_CG replica (X301 of the extracted
loop, mostly flicker) becomes half of S_I at 1 MHz (52% at tt), where it is not among the clean
run's largest terms. We read this as the CGS tails losing their headroom, which the model does not
print directly. The FM term and the flicker corner rise.

`signoff sim signoff/julbar.toml model --corner CORNER` in a copy of the project with the patch applied
and `make netlists` run, VTUNE 0.7 V. These are estimates of the model, with julbar_loop, julbar_tune
and julbar_pdsw from their extracted layouts and julbar_bias from the patched schematic. The clean
runs are from an unpatched copy of the same tree.

| Figure | tt clean | tt fault | ss clean | ss fault | ff clean | ff fault |
|---|---|---|---|---|---|---|
| tran_retries | 0 | 1 | 0 | 1 | 0 | 1 |
| i_model_ma | 4.52 | 2.06 | 2.99 | no oscillation (refused) | 6.22 | 6.12 |
| f_model_mhz | 2151.31 | 2150.35 | 2132.93 | | 2165.24 | 2158.23 |
| f_err_mhz | 0.126 | 0.025 | 0.084 | | 0.072 | 0.028 |
| power_dbm | -0.96 | -9.31 | -3.18 | | 1.15 | -0.46 |
| q_loaded | 13.5 | 18.7 | 9.9 | | 15.8 | 21.4 |
| bias_noise_1m_pa (pA/rtHz) | 209 | 704 | 184 | | 234 | 516 |
| flicker_corner_khz | 201 | 675 | 147 | | 927 | 3452 |
| pn_1m_dbc | -119.50 | -112.93 | -117.03 | | -119.12 | -116.71 |
| CPU seconds | 115 | 185 | 92 | 120 | 113 | 182 |

The fault fails phase_noise_1m at ss, where the bench refuses the run because the loop does not
sustain. No corner gives a figure past -112 dBc/Hz. At tt the fault stays 0.9 dB inside the limit.

The figure does not cross the limit before the loop stops, and no other slip of julbar_bias that we
tried gives a failing figure either. Scratch runs of the model bench, one change each to julbar_bias:

| Slip | IB_LOOP tt / ss / ff (uA) | Result |
|---|---|---|
| M37 drawn W 20 nf 4, as the IB_TUNE output | 42 / 28 / 68 | ss: 1.93 mA, pn_1m -113.21 |
| M37 drawn W 10 with nf left at 20 | 23 / 13 / 41 | tt: 2.86 mA, pn_1m -114.26 |
| R9 drawn W 2, as R10 | 34 / 22 / 54 | ss: dying (0.98 to 0.93 mA in 12 ns after the retry) |
| R9 drawn W 1 | 20 / 13 / 31 | tt: dying at 0.89 mA, ff: pn_1m -117.02 |
| M40 gate on VP, filter bypassed for IB_TUNE | 104 / 67 / 165 | tt: pn_1m -119.06 (S_I 240 against 209 pA/rtHz) |

Near its edge the loop still holds about 2 mA and -113 dBc/Hz (tt with one unit, ss with two), and
the next slip down stops it (ss with R9 at W 2). Noise that julbar_bias adds without moving IB_LOOP
reaches the carrier only through the IB_TUNE sink in julbar_tune, and moved the bias noise at 1 MHz
from 209 to 240 pA/rtHz at tt.

We also gave each device of julbar_tune that sets IB_BASE or ITUNE the minimum length of its
type (0.35 um for pfet_01v8_lvt, 0.5 um for nfet_03v3_nvt). These are scratch runs of the model bench
at VTUNE 0.7 V with the length changed in the schematic netlist and in the reduced extraction of
julbar_tune alone. The layout was not redrawn, so the wiring capacitance is that of the clean layout.

| Slip | pn_1m_dbc tt / ss / ff | i_model_ma tt / ss / ff |
|---|---|---|
| M34, the IB_BASE output, L 0.35 | -121.03 / -120.46 / -121.07 | 11.19 / 7.37 / 13.67 |
| M29, the FOLD source of ITUNE, L 0.35 | -120.24 / -118.02 / not run | 5.15 / 3.43 / not run |
| M30, the ITUNE cascode, L 0.35 | -119.60 / not run / not run | 4.54 / not run / not run |
| M28, the FOLD sink, L 0.5 | -116.95 / -113.89 / -121.78 | 3.52 / 2.29 / 4.47 |
| M4, the reference diode, L 0.35 | no oscillation (refused) / not run / no oscillation (refused) | |

A short output device conducts more at the same gate voltage, and its degeneration resistor holds
the current back only in part. The M_CG tails then get more current and the loop more power, which
outweighs the flicker of the shorter device (with M34 short the flicker corner rose from 201 to
2274 kHz at tt, and the figure still improved by 1.5 dB). A slip that takes current from the tails
(M28, or M4 through every mirror) moves the figure the other way, and again the loop reaches its
edge before the figure reaches the limit.

A slip in the PTF noise filter of julbar_tune leaves the bias currents where they are. We tried C1
drawn 4.5 x 4.5 um (40 fF) instead of 45 x 45 um, R3 with L 100 um instead of 1000 um, and both
together. These are scratch runs of the model bench at VTUNE 0.7 V with the sizes changed in the
schematic netlist and in the reduced extraction of julbar_tune alone (for R3, each of its 25 strips
shortened to 4 um). The layout was not redrawn, so the wiring capacitance is that of the clean layout.
The clean figures are those of the table above.

| Slip | bias_noise_1m_pa tt / ss / ff | pn_1m_dbc tt / ss / ff | CPU seconds tt / ss / ff |
|---|---|---|---|
| none | 209 / 184 / 234 | -119.50 / -117.03 / -119.12 | |
| C1 4.5 x 4.5 um | 243 / 212 / not run | -119.00 / -116.68 / not run | 110 / 102 / |
| R3 L 100 um | 226 / 195 / not run | -119.26 / -116.90 / not run | 111 / 97 / |
| C1 and R3 both | 350 / 301 / 407 | -117.41 / -115.49 / -115.19 | 121 / 104 / 106 |

Every run settled the first time, and i_model_ma stayed at 4.52 (tt), 2.99 (ss) and 6.22 (ff). With
both slips S_I rises by 4.5 dB at tt, 4.3 dB at ss and 4.8 dB at ff, and the thermal noise of R3
itself becomes the largest part of it (47% at tt). The figure stays 3.2 dB inside the limit at ff,
the closest corner. Most of S_I at 1 MHz comes from the loop's own mirror diodes, which no filter in
julbar_tune reaches. In the run with C1 small at tt, the IB_BASE diode (X223 of the extracted loop),
the ITUNE diode (X197) and RFT (X73) still gave 56% of S_I. A slip in this filter therefore does not
move the figure past the limit either.

We then screened slips in the size table of julbar_loop, whose own mirror diodes and RFT give most
of S_I at 1 MHz. Each screen is a scratch run of the model bench at VTUNE 0.7 V with the size
changed in the schematic netlist and in the reduced extraction of julbar_loop, so the wiring
capacitance is that of the clean layout. Several of these slips cannot be drawn. The layout script
stops with an error when a device's finger width or length differs from the rest of its mirror
array, which rules out MDB and MDT at another length or finger width.

| Slip | Corner | pn_1m_dbc | bias_noise_1m_pa | i_model_ma | tune_khz_per_ua | tran_retries | CPU seconds |
|---|---|---|---|---|---|---|---|
| none | ss | -117.03 | 184 | 2.99 | -5.44 | 0 | 88 |
| MDB W 16 nf 2 (two fingers) | ss | -110.89 | 150 | 1.09 | -8.91 | 0 | 102 |
| MDB W 16 nf 2 (two fingers) | tt | -115.33 | 177 | 2.01 | -3.67 | 0 | 100 |
| MDB W 16 nf 2 (two fingers) | ff | -117.99 | 202 | 2.97 | -4.20 | 0 | 90 |
| MDB L 0.15, not drawable | ss | -109.92 | 225 | 1.02 | -9.11 | 0 | 82 |
| MDB L 0.15, not drawable | tt | -106.56 | 213 | 0.61 | -5.10 | 1 | 180 |
| MDB W 0.8, not drawable | ss | -127.28 | 1767 | 8.65 | -0.32 | 1 | 156 |
| MDT W 200 nf 2, not drawable | ss | -114.04 | 126 | 2.43 | -17.86 | 0 | 87 |
| MDT L 0.15, not drawable | ss | -114.84 | 195 | 2.83 | -9.93 | 0 | 84 |
| C_S 28 x 28 um | ss | -115.60 | 184 | 2.65 | -8.04 | 0 | 89 |
| RFT L 100 um | ss | -117.39 | 152 | 2.99 | -5.42 | 0 | 90 |
| CFT 10 x 10 um units | ss | -117.09 | 190 | 3.01 | -5.19 | 0 | 90 |

The loop ran in every screen. A slip that only adds noise at the gate of a tail moves little.
RFT at ten times its length lowers S_I, because the NG_TUNE filter pole falls to about 0.9 MHz and
cuts the diode noise more than the resistor adds. The slips that cross the limit take current from
the loop. MDB drawn as two fingers halves I_BASE and the follower tail. At ss the resonator current
then falls from 2.99 to 1.09 mA and the loop power from -3.2 to -10.9 dBm, so the Leeson part alone
reaches -111.2 dBc/Hz although S_I falls. The same slip leaves tt and ff inside the limit.

tests/faults/loop_base_diode.patch plants this slip in xschem/julbar_loop.sch and in the size table
of layout/julbar_loop.tcl. In a copy of the project with the patch applied, `make` redrew the
loop with no Magic DRC error, matched the core in netgen and rewrote the extraction. The extracted
loop has 337 devices as before. MDB is two fingers of W 8 um with gate and drain on IB_BASE and
source on VSS, the shorted dummy that stood beside the single finger on IB_BASE is gone, and MTB
(27 fingers on CGS) and the follower tail (131 fingers on RES_A) are unchanged. The model bench at
ss on that build, with julbar_loop, julbar_tune and julbar_pdsw from their extracted layouts,
settled on the first run and printed pn_1m_dbc -110.89 (88 CPU seconds), which fails
phase_noise_1m by its figure with the loop oscillating. On the same build tt gave -115.33 and ff
-118.00, both settled on the first run (109 and 99 CPU seconds).
