# julbar_loop, julbar_pdsw and julbar_core

julbar_loop is the series-resonance oscillator. A common-gate device M_CG with a parallel tank at its
drain (TANK) drives a source follower M_SF, and the follower drives the resonator from RES_A. The far
resonator terminal RES_B comes back to the M_CG source (CGS) through the pulling capacitor C_C, so the
shunt inductor L0 carries no DC. julbar_core joins the loop, the tune converter and the power-down
switches, and its layout places the three drawn blocks (see Layout).

## Ports of julbar_loop

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | |
| TANK | analog | tank node, L_T to VDD off the core |
| RES_A, RES_B | analog | resonator and L0, off the core |
| IB_LOOP | in | 100 uA from julbar_bias into the reference diode (VB_CG bias) |
| IB_BASE | in | 37 uA from julbar_tune into the base diode (I_BASE and the follower tail) |
| FAST | in | fast-settle window from julbar_tune, shorts the mirror-gate filters |
| ITUNE | in | 0 to 100 uA from julbar_tune into the tune diode |
| NG_LOOP, NG_TUNE | analog | filtered mirror gates, clamped low by julbar_pdsw in sleep |
| VB_CG, PG_VB | analog | M_CG gate bias and its source mirror, clamped by julbar_pdsw in sleep |

## Design

| Device | Size | Setting |
|---|---|---|
| M_CG | 60/0.15 um, 12 fingers | 1.0 to 3.0 mA at tt, input conductance sets the loaded Q and the tuning |
| M_SF | 100/0.15 um, 20 fingers | 4.9 mA, so it sinks the resonator current without cutting off |
| M_SF tail | 1048/2 um, 131 fingers | 131 times IB_BASE, 4.9 mA at tt |
| I_BASE | 216/2 um, 27 fingers | 27 times IB_BASE, 1.0 mA at tt, 0.8 mA at ss |
| I_TUNE | 400/2 um | 20 times ITUNE, 0 to 2.0 mA |
| C_T | 15.5 x 15.5 um MIM | about 0.5 pF, under half of the tank capacitance with a 6 nH L_T |
| R_D | res_high_po 2.85 x 2 um | about 330 ohm, loaded tank Q near 2.9 |
| C_S | 18 x 18 um MIM | about 0.65 pF at CGS, with about 0.3 pF of drawn load beside it |
| C_C | 4 x 31.6 x 31.6 um MIM | 8 pF pulling capacitor |
| VB_CG | replica diode and 4.5 kohm | CGS near 0.5 V at full tune, bypassed by 4 pF |

Every current-source output device has L of 2 um to keep its flicker noise out of the phase noise.

I_BASE and the follower tail mirror a base diode fed from julbar_tune's unit current rather than
IB_LOOP, because that current spreads 0.80 to 1.27 of its tt value over the corners against 0.64 to
1.60 for IB_LOOP (see the note on the corner start). The NG_LOOP and NG_TUNE lines are filtered by
about 4.5 kohm with 4 pF plus the tail gates, about 100 ns, and are shorted by MFL and MFT during
the FAST window after SLEEP falls, so the tails follow their diodes while the bias wakes. During
that window julbar_tune adds about 37 uA to ITUNE, so that the tune line is charged even where
ITUNE is only a few microamperes (julbar_tune, tune line precharge). The
schematic carries no estimated wire loads, because the drawn block brings its own, and C_T and
C_S were chosen against the extracted loads (see the note on the extracted loop gain).

Tuning uses no varactor. The tune current changes the M_CG input conductance g, and with C_S the
admittance g + jB moves the zero-phase frequency of the loop. Once M_CG limits, its large-signal g
is pinned by the gain condition and the span shrinks (see the note on the tuning span), so the
current ratio over tune was made as wide as start-up at VTUNE 0.2 V allows.

## Power-down

