Julbar wake from power-down at VTUNE 0.2 V, the weakest tune end, for mismatch samples
* The run stops 150 ns after CLK_OK, so its final amplitude is the one 150 ns on.
.param wake_vtune=0.2 wake_extend=150n
.include $ROOT/benches/wake_run.spice
.end
