Julbar wake from power-down at VTUNE 0.2 V, the weakest tune end, for mismatch samples
* The run stops 250 ns after CLK_OK, so its final amplitude is the one 250 ns on. The detector
* copy starts 12 dB below TANK and climbs to 2 dB below it in that time.
.param wake_vtune=0.2 wake_extend=250n det_start_db=-12
.include $ROOT/benches/wake_run.spice
.end
