# Julbar 2.15 GHz resonator-referenced clock macro

Julbar is a 2.15 GHz clock source on SKY130 that sustains a film bulk acoustic resonator (FBAR)
mounted above the die. It serves as the reference clock of a SerDes PLL in an optical-link
transceiver, in place of an off-chip crystal and its multiplier. It sleeps during link idle and
raises CLK_OK within 2 us of waking.

The oscillator is a two-transistor series-resonance loop. A common-gate stage M_CG drives a
parallel tank (TANK), a source follower M_SF drives the resonator from TANK, and the resonator
closes the loop into the M_CG source. The tune input steers the M_CG bias current, which moves the
stage's input conductance and with it the zero-phase frequency of the loop, so no varactor is
needed. A matched replica detector compares the TANK amplitude with a threshold set by VREF, and
the qualifier logic raises CLK_OK on the 66th divided clock edge after the detector trips (two
synchroniser stages and a count of 64). PD puts the macro to sleep in a fixed order: CLK_OK falls
first and only then are the bias and the tails switched off.

![julbar_loop](img/julbar_loop_schematic.png)

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| PD | in | CMOS | high puts the macro to sleep |
| VTUNE | in | 0.2 to 1.2 V | tune input, 0.7 V is mid-range |
| VREF | in | 1.2 V | detector threshold, a trip amplitude of about 145 mV peak on TANK on a 0.25 mV/ns ramp, lower on a slower ramp |
| CLK_OUT | out | | clock to the PLL, held low in sleep |
| CLK_OK | out | CMOS | high while CLK_OUT is valid |
| TANK | analog | | L_T (6 nH, Q 10) to VDD, off the die |
| RES_A, RES_B | analog | | resonator and its shunt inductor L0 (3.7 nH, Q 10), off the die |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| VTUNE | 0.2 | 0.7 | 1.2 | V |
| CLK_OUT load | | 100 | | fF |
| Resonator (MBVD) | Rs 0.8 ohm, Rm 1.027 ohm, Cm 78.7 fF, Lm 69.59 nH, R0 0.2 ohm, C0 1.48 pF | | | |

The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff
(1.98 V, 85 C, resistors and capacitors low).

## Electrical characteristics

The loop, the tune converter and the power-down switches are simulated from their extracted
layouts (capacitance only) in every macro bench, and the bias, buffer, detector, comparator and
prescaler from their schematics. "Extracted core" below means such a run. The model figures are
estimates of the Python model at the same corner. Every macro bench starts from a settled sleep, and
the sleep current is read 0.4 to 0.7 us after PD rises, while leakage still decays, so at ff it reads
about 1.5 times the settled value. The logic's own leakage is included (synthesised julbar_wake as
kit-cell transistors).

<!-- characteristics: typed out by scripts/datasheet.py -->
| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Oscillation frequency | VTUNE 0.7 V, settled | 2130 | 2148 | 2162 | MHz | extracted core |
| Tuning span | VTUNE 0.2 to 1.2 V | 9.714 | 10.62 | 12.48 | MHz | extracted core |
| Supply pushing | VDD 1.62 to 1.98 V, tt | 6.711 | 6.711 | 6.711 | MHz/V | extracted core |
| CLK_OUT swing | 100 fF load, lowest over VTUNE | 1612 | 1884 | 2058 | mVpp | extracted core |
| Active power | tt, highest over VTUNE | 17.19 | 17.19 | 17.19 | mW | extracted core |
| Sleep current | PD high, 0.4 to 0.7 us after PD rises | 0.1993 | 0.1993 | 0.5573 | uA | extracted core |
| Wake time, PD to CLK_OK | VTUNE 0.7 V | 0.5481 | 0.6895 | 0.8749 | us | extracted core |
| Wake time | VTUNE 0.2 V | 0.6503 | 0.8303 | 1.04 | us | extracted core |
| Wake time | VTUNE 1.2 V | 0.5276 | 0.6184 | 0.7661 | us | extracted core |
| Wake time, 8 mismatch samples | tt, VTUNE 0.2 V | 0.7944 |  | 0.8465 | us | extracted core |
| TANK amplitude error at CLK_OK | VTUNE 0.7 V | 0.002321 | 0.009246 | 0.03282 | dB | extracted core |
| Frequency error at CLK_OK | 20 cycles after CLK_OK | 0.006155 | 0.006155 | 0.01559 | MHz | extracted core |
| Detector margin | settled TANK over the trip level, VTUNE 0.2 V | 4.026 | 6.404 | 8.632 | dB | extracted core |
| Largest M_CG or M_SF terminal voltage | VTUNE 1.2 V | 1.675 | 1.809 | 1.848 | V | extracted core |
| TANK swing without the motional branch | end of run | 3.645 | 4.721 | 4.828 | mVpp | extracted core |
| Small-signal motional loop gain | VTUNE 0.2 V | 1.44 | 1.587 | 1.608 |  | extracted core |
| Static-path loop gain | 0.5 to 5 GHz, both tune ends | 0.7228 | 0.7635 | 0.8095 |  | extracted core |
| Detector threshold, 8 mismatch samples | VREF 1.2 V, TANK peak | 130 |  | 162.6 | mV | schematic |
| Tune converter slope | VTUNE 0.2 to 1.2 V | 77.74 | 94.31 | 107 | uA/V | extracted core |
| Bias start-up | PD falling to 90% of the reference | 48.37 | 76.1 | 129.3 | ns | schematic |
| Phase noise at 1 MHz | VTUNE 0.7 V | -119.5 | -119.5 | -117 | dBc/Hz | model estimate |
| Phase noise at 10 MHz | VTUNE 0.7 V | -143.6 | -141 | -138.1 | dBc/Hz | model estimate |
| Model against transistor transient | frequency difference | 0.07192 | 0.126 | 0.126 | MHz | model estimate |

