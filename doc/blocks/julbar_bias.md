# julbar_bias

julbar_bias is a self-biased beta multiplier with a start-up circuit, a noise filter on the output
mirror gate and four cascoded pmos outputs. It sources the reference currents of the macro into nmos
diodes that each user block draws for itself.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | |
| SLEEP | in | high puts the block to sleep |
| SLEEP_B | in | complement of SLEEP |
| IB_LOOP | out | 100 uA at tt into the loop's nmos diode |
| IB_TUNE | out | 20 uA at tt into julbar_tune |
| IB_DET | out | 10 uA at tt into julbar_det |
| IB_CMP | out | 10 uA at tt into julbar_cmp |

## Design

The core is the usual constant-gm loop: M1 is the nmos diode, M2 is four times wider with R1 (about
11.6 kOhm of res_high_po) in its source, and M3 and M4 are the pmos mirror. Both nmos are L 4 um and
run in strong inversion, so gm(M1) is set by R1 alone. The unit current is 10 uA at tt. M2, M3 and M4
each have a self-cascode (M54, M52, M53) whose gate is the gate of the device below, so their drain
voltages do not follow VDD. The pmos are lvt because a regular long pmos needs more than 1.4 V of VSG
at ss and -40 C.

Every pmos unit (W 10 um, L 2 um) has 15 kOhm of poly in its source. This degeneration sets most of
the output noise and tracks between units.

The outputs take their gate from VPF, which is VP through R5 (about 0.93 MOhm) with C1 (4 pF MIM to
VDD) on it, a corner of 42 kHz. Each output has an lvt cascode biased from VCAS (VDD less about
1.2 V, made by M49, M50 and R13 from the core current). The cascode is also the sleep switch: VCAS
goes to VDD in sleep.

Start-up: M6 pulls START up while VN is low, M8 then pulls VP down. Once the core conducts, M7 holds
START low and M6 turns off as VN rises. M5 and M9 disable the circuit in sleep.

## Wake and fast settle

The core alone cannot slew C1 and the output gates (about 6 pF) by 1 V within 300 ns. During a
window after SLEEP falls, an 8-unit replica of M4 (M13, M55, R6) is tied to VPF through a
transmission gate and sunk by M21, a copy of the core current eight times over. VPF then follows VP
at 80 uA of slew. The window is an RC delay (R8, C2) that starts when START falls, so the core is
running before the timer counts. FAST and FAST_B come from NOR(DELAY, SLEEP) and two inverters.
When the window ends the switches open and R5 carries the remaining offset of a few millivolts.

## Sleep

SLEEP high pulls VP, VPF, VCAS and the cascode nodes to VDD and VN, START, DELAY and COPY to VSS. The
cascode and mirror nodes are pulled so that no off lvt device has VDS across it, because an lvt pmos
with VSG of 0 leaks about 1 nA per um at ff and 85 C.

## Results

Schematic, `signoff sim` of benches/bias.sp at each corner (tt 1.80 V 27 C; ss 1.62 V -40 C with
resistors and capacitors high; ff 1.98 V 85 C with resistors and capacitors low). start_ns is the
later of IB_LOOP and IB_DET entering and staying within 10% after SLEEP falls, settle_ns is IB_LOOP
within 2%.

| Figure | tt | ss | ff |
|---|---|---|---|
| iref_ua (IB_DET after the supply ramp) | 9.78 | 6.22 | 15.7 |
| ib_loop_ua | 101.4 | 63.8 | 162.2 |
| ib_tune_ua | 20.3 | 12.8 | 32.4 |
| start_ns | 76 | 129 | 48 |
| settle_ns | 90 | 165 | 59 |
| idd_ua, awake, outputs loaded | 189 | 119 | 301 |
| idd_sleep_ua | 0.0007 | 0.0003 | 0.098 |
| ib_loop_noise_pa at 1 MHz | 3.18 | 2.60 | 4.08 |

The current moves with the resistor corner squared and with mobility, but the transconductance it
sets does not. In a scratch operating-point run on the schematic, a W 20 um L 2 um nmos diode fed by
IB_LOOP had gm 0.678 mS at tt, 0.643 mS at ss (-5%) and 0.730 mS at ff (+8%). A short-channel device
of the loop's kind tracks less well, about -23% and +22% for a L 0.5 um device.

Supply rejection, same scratch run: IB_LOOP moves 5.6%/V at tt between 1.62 and 1.98 V.

Outputs stay in saturation up to 1.0 V at ss and 1.62 V (IB_LOOP changes by 0.5% from 0 to 1.0 V).

Crossings, same bench: ss at 85 C gave start_ns 159 and settle_ns 230, ff at -40 C gave 91 and 42.
At ff, 1.62 V and 85 C start_ns is 122 but IB_LOOP is still 2.5% low when the fast-settle window
ends, and reaches 2% at 1.08 us through R5. The core itself has a slow tail there. This crossing is
not yet closed for the 2% figure.

Removing the start-up pull-down (M8 gate to VSS) leaves the core off after the supply ramp, and the
bench prints no figure.

## Open points

- Bias and tune together draw about 0.43 mA at tt with VTUNE 0.7 V (189 uA and 238 uA), against
  0.25 mA in the budget of the Julbar architecture note (Budgets). Of the bias current, 140 uA is
  delivered to the users, and 48 uA of the tune current is ITUNE.
- The loop multiplies IB_LOOP about 25 times, so 3.2 pA/rtHz at 1 MHz is the share that keeps the
  bias term under -128 dBc/Hz. The schematic is at that level at tt and above it at ff. R9 and M37
  (the IB_LOOP output pair) make about half of the noise power.
