# julbar_tune

julbar_tune turns VTUNE into ITUNE, a current sourced out of a pmos into the loop's nmos diode. The
loop mirrors ITUNE about 24 times into the common-gate stage, so the converter is built for a stable
slope, a clean zero at VTUNE 0.2 V and low output noise.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | |
| VTUNE | in | 0.2 to 1.2 V, 0.7 V at mid tune; 0 V to VDD does no harm |
| IB_TUNE | in | 20 uA from julbar_bias into the nmos diode M1 |
| SLEEP, SLEEP_B | in | sleep control and its complement |
| ITUNE | out | about 0 uA at 0.2 V, 50 uA at 0.7 V, 100 uA at 1.2 V at tt, and about 37 uA more while FAST is high |
| IB_BASE | out | two unit currents, 37 uA at tt, the loop's base reference |
| FAST | out | high during the fast-settle window after SLEEP falls, also used by the loop |

## Design

IB_TUNE runs into M1, an nmos diode at a low current density, whose VGS (0.68 to 0.70 V over the
corners) is the internal reference VREF. VREF drives three native nmos (nfet_03v3_nvt) that
work as source followers.

- M2 with R1 (27.5 kOhm) makes the unit current, (VREF - VGS)/R1 or about 18 uA at tt. M4 carries it
  and, through the filter R3 and C1, sets the gate PTF of the output source M29 (six units) and of
  M22, which feeds the tail line NX.
- M27 follows VTUNE and M28 follows VREF. R8 (5.6 kOhm) between their sources carries
  (VTUNE - VREF)/R8, and R9 (7.7 kOhm) is the only tail of M28. M25 is a current tail for M27 and
  only keeps it conducting at VTUNE 0.2 V.
- The drain of M27 goes straight to VDD, and the drain of M28 is the folding node FOLD. M29 sources
  120 uA into FOLD, M28 takes its share and the cascode M30 passes the rest to ITUNE.

So ITUNE = I(M29) - VREF'/R9 - (VREF' - VTUNE')/R8, where the primes are the native source voltages.
Every term is a voltage over the same poly, so the slope is 1/R8 less the native VGS change, and the
zero and the mid current move with the resistor corner rather than with the bias current. M27 needs
no drain headroom, which is what lets the input reach 1.2 V at VDD 1.62 V (a first cut that took
ITUNE from the drain of the input device could not, see the note on input headroom).

M33 and R11 bias the cascode gate VC at about VDD - 1.3 V, so FOLD sits 0.5 V (ss) to 0.8 V (ff)
below VDD and M29 and M30 both stay in saturation. C3 filters VC.

## Noise filter and fast settle

R3 (0.93 MOhm) and C1 (4 pF) filter the unit line at 42 kHz, so the noise of M2, R1, M4 and R2 does
not reach M29. During a window after SLEEP falls (R6 and C2, about 180 ns at tt), an 8x replica of the
unit branch (M7, M8, R4, M9, R5) drives PTF through a transmission gate, with 150 uA to slew C1 and
the gate of M29. M3, in the source of M2, matches the replica's switch M8.

## Tune line precharge

ITUNE feeds the loop's tune diode MDT, whose gate line carries the filter capacitor CFT and the gates
of the tune tail, about 11 pF in all, and julbar_pdsw holds that line at VSS in sleep. At VTUNE 0.2 V
ITUNE is only a few microamperes, so after a wake it would take microseconds to charge the line, and
the tune tail would still be missing from the M_CG current when CLK_OK rises. M36 with R13 mirrors a
quarter of the replica M9 into ITUNE, two unit currents (about 37 uA at tt), and so charges the line
within the window. Its gate is BOOST, so it conducts only while the replica runs: when FAST falls, M8
opens, BOOST rises towards VDD through M9 and M36 turns off. The line then sits above its final
voltage and falls back through MDT, whose current grows exponentially with the excess, which is much
faster than ITUNE alone could charge it. M36 is a 1 um device because it needs no matching or low
noise, and R13 (11.4 squares) gives it the degeneration of M9 scaled by four.

## Sleep

In sleep M26 opens the drain of M27, M3 and M8 open the native branches, PT, PTF and BOOST go to VDD,
and NX, FOLD and DELAY go to VSS. A native nmos conducts at VGS of 0, so every native has either an
open source or no VDS in sleep.

## Results

Schematic, benches/tuneconv.sp (julbar_bias for IB_TUNE, VTUNE through 10 kOhm, a W 20 um L 2 um
nmos diode on ITUNE) by `signoff sim signoff/julbar_core.toml tuneconv --corner C --schematic`. settle_ns is SLEEP falling to ITUNE within 5% at VTUNE 0.7 V, so it also holds the
precharge current, which stops with the window. itune_noise_pa is the ITUNE current noise at 1 MHz
from .noise at VTUNE 0.7 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| itune_low_ua (0.2 V) | 1.17 | 0.00 | 9.78 |
| itune_mid_ua (0.7 V) | 48.5 | 34.0 | 63.9 |
| itune_high_ua (1.2 V) | 95.6 | 77.7 | 116.8 |
| slope, uA/V | 94.4 | 77.7 | 107.0 |
| bow at mid tune, uA | 0.13 | -4.9 | 0.61 |
| settle_ns | 185 | 236 | 149 |
| idd_ua at 0.7 V, ITUNE included | 276 | 217 | 350 |
| idd_sleep_ua | 0.0005 | 0.00003 | 0.117 |
| itune_noise_pa | 4.56 | 3.87 | 5.35 |