julbar_pdsw inverts SLEEP into SLEEP_B for every block and clamps the core in sleep: NG_LOOP,
NG_TUNE and VB_CG to VSS, and PG_VB to VDD. All tails and the VB_CG source are then off, M_CG is off,
and the resonator nodes are held only by the follower, which has no path to ground.

## Layout

### julbar_loop

julbar_loop is drawn by one Magic Tcl script from the kit's device generators, with a size table
at its top that the placement reads. The block is 164.3 x 113.7 um (18,686 um2). Four tail arrays
are stacked on the left, a channel of metal1 tracks runs up their right side, and the RF stage
lies along the bottom right under C_C. The filter and bias MIMs (CFL, CFT, CVB) sit over the
lower three arrays and part of the tune array, on a VSS metal3 plane that is also their bottom
plate.

Each array carries one RF drain net, so that RES_A and CGS never share a row. From the bottom:
- the lower half of the follower tail (MTSFA, 66 fingers, 3 rows), drains on RES_A;
- the base array, MTB round its diode MDB (2 rows), drains on CGS;
- the upper half of the follower tail (MTSFB, 65 fingers, 3 rows), drains on RES_A;
- the tune array, MTT round MDT with the MDL and MVN pair in the mirror slots next to the centre
  (2 rows), drains on CGS.

Every row is two half-rows mirrored about a centre gap. The diode takes the half-row end at the
array centre, the other fingers fill point-symmetric slots outwards in proportion to their counts,
and dummies close every row end and fill the outermost slots. In each row the RF drain line
(1.0 um, metal2) runs along the bottom and the source line (1.2 um) along the top, clear of it.

MDB and MTB share one centroid, and MDT and MTT another. The two follower halves lie symmetrically
about the base array, so the follower tail's centroid falls on MDB too, but its fingers lie up to
about 40 um from MDB rather than interleaved with it. We gave that up because the follower current only
has to be large enough, and the I_BASE and I_TUNE ratios, which set the loop gain and the tuning,
keep their common centroid. Other matching is unchanged:
- MVPD and MVP form one ABBA row with end dummies.
- M_CG, the VB_CG bar, R_D and the replica MREP stand in one row, both transistors 0.15 um devices
  of the same orientation.
- M_CG and M_SF each have their own substrate guard ring.

TANK, RES_A and RES_B leave on metal5 at the block edge: RES_A (10.3 um wide) and TANK (6.5 um)
drop straight from via stacks over the M_SF source and M_CG drain lines to the bottom edge, and
RES_B runs from the C_C top plates on a metal4 bar and metal5 to the right edge. CGS rises from the
M_CG sources on a 4 um metal3 spine into the C_C bottom plate. The M_SF drain current reaches the
VDD track on a metal2 rail.

| Pin | Layer | Edge |
|---|---|---|
| TANK, RES_A | metal5 | bottom, under M_CG and M_SF |
| RES_B | metal5 | right, between the C_C rows |
| VDD | metal1 track end | bottom right |
| VSS | metal3 (the MIM plane) | bottom left |
| IB_LOOP, IB_BASE, ITUNE, NG_LOOP, NG_TUNE, VB_CG, PG_VB, FAST | metal1 track ends | bottom, in the channel |

### julbar_core

A short Magic script places the drawn views of the three blocks and wires them as the core netlist
joins them. julbar_tune stands on the left and julbar_loop on the right, raised over a 25 um
channel. ITUNE, IB_BASE and FAST leave the tune block's right edge and reach the channel on metal3
in a 6.6 um gap, and metal2 lines carry them to the loop's track ends, which come down on metal1.
julbar_pdsw sits in the channel below the loop's filter capacitors, with its clamped outputs on
lines of their own. VSS continues the tune block's bottom rail and rises into the loop's MIM plane,
and VDD leaves the tune block's top rail on metal4 down the gap and runs under the channel to the
loop's VDD track. The core is 278.4 x 138.7 um (38,624 um2).

![julbar_core layout](../julbar_core-layout.png)

