Julbar wake from power-down at VTUNE 0.7 V
* The detector margin is a row of the tune bench at VTUNE 0.2 V, so this deck carries no copy of the
* detector.
.param wake_vtune=0.7 wake_extend=400n det_copy=0
.include $ROOT/benches/wake_run.spice
.tran 10p 3u 0 10p
.end
