Julbar tuning by the common-gate current, VTUNE 0.2, 0.7 and 1.2 V
.include $ROOT/spice/julbar_wake_cosim.spice
.include $ROOT/spice/julbar_core.spice
.include $ROOT/spice/julbar.spice
.include $ROOT/spice/fbar_mbvd.spice
.include $ROOT/spice/ind_q10.spice
.include $ROOT/benches/harness.spice
.option num_threads=1
.param vtune=0.7 vref=1.2 kick_sigma=3.9u pd_fall=100n pd_rise=1

xres RES_A RES_B fbar_mbvd

.save v(PD) v(CLK_OK) v(CLK_OUT) v(TANK) v(VDD) i(vdd)
.tran 10p 2.4u 0 10p
.control
let freq = vector(3)
let vpp = vector(3)
let power = vector(3)
let t_ok_all = vector(3)
let amp_err_all = vector(3)
set tune_names = ( low mid high )
let point = 0
foreach vt 0.2 0.7 1.2
  alterparam vtune=$vt
  reset
  run
  let vh = 0.5*v(VDD)[0]
  meas tran t_pd when v(PD)=$&vh fall=1
  meas tran t_ok when v(CLK_OK)=$&vh rise=1
  let t_early = t_ok + 5n
  meas tran early_max max v(CLK_OUT) from=$&t_ok to=$&t_early
  meas tran early_min min v(CLK_OUT) from=$&t_ok to=$&t_early
  meas tran final_max max v(CLK_OUT) from=2.38u to=2.4u
  meas tran final_min min v(CLK_OUT) from=2.38u to=2.4u
  meas tran t_first when v(CLK_OUT)=$&vh rise=1 td=2.25u
  meas tran t_last when v(CLK_OUT)=$&vh rise=301 td=2.25u
  meas tran idd_avg avg i(vdd) from=2.3u to=2.4u
  let f_point = 300/(t_last - t_first)/1e6
  let vpp_point = (final_max - final_min)*1e3
  let power_point = -idd_avg*v(VDD)[0]*1e3
  let t_ok_point = (t_ok - t_pd)*1e6
  let amp_err_point = abs(20*log10((early_max - early_min)/(final_max - final_min)))
  let idx = point + 1
  set tag = $tune_names[$&idx]
  echo "f_mhz_$tag = $&f_point"
  echo "vpp_mv_$tag = $&vpp_point"
  echo "power_mw_$tag = $&power_point"
  echo "t_ok_us_$tag = $&t_ok_point"
  echo "amp_err_db_$tag = $&amp_err_point"
  set f_keep = "$&f_point"
  set vpp_keep = "$&vpp_point"
  set power_keep = "$&power_point"
  set t_ok_keep = "$&t_ok_point"
  set amp_err_keep = "$&amp_err_point"
  setplot const
  let freq[point] = $f_keep
  let vpp[point] = $vpp_keep
  let power[point] = $power_keep
  let t_ok_all[point] = $t_ok_keep
  let amp_err_all[point] = $amp_err_keep
  let point = point + 1
end
setplot const
let span_mhz = maximum(freq) - minimum(freq)
let slope_mhz_per_v = freq[2] - freq[0]
let vpp_min_mv = minimum(vpp)
let power_max_mw = maximum(power)
let t_ok_max_us = maximum(t_ok_all)
let amp_err_max_db = maximum(amp_err_all)
echo "span_mhz = $&span_mhz"
echo "slope_mhz_per_v = $&slope_mhz_per_v"
echo "vpp_min_mv = $&vpp_min_mv"
echo "power_max_mw = $&power_max_mw"
echo "t_ok_max_us = $&t_ok_max_us"
echo "amp_err_max_db = $&amp_err_max_db"
.endc
.end