Minimum and maximum are taken over tt, ss and ff (or over the mismatch samples), from the clean-clone run of bash .ci/run at commit 7514631.
<!-- end of characteristics -->

Without the motional branch the loop oscillates on its static path at ff, 1.98 V, -40 C, at VTUNE
0.7 V and 1.2 V, with DET and CLK_OK high. This case is unmet and stays in signoff/pending.

## Phase noise

Phase noise is an estimate of the model, because ngspice has no periodic noise analysis and its
devices are silent in transient. The model drives the stages at the transistor transient's
amplitude in place of the motional branch, solves the loop balance, and adds to Leeson's form the FM
term of the M_CG bias current through the tune slope. The figures below come from the model bench
in the clean-clone run of `bash .ci/run` at commit 7514631, at VTUNE 0.7 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| L at 1 MHz | -119.5 dBc/Hz | -117.0 dBc/Hz | -119.1 dBc/Hz |
| L at 10 MHz | -141.0 dBc/Hz | -138.1 dBc/Hz | -143.6 dBc/Hz |
| Loaded Q | 13.5 | 9.9 | 15.8 |
| Power in the loaded loop resistance | -0.96 dBm | -3.18 dBm | 1.15 dBm |
| Noise factor | 10.5 dB | 9.8 dB | 9.8 dB |
| Flicker corner | 201 kHz | 147 kHz | 927 kHz |
| Tune slope of the M_CG bias current | -4.2 kHz/uA | -5.4 kHz/uA | -5.7 kHz/uA |
| FM term alone at 1 MHz | -124.1 dBc/Hz | -123.0 dBc/Hz | -120.5 dBc/Hz |
| Model frequency against the 2 ps transient | 0.13 MHz | 0.08 MHz | 0.07 MHz |

The worst corner is ss, 5 dB inside the -112 dBc/Hz limit and 3 dB short of the -120 dBc/Hz
stretch. The flicker corner is taken from the 1/f part of the M_CG bias noise, which reaches the
carrier through the tune slope. Taken instead from the stage devices' own 1/f noise at the motional
port, it would be near 215 MHz and the estimate near -98 dBc/Hz at tt. The FM term holds the M_CG
bias current only.

## Typical curves

Each curve is drawn by `make plots` from the output of the same run.

![Frequency against VTUNE](img/frequency_vtune.png)

![Wake transient](img/wake_transient.png)

![Phase noise](img/phase_noise.png)

![Core layout](julbar_core-layout.png)

## Sleep and wake

PD falling starts the bias, whose filters settle within 300 ns with a fast-settle window. The loop
grows from noise, the detector trips, and CLK_OK rises on the 66th divided clock edge after DET,
about 245 ns later. PD rising clears CLK_OK asynchronously, and SLEEP rises only after CLK_OK is low.
In sleep the bias and every tail are off, the buffer's feedback is opened and its input clamped, the
divider's supply is cut, and CLK_OUT and CLK_OK are held low.
