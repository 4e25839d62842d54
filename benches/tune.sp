Julbar tuning by the common-gate current, VTUNE 0.2, 0.7 and 1.2 V
.include $ROOT/spice/julbar_wake_cosim.spice
.include $ROOT/spice/julbar_core.spice
.include $ROOT/spice/julbar.spice
.include $ROOT/spice/fbar_mbvd.spice
.include $ROOT/spice/ind_q10.spice
.include $ROOT/benches/harness.spice
.option num_threads=1

* The macro wakes at VTUNE 0.2 V, is tuned to 0.7 and 1.2 V while awake, then sleeps and wakes again
* at 1.2 V. The d_cosim logic does not survive a reset, so the points share one transient.
vdd VDD 0 {vdd}
xbench VDD CLK_OUT CLK_OK TANK RES_A RES_B julbar_bench
+ vtune=0.2 vtune2=0.7 vtune3=1.2 tune_step=1.9u tune_step2=2.6u pd_rise=3.3u pd_fall2=3.6u
xres RES_A RES_B fbar_mbvd

.save v(xbench.PD) v(CLK_OK) v(CLK_OUT) v(VDD) i(vdd)
.tran 10p 5u 0 10p
.control
run
let supply = v(VDD)[0]
let vh = 0.5*supply

* FREQUENCY, SWING AND POWER AT EACH POINT
let freq = vector(3)
let vpp = vector(3)
let power = vector(3)
let point = 0
foreach window 1.75u 2.45u 3.15u
  let start = $window
  let stop = start + 150n
  let swing_start = stop - 20n
  meas tran t_first when v(CLK_OUT)=$&vh rise=1 td=$&start
  meas tran t_last when v(CLK_OUT)=$&vh rise=301 td=$&start
  meas tran out_max max v(CLK_OUT) from=$&swing_start to=$&stop
  meas tran out_min min v(CLK_OUT) from=$&swing_start to=$&stop
  meas tran idd_avg avg i(vdd) from=$&start to=$&stop
  let freq[point] = 300/(t_last - t_first)/1e6
  let vpp[point] = (out_max - out_min)*1e3
  let power[point] = -idd_avg*supply*1e3
  unlet t_first t_last out_max out_min idd_avg
  let point = point + 1
end
let f_mhz_low = freq[0]
let f_mhz_mid = freq[1]
let f_mhz_high = freq[2]
let span_mhz = maximum(freq) - minimum(freq)
let slope_mhz_per_v = freq[2] - freq[0]
let vpp_min_mv = minimum(vpp)
let power_max_mw = maximum(power)

* WAKE AT BOTH TUNE ENDS
meas tran t_pd when v(xbench.PD)=$&vh fall=1
meas tran t_pd2 when v(xbench.PD)=$&vh fall=2
meas tran t_ok when v(CLK_OK)=$&vh rise=1
meas tran t_ok2 when v(CLK_OK)=$&vh rise=2
let t_ok_us_low = (t_ok - t_pd)*1e6
let t_ok_us_high = (t_ok2 - t_pd2)*1e6
let early_end = t_ok + 5n
let early_end2 = t_ok2 + 5n
meas tran early_max max v(CLK_OUT) from=$&t_ok to=$&early_end
meas tran early_min min v(CLK_OUT) from=$&t_ok to=$&early_end
meas tran early_max2 max v(CLK_OUT) from=$&t_ok2 to=$&early_end2
meas tran early_min2 min v(CLK_OUT) from=$&t_ok2 to=$&early_end2
meas tran final_max2 max v(CLK_OUT) from=4.98u to=5u
meas tran final_min2 min v(CLK_OUT) from=4.98u to=5u
let amp_err_db_low = abs(20*log10((early_max - early_min)/(vpp[0]*1e-3)))
let amp_err_db_high = abs(20*log10((early_max2 - early_min2)/(final_max2 - final_min2)))
if t_ok_us_high > t_ok_us_low
  let t_ok_max_us = t_ok_us_high
else
  let t_ok_max_us = t_ok_us_low
end
if amp_err_db_high > amp_err_db_low
  let amp_err_max_db = amp_err_db_high
else
  let amp_err_max_db = amp_err_db_low
end

* CLK_OK HELD WHILE TUNING
let hold_start = t_ok + 10n
meas tran clk_ok_hold_min min v(CLK_OK) from=$&hold_start to=3.3u
let clk_ok_hold = clk_ok_hold_min/supply

* A window in which CLK_OUT does not swing holds no carrier, and its crossings are noise.
let swing_margin = vpp_min_mv - 500*supply
if swing_margin > 0
  echo "f_mhz_low = $&f_mhz_low"
  echo "f_mhz_mid = $&f_mhz_mid"
  echo "f_mhz_high = $&f_mhz_high"
  echo "span_mhz = $&span_mhz"
  echo "slope_mhz_per_v = $&slope_mhz_per_v"
else
  echo "no frequency figure: CLK_OUT does not swing in every tune window"
end
echo "vpp_min_mv = $&vpp_min_mv"
echo "power_max_mw = $&power_max_mw"
echo "t_ok_us_low = $&t_ok_us_low"
echo "t_ok_us_high = $&t_ok_us_high"
echo "t_ok_max_us = $&t_ok_max_us"
echo "amp_err_db_low = $&amp_err_db_low"
echo "amp_err_db_high = $&amp_err_db_high"
echo "amp_err_max_db = $&amp_err_max_db"
echo "clk_ok_hold = $&clk_ok_hold"
.endc
.end
