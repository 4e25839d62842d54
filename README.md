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
areas and estimated wire loads), at the typical corner (tt, 1.80 V, 27 C), made by
`signoff sim signoff/julbar.toml BENCH --corner tt`. The transient benches run at a 10 ps step, which
reads the carrier about 3 MHz low. Nothing here comes from an extracted layout or from the model yet.

| Row | Specification | tt figure | Bench |
|---|---|---|---|
| wake_time | at most 2 us | 0.86 us | wake |
| wake_amplitude | at most 1 dB | 0.012 dB | wake |
| frequency_typical | 2135.6 to 2165.6 MHz | 2149.3 MHz | wake |
| tune_span | at least 8 MHz | 11.1 MHz (2157.0, 2150.3, 2145.9 MHz at VTUNE 0.2, 0.7, 1.2 V) | tune |
| output_swing | at least 400 mVpp | 1883 mVpp | tune |
| pushing | at most 10 MHz/V | 6.6 MHz/V | push |
| sleep_current | at most 2 uA (named at ff) | 0.007 uA, without the logic's leakage | sleep |
| active_power | at most 18 mW | 16.7 mW (VTUNE 1.2 V) | tune |
| phase_noise_1m | at most -112 dBc/Hz | not built (model) | model |
| no_motional_oscillation | at most 10 mVpp | 3.5 mVpp | nomot |
| bias_startup_time | at most 1000 ns | 76 ns | bias |
| bias_startup_current | at least 5 uA | 9.8 uA | bias |
| wake_time_over_tune | at most 2 us | 1.23 us (VTUNE 0.2 V) | tune |
| motional_loop_gain | at least 1.3 | 1.42 (VTUNE 0.2 V) | loopgain |
| static_loop_gain | at most 0.7 | 0.74 (VTUNE 1.2 V), missed | loopgain |

The frequency falls as VTUNE rises, by about 11 MHz/V at tt. The same benches at the slow corner
(ss, 1.62 V, -40 C, passives high) and the fast corner (ff, 1.98 V, 85 C, passives low) give:

| Figure | ss | ff |
|---|---|---|
| wake time at VTUNE 0.7 V | 1.26 us | 0.62 us |
| frequency at VTUNE 0.7 V | 2122.5 MHz | 2170.4 MHz |
| tune span | no start at VTUNE 0.2 V | 8.9 MHz |
| motional loop gain at VTUNE 0.2 V | 0.94 | 1.68 |
| static loop gain at VTUNE 1.2 V | 0.72 | 0.78 |
| sleep current | 0.004 uA | 0.34 uA |
| pushing | 5.3 MHz/V | 10.4 MHz/V |

At ss the bias current falls by 37% and the loop does not start at the low tune end. Closing the
slow corner and the static-path gain is the next step of the design. The whole list of rows, with the slow
and fast corners, is in the sign-off report, and every row not met yet is in `signoff/pending` with
its best figure and reason.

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
