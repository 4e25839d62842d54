# julbar_div8

julbar_div8 divides CLK_INT from julbar_buf by eight (2150 MHz in, 268.8 MHz out) for julbar_wake. It is three true single-phase clock (TSPC) flip-flops, each with its inverted output fed back to its data input, and an output inverter.

## Design

Each stage is the nine-transistor positive-edge TSPC flip-flop. Its output (DIV2, DIV4, DIV8_B) clocks the next stage, and DIV8_B drives the output inverter (M33, M34) to CLK_DIV8. All three stages use the same sizes (pmos 1.26 um, nmos 0.84 um), which the first stage needs to toggle at 2.15 GHz at ss, 1.62 V and -40 C. The later stages are not shrunk because the whole divider draws only 0.07 mA.

The divider has no reset. Every state of a divide-by-two stage is a valid count, so the divider cannot lock up and simply starts from whatever state it wakes in. The bench checks this with a second wake after sleep.

## Sleep

- M1, a pfet_01v8_hvt header (W 8 um), cuts VDD_DIV when SLEEP is high. It drops 40 mV on average when the divider runs.
- M2 pulls VDD_DIV to VSS in sleep, so the stopped stages discharge instead of floating.
- Minimum nmos devices (M12, M22, M32, M35) hold DIV2, DIV4, DIV8_B and CLK_DIV8 low in sleep.
- SLEEP_B is not used.

CLK_INT is low in sleep because julbar_buf holds it low.

## Results

The div8 bench runs julbar_buf into julbar_div8 from a 50 ohm tank source at 0.3 V peak. It measures the output frequency over five periods after the first wake, sleeps for 250 ns, wakes again and measures four more periods. Sleep current is averaged over the last 50 ns of sleep. Figures are from the schematic netlist.

| Corner | f_div8 (MHz) | After second wake (MHz) | Active (mA) | Sleep (nA) | CLK_DIV8 in sleep |
|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 268.75 | 268.75 | 0.067 | 1.8 | below 1 uV |
| ss, 1.62 V, -40 C | 268.74 | 268.74 | 0.058 | 1.4 | below 1 uV |
| ff, 1.98 V, 85 C | 268.75 | 268.75 | 0.076 | 1.7 | below 1 uV |

Outside CI we ran the bench at 0.2 and 0.8 V peak at all three corners and at the crossings (ss at 85 C, ff at 1.62 V and 85 C, ff at 1.98 V and -40 C, tt at 1.62 and 1.98 V, and both passive-against-transistor swaps). The divider divided by eight after both wakes in every case, between 268.71 and 268.75 MHz, and drew at most 0.078 mA.

The sleep figure is still falling when it is measured. Internal nodes that were high at sleep entry discharge through pmos devices whose source is the collapsed rail, and their junction capacitance to the n-well draws a current from VDD that decays with time. The header alone leaks about 0.5 nA at ff and 85 C, so the steady value is lower than the figure in the table.
