# julbar_buf

julbar_buf turns the 2.15 GHz sine on TANK into two rail-to-rail clocks: CLK_OUT for the next stage's 100 fF input and CLK_INT for julbar_div8. TANK sits at VDD with 0.2 to 0.8 V peak, so the input is AC-coupled and the first inverter biases itself at its own trip point.

## Design

The signal path is a MIM coupling capacitor (C1, 34 fF) into a self-biased inverter (M1, M2), a second inverter of the same device types (M7, M8), and then two branches of standard inverters. The output branch (M10 to M14) drives CLK_OUT, and the divider branch (M16 to M20) drives CLK_INT.

- The first two stages use nfet_01v8_lvt and pfet_01v8_lvt. With standard devices the self-biased pair is in weak inversion at ss, 1.62 V and -40 C, because Vtn + |Vtp| is about 1.75 V there.
- Both lvt stages share one device mix and one P/N ratio, so the second stage trips at the bias point that the first one sets.
- The bias feedback is R1, a transmission gate (M3 lvt nmos, M4 pmos) and R2, each resistor 81 kohm of res_high_po. The gate sits between the two resistors because a half-on gate at mid-rail rectifies the 2.15 GHz swing and moves the bias point.
- Every stage whose pmos is off in sleep (M7, M13, M19) has its own pfet_01v8_hvt header (M6, M12, M18) and a minimum nmos that pulls its rail to VSS in sleep (M9, M15, M21). The driver pmos stays a standard device for speed.

TANK sees C1 in series with the first inverter's input, about 10 fF. Estimated wire loads (CW_*) of 1 to 5 fF are on the internal nets and the outputs.

## Sleep and wake

SLEEP high opens the feedback gate, clamps AC_IN to VSS through M5 and turns the three headers off. AC_IN low sets every stage: AMP1 high, AMP2 low, and CLK_OUT and CLK_INT held low by M14 and M20. The off devices are nmos (a few pA/um at ff 85 C) or hvt pmos headers (66 pA/um), so the buffer draws 8 nA at ff, 1.98 V, 85 C.

When SLEEP falls the clamp lets go and AC_IN charges through R1 and R2 to the trip point. It settles within 10 mV in 6 to 11 ns at every corner, with under 5 mV of overshoot, so the bias loop is well damped. Until the tank swings, every stage sits near mid-rail and the buffer draws 0.28 mA at tt (0.56 mA at ff). CLK_OUT and CLK_INT rest near mid-rail in that interval, which julbar_wake covers because CLK_OK is qualified on divided edges.

## Results

The buf bench drives TANK from a 50 ohm source, loads CLK_OUT with a 100 fF MIM capacitor and CLK_INT with julbar_div8, and takes sleep current from the transient 20 ns after sleep entry. Figures are from the schematic netlist with a 0.3 V peak drive.

| Corner | CLK_OUT (mVpp) | Duty | Active (mA) | Sleep (nA) | Bias settle (ns) | TANK load (fF) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 1886 | 0.519 | 0.97 | 0.08 | 7.6 | 10.3 |
| ss, 1.62 V, -40 C | 1623 | 0.498 | 0.77 | 0.03 | 10.0 | 9.8 |
| ff, 1.98 V, 85 C | 2060 | 0.528 | 1.21 | 7.8 | 6.6 | 9.8 |

CLK_OUT peak-to-peak includes the driver's overshoot above VDD and below VSS, so it exceeds VDD at tt and ff.

We ran the same bench once outside CI at 0.2 and 0.8 V peak and at the crossings (schematic). The swing stays above 1550 mVpp everywhere. Duty stays within 0.46 to 0.54 except at 0.2 V peak on slow cold silicon (0.444 at ss, 0.439 at ss with low passives), where the slow stages stretch the low phase.

| Corner | 0.2 V peak (mVpp, duty) | 0.8 V peak (mVpp, duty) | Active at 0.3 V (mA) |
|---|---|---|---|
| ss, 1.62 V, 85 C | 1559, 0.461 | 1612, 0.525 | 0.82 |
| ff, 1.62 V, 85 C | 1688, 0.518 | 1701, 0.520 | 0.86 |
| ff, 1.98 V, -40 C | 2076, 0.529 | 2084, 0.517 | 1.11 |
| tt, 1.62 V, 27 C | 1684, 0.500 | 1698, 0.525 | 0.82 |
| tt, 1.98 V, 27 C | 2065, 0.531 | 2073, 0.521 | 1.13 |
| ss transistors, low passives | 1655, 0.439 | 1720, 0.538 | 0.69 |
| ff transistors, high passives | 2042, 0.527 | 2055, 0.523 | 1.32 |

The current budget of 1.1 mA holds at tt (0.97 mA). It is exceeded at ff and at 1.98 V, where the dynamic current of the 100 fF load and the driver rises with VDD.

Three design problems met on the way have their own notes: the feedback gate's rectification, the gain at the slow corner and the sleep leakage.
