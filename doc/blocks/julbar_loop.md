# julbar_loop, julbar_pdsw and julbar_core

julbar_loop is the series-resonance oscillator. A common-gate device M_CG with a parallel tank at its
drain (TANK) drives a source follower M_SF, and the follower drives the resonator from RES_A. The far
resonator terminal RES_B comes back to the M_CG source (CGS) through the pulling capacitor C_C, so the
shunt inductor L0 carries no DC. julbar_core joins the loop, the tune converter and the power-down
switches, and is the part that will be drawn.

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
| C_T | 16.5 x 16.5 um MIM | about 0.55 pF, under half of the tank capacitance with a 6 nH L_T |
| R_D | res_high_po 2.85 x 2 um | about 330 ohm, loaded tank Q near 2.9 |
| C_S | 22 x 22 um MIM | about 1 pF at CGS |
| C_C | 4 x 31.6 x 31.6 um MIM | 8 pF pulling capacitor |
| VB_CG | replica diode and 4.5 kohm | CGS near 0.5 V at full tune, bypassed by 4 pF |

Every current-source output device has L of 2 um to keep its flicker noise out of the phase noise.

I_BASE and the follower tail mirror a base diode fed from julbar_tune's unit current rather than
IB_LOOP, because that current spreads 0.80 to 1.27 of its tt value over the corners against 0.64 to
1.60 for IB_LOOP (see the note on the corner start). The NG_LOOP and NG_TUNE lines are filtered by
about 4.5 kohm with 4 pF plus the tail gates, about 100 ns, and are shorted by MFL and MFT during
the FAST window after SLEEP falls, so the tails follow their diodes while the bias wakes. Estimated wire loads of 50 fF (TANK), 30 fF (RES_A, RES_B)
and 20 fF (CGS) are in the schematic.

Tuning uses no varactor. The tune current changes the M_CG input conductance g, and with C_S the
admittance g + jB moves the zero-phase frequency of the loop. Once M_CG limits, its large-signal g
is pinned by the gain condition and the span shrinks (see the note on the tuning span), so the
current ratio over tune was made as wide as start-up at VTUNE 0.2 V allows.

## Power-down

julbar_pdsw inverts SLEEP into SLEEP_B for every block and clamps the core in sleep: NG_LOOP,
NG_TUNE and VB_CG to VSS, and PG_VB to VDD. All tails and the VB_CG source are then off, M_CG is off,
and the resonator nodes are held only by the follower, which has no path to ground.

## Layout of julbar_loop

julbar_loop is drawn by one Magic Tcl script from the kit's device generators, with a size table
at its top that the placement reads. The block is 164.3 x 107.4 um (17,648 um2). The filter and
bias MIMs (CFL, CFT, CVB) sit over the tail mirrors on a VSS metal3 plane that is also their
bottom plate, a channel of metal1 tracks runs up the right side of the mirrors, and the RF stage
lies along the bottom right under C_C.

We matched the mirrors as follows:
- The base array holds MTSF and MTB round their diode MDB, in 7 rows of two half-rows mirrored
  about a centre gap. MDB takes the half-row end at the array centre, the other fingers fill
  point-symmetric slots outwards in proportion to their counts, and dummies close every row end
  and fill the outermost slots.
- The tune array holds MTT round MDT in the same way (2 rows), with the MDL and MVN pair in the
  mirror slots next to the centre.
- MVPD and MVP form one ABBA row with end dummies.
- M_CG and its replica MREP sit side by side, 0.15 um devices of the same orientation.
- M_CG and M_SF each have their own substrate guard ring.

TANK, RES_A and RES_B leave on metal5 at the block edge: RES_A (10.3 um wide) and TANK (6.5 um)
drop straight from via stacks over the M_SF source and M_CG drain lines to the bottom edge, and
RES_B runs from the C_C top plates on a metal4 bar and metal5 to the right edge. CGS rises from the
M_CG sources on a 4 um metal3 spine into the C_C bottom plate. The M_SF drain current reaches the
VDD pin on a metal5 rail.

| Pin | Layer | Edge |
|---|---|---|
| TANK, RES_A | metal5 | bottom, under M_CG and M_SF |
| RES_B | metal5 | right, between the C_C rows |
| VDD | metal5 | bottom right |
| VSS | metal3 (the MIM plane) | bottom left |
| IB_LOOP, IB_BASE, ITUNE, NG_LOOP, NG_TUNE, VB_CG, PG_VB, FAST | metal1 track ends | bottom, in the channel |

### Checks

The figures below come from the extracted layout, in the signoff run of the scratch analog
configuration of the loop (scratch_loop) against the schematic without its estimated wire loads.
Magic's and KLayout's DRC found no errors, LVS matched, and the block bench row held at every
corner. The bench feeds IB_LOOP (99 uA), IB_BASE (36 uA) and ITUNE (49 uA) through resistors from
a 5 V supply and loads TANK, RES_A and RES_B as in the macro.

| Corner | CGS bias (0.35 to 0.65 V) | M_CG current | VDD current |
|---|---|---|---|
| tt | 0.509 V | 1.90 mA | 6.89 mA |
| ss | 0.464 V | 1.87 mA | 6.73 mA |
| ff | 0.511 V | 1.91 mA | 7.00 mA |

Only capacitance is extracted. The wiring capacitance of the RF nets, in fF:

| Net | VSS | bias nets | TANK | RES_A | RES_B | CGS | total | schematic estimate |
|---|---|---|---|---|---|---|---|---|
| TANK | 33.9 | 9.4 | | 4.1 | 0.1 | 14.3 | 62.0 | 50 |
| RES_A | 313.8 | 155.3 | 4.1 | | | 21.2 | 494.7 | 30 |
| RES_B | 6.9 | | 0.1 | | | 372.2 | 379.2 | 30 |
| CGS | 384.0 | 161.5 | 14.3 | 21.2 | 372.2 | | 953.2 | 20 |

Most of the bias-net share is to IB_BASE, whose mirror gates hold it at RF ground. RES_A and CGS
carry the drains of the tail arrays, and their collecting lines under the MIM plane load both nets
far beyond the estimates (see the note on the wiring load), so the loop must be simulated on the
extracted core. Note that the extraction also counts the metal4 over metal3 overlap inside every
MIM unit (about 84 aF/um2, 4% of the MIM density) as wiring: this is the 372 fF between RES_B and
CGS, and about 40 fF of the CGS load comes from C_S in the same way, although the MIM model already
holds the capacitance between the plates.