At ss the zero moves up to about 0.35 V, which is where the bow comes from. Crossings, same bench
with `--at`: ss at 85 C gave 1.6, 40.9 and 79.9 uA with settle_ns 254, ff at 1.62 V gave 7.4, 58.9
and 109.8 uA (156 ns), ff at -40 C gave 0.0, 56.5 and 114.9 uA (133 ns). At ff and 85 C M36 leaks
about 50 nA into ITUNE in sleep, about 40% of idd_sleep_ua there.

VTUNE from 0 to VDD, scratch DC sweep on the schematic: ITUNE is monotonic and saturates near 110 uA
at tt, and VTUNE draws no current. The output holds its current within 2% up to 1.0 V at ss.

## Open points

- ITUNE noise is 4.6 pA/rtHz at tt against about 3.3 pA/rtHz for -128 dBc/Hz through the loop. The
  largest terms are the thermal noise of M1 (VREF) into M28, R10 and M29, then R3 and the pair
  resistors.
- Mid-tune current spreads -30% and +31% over the corners, mostly through the poly sheet resistance
  and the native VGS.

## Layout

The block is drawn by a Magic Tcl script with the PDK's device generators, and julbar_pdsw by a
second one (`make layout`). The outline is 107.5 x 101.5 um (10913 um2) for julbar_tune and
7.5 x 12.0 um (90 um2) for julbar_pdsw. The MIM capacitors lie over other devices: C1 over the
degeneration strips, C2 over the native row and C3 over R3 and R6. The site of C2 is kept clear
for 24 x 24 um, and a trial build at that size is clean in both DRC decks.

![julbar_tune layout](../img/julbar_tune_layout.png)

The mirror and pair devices are matched as follows:
- M4, M22, M34, M29 and M9 are two-finger units of 5/2 um (2, 2, 4, 12 and 16 of them) in a
  4 x 9 array with a point-symmetric pattern, so each device has its centroid at the array centre.
  Every unit has the same guard ring, which stands in for dummies.
- R2, R5, R7, R12 and R10 are unit strips of 2/46 um (1, 8, 1, 2 and 6), interleaved with a common
  centroid.
- M2 stands between the two four-finger halves of M7, and R1 between the eight unit strips of R4.
- M27 and M28 are split into two-finger halves in the order M27 M28 M28 M27.

M36 and R13 need no matching and stand apart, right of M1 and under the mirror array. M36's ring
joins the array's rings at VDD, its gate takes BOOST from the BOOST line, and its drain reaches the
ITUNE output on metal4, along a track 2 um above C1 and down past R8. R13 is two 0.35/2 um strips in
series.

The ports are labelled on metal at the block edge.

| Port | Layer | Edge |
|---|---|---|
| VDD | metal2 rail | top |
| IB_TUNE | metal3 | top |
| VSS | metal2 rail | bottom |
| VTUNE, SLEEP, SLEEP_B | metal3 | bottom |
| ITUNE, IB_BASE | metal2 | right |
| FAST | metal3 | right |

## Extracted results

`signoff run signoff/julbar_core.toml` passes the DRC of Magic's full rules and of the PDK's
KLayout deck with no violation, and LVS matches 52 devices and 9 ports for julbar_tune and 6
devices and 8 ports for julbar_pdsw. The figures below come from the extracted layout
(capacitance only, 1400 fF of wiring) in benches/tuneconv.sp, from that run with M36 and R13
drawn. The configuration's row holds the
slope between 70 and 130 uA/V.

| Figure | tt | ss | ff |
|---|---|---|---|
| itune_low_ua (0.2 V) | 1.26 | 0.00 | 9.47 |
| itune_mid_ua (0.7 V) | 48.4 | 34.0 | 63.1 |
| itune_high_ua (1.2 V) | 95.5 | 77.7 | 116.4 |
| slope, uA/V | 94.3 | 77.7 | 107.0 |
| settle_ns | 218 | 290 | 174 |
| settle_ns, schematic | 185 | 236 | 149 |
| idd_ua at 0.7 V | 276 | 217 | 349 |
| idd_sleep_ua | 0.0006 | 0.0001 | 0.120 |
| itune_noise_pa | 4.55 | 3.86 | 5.31 |

The static figures agree with the schematic within 1%. The wake is slower by 25 to 54 ns, mostly
because of the 306 fF of wiring on PTF and 166 fF on BOOST that the fast-settle branch must also
slew. At ss it is 290 ns against the 300 ns budget for the bias and tune filters, so this margin
must be watched.

For julbar_pdsw, benches/pdsw.sp raises SLEEP through 2 kOhm with 20 pF behind 18 kOhm on each
mirror gate line, 4 pF on VB_CG and 1 pF on PG_VB. On the extracted switches the last node is
within 100 mV of its rail 54 ns (tt), 66 ns (ss) and 47 ns (ff) after SLEEP crosses VDD/2, against
the row's 100 ns, and the clamped levels stay within 36 mV of the rails.
