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
