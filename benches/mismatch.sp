Julbar wake from power-down at VTUNE 0.2 V, the weakest tune end, for mismatch samples
* The run stops 250 ns after CLK_OK, so its final amplitude is the one 250 ns on. The detector
* copy starts 12 dB below TANK and climbs to 2 dB below it in that time.
.param wake_vtune=0.2 wake_extend=250n det_copy=1
.include $ROOT/benches/wake_run.spice
.tran 10p 3u 0 10p
xdetcopy VDD TANK CLK_OK xbench.xdut.sleep xbench.xdut.xbias.vpf xbench.xdut.xbias.vcas KSCALE TRIP julbar_detcopy start_db=-12 rate_db_per_ns=0.04
.save v(KSCALE) v(TRIP)
.end
