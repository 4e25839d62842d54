Julbar wake at VTUNE 1.2 V, then entering sleep from oscillation, supply current asleep
* The logic is the synthesised julbar_wake as kit cells, so its leakage is part of idd_ua.
.include $ROOT/build/wake/julbar_wake_cells.spice
.include $ROOT/spice/julbar_core.spice
.include $ROOT/spice/julbar.spice
.include $ROOT/spice/fbar_mbvd.spice
.include $ROOT/spice/ind_q10.spice
.include $ROOT/benches/harness.spice
.option num_threads=1
.option klu

vdd VDD 0 {vdd}
* The macro wakes at VTUNE 1.2 V, the top of the tune range, where the loop is strongest, and PD
* rises at 1.05 us, at least 200 ns after CLK_OK at every corner.
xbench VDD CLK_OUT CLK_OK TANK RES_A RES_B julbar_bench vtune=1.2 pd_rise=1.05u
xres RES_A RES_B fbar_mbvd
xoutload CLK_OUT 0 0 VDD VDD CLK_OUT_B sky130_fd_sc_hd__inv_1

.save v(xbench.PD) v(CLK_OK) v(CLK_OUT) v(VDD) v(xbench.xdut.SLEEP) i(vdd) v(TANK)
* A 40 ps step is coarse for the carrier, but this bench measures no frequency. At ff and ss it
* moved the sequence by at most 13 ps and the supply current by at most 0.05% against 20 ps.
.tran 20p 1.75u 0 40p
.control
run
let vh = 0.5*v(VDD)[0]

* SEQUENCE
let t_ok = -1
let t_pd_rise = -1
let t_ok_fall = -1
let t_sleep = -1
meas tran t_ok when v(CLK_OK)=$&vh rise=1
meas tran t_pd_rise when v(xbench.PD)=$&vh rise=1
meas tran t_ok_fall when v(CLK_OK)=$&vh fall=1 td=$&t_pd_rise
meas tran t_sleep when v(xbench.xdut.SLEEP)=$&vh rise=1 td=$&t_pd_rise
if t_ok < 0 or t_pd_rise < 0 or t_ok > t_pd_rise
  echo "sleep: CLK_OK did not rise before PD"
  quit 1
end
if t_ok_fall < 0 or t_sleep < 0
  echo "sleep: CLK_OK or SLEEP did not move after PD rose"
  quit 1
end

* WAKE AT VTUNE 1.2 V
* TANK over the 10 cycles after CLK_OK against 10 cycles settled from 30 ns before PD rises. The
* swing is taken as an RMS about the mean over whole cycles, because peaks sampled at this step can
* read 0.3 dB apart.
let supply = v(VDD)[0]
let t_pd = -1
meas tran t_pd when v(xbench.PD)=$&vh fall=1
let t_ok_us_high = (t_ok - t_pd)*1e6
let settled_from = t_pd_rise - 30n
meas tran early_start when v(TANK)=$&supply rise=1 td=$&t_ok
meas tran early_end when v(TANK)=$&supply rise=11 td=$&t_ok
meas tran settled_start when v(TANK)=$&supply rise=1 td=$&settled_from
meas tran settled_end when v(TANK)=$&supply rise=11 td=$&settled_from
meas tran early_rms rms v(TANK) from=$&early_start to=$&early_end
meas tran early_mean avg v(TANK) from=$&early_start to=$&early_end
meas tran settled_rms rms v(TANK) from=$&settled_start to=$&settled_end
meas tran settled_mean avg v(TANK) from=$&settled_start to=$&settled_end
let early_swing = sqrt(early_rms^2 - early_mean^2)
let settled_swing = sqrt(settled_rms^2 - settled_mean^2)
let amp_err_db_high = abs(20*log10(early_swing/settled_swing))

* ASLEEP
* The window starts 0.4 us after PD rises, while leakage still decays. At ff it reads 0.557 uA
* against 0.368 uA 1.4 to 1.7 us after PD, half as high again, which is on the safe side of a
* maximum.
let idd_avg = 10
let clk_out_sleep_v = -10
let clk_ok_sleep_v = -10
meas tran idd_avg avg i(vdd) from=1.45u to=1.75u
meas tran clk_out_sleep_v max v(CLK_OUT) from=1.45u to=1.75u
meas tran clk_ok_sleep_v max v(CLK_OK) from=1.45u to=1.75u
if idd_avg > 5 or clk_out_sleep_v < -5 or clk_ok_sleep_v < -5
  echo "sleep: a measure of the sleep window is missing"
  quit 1
end

let idd_ua = -idd_avg*1e6
let ok_clear_ns = (t_ok_fall - t_pd_rise)*1e9
let sleep_after_ok_ns = (t_sleep - t_ok_fall)*1e9
echo "idd_ua = $&idd_ua"
echo "ok_clear_ns = $&ok_clear_ns"
echo "sleep_after_ok_ns = $&sleep_after_ok_ns"
if t_ok < t_pd_rise - 200n
  echo "t_ok_us_high = $&t_ok_us_high"
  echo "amp_err_db_high = $&amp_err_db_high"
else
  echo "no wake figure: CLK_OK rose less than 200 ns before PD"
end
.endc
.end
