# julbar_wake

julbar_wake qualifies the detector output before CLK_OK rises and orders sleep entry. The oscillator grows in tens of nanoseconds and DET trips before the amplitude has settled, so CLK_OK waits a fixed number of divided cycles after DET.

## Design

The logic is one SystemVerilog module clocked by CLK_DIV8 (269 MHz).

| Port | Direction | Use |
|---|---|---|
| clk | in | CLK_DIV8 |
| pd | in | power-down, high asleep |
| det | in | comparator output, high when the TANK amplitude is above threshold |
| clk_ok | out | high while CLK_OUT is valid |
| sleep | out | drives the power-down switches |

| Register | Bits | Cleared by | Function |
|---|---|---|---|
| sync | 2 | pd high or det low | shifts a constant one, so the counter starts two edges after the clear is released |
| count | 6 | pd high or det low | counts divided edges while sync[1] is set |
| ok | 1 | pd high or det low | set on the edge after count reaches 63, drives clk_ok |

The clear is asynchronous because the divided clock stops with the oscillator. Its release is asynchronous to clk as well, which is why the synchroniser shifts a constant instead of sampling det. CLK_OK rises on the 66th divided rising edge after DET rises, about 245 ns. The first cut counted 32 cycles, and at ff with VTUNE 0.2 V TANK was then still 1.2 dB below its final amplitude when CLK_OK rose, because the tune tail slews for several hundred nanoseconds at a small ITUNE (see the note on the tune line at low ITUNE).

sleep is pd and not ok. When PD rises, ok is cleared first and sleep follows through the gate, so the power-down switches never stop CLK_OUT while CLK_OK is high. Every output is known once pd is known, because pd high clears every register.

Yosys (read_slang, generic synth) mapped the 32-count module to 8 flip-flops with asynchronous clear and 13 gates. The 64-count module has one flip-flop more and has not been synthesised again. The flow has to treat pd and det as asynchronous inputs. Their release reaches count and ok with no timing relation to clk, which is harmless because sync[1] holds both for two edges.

## d_cosim view

In the transient benches the logic runs in ngspice through d_cosim with Icarus. The view wraps the module in adc_bridge inputs and dac_bridge outputs, and a kit sky130_fd_sc_hd__buf_2 (transistor level) drives each of CLK_OK and SLEEP.

- Bridge thresholds and output levels come from the corner's `vdd` parameter. ngspice accepts `{vdd}` and `{vdd/2}` in `.model` lines of code models (checked: CLK_OK reaches 1.62 V at ss and 1.98 V at ff).
- Input bridges, the d_cosim delay and the output bridge edges are 10 ps each, set explicitly because XSPICE defaults to 1 ns.
- The d_cosim input and output vectors follow the module's port order. The Icarus interface (ivlng) takes the top module's ports in declaration order and initialises every input to 0.
- The compiled file is named as `$ROOT/build/wake/julbar_wake.vvp`. signoff substitutes `$ROOT`, copies the file into the run folder and rewrites the path, also when the view is included from another included file. A missing file stops the run with a clear message.
- The kit buffer needs no schematic key: a `[[cell]]` entry with only its name, a bench and a reason makes signoff add the kit's own SPICE for that cell.

Two properties of the view differ from the synthesised netlist.

- Icarus changes clk_ok and sleep in the same time step when PD rises. In the view, SLEEP crosses VDD/2 after CLK_OK only because its buffer drives the larger load. The gate-level order has to be shown on the synthesised netlist.
- Icarus starts with pd at 0, so SLEEP is low at the operating point and rises about 0.5 ns later, when the first PD sample arrives. A macro bench that starts with PD high therefore computes its operating point awake and enters sleep within the first nanosecond.

## Build

    mkdir -p build/wake
    iverilog -g2012 -o build/wake/julbar_wake.vvp rtl/julbar_wake.sv

Icarus needs `-g2012` for `logic` and `always_ff`. The compile is clean with `-Wall`.

## Results

The logic_cosim bench drives PD, DET and a 269 MHz CLK_DIV8 with 50 ps edges through 1 kohm and 100 ohm. PD falls at 100 ns, DET rises at 200 ns, drops for 10 ns at 500 ns, and PD rises at 800 ns. CLK_OK is loaded with 20 fF and SLEEP with 100 fF of MIM capacitance. Figures are from the view described above with the kit buffers at transistor level (`signoff sim signoff/julbar.toml logic_cosim --corner C`, 64-count logic).

| Figure | tt | ss | ff |
|---|---|---|---|
| clk_ok_sleep_v (V) | 0.000 | 0.000 | 0.000 |
| clk_ok_edges | 66 | 66 | 66 |
| clk_ok_high_v (V), before PD rises | 1.80 | 1.62 | 1.98 |
| sleep_v_awake (V) | 0.000 | 0.000 | 0.000 |
| det_clear_ps, DET fall to CLK_OK fall | 156 | 245 | 121 |
| clk_ok_requalify_ns, DET rise to CLK_OK rise | 242.1 | 242.2 | 242.0 |
| pd_clear_ps, PD rise to CLK_OK fall | 157 | 246 | 121 |
| sleep_lag_ps, CLK_OK fall to SLEEP rise | 302 | 644 | 232 |
| sleep_v_end (V) | 1.80 | 1.62 | 1.98 |

The deck prints no figure when a measure it rests on is missing, for example when CLK_OK never clears.
