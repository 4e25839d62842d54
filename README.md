# Julbar

Julbar is a 2.15 GHz clock macro on SKY130 that sustains a film bulk acoustic resonator (FBAR) mounted
above the die. It is the reference clock for the SerDes PLL of an optical-link transceiver, in place of
an off-chip crystal and its multiplier. The oscillator is a two-transistor series-resonance loop, and it
is tuned without a varactor: the tune input steers the bias current of the common-gate stage, which
moves its input conductance, the loaded Q and the zero-phase frequency of the loop. The macro sleeps
during link idle and raises CLK_OK within 2 us of waking.

```
 VDD ---+------------+-------------------------------+
       L_T  C_T  R_D                              M_SF drain
        |     |    |                                 |
 TANK --+-----+----+---> julbar_buf ---> CLK_OUT    M_SF gate = TANK
        |    |   |            |                      |
        |  julbar_det --> julbar_cmp --> DET         |
        |                     |                      |
      M_CG drain      julbar_div8 --> julbar_wake --> CLK_OK, SLEEP
      M_CG gate = VB_CG                              |
      M_CG source = CGS <-- C_C -- RES_B ==[FBAR || L0]== RES_A = M_SF source
        |     |                                      |
       C_S  I_BASE + I_TUNE (julbar_tune)          I_SF tail
                   julbar_bias feeds every block; julbar_pdsw switches them off in sleep
```

L_T, L0 and the resonator sit off the die. Leaf blocks are xschem schematics in `xschem/`, the levels
above are hand-written SPICE in `spice/` (julbar_core holds the loop, the tune converter and the
power-down switches, julbar is the macro), and the clock qualifier is SystemVerilog in `rtl/`. Block
notes are in `doc/blocks/`, design failures met on the way in `doc/notes/`, and the design review in
`doc/design_review.rst`.

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| PD | in | CMOS | high puts the macro to sleep |
| VTUNE | in | 0.2 to 1.2 V | tune input, 0.7 V is mid-range |
| VREF | in | 1.2 V | detector threshold, about 145 mV peak on TANK at 1.2 V |
| CLK_OUT | out | | clock to the PLL, held low in sleep |
| CLK_OK | out | CMOS | high while CLK_OUT is valid |
| TANK | analog | | L_T (6 nH) to VDD |
| RES_A, RES_B | analog | | resonator and L0 (3.7 nH) |

## Results

Every figure below is from the schematic netlists (transistors, kit resistors and capacitors, junction
areas and estimated wire loads), made by `signoff run signoff/julbar.toml` in a clean-clone run of
`bash .ci/run` (wake, mismatch, sleep, push, nomot and loopgain benches; that run was stopped before
it finished) and, for the tune bench, by `signoff sim signoff/julbar.toml tune --corner C` after the
out-of-range VTUNE step was taken out of it. The transient benches run at a 10 ps step, which reads
the carrier about 3 MHz low. Nothing here comes from an extracted layout or from the model yet.

| Row | Specification | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| wake_time | at most 2 us | 0.40 us | 0.46 us | 0.34 us | wake |
| wake_amplitude (on TANK) | at most 1 dB | 0.30 dB | 0.18 dB | 0.33 dB | wake |
| frequency_typical | 2135.6 to 2165.6 MHz at tt | 2147.4 MHz | | | wake |
| frequency | 2100.6 to 2200.6 MHz | 2147.4 MHz | 2123.8 MHz | 2165.3 MHz | wake |
| wake_time_mismatch | at most 2 us, 8 samples at tt | 0.47 to 0.48 us (VTUNE 0.2 V) | | | mismatch |
| tune_span | at least 8 MHz | 9.4 MHz | 9.1 MHz | see pending | tune |
| output_swing | at least 400 mVpp | 1887 mVpp | 1631 mVpp | see pending | tune |
| active_power | at most 18 mW at tt | 17.3 mW | | | tune |
| wake_time_over_tune (own) | at most 2 us | 0.47 us | 0.54 us | see pending | tune |
| wake_amplitude_over_tune (own) | at most 1 dB | 0.28 dB | 0.15 dB | see pending | tune |
| pushing | at most 10 MHz/V at tt | 4.95 MHz/V | | | push |
| sleep_current | at most 2 uA | 0.006 uA | 0.004 uA | 0.36 uA | sleep |
| no_motional_oscillation | at most 10 mVpp | 3.4 mVpp | 3.0 mVpp | 3.5 mVpp | nomot |
| motional_loop_gain (own) | at least 1.3 | 1.69 | 1.48 | 1.71 | loopgain |
| static_loop_gain (own) | at most 0.7 | 0.75 | 0.74 | 0.77, open | loopgain |
| wake_frequency_at_ok (own) | at most 2 MHz | 0.36 MHz | 0.09 MHz | 0.44 MHz | wake |
| wake_tails_settled (own) | at most 2% | 3.5%, open | 3.4%, open | 5.1%, open | wake |
| phase_noise_1m | at most -112 dBc/Hz | not built (model) | | | model |

sleep_current excludes the logic's leakage. The loop now starts at every corner: the M_CG base
current and the follower tail mirror a base reference from julbar_tune rather than IB_LOOP (see the
note on the corner start). julbar_tune and julbar_pdsw are drawn by Magic Tcl scripts in `layout/`
and signed off alone by `signoff run signoff/julbar_core.toml` (DRC clean in Magic and KLayout, LVS
match, extracted tune slope 94.3 / 77.8 / 107.0 uA/V at tt / ss / ff). The loop's layout script is in
progress, so the macro benches still simulate the core's schematic. Every row not met and every part
not built is in `signoff/pending` with its best figure and reason.

## Build and test

The project needs `signoff`, the sign-off command of this workplace, with ngspice 45 (with XSPICE and
d_cosim), xschem, Icarus Verilog, Magic, Python 3 with pytest, and the sky130A PDK under `PDK_ROOT`.
`signoff run` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means every miss is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the logic for d_cosim and draws the laid-out blocks with Magic |
| `make sim` | builds, then runs the wake bench at tt and prints its figures (`CORNER=ss` for another) |
| `make test` | builds, runs pytest, then `signoff run` on every configuration in `signoff/` |

CI runs `bash .ci/run`, which installs what it uses and calls `make test`.
