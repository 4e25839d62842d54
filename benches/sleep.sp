Julbar entering sleep from oscillation, supply current asleep
.include $ROOT/spice/julbar_wake_cosim.spice
.include $ROOT/spice/julbar_core.spice
.include $ROOT/spice/julbar.spice
.include $ROOT/spice/fbar_mbvd.spice
.include $ROOT/spice/ind_q10.spice
.include $ROOT/benches/harness.spice
.option num_threads=1

vdd VDD 0 {vdd}
xbench VDD CLK_OUT CLK_OK TANK RES_A RES_B julbar_bench vtune=0.7 pd_rise=0.9u
xres RES_A RES_B fbar_mbvd
xoutload CLK_OUT 0 0 VDD VDD CLK_OUT_B sky130_fd_sc_hd__inv_1

.save v(xbench.PD) v(CLK_OK) v(CLK_OUT) v(VDD) v(xbench.xdut.SLEEP) i(vdd)
* A 20 ps step is coarse for the carrier, but this bench measures no frequency and spends
* most of its time asleep.
.tran 20p 2.6u 0 20p
.control
run
let vh = 0.5*v(VDD)[0]
meas tran t_ok when v(CLK_OK)=$&vh rise=1
meas tran t_pd_rise when v(xbench.PD)=$&vh rise=1
meas tran t_ok_fall when v(CLK_OK)=$&vh fall=1 td=$&t_pd_rise
meas tran t_sleep when v(xbench.xdut.SLEEP)=$&vh rise=1 td=$&t_pd_rise
* The supply current still falls by about a tenth after this window at ff, so it reads high.
meas tran idd_avg avg i(vdd) from=2.3u to=2.6u
meas tran clk_out_sleep_v max v(CLK_OUT) from=2.3u to=2.6u
meas tran clk_ok_sleep_v max v(CLK_OK) from=2.3u to=2.6u
let idd_ua = -idd_avg*1e6
let ok_clear_ns = (t_ok_fall - t_pd_rise)*1e9
let sleep_after_ok_ns = (t_sleep - t_ok_fall)*1e9
echo "idd_ua = $&idd_ua"
echo "ok_clear_ns = $&ok_clear_ns"
echo "sleep_after_ok_ns = $&sleep_after_ok_ns"
.endc
.end
