Julbar wake from power-down at VTUNE 0.7 V
.param wake_vtune=0.7 wake_extend=400n det_start_db=-16
.include $ROOT/benches/wake_run.spice
.end
