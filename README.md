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

The loop, the tune converter and the power-down switches are drawn in Magic (`layout/`), and every
macro and block bench simulates them from their extracted layouts (capacitance only, parallel
fingers merged by `scripts/merge_parallel.py`). The bias, buffer, detector, comparator and
prescaler are simulated from their schematics, and the logic through d_cosim with the 64-count
qualifier. The figures below come from the clean-clone run of `bash .ci/run` at commit d3d915a
(`signoff run signoff/julbar.toml`). The transient benches run at a 10 ps step, which reads the
carrier about 3 MHz low. Nothing here comes from the model yet.

| Row | Specification | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| wake_time | at most 2 us | 0.58 us | 0.64 us | 0.52 us | wake |
| wake_amplitude (on TANK) | at most 1 dB | 0.02 dB | 0.00 dB | 0.04 dB | wake |
| frequency_typical | 2135.6 to 2165.6 MHz at tt | 2148.5 MHz | | | wake |
| frequency | 2100.6 to 2200.6 MHz | 2148.5 MHz | 2130.1 MHz | 2162.3 MHz | wake |
| wake_time_mismatch | at most 2 us, 8 samples at tt | 0.70 to 0.76 us (VTUNE 0.2 V) | | | mismatch |
| tune_span | at least 8 MHz | 10.6 MHz | 9.7 MHz | 12.5 MHz | tune |
| output_swing | at least 400 mVpp | 1884 mVpp | 1613 mVpp | 2059 mVpp | tune |
| active_power | at most 18 mW at tt | 17.2 mW | | | tune |
| wake_time_tune_low (own, VTUNE 0.2 V) | at most 2 us | 0.74 us | 0.77 us | 0.63 us | tune |
| wake_time_tune_high (own, VTUNE 1.2 V) | at most 2 us | 0.54 us | 0.61 us | 0.49 us | slip |
| wake_amplitude_tune_low (own) | at most 1 dB | 0.00 dB | 0.02 dB | 0.38 dB | tune |
| wake_amplitude_tune_high (own) | at most 1 dB | 0.02 dB | 0.01 dB | 0.05 dB | slip |
| detector_margin (own) | at least 3 dB | 6.4 dB | 4.1 dB | 8.7 dB | tune |
| device_stress (own) | at most 1.95 V | 1.81 V | 1.67 V | 1.85 V | tune |
| follower_headroom (own) | at least 0.25 V | 0.73 V | 0.52 V | 0.86 V | tune |
| series_resonance_in_range (own, stretch) | at least 0 MHz | 4.4 MHz | -12.7 MHz | -7.0 MHz | tune |
| pushing | at most 10 MHz/V at tt | 6.7 MHz/V | | | push |
| sleep_current | at most 2 uA | 0.031 uA | 0.023 uA | 0.38 uA | sleep |
| no_motional_oscillation | at most 10 mVpp | 4.7 mVpp | 3.7 mVpp | 4.8 mVpp | nomot |
| motional_loop_gain (own) | at least 1.3 | 1.59 | 1.44 | 1.61 | loopgain |
| static_loop_gain (own) | at most 0.7 | 0.76, open | 0.72, open | 0.81, open | loopgain |
| wake_frequency_at_ok (own) | at most 2 MHz | 0.01 MHz | 0.01 MHz | 0.01 MHz | wake |
| wake_tails_settled (own) | at most 2% | 0.37% | 0.44% | 0.48% | wake |
| slip_clk_ok_held (own) | at least 0.9 of VDD | 1.00 | 1.00 | 1.00 | slip |
| slip_tank_swing (own) | at least 0.51 Vpp | 0.643 Vpp | 0.509 Vpp, open | 0.730 Vpp | slip |
| phase_noise_1m | at most -112 dBc/Hz | not built (model) | | | model |

With 8 fixed-seed mismatch samples at tt and VTUNE 0.2 V (mismatch bench, runs of 250 ns after
CLK_OK), the TANK amplitude error reads 0.00 to 0.004 dB and the detector margin 5.03 to 6.97 dB.

sleep_current excludes the logic's leakage, and the bench averages it 1.4 to 1.7 us after PD rises,
where it still reads about 9% high at ff. The drawn blocks are also signed off alone by `signoff
run signoff/julbar_core.toml` (DRC clean in Magic and KLayout, LVS match, one row each, and a
planted layout fault that LVS catches). `make crossings` runs the short block benches, loopgain,
nomot and wake at five crossings of process, supply, temperature and passives on the extracted
core and writes `doc/crossings.md`. Its last run (commit fd21f61) found the static path oscillating
at ff, 1.98 V and -40 C, and a motional gain of 1.165 at ss, 1.62 V and 85 C. Every row not met and
every part not built is in `signoff/pending` with its best figure and reason.

That clean-clone run passed, with SIGNOFF OPEN for julbar and SIGNOFF PASS for julbar_core, in
30 min 41 s of wall time and 186 CPU minutes of user time. Later runs with the same benches passed in
29 min 3 s and 183 CPU minutes (commit 2d098d5) and in 28 min 13 s and 173 CPU minutes (commit
a2563b0). The CPU time moves by several per cent from run to run around the CI budget of 180 CPU
minutes, which stays listed as open.

## Build and test

The project needs `signoff`, the sign-off command of this workplace, with ngspice 45 (with XSPICE and
d_cosim), xschem, Icarus Verilog, Magic, Netgen, Python 3 with pytest, and the sky130A PDK under `PDK_ROOT`.
`signoff run` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means every miss is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the logic for d_cosim, draws the laid-out blocks with Magic and writes their merged extractions |
| `make sim` | builds, then runs the wake bench at tt and prints its figures (`CORNER=ss` for another) |
| `make test` | builds, runs pytest, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs the crossings outside CI and rewrites `doc/crossings.md` |

CI runs `bash .ci/run`, which installs what it uses and calls `make test`.
