Julbar wake from power-down at VTUNE 0.7 V
.include $ROOT/spice/julbar_wake_cosim.spice
.include $ROOT/spice/julbar_core.spice
.include $ROOT/spice/julbar.spice
.include $ROOT/spice/fbar_mbvd.spice
.include $ROOT/spice/ind_q10.spice
.include $ROOT/benches/harness.spice
.option num_threads=1

vdd VDD 0 {vdd}
xbench VDD CLK_OUT CLK_OK TANK RES_A RES_B julbar_bench vtune=0.7
xres RES_A RES_B fbar_mbvd

.save v(xbench.PD) v(CLK_OK) v(CLK_OUT) v(TANK) v(VDD) i(vdd)
.tran 10p 3u 0 10p
.control
run
let vh = 0.5*v(VDD)[0]
meas tran t_pd when v(xbench.PD)=$&vh fall=1
meas tran t_ok when v(CLK_OK)=$&vh rise=1
let t_ok_us = (t_ok - t_pd)*1e6
let t_early = t_ok + 5n
meas tran early_max max v(CLK_OUT) from=$&t_ok to=$&t_early
meas tran early_min min v(CLK_OUT) from=$&t_ok to=$&t_early
meas tran final_max max v(CLK_OUT) from=2.98u to=3u
meas tran final_min min v(CLK_OUT) from=2.98u to=3u
let amp_err_db = abs(20*log10((early_max - early_min)/(final_max - final_min)))
meas tran t_first when v(CLK_OUT)=$&vh rise=1 td=2.85u
meas tran t_last when v(CLK_OUT)=$&vh rise=301 td=2.85u
let f_mhz = 300/(t_last - t_first)/1e6
meas tran tank_max max v(TANK) from=2.9u to=3u
meas tran tank_min min v(TANK) from=2.9u to=3u
let tank_vpp_mv = (tank_max - tank_min)*1e3
meas tran idd_avg avg i(vdd) from=2.9u to=3u
let power_mw = -idd_avg*v(VDD)[0]*1e3
echo "t_ok_us = $&t_ok_us"
echo "amp_err_db = $&amp_err_db"
echo "f_mhz = $&f_mhz"
echo "tank_vpp_mv = $&tank_vpp_mv"
echo "power_mw = $&power_mw"
.endc
.end
