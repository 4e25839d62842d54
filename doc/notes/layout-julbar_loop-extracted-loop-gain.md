# julbar_loop layout: motional loop gain on the extracted loop

## What failed

We ran the loopgain bench with the extracted loop in place of its schematic (the netlist that
`signoff extract signoff/julbar_core.toml julbar_loop` writes, every other block from its schematic,
scratch runs of the deck that `signoff sim signoff/julbar.toml loopgain` builds). The motional loop
gain at VTUNE 0.2 V fell below its bound of 1.3 at tt, and at ss the loop had no zero-phase point
near fs at all.

| Corner | Loop netlist | Gain at VTUNE 0.2 V | Gain at VTUNE 1.2 V | Static path gain |
|---|---|---|---|---|
| tt | schematic | 1.72 (2172.0 MHz) | 2.32 (2170.6 MHz) | 0.82 |
| tt | extracted | 1.24 (2142.3 MHz) | 1.92 (2146.6 MHz) | 0.75 |
| ss | schematic | 1.64 (2156.0 MHz) | 2.31 (2156.1 MHz) | 0.72 |
| ss | extracted | no zero-phase point | 1.50 (2121.6 MHz) | 0.73 |

The schematic rows are the current schematic, without estimated wire loads.

## Cause

The drawn loop puts about 0.49 pF of wiring on RES_A and 0.95 pF on CGS (see the layout section of
the block document). The follower tail drains are RES_A and the I_BASE and I_TUNE drains are CGS,
and their collecting lines run through the whole base and tune arrays. Scratch runs at ss with parts
of the extracted load taken out show that both nets matter:

| Extracted loop at ss | Gain at VTUNE 0.2 V |
|---|---|
| devices only, no wiring capacitance | 1.47 (2147.3 MHz) |
| wiring on CGS removed | 1.13 (2122.9 MHz) |
| wiring on RES_A removed | 1.08 (2123.8 MHz) |
| C_S cut to 15.3 um (0.47 pF) against the CGS load | no zero-phase point |

Most of that wiring faces the substrate and the gate lines of the arrays. A scratch build without
the VSS plane and the filter MIMs over the arrays took only about 90 fF off each net.

## Fix

We re-floorplanned the tail arrays so that each holds one RF drain net, and re-centred C_T and
C_S against the extracted loads:
- The follower tail is drawn as two arrays of three rows, and the base array (MTB round MDB) sits
  between them. RES_A lines now run only through the follower rows, and CGS lines only through
  the base and tune arrays, so the two nets no longer share a row (their coupling fell from 21 fF
  to 2 fF).
- In every row the RF drain line is 1.0 um wide along the bottom and the source line is 1.2 um
  wide at the top, in place of a source line that filled the row next to the drain line.
- Only the base and tune arrays reach the C_C plate, through two metal3 bars.
- C_T went from 16.5 to 15.5 um and C_S from 22 to 18 um.

The wiring on RES_A fell from 493 to 370 fF and on CGS from 951 to 689 fF, of which 372 fF is the
counted metal4 over metal3 overlap inside C_C. Neither reached the 0.2 pF we aimed at. Scratch
extractions of one follower half alone (65 fingers in three rows) gave 113 fF on its drain net
without the MIM plane over it and 158 fF with it. Of the RES_A load, about 230 fF is in the
follower arrays' devices, straps and lines and about 90 fF in the VSS plane over them. Further
cuts would need the MIMs moved off the follower arrays, or drain strips with local interconnect
only (the generator's metal1 on each strip adds about 0.8 fF a drain).

The new layout alone, with C_T and C_S unchanged, gave 1.01 at ss (2116.4 MHz, scratch run with a
wider search window), 1.38 at tt and 1.55 at ff. Scratch runs on that netlist with only the MIM
sizes edited set the re-centring:

| C_T, C_S (um) | ss gain at 0.2 V | ff gain at 0.2 V | ff static path gain |
|---|---|---|---|
| 14, 19 | 1.45 (2165.7 MHz) | no zero-phase point below 2180 MHz | 0.90 |
| 14.5, 19 | not run | 1.54 (2178.4 MHz) | 0.86 |
| 16, 18 | 1.33 (2137.8 MHz) | 1.63 (2170.5 MHz) | 0.75 |
| 15.5, 18 (built) | 1.42 (2148.1 MHz) | 1.61 (2173.9 MHz) | 0.80 |

A smaller C_T buys start at ss but moves the zero-phase point at ff to the top of the window and
raises the static path gain there. We kept 15.5 um for the start margin at ss, which costs about
0.05 of static path gain at ff against 16 um. The figures of the built loop are these
(loopgain bench, extracted loop, every other block from its schematic, scratch configuration):

| Corner | Gain at VTUNE 0.2 V | Gain at VTUNE 1.2 V | Static path gain |
|---|---|---|---|
| ss | 1.43 (2149.1 MHz) | 2.14 (2151.2 MHz) | 0.72 |
| tt | 1.58 (2165.1 MHz) | 2.23 (2164.9 MHz) | 0.76 |
| ff | 1.61 (2174.5 MHz) | 1.98 (2172.0 MHz) | 0.81 |

The start now holds at every corner. The static path gain stays open (0.7 at most). Its largest
value, 0.81 at ff, is inside the 0.72 to 0.82 that the schematic gave before this change, but
above the 0.77 at ff that the pending list records for the schematic. The tune span and the
nomot rows have not been run on the extracted loop yet, because the main configuration still
simulates the loop's schematic.
