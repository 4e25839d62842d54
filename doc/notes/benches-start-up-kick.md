# Start-up kick of the macro benches held at zero

## What failed

The harness's start-up kick was a current source into RES_B with a trrandom Gaussian of 3.9 uA a
200 ps sample. In ngspice-45 a trrandom current source is not refreshed: alone in a deck it stays
at zero, and beside a trrandom voltage source it holds its first sample. A three-line deck on this
machine (1 kOhm loads, 40 ns) read 0.15 mV RMS and a flat line for the current source held next to
a trrandom voltage source, against 4.4 mV RMS for the same Gaussian through a behavioural current.

So every macro wake grew from the simulator's own nanovolts rather than from noise. That made the
growth longer than on a chip and gave the slow lines more time to settle before CLK_OK, which hid
the amplitude error of the wake at ss, 1.62 V and 85 C with VTUNE 0.2 V. With a working kick the
wake_settled bench reads TANK 1.02 dB under its settled amplitude there when CLK_OK rises
(`signoff sim signoff/julbar.toml wake_settled --corner ss --at temp=85`, extracted core).

## Fix

The kick is now a unit trrandom voltage source that sets a behavioural current into RES_B, with the
same sigma, hold and start. It costs no more time than the former source: 0.8 us runs at the awake
operating point (ss, 85 C, extracted core, on the same loaded machine) took 6.5 CPU minutes with
it, 8.0 with a single 200 uA pulse in its place, and 8.1 with that pulse beside the former source.

