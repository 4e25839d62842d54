Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
cases through it by hand. A second reading added five cases (R1 to R5 below). Each case is listed with
the fix taken and the run that covers it. "Not yet run" marks a run that was never made.

Figures quoted here are from the schematic netlists, made by
``signoff sim signoff/julbar.toml BENCH --corner CORNER`` at tt (1.80 V, 27 C), ss (1.62 V, -40 C,
passives high) and ff (1.98 V, 85 C, passives low).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its state
   * - 1
     - Tune span at ff. The capacitor-low corner leaves the tank leading at fs, and the lead cancels the
       reactance term of the span.
     - high
     - Tank phase at fs kept small by a large L_T and a MIM share under half of the tank capacitance.
       The loop-alone runs showed the span is also limited by the common-gate stage limiting
       (see the note on the tuning span), so the current ratio was widened to 0.7 to 2.7 mA.
     - tune bench on the first cut: 11.1 MHz at tt and 8.9 MHz at ff, and no start at ss and VTUNE
       0.2 V, which the corner start below fixed. tune_span on the extracted core is in the README's
       results. Crossings: doc/crossings.md. A C_T sweep in the model: not yet run.
   * - 2
     - Mid-tune frequency at tt pulled down by the R_rest B/g term, against a 15 MHz window.
     - high
     - C_C (8 pF) and C_T set so that mid tune sits at fs.
     - wake bench: 2149.3 MHz at tt, within the 15 MHz window. 2122.5 MHz at ss and 2170.4 MHz at ff,
       within the 50 MHz row.
   * - 3
     - Start-up and stability together. The loop must start at the weakest tune end and must not
       oscillate through L0 and C0 at the strongest.
     - high
     - Tank Q raised to about 2.9 (see the note on the static path). The nomot bench carries the seeded
       kick and a 400 uA bump.
     - loopgain bench: motional gain at VTUNE 0.2 V of 1.42 (tt), 0.94 (ss, pending) and 1.68 (ff).
       Static gain at 1.2 V of 0.74, 0.72 and 0.78 (row at most 0.7, pending). nomot at tt, ss and ff:
       under 4 mVpp on TANK and DET low.
   * - 4
     - One VREF cannot serve a plain peak detector at every corner.
     - high
     - Matched replica detector. The replica gate sits at VREF and the detector gate at 21/22 VREF, so the
       threshold is an amplitude (about 145 mV peak at VREF 1.2 V).
     - det bench at tt, ss and ff (139 to 152 mV). Wake at the five crossings (doc/crossings.md at
       commit fd21f61, extracted core): CLK_OK after 0.49 to 0.67 us, detector-copy margin 6.4 to
       13.5 dB at VTUNE 0.7 V.
   * - 5
     - d_cosim bridges at default levels leave the logic at X.
     - high
     - Bridges at VDD/2 and VDD with 10 ps delays, a real PD edge after t = 0.
     - logic_cosim bench at 1.62, 1.8 and 1.98 V (the three corners): CLK_OK at 0 V asleep, at VDD after
       34 divided edges.
   * - 6
     - Clock path leaks tens of uA in sleep and CLK_OUT floats.
     - medium
     - Divider header and output pull-downs, buffer feedback opened and input clamped, hvt headers.
     - sleep bench with the synthesised julbar_wake as kit-cell transistors, entering sleep from
       oscillation at tt, ss and ff (sleep_current and the sleep rows in the README's results, from
       the clean-clone run named there). The logic alone leaks 5.5 nA at ff and 85 C in a scratch
       deck.
   * - 7
     - PD rising leaves CLK_OK high over a runt.
     - medium
     - julbar_wake raises SLEEP only after clk_ok is low.
     - sleep bench (sleep_sequence row) and sleep_entry bench at ss and ff: the clock path with the
       synthesised logic as transistors, PD rising at four phases of the divided clock (rows
       sleep_entry_clock, sleep_entry_order and sleep_entry_phases in the README's results). A scratch
       copy with SLEEP driven by PD directly read -736 ps and fails.
   * - 8
     - Model agreement fails when M_SF cuts off.
     - medium
     - M_SF carries 4.9 mA so that it takes the spare current.
     - model bench at tt, ss and ff: the model drives the stages at the transient's amplitude in
       place of the motional branch, and model_frequency compares it with a 2 ps transistor transient
       (README's results).
   * - 9
     - CPU time and step size.
     - high
     - Benches run at a 10 ps step (about 3 MHz low at 2.15 GHz), which no row compares tighter than
       5 MHz. The model transient runs at 2 ps.
     - One timed wake run at tt: 207 CPU seconds per simulated microsecond. Whole CI run: see the note on
       simulation time.
   * - 10
     - Phase-noise convention 6 dB optimistic.
     - medium
     - Leeson's form as 2FkT/P with the flicker term.
     - model bench (pn_1m_dbc and pn_10m_dbc at every corner) and its pytest, which runs a 50 ohm
       resistor of known noise through the noise-factor and Leeson code and catches a factor of 2 or 4.
   * - 11
     - Tail flicker noise reaches the carrier through the tuning slope.
     - medium
     - Every current-source output device in the loop and tune paths has L of 2 um.
     - bias and tuneconv benches give the current noise at 1 MHz, and the model adds the FM term of
       the whole M_CG bias current (R4).
   * - R1
     - The follower cannot carry the resonator current within 18 mW.
     - high
     - M_CG limited to 2.7 mA (0.7 mA base and up to 2.0 mA tune), M_SF at 4.9 mA, and no M_SF current
       that falls with tune.
     - tune bench at tt: 16.7 mW at VTUNE 1.2 V, against 18 mW.
   * - R2
     - No bench uses the extracted core, so span and swing can pass on the schematic.
     - high
     - The tune bench must instantiate the extracted julbar_core at every corner and fail without it, and
       julbar_core gets a configuration of kind analog with DRC and LVS.
     - Every macro bench, the tune bench among them, takes julbar_loop, julbar_tune and julbar_pdsw
       from their extracted layouts, and signoff/julbar_core.toml signs the drawn core off alone (DRC,
       LVS, one row each).
   * - R3
     - CLK_OK is checked only at mid tune.
     - high
     - The tune bench measures the CLK_OK rise time and the amplitude error at VTUNE 0.2, 0.7 and 1.2 V. A
       missing CLK_OK voids the run.
     - rows wake_time_tune_low and wake_amplitude_tune_low (tune bench, VTUNE 0.2 V), wake_time and
       wake_amplitude (wake bench, 0.7 V), and wake_time_tune_high and wake_amplitude_tune_high (sleep
       bench, 1.2 V), at every corner. Row clk_ok_held_while_tuning.
   * - R4
     - Phase noise leaves out FM from bias and tune-path noise.
     - high
     - The model adds K^2 S_I / (2 fm^2), with K from the tune slope and S_I from a .noise run of the total
       M_CG bias current with julbar_bias and julbar_tune attached.
     - model bench: S_I from a .noise run of the M_CG bias current at CGS with julbar_bias and
       julbar_tune attached, K from a step of that current in the driven run (fm_1m_dbc printed at
       every corner). The planted fault meant to move this figure is open (see below).
   * - R5
     - Error figures that can be negative have only an upper limit.
     - medium
     - amp_err_db and mhz_per_v are absolute values in the benches. f_err_mhz will be one in the model.
     - wake, tune and push benches at tt, and f_err_mhz in the model bench.

Fixes of the first-cut review
-----------------------------

Figures are from the schematic in the clean-clone run of ``bash .ci/run`` (``signoff run
signoff/julbar.toml``) unless a scratch run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - #
     - Fix
     - Row and run
   * - C1
     - The wake, tune and mismatch benches read the amplitude error on TANK. The CLK_OUT swing and the
       frequency error at CLK_OK are own figures. The wake run stops 500 ns after CLK_OK and proves its
       final amplitude settled.
     - wake_amplitude: 0.30 / 0.18 / 0.33 dB at tt / ss / ff. wake_frequency_at_ok: 0.36 / 0.09 / 0.44
       MHz. With the qualifying count cut to 4 (scratch copy of the logic, tt) the figure reads 1.94 dB
       and fails (note on the wake amplitude).
   * - C2
     - The mirror-line filters were cut to about 4.5 kOhm and are shorted by MFL and MFT during the
       fast-settle window of julbar_tune (note on the tail settling).
     - wake_tails_settled: 3.5 / 3.4 / 5.1% at CLK_OK against 2%, open. The remaining error is the base
       line, fed from julbar_tune's unit current, which relaxes through its 42 kHz filter.
   * - C3
     - Largest Vds, Vgs and Vgd of M_CG and M_SF printed at VTUNE 1.2 V (row device_stress).
     - tune bench at every corner; listed as open where it exceeds 1.95 V.
   * - C4
     - Lowest RES_A, which is the follower tail's Vds, printed at VTUNE 1.2 V (row follower_headroom,
       at least 0.25 V).
     - tune bench at every corner.
   * - C5
     - Detector margin printed at VTUNE 0.2 V in the tune bench and in the mismatch samples.
     - Open: the in-macro figure uses the TANK amplitude when DET rises, which includes the detector's
       response while the carrier grows, so it reads low (1.1 to 1.3 dB in the mismatch samples).
   * - C6
     - A tune bench that stepped VTUNE to 0 V while awake stopped with a time step too small at ss,
       tt and ff, and a run with VTUNE at VDD had not finished after 30 CPU minutes. Neither failure
       came back on the later netlists, and no circuit fault was found (note on the tune slip). The
       slip bench wakes at 0.7 V, steps VTUNE to 0 V, to VDD and back, and must reach its end.
     - slip bench, extracted core: CLK_OK held at VDD at every corner, run end reached, TANK swing
       0.640 / 0.506 / 0.728 Vpp at tt / ss / ff against the own bound of 0.51 Vpp, so the ss figure
       is open (pending row slip_tank_swing). The slip now runs at the end of the tune bench. A copy with the base current shorted during the slip
       read 0.00007 Vpp and stopped the transient, which fails slip_run_end.

Corner start (architecture change)
----------------------------------

I_BASE and the follower tail now mirror a base diode fed by two unit currents of julbar_tune
instead of IB_LOOP (note on the corner start). The loopgain bench gives a motional gain at VTUNE
0.2 V of 1.48 (ss), 1.69 (tt) and 1.71 (ff), so motional_loop_gain is met at every corner. The
static gain is 0.74 to 0.77 and static_loop_gain stays open.

A fresh reviewer, given the specification, the plan and this change, worked it through by hand and
with scratch ``.noise`` and operating-point runs of the loop, tune, bias and power-down blocks
(schematic, no resonator). The findings below are not fixed yet and are listed as open.

.. list-table::
   :header-rows: 1
   :widths: 40 8 52

   * - Failing case
     - Severity
     - Fix asked, and state
   * - The base diode MDB is mirrored 27 times into M_CG with no filter. I_BASE noise at 1 MHz is 132
       pA/rtHz at tt (124 ss, 142 ff) against about 80 pA/rtHz for a -128 dBc/Hz FM term, and the same
       noise reaches the follower tail 131 times.
     - medium
     - Filter the base line (at least 19 kOhm with the 14 pF of tail gates, bypassed during FAST) or
       lower the mirror ratio, and show it with .noise. Open (pending row base-noise).
   * - The tune-path tail current carries 160 pA/rtHz at 1 MHz at tt, mostly from the loop's MDT diode
       and RFT, not from ITUNE.
     - medium
     - Lower the mirror ratio or filter with a quieter resistor. Open (pending row tune-path-noise).
   * - The base line relaxes through julbar_tune's PTF filter with a time constant near 5.6 us, so the
       wake bench's final values, 500 ns after CLK_OK, are not settled (about 0.3 MHz of drift at tt).
     - medium
     - Take the final values from a settled run, or hold the base line within 1% at CLK_OK. Open, with the
       row wake_tails_settled.
   * - IB_BASE needs about 315 ns (tt) to 400 ns (ss) to slew the tail gates after sleep.
     - low
     - Shown on the macro instead: CLK_OK at 0.40 / 0.46 / 0.34 us at tt / ss / ff in the wake bench.

Drawn core, qualifier count and crossings
-----------------------------------------

Figures in this section are from the extracted core (julbar_loop, julbar_tune and julbar_pdsw from
their layouts, capacitance only, parallel fingers merged) with the other blocks from their
schematics, by ``signoff sim signoff/julbar.toml BENCH --corner C`` unless a scratch run or the
crossings table is named.

.. list-table::
   :header-rows: 1
   :widths: 40 8 52

   * - Finding and failing case
     - Severity
     - Fix and run
   * - The first drawn loop did not start on its own extraction: 0.49 pF of wiring on RES_A and 0.95 pF
       on CGS gave a motional gain at VTUNE 0.2 V of 1.24 at tt and no zero-phase point at ss.
     - high
     - The tail arrays were floorplanned again so that each carries one RF drain net, and C_T and C_S
       were re-centred (note on the extracted loop gain). loopgain, extracted: 1.44 / 1.59 / 1.61 at ss /
       tt / ff. The wiring is still 370 fF on RES_A and 689 fF on CGS (pending row loop-wiring).
   * - A line for every extracted finger made the wake transient about five times slower (25 CPU
       minutes at tt against 5), which the CI budget cannot carry.
     - medium
     - The benches simulate Magic's extraction with parallel fingers merged into one instance with m and
       mult, so mismatch keeps the drawn area. loopgain at ss reads 1.43963 and 0.72281 on both netlists.
   * - wake_amplitude_over_tune read 1.12 dB at ff in the clean-clone CI run. At VTUNE 0.2 V the tune
       tail slews for about 700 ns after a wake, and TANK settles with a time constant near 130 ns once
       the tails have (note on the tune line at low ITUNE).
     - high
     - julbar_wake counts 64 divided cycles instead of 32 (architecture change, fresh review below). A
       stronger base line was tried and dropped. Scratch ff run at VTUNE 0.2 V: 1.18 dB with 32 counts,
       0.46 dB with 64. wake_tails_settled is met with the 64-count logic.
   * - The detector margin read the comparator's response, not the threshold (0.51 dB at ss).
     - medium
     - The benches carry a copy of the detector and comparator on scaled TANK (note on the detector
       margin). tune at ss: 5.84 dB on the schematic. A copy with its input divided by four reads
       0.01 dB and fails.
   * - At the crossings (schematic, 32-count logic, doc/crossings.md) the static path passes 1 at ff,
       1.98 V and -40 C (1.17 at 2.86 GHz), and nomot oscillates there without the motional branch.
     - high
     - Not fixed (pending row crossing-static-oscillation). The bias settle at ff, 1.62 V and 85 C
       (1076 ns) and the pdsw clamp at ss, 1.62 V and 85 C (100.35 ns) are open too.
   * - The loopgain bench looked for the zero-phase point below 2.18 GHz, which the ff crossings pass.
     - low
     - The window reaches 2.25 GHz.
   * - On the extracted core (doc/crossings.md at commit fd21f61, nomot added) the motional gain at
       VTUNE 0.2 V is 1.165 at ss, 1.62 V and 85 C, against 1.390 on the schematic. The static path
       still passes 1 at ff, 1.98 V and -40 C (1.163), where nomot oscillates (859 mVpp).
     - high
     - Not fixed (pending rows crossing-motional-gain and crossing-static-oscillation, note on the
       start margin at the hot slow crossing). The wake bench there raises CLK_OK after 0.67 us.
       wake_tails_settled (0.22 to 0.99%) and pdsw_clamp_time (at most 90.3 ns) now hold at every
       crossing.

A fresh reviewer, given only the specification, the plan and the changed paragraph on the 64-count
qualifier, worked the change through by hand. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 40 8 52

   * - Failing case
     - Severity
     - Fix asked, and state
   * - The count was sized on one corner and tune point. The first cut's ss wake was 2.4 to 2.8 dB
       short, and slow tails at ss could need more than 64 counts.
     - high
     - Size the count from runs at every corner and tune end. The wake (VTUNE 0.7 V), tune (0.2 V),
       slip (1.2 V, before the slip) and mismatch (0.2 V) benches now run with 64 counts on the
       extracted core; their figures are in the README. The ss tails are no longer slow, because MFL and MFT short the filters.
   * - A PD pulse of 30 to 50 ns while awake leaves DET high, and CLK_OK rises 64 counts after PD
       falls while the tails recharge.
     - medium
     - Discharge the detector in sleep, or hold SLEEP until DET falls. Open (pending row
       wake-short-pd-pulse).
   * - A five-bit counter cannot reach 63, and a carry-out slip would count 32 again.
     - medium
     - The counter has six bits and stops counting once clk_ok is set. The logic_cosim row wake_qualify_edges takes exactly
       66 edges from DET to CLK_OK (two synchroniser stages and 64 counts), so 33 or 65 fails.
   * - The wake budget in the plan still reads 130 ns for the qualifier.
     - low
     - The qualifier takes about 245 ns. The wake time is 0.49 to 0.60 us on the extracted core.
   * - Each DET restart during the count now costs about 245 ns.
     - low
     - Open (pending row wake-det-chatter).
   * - The evidence was taken on TANK, while the specification judges the output.
     - medium
     - Both are rows. wake_amplitude is taken on TANK, where the settling happens, and
       wake_clk_out_amplitude on CLK_OUT.

Model, logic flow and settled sleep
-----------------------------------

Figures in this section come from ``signoff sim signoff/julbar.toml BENCH --corner C`` and scratch
copies named in the notes; the figures of every row at every corner are in the README's results,
from the clean-clone run named there. Model figures are estimates of the model.

.. list-table::
   :header-rows: 1
   :widths: 40 8 52

   * - Finding and failing case
     - Severity
     - Fix and run
   * - Every macro bench started at an operating point with SLEEP low, because the d_cosim outputs
       read low before the logic's first step, so the macro woke from its awake bias after 100 ns of
       sleep. The tt wake read 0.582 us against 0.690 us from a settled sleep, and the tune bench at
       ss and VTUNE 0.2 V 0.77 us against 1.04 us.
     - high
     - The decks hold SLEEP high for the operating point with ``.ic`` (note on the benches started
       from the awake bias). The wake at 20 ns and at 600 ns of sleep then reads the same (0.690 us).
   * - From the settled sleep the tune bench's detector copy tripped after the first tune step at ss
       and gave no margin. A faster climb read 2.87 dB against 4.08 dB, because the detector lags it.
     - medium
     - The copy climbs from 12 dB below at 0.025 dB/ns and VTUNE 0.2 V is held until 1.5 us. tune at
       ss: 4.03 dB (note on the detector margin).
   * - With the synthesised logic as transistors the sleep bench took 1147 CPU seconds at ff, and
       the sleep-entry bench about 450 at each corner. At ss CLK_OK rose only 9 ns before PD.
     - medium
     - KLU, a 40 ps step, the supply current read 0.4 to 0.7 us after PD (about 1.5 times the settled
       value at ff, on the safe side), preloaded sleep-entry runs, and a wake at VTUNE 1.2 V with PD at
       1.05 us. sleep at ss: 424 CPU seconds, CLK_OK 264 ns before PD. sleep_entry at ff: 42 CPU
       seconds (note on the cost of the sleep benches).
   * - The first flow run mapped the count onto half adders and missed setup by 0.52 ns at
       ss_n40C_1v60.
     - medium
     - ABC maps the increment from plain gates. Slack 0.27 ns (slow) and 0.10 ns (fast), no
       violation (note on the count carry).
   * - No planted slip in a block simulated from its schematic, nor a minimum-length output device
       or weakened filter in julbar_tune, moves the model's pn_1m_dbc past -112 dBc/Hz with the loop
       running. The IB_LOOP one-unit slip reads -112.93 at tt and stops the loop at ss, which signoff
       counts as no catch.
     - medium
     - Slips of the drawn loop were screened next. The base diode MDB drawn as two fingers halves
       I_BASE and the follower tail, and pn_1m_dbc reads -110.89 at ss with the loop running (model
       bench on the rebuilt layout, and the faults check of the clean-clone run at commit 7514631), so
       the fault loop_base_diode is caught. loop_bias_unit stays as
       a listed miss (pending row julbar:faults:loop_bias_unit, note on the settling of the model
       transient).
   * - Taken from the stage devices' own 1/f noise at the motional port, the flicker corner would be
       about 215 MHz and the estimate about -98 dBc/Hz at tt.
     - medium
     - The model takes the corner from the 1/f part of the M_CG bias noise through the tune slope,
       because the tails hold the stage currents (note on the flicker corner). Open as pending row
       model-flicker-corner, because no run measures the upconversion.
   * - A SLEEP that ignored CLK_OK would still pass the sleep-entry rows, because the SLEEP driver
       is slower than the clear of CLK_OK.
     - low
     - Left to the logic bench, whose sleep checks fail on it (pending row sleep-entry-buffer).
   * - Wake at ss, 1.62 V, 85 C, VTUNE 0.2 V: tune line still charging at CLK_OK, TANK 1.02 dB low.
     - high
     - julbar_tune mirrors two unit currents into ITUNE during FAST. wake_settled reads 0.15 dB
       (tune line precharge note).
