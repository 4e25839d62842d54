Julbar with the motional branch removed, VTUNE 1.2 V
.include $ROOT/spice/julbar_wake_cosim.spice
.include $ROOT/spice/julbar_core.spice
.include $ROOT/spice/julbar.spice
.include $ROOT/spice/fbar_static.spice
.include $ROOT/spice/ind_q10.spice
.include $ROOT/benches/harness.spice
.option num_threads=1 klu

vdd VDD 0 {vdd}
xbench VDD CLK_OUT CLK_OK TANK RES_A RES_B julbar_bench vtune=1.2
xres RES_A RES_B fbar_static

* SETTLED SLEEP
.ic v(xbench.xdut.sleep)={vdd}

* A bump 100 times the kick gives any static-path mode a large start.
ibump RES_B 0 pwl(0 0 520n 0 520.05n 400u 520.1n 0)

.save v(TANK) v(CLK_OK) v(xbench.xdut.DET)
.tran 10p 0.82u 0 10p
.control
run
meas tran tank_max max v(TANK) from=0.77u to=0.82u
meas tran tank_min min v(TANK) from=0.77u to=0.82u
let tank_vpp_mv = (tank_max - tank_min)*1e3
meas tran det_v find v(xbench.xdut.DET) at=0.82u
meas tran clk_ok_v find v(CLK_OK) at=0.82u
echo "tank_vpp_mv = $&tank_vpp_mv"
.endc
.end
