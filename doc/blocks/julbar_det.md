# julbar_det and julbar_cmp

julbar_det and julbar_cmp raise DET when the TANK amplitude passes a threshold set by VREF. The threshold is an amplitude, so it must not move with VDD, and we keep its process and temperature movement small by comparing a detector with a replica that is built the same way but sees no RF.

## Design

julbar_det holds two matched nmos source followers (MFP, MFR) with a common drain header (MH) and 0.5 uA sinks (MSP, MSR) mirrored at 1/20 from the 10 uA that arrives on IB_DET. Each source carries a 206 fF MIM hold capacitor, so the detector source (DETP) holds the positive peak of its gate and the replica source (DETR) holds a quiet DC level.

- TANK reaches the detector gate through CCP (167 fF MIM). The follower gate is small and in weak inversion, so 0.9 of the swing arrives at the gate and TANK sees about 11 fF in all, wire estimate included.
- The replica gate has the same capacitor to VDD (CCR), the same 100 kohm bias resistor and the same follower, so the two sides differ only in the RF and in their gate bias.
- The replica gate is biased at VREF. The detector gate is biased at 21/22 of VREF, from a divider of 22 equal 20 kohm res_high_po units with a bypass capacitor at the tap. DETR therefore sits above DETP by VREF/22, divided by the body-effect factor, until the swing lifts DETP.
- The followers run at 0.5 uA, in weak inversion, where the rectified shift grows fastest with the swing. At the threshold the shift is still less than half the gate swing, and the shortfall scales with the thermal voltage. This is the main temperature term of the threshold.

julbar_cmp compares DETP with DETR. The input pair (M1, M2) is pfet_01v8_lvt, because DETR sits at 0.45 to 0.56 V and a standard pmos pair has no tail headroom at 1.62 V. The diode loads (M3, M4) have cross-coupled devices of 0.9 their size (M5, M6), which raises the gain and gives a few millivolts of hysteresis without a latch. A pmos mirror (M9, M10) turns the two sides into one output, and an inverter and a NOR with SLEEP drive DET. The tail is 10 uA, mirrored from IB_CMP through an nmos and a pmos diode.

The output stage takes its pull-down from the left side, the side that conducts while DETP is below DETR. At wake the pmos mirror starts from VDD and lags, so the output can only fall, and DET stays low while the tail starts. The first output stage had the opposite orientation and pulsed DET high at wake.

## Threshold law

On a TANK amplitude that ramps at 0.25 mV/ns, DET rises when the peak amplitude passes the trip
amplitude

    A_th = 145 mV + 62 mV/V x (VREF - 1.2 V)

at tt and 27 C, for VREF from 1.0 to 1.3 V. The detector lags the ramp, so a slower ramp trips
lower, and the static threshold, which sets the smallest swing that keeps CLK_OK high, is below
A_th. We take VREF = 1.2 V as the datasheet value. The slope is 60 mV/V at ss and 66 mV/V at ff. At VREF = 1.4 V DETR reaches 0.64 V at ss and the comparator tail starts to lose headroom at 1.62 V. Its current drops by 10%, though the threshold still follows the law. Below 1.0 V the hold nodes fall under 0.3 V at ss, which we have not simulated.

VREF draws 2.6 uA through the divider while awake and nothing in sleep. A source impedance on VREF moves the threshold only through the law above, so 10 kohm costs about 1.6 mV.

## Sleep

SLEEP turns off the header, pulls DETP, DETR and IB_DET to VSS, and opens the divider at its foot, so the follower gates rest at VREF with no current. In julbar_cmp SLEEP_B pulls both pmos mirror gates to VDD, SLEEP pulls IB_CMP and the output node to VSS, and the NOR holds DET low. The header is pfet_01v8_hvt, because a standard pmos of 1 um leaks about 50 nA at ff and 85 C. Only the pair's common source and the inner node of the NOR have no driven level. Each settles between the leakage of two off devices.

## Results

The det bench drives julbar_det and julbar_cmp together. IB_DET and IB_CMP come from a kit pmos mirror fed by a bench reference, turned off in sleep. VREF comes through 10 kohm. TANK is VDD plus a 2.15 GHz sine through 50 ohm, whose amplitude steps to 0.1 V at 130 ns, ramps at 0.25 mV/ns to 0.2 V, falls to 0 and then ramps at 10 mV/ns to 0.4 V. det_threshold_mv is the trip amplitude on the 0.25 mV/ns ramp, and det_response_ns is the time from the fast ramp passing that amplitude to DET rising. DET is loaded with 5 fF of MIM capacitance. Figures are from the schematic netlists.

| Figure | tt | ss | ff |
|---|---|---|---|
| det_threshold_mv | 145.5 | 138.9 | 151.7 |
| det_response_ns | 30.0 | 29.3 | 30.4 |
| det_fall_ns, swing off to DET low | 64.6 | 76.3 | 56.9 |
| detp_idle_max_mv, DETP - DETR at its highest after wake | -13.5 | -12.7 | -14.9 |
| idd_active_ua, no swing, IB inputs excluded | 21.8 | 20.6 | 22.6 |
| idd_sleep_ua | 0.00004 | 0.00002 | 0.0043 |
| tank_load_ff | 11.1 | 11.4 | 10.8 |

The threshold spread over the three corners is 138.9 to 151.7 mV, about 4.5% either side of tt. The same bench at the crossings (schematic) gives 152.4 mV at ss and 85 C, 152.1 mV at ff, 1.62 V and 85 C, and 138.2 mV at ff, 1.98 V and -40 C. At tt it gives 145.8 mV at 1.62 V and 145.3 mV at 1.98 V. The threshold therefore follows temperature (about 0.11 mV/K) and hardly moves with VDD or process.

The trip amplitude on the same ramp against VREF:

| VREF (V) | tt (mV) | ss (mV) | ff (mV) |
|---|---|---|---|
| 1.0 | 133.1 | 127.9 | 138.3 |
| 1.1 | 139.2 | | |
| 1.2 | 145.5 | 138.9 | 151.7 |
| 1.3 | 151.8 | 145.1 | 158.3 |
| 1.4 | 158.0 | 151.7 | 164.7 |

With 8 mismatch samples at tt the threshold spreads from 130.0 to 162.6 mV (sigma 9.5 mV) and the response from 29.4 to 30.2 ns. The comparator offset is the larger part. In the worst sample DETP stays 3.9 mV below DETR after wake, against a nominal 13.5 mV, and DET stayed low in every sample.

Besides the IB inputs, the pair draws 21.8 uA from VDD at tt, against 100 uA in the budget.

## Open points

- The threshold moves by 14 mV over temperature. A divider whose top unit has a lower temperature coefficient than the rest could cancel part of it.
- At wake the comparator tail turns on about 16 ns after SLEEP falls and lifts both hold nodes through the pair's gate capacitance. They recover within about 100 ns. The worst mismatch sample kept 3.9 mV of margin, so a short false DET pulse at wake cannot be ruled out. It would come before the divided clock runs, and DET low clears the qualifier.
- Mismatch sigma of 9.5 mV is about 6.5% of the threshold. A larger input pair halves the comparator share but adds gate capacitance to the hold nodes and slows the recovery above.

Design problems met on the way have their own notes: the comparator's input headroom, the DET pulse at wake, the first threshold and the first mismatch spread.