| Pin | Layer | Edge |
|---|---|---|
| VDD, IB_LOOP | metal1 | bottom, under the loop |
| VSS | metal3 | bottom, under the loop's left edge |
| VTUNE, SLEEP, SLEEP_B | metal3 | bottom, under the tune block |
| IB_TUNE | metal3 | top, over the tune block |
| TANK, RES_A | metal5 | bottom |
| RES_B | metal5 | right |

`make layout` writes the core's GDS and fails on a Magic DRC error, as for the blocks, and then
matches the flat extracted core with netgen against the core netlist over the three block
schematics (see the note on the core's netgen match). The picture is drawn from the GDS by
`make doc/julbar_core-layout.png`.

### Checks

`signoff run signoff/julbar_core.toml` judges each drawn block on its own layout. Its last run gave
SIGNOFF PASS: Magic's and KLayout's DRC found no errors in julbar_loop, julbar_tune and julbar_pdsw,
LVS matched all three, and every row held at every corner on the extracted netlists. The loop row
feeds IB_LOOP (99 uA), IB_BASE (36 uA) and ITUNE (49 uA) through resistors from a 5 V supply and
loads TANK, RES_A and RES_B as in the macro (loopblock bench, extracted loop).

| Corner | CGS bias (0.35 to 0.65 V) | M_CG current | VDD current |
|---|---|---|---|
| tt | 0.509 V | 1.90 mA | 6.89 mA |
| ss | 0.464 V | 1.87 mA | 6.73 mA |
| ff | 0.511 V | 1.91 mA | 7.00 mA |

The core itself is in no signoff configuration, because those list leaf blocks only. `make layout`
found no Magic DRC error in it, and netgen matched 80 devices and 42 nets on both sides.

Only capacitance is extracted. The wiring capacitance of the RF nets in the same run, in fF:

| Net | VSS | VDD | bias nets | TANK | RES_A | RES_B | CGS | total |
|---|---|---|---|---|---|---|---|---|
| TANK | 31.3 | 3.1 | 3.0 | | 4.3 | 0.2 | 14.4 | 56.3 |
| RES_A | 217.9 | 21.4 | 124.7 | 4.3 | | | 1.7 | 369.9 |
| RES_B | 6.9 | | | 0.2 | | | 372.1 | 379.2 |
| CGS | 205.9 | 0.9 | 94.4 | 14.4 | 1.7 | 372.1 | | 689.4 |

Most of the bias-net share is to IB_BASE and NG_TUNE, whose mirror gates hold them at RF ground.
The follower arrays account for about 230 fF of the RES_A load in their devices, straps and
lines, and the VSS plane over them for about 90 fF (see the note on the extracted loop gain). Note that the extraction also counts the metal4 over metal3 overlap inside every MIM unit
(about 84 aF/um2, 4% of the MIM density) as wiring: this is the 372 fF between RES_B and CGS, and
about 27 fF of the CGS load comes from C_S in the same way, although the MIM model already holds
the capacitance between the plates. The C_C bottom plate is CGS and faces the substrate over
about 4,600 um2.

The loopgain bench was run on the extracted loop with every other block from its schematic
(scratch configuration, one corner a run):

| Corner | Motional gain at VTUNE 0.2 V | Motional gain at VTUNE 1.2 V | Static path gain |
|---|---|---|---|
| ss | 1.43 (2149.1 MHz) | 2.14 (2151.2 MHz) | 0.72 |
| tt | 1.58 (2165.1 MHz) | 2.23 (2164.9 MHz) | 0.76 |
| ff | 1.61 (2174.5 MHz) | 1.98 (2172.0 MHz) | 0.81 |

The start holds at every corner with the bound of 1.3. The static path gain is still above 0.7,
as on the schematic. The macro benches (tune, nomot) still simulate the loop's schematic, so the
tune span and the quiet run without the motional branch have not been checked on the extracted
loop.
