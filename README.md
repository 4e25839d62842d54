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

L_T, L0 and the resonator sit off the die. Leaf blocks are xschem schematics in `xschem/`, each of
them a source (the detector's reference divider is one instance array of 22 units). The levels
above are hand-written SPICE in `spice/` (julbar_core holds the loop, the tune converter and the
power-down switches, julbar is the macro), and the clock qualifier is SystemVerilog in `rtl/`. The
Python model of errors and noise is in `model/`, the logic's testbenches in `benches/logic/` and its
OpenROAD flow in `flow/`. The datasheet is `doc/datasheet.md`, block notes are in `doc/blocks/`,
design failures met on the way in `doc/notes/`, and the design review in `doc/design_review.rst`.

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| PD | in | CMOS | high puts the macro to sleep |
| VTUNE | in | 0.2 to 1.2 V | tune input, 0.7 V is mid-range |
| VREF | in | 1.2 V | detector threshold, a trip amplitude of about 145 mV peak on TANK at 1.2 V on a 0.25 mV/ns ramp, lower on a slower ramp |
| CLK_OUT | out | | clock to the PLL, held low in sleep |
| CLK_OK | out | CMOS | high while CLK_OUT is valid |
| TANK | analog | | L_T (6 nH) to VDD |
| RES_A, RES_B | analog | | resonator and L0 (3.7 nH) |

## Results

The loop, the tune converter and the power-down switches are drawn in Magic (`layout/`), and every
macro and block bench simulates them from their extracted layouts (capacitance only, parallel
fingers merged by `scripts/merge_parallel.py`). The bias, buffer, detector, comparator and
prescaler are simulated from their schematics. The logic runs through d_cosim in the transient
benches, and as the synthesised sky130_fd_sc_hd netlist in transistors in the sleep and sleep-entry
benches. Every macro bench starts from a settled sleep (note on the benches started from the awake
bias). The transient benches run at a 10 ps step, which reads the carrier about 3 MHz low (the sleep
bench, which reads no frequency, at up to 40 ps), and the model's transient at 2 ps. Phase noise and model_frequency are estimates of the model.

The table below is typed out by `scripts/datasheet.py` from `spec/values.csv` of the clean-clone
run of `bash .ci/run` at commit 7514631 (`signoff run signoff/julbar.toml`). Mismatch rows give
the range over their fixed-seed samples at tt, and rows without an ss or ff figure hold at tt only.

<!-- results: typed out by scripts/datasheet.py -->
| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| wake_time | at most 2 us | 0.6895 | 0.8749 | 0.5481 | wake |
| wake_amplitude | at most 1 dB | 0.009246 | 0.002321 | 0.03282 | wake |
| tune_span | at least 8 MHz | 10.62 | 9.714 | 12.48 | tune |
| output_swing | at least 400 mVpp | 1884 | 1612 | 2058 | tune |
| pushing | at most 10 MHz/V | 6.711 |  |  | push |
| sleep_current | at most 2 uA | 0.1993 | 0.2399 | 0.5573 | sleep |
| active_power | at most 18 mW | 17.19 |  |  | tune |
| phase_noise_1m | at most -112 dBc/Hz | -119.5 | -117 | -119.1 | model |
| phase_noise_1m_stretch | at most -120 dBc/Hz (stretch) | -119.5 | -117 | -119.1 | model |
| phase_noise_10m_stretch | at most -138 dBc/Hz (stretch) | -141 | -138.1 | -143.6 | model |
| frequency_typical | at least 2135.6 MHz, at most 2165.6 MHz | 2148 |  |  | wake |
| frequency | at least 2100.6 MHz, at most 2200.6 MHz | 2148 | 2130 | 2162 | wake |
| no_motional_oscillation | at most 10 mVpp | 4.721 | 3.645 | 4.828 | nomot |
| bias_startup_time | at most 1000 ns | 76.1 | 129.3 | 48.37 | bias |
| bias_startup_current | at least 5 uA | 9.78 | 6.216 | 15.68 | bias |
| wake_time_mismatch | at most 2 us | 0.7944 to 0.8465 (8 samples) |  |  | mismatch |
| model_frequency | at most 2 MHz | 0.126 | 0.08377 | 0.07192 | model |
| logic_bench | at most 0 | 0 |  |  | logic |
| logic_reset | at most 0 | 0 |  |  | logic |
| logic_slack_slow | at least 0 ns | 0.2711 |  |  | flow |
| logic_slack_fast | at least 0 ns | 0.1045 |  |  | flow |
| logic_route | at most 0 | 0 |  |  | flow |
| slip_clk_ok_held | at least 0.9 | 1 | 1 | 1 | tune |
| slip_tank_swing | at least 0.51 Vpp | 0.6375 | 0.4984 | 0.729 | tune |
| slip_run_end | at least 1 | 1 | 1 | 1 | tune |
| motional_loop_gain | at least 1.3 | 1.587 | 1.44 | 1.608 | loopgain |
| static_loop_gain | at most 0.7 | 0.7635 | 0.7228 | 0.8095 | loopgain |
| no_motional_detect | at most 0.2 V | 8.78e-07 | 4.02e-09 | 0.0001343 | nomot |
| wake_time_tune_low | at most 2 us | 0.8303 | 1.04 | 0.6503 | tune |
| wake_time_tune_high | at most 2 us | 0.6184 | 0.7661 | 0.5276 | sleep |
| wake_amplitude_tune_low | at most 1 dB | 0.0004666 | 0.009208 | 0.3833 | tune |
| wake_amplitude_tune_high | at most 1 dB | 0.003206 | 0.09932 | 0.01007 | sleep |
| wake_clk_out_amplitude | at most 1 dB | 0.0003215 | 0.000167 | 0.00015 | wake |
| wake_frequency_at_ok | at most 2 MHz | 0.006155 | 0.01512 | 0.01559 | wake |
| wake_final_settled | at most 0.2 dB | 3.966e-05 | 0.00347 | 0.005364 | wake |
| wake_tails_settled | at most 2 % | 0.3151 | 0.4065 | 0.419 | wake |
| detector_margin | at least 3 dB | 6.404 | 4.026 | 8.632 | tune |
| device_stress | at most 1.95 V | 1.809 | 1.675 | 1.848 | tune |
| follower_headroom | at least 0.25 V | 0.7298 | 0.5203 | 0.8565 | tune |
| series_resonance_in_range | at least 0 MHz (stretch) | 4.355 | -12.68 | -7.014 | tune |
| mismatch_amplitude | at most 1 dB | 4.285e-05 to 0.003697 (8 samples) |  |  | mismatch |
| mismatch_detector_margin | at least 3 dB | 5.014 to 6.931 (8 samples) |  |  | mismatch |
| det_threshold_mismatch | at least 120 mV, at most 180 mV | 130 to 162.6 (8 samples) |  |  | det |
| tune_slope_mismatch | at least 70 uA/V, at most 130 uA/V | 94.1 to 94.57 (8 samples) |  |  | tuneconv |
| tune_mid_mismatch | at least 30 uA, at most 70 uA | 47.64 to 49.12 (8 samples) |  |  | tuneconv |
| sleep_sequence | at least 0 ns | 1.577 | 2.489 | 1.466 | sleep |
| sleep_outputs_low | at most 0.1 V | 9.266e-10 | 4.558e-10 | 2.392e-09 | sleep |
| sleep_clk_ok_low | at most 0.1 V | 4.672e-09 | 2.847e-09 | 9.733e-08 | sleep |
| bias_filter_settle | at most 300 ns | 89.6 | 164.8 | 59.28 | bias |
| bias_sleep_current | at most 0.2 uA | 0.0006551 | 0.0002544 | 0.09814 | bias |
| bias_loop_current | at least 50 uA, at most 200 uA | 101.4 | 63.79 | 162.2 | bias |
| bias_loop_noise | at most 5 pA/rtHz | 3.178 | 2.595 | 4.085 | bias |
| tune_settle | at most 300 ns | 213.7 | 289.2 | 169.7 | tuneconv |
| tune_zero | at most 12 uA | 1.233 | 0.001231 | 9.393 | tuneconv |
| tune_mid | at least 30 uA, at most 70 uA | 48.32 | 34.11 | 63.04 | tuneconv |
| tune_full | at least 70 uA | 95.54 | 77.75 | 116.4 | tuneconv |
| tune_slope | at least 70 uA/V, at most 130 uA/V | 94.31 | 77.74 | 107 | tuneconv |
| tune_sleep_current | at most 0.2 uA | 0.0004847 | 0.0001254 | 0.08944 | tuneconv |
| tune_noise | at most 6 pA/rtHz | 4.548 | 3.86 | 5.308 | tuneconv |
| tune_noise_stretch | at most 3.3 pA/rtHz (stretch) | 4.548 | 3.86 | 5.308 | tuneconv |
| buf_swing | at least 1400 mVpp | 1886 | 1623 | 2060 | buf |
| buf_duty | at least 0.45, at most 0.55 | 0.5189 | 0.4975 | 0.5281 | buf |
| buf_current | at most 1.1 mA | 0.9679 |  |  | buf |
| buf_sleep_current | at most 0.3 uA | 7.609e-05 | 2.677e-05 | 0.007823 | buf |
| buf_bias_settle | at most 50 ns | 7.604 | 9.956 | 6.616 | buf |
| buf_tank_load | at most 40 fF | 10.3 | 9.8 | 9.809 | buf |
| div8_frequency | at least 268 MHz, at most 269.5 MHz | 268.8 | 268.7 | 268.8 | div8 |
| div8_frequency_rewake | at least 268 MHz, at most 269.5 MHz | 268.8 | 268.7 | 268.8 | div8 |
| div8_current | at most 0.3 mA | 0.06723 |  |  | div8 |
| div8_sleep_current | at most 0.1 uA | 0.00178 | 0.001388 | 0.001744 | div8 |
| div8_sleep_output | at most 50 mV | 1.56e-05 | 1.371e-05 | 1.585e-05 | div8 |
| det_threshold | at least 120 mV, at most 180 mV | 145.5 | 138.9 | 151.7 | det |
| det_response | at most 100 ns | 30.02 | 29.28 | 30.37 | det |
| det_sleep_current | at most 0.1 uA | 3.971e-05 | 1.843e-05 | 0.004253 | det |
| det_tank_load | at most 30 fF | 11.09 | 11.36 | 10.85 | det |
| det_idle_low | at most 0.2 V | 1.429e-06 | 6.345e-07 | 0.0001349 | det |
| wake_qualify_edges | at least 66, at most 66 | 66 | 66 | 66 | logic_cosim |
| wake_clk_ok_asleep | at most 0.1 V | 4.672e-09 | 2.847e-09 | 9.733e-08 | logic_cosim |
| wake_clk_ok_awake | at least 1.5 V | 1.8 | 1.62 | 1.98 | logic_cosim |
| wake_sleep_awake | at most 0.1 V | 5.009e-09 | 1.012e-07 | 9.737e-08 | logic_cosim |
| wake_sleep_after_clk_ok | at least 0 ps | 302.3 | 644 | 232.3 | logic_cosim |
| clk_ok_held_while_tuning | at least 0.9 | 1 | 1 | 1 | tune |
| sleep_entry_clock | at least 0 ps |  | 1208 | 1164 | sleep_entry |
| sleep_entry_order | at least 0 ps |  | 2559 | 1288 | sleep_entry |
| sleep_entry_phases | at least 4, at most 4 |  | 4 | 4 | sleep_entry |
<!-- end of results -->

The drawn blocks are also signed off alone by `signoff run signoff/julbar_core.toml` (DRC clean in
Magic and KLayout, LVS match, one row each, and a planted layout fault that LVS catches). `make
crossings` runs the short block benches, loopgain, nomot and wake at five crossings of process,
supply, temperature and passives on the extracted core and writes `doc/crossings.md`. Its last run
(commit fd21f61, before the settled-sleep start) found the static path oscillating at ff, 1.98 V and
-40 C, and a motional gain of 1.165 at ss, 1.62 V and 85 C. Every row not met and every part not
built is in `signoff/pending` with its best figure and reason.

sleep_current includes the leakage of the synthesised julbar_wake (5.5 nA of it at ff and 85 C in a
scratch deck). The sleep bench reads the supply current 0.4 to 0.7 us after PD rises, while leakage
still decays, so the figure reads high: at ff it is about 1.5 times the value 1.4 to 1.7 us after PD
(note on the cost of the sleep benches). The model bench solves the loop balance from stages driven
at the transient's amplitude, estimates phase noise in Leeson's form with the FM term of the M_CG
bias current, and compares its frequency with a 2 ps transistor transient at the same corner. The
logic bench runs the self-checking Icarus testbench and the reset test on the RTL and on the
synthesised netlist, and the flow bench runs the stock OpenROAD flow on julbar_wake and times the
routed result at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate.

That run ended with SIGNOFF OPEN for julbar (open: spec and faults, every miss on the pending list)
and SIGNOFF PASS for julbar_core, in 25 min 59 s of wall time and 168 CPU minutes of user time (2.2
minutes of system time) on 8 cores, within the CI budget of 30 minutes and 180 CPU minutes. Three of
the four planted faults of julbar are caught: bias_startup_gate, logic_short_count, and
loop_base_diode (the loop's base diode drawn as two fingers, pn_1m_dbc -110.9 dBc/Hz at ss). The
fourth, loop_bias_unit, stops the loop at ss instead of moving the figure and stays listed as a
miss. julbar_core's layout fault is caught as well.

## Build and test

The project needs `signoff`, the sign-off command of this workplace, with ngspice 45 (with XSPICE and
d_cosim), xschem, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`,
Magic, Netgen, Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, and the sky130A PDK
under `PDK_ROOT`. `signoff run` is the project's sign-off, and only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means every miss is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the logic for d_cosim, synthesises it with the flow's own synthesis step and writes it as kit cells for the sleep benches, draws the laid-out blocks with Magic and writes their merged extractions |
| `make sim` | builds, then runs the wake bench at tt and prints its figures (`CORNER=ss` for another) |
| `make test` | builds, runs pytest, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs the crossings outside CI and rewrites `doc/crossings.md` |
| `make plots` | draws the datasheet figures in `doc/img/` from the last `signoff run signoff/julbar.toml` (`RUN=` names another run folder) and exports the loop schematic |
| `python3 scripts/datasheet.py VALUES --run TEXT` | types the characteristics of `doc/datasheet.md` and the results table above from a run's `spec/values.csv` |

CI runs `bash .ci/run`, which installs what it uses and calls `make test`.
