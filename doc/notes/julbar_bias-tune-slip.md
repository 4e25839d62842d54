# julbar_bias: VTUNE outside its range while awake

## What failed

VTUNE has a range of 0.2 to 1.2 V, and 0 V or VDD on it must do no harm. A former version of the
tune bench woke at VTUNE 0.2 V, tuned to 0.7 and 1.2 V, stepped VTUNE to 0 V for 230 ns and back to
1.2 V before PD rose. It stopped with a time step too small at ss, tt and ff as VTUNE returned to
1.2 V, at a node of the fast-settle part of julbar_bias. A run with VTUNE at VDD had not finished
after 30 CPU minutes. The step was then taken out of the tune bench, so the macro's behaviour
outside the tune range was not shown.

## What we ran

Scratch decks with the same includes and harness as the macro benches, on the schematic netlists of
every block (tt and ss corner models, 10 ps step):

| Run | Corners | Result |
|---|---|---|
| wake at 0.7 V, 0 V at 0.8 us, 1.2 V at 1.3 us | tt, ss | reaches its end, CLK_OK at VDD throughout |
| the former tune bench sequence, loop with and without its wire-load estimates | tt, ss | reaches its end at 3.6 us |
| the same with PD rising at the moment VTUNE returns to 1.2 V | ss | reaches its end |
| wake at 0.7 V, VDD at 0.8 us, 0.7 V at 1.3 us | tt, ss | reaches its end in 9 CPU minutes for 1.8 us |

None of them stopped, and none was slower than a run that stays inside the tune range. In every run
the bias nodes (VN, START, DELAY, FAST, BOOST, SINK, VPF, VCAS) and IB_TUNE moved by less than
20 mV at the VTUNE steps, and the fast-settle window did not reopen. The converter itself behaves as
intended outside its range. At 0 V the input follower's source SA sits at 0.14 to 0.17 V, M28 takes
the whole fold current, FOLD falls to 0.5 to 0.6 V and ITUNE is zero. At VDD, M28 is cut off and
ITUNE is the whole fold current, about 15% above its value at 1.2 V. No device leaves its region
in a way that latches or fights, and the loop only follows its tail current.

We therefore found no circuit fault, and julbar_bias is unchanged. The failure of the former bench
is not reproduced on the present netlists, and its cause stays unknown. The one collapse of the time
step that we did see came from a scratch copy of the slip bench in which the loop's base reference
was shorted during the slip (see below). There the transient stopped at julbar_det's replica sink
once the carrier had died, so a loss of oscillation while awake, rather than the VTUNE step, is the
case that stops the simulator.

## Slip in the tune bench

The slip runs at the end of the tune bench. After the macro has woken at VTUNE 0.2 V and been tuned
to 0.7 and 1.2 V, VTUNE steps to 0 V at 2.5 us, to VDD at 3 us and back to 1.2 V at 3.3 us, and the
run ends at 3.5 us. The bench prints the lowest CLK_OK after the first step, the smallest TANK swing
over 5 ns windows from the first step on, the frequency over 300 cycles at the end of the 0 V hold
and inside the VDD hold, and a flag that the run reached its end. A separate slip bench that woke at
VTUNE 1.2 V did the same until the tune bench took it over to save its wake (note on simulation
time); the wake at 1.2 V is now part of the sleep bench.

The swing row asks for 0.51 Vpp. The det_threshold row admits a threshold of up to 180 mV peak
(0.36 Vpp), and the 3 dB above it are the margin of the detector_margin row.

## Figures

`signoff sim signoff/julbar.toml slip --corner C`, on the former version of the bench, which woke at
VTUNE 0.7 V, held each level for 500 ns and ended at 2.3 us. At the time of these runs the configuration took
julbar_loop, julbar_tune and julbar_pdsw from their extracted layouts (capacitance only) and every
other block from its schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| clk_ok_slip (lowest CLK_OK over VDD) | 1.00 | 1.00 | 1.00 |
| tank_slip_vpp | 0.640 | 0.506 | 0.728 |
| at (us) | 1.50 | 1.50 | 1.50 |
| f_mhz_zero | 2156.9 | 2137.8 | 2171.0 |
| f_mhz_vdd | 2145.8 | 2128.1 | 2155.8 |
| slip_run_end | 1 | 1 | 1 |

The smallest swing comes at the end of the 0 V hold, where the tune tail has almost decayed. At ss
ITUNE is already zero at 0.2 V, so this is also the settled swing at the low end of the range, and
the 4 mV shortfall at ss belongs to the detector margin at the low tune end rather than to the slip.
The swing grows back after each return to the range, and CLK_OK stays high throughout.

With the present bench (wake at 1.2 V, end at 2.1 us), the clean-clone CI run at commit d3d915a gave
tank_slip_vpp 0.643, 0.509 and 0.730 Vpp at tt, ss and ff, clk_ok_slip 1.00 at every corner, and
CLK_OK 0.54, 0.61 and 0.49 us after PD at VTUNE 1.2 V.

## Check of the rows

Two scratch copies of the slip bench, not kept, each ran once at tt on the schematic netlists:
- IB_BASE shorted to VSS from 1.1 to 1.4 us (loop tail removed): the carrier died, tank_slip_vpp
  read 0.00007 Vpp, and the transient stopped at 1.35 us, so slip_run_end read 0.
- CLK_OK shorted to VSS from 1.1 to 1.2 us: clk_ok_slip read -0.045 while the other figures held
  (swing 0.733 Vpp), and the run reached its end.

A third scratch copy, of the present tt slip deck on the extracted core, had julbar_wake's count
cut to 4. It raised CLK_OK after 0.32 us and read amp_err_db_high 1.57 dB, which fails
wake_amplitude_tune_high (1 dB at most).
