Julbar tuning by the common-gate current, VTUNE 0.2, 0.7 and 1.2 V, then slipped to 0 V and to VDD
.include $ROOT/spice/julbar_wake_cosim.spice
.include $ROOT/spice/julbar_core.spice
.include $ROOT/spice/julbar.spice
.include $ROOT/spice/fbar_mbvd.spice
.include $ROOT/spice/ind_q10.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/detcopy.spice
.option num_threads=1 klu

* The macro wakes at VTUNE 0.2 V and is tuned to 0.7 V at 1.5 us and to 1.2 V at 2 us while awake.
* VTUNE then slips to 0 V at 2.5 us, to VDD at 3 us and back to 1.2 V at 3.3 us, each step with a
* 20 ns edge. The 0 V hold is the longest, so that the tune tail has decayed at its end.
vdd VDD 0 {vdd}
xbench VDD CLK_OUT CLK_OK TANK RES_A RES_B julbar_bench
+ vtune=0.2 vtune2=0.7 vtune3=1.2 vtune4=0 vtune5={vdd} vtune6=1.2
+ tune_step=1.5u tune_step2=2.0u tune_step3=2.5u tune_step4=3.0u tune_step5=3.3u
xres RES_A RES_B fbar_mbvd

* SETTLED SLEEP
.ic v(xbench.xdut.sleep)={vdd}
xdetcopy VDD TANK CLK_OK xbench.xdut.sleep xbench.xdut.xbias.vpf xbench.xdut.xbias.vcas KSCALE TRIP julbar_detcopy start_db=-12 rate_db_per_ns=0.025

.save v(xbench.PD) v(CLK_OK) v(CLK_OUT) v(VDD) i(vdd) v(TANK) v(RES_A) v(xbench.xdut.DET) v(KSCALE) v(TRIP)
+ v(xbench.xdut.xcore.VB_CG) v(xbench.xdut.xcore.xloop.CGS)
.tran 10p 3.5u 0 10p
.control
run
let supply = v(VDD)[0]
let vh = 0.5*supply
let t_slip = 2.5u
let t_end = 3.5u

* RUN END
* A transient that stops early leaves a short time vector. The flag reads 0 then, and the
* measures below see only what was simulated.
let t_last_point = time[length(time)-1]
let slip_run_end = 0
if t_last_point > t_end - 1n
  let slip_run_end = 1
end

* FREQUENCY, SWING AND POWER AT EACH POINT
let freq = vector(3)
let vpp = vector(3)
let tank_pp = vector(3)
let power = vector(3)
let point = 0
foreach window 1.4u 1.9u 2.4u
  let start = $window
  let stop = start + 100n
  let swing_start = stop - 20n
  meas tran t_first when v(CLK_OUT)=$&vh rise=1 td=$&start
  meas tran t_last when v(CLK_OUT)=$&vh rise=201 td=$&start
  meas tran out_max max v(CLK_OUT) from=$&swing_start to=$&stop
  meas tran out_min min v(CLK_OUT) from=$&swing_start to=$&stop
  meas tran tank_max max v(TANK) from=$&swing_start to=$&stop
  meas tran tank_min min v(TANK) from=$&swing_start to=$&stop
  meas tran idd_avg avg i(vdd) from=$&start to=$&stop
  let freq[point] = 200/(t_last - t_first)/1e6
  let vpp[point] = (out_max - out_min)*1e3
  let tank_pp[point] = tank_max - tank_min
  let power[point] = -idd_avg*supply*1e3
  unlet t_first t_last out_max out_min tank_max tank_min idd_avg
  let point = point + 1
end
let f_mhz_low = freq[0]
let f_mhz_mid = freq[1]
let f_mhz_high = freq[2]
let span_mhz = maximum(freq) - minimum(freq)
let slope_mhz_per_v = freq[2] - freq[0]
let vpp_min_mv = minimum(vpp)
let power_max_mw = maximum(power)

* SERIES RESONANCE INSIDE THE TUNE RANGE
* Distance of fs (2150.6 MHz) from the nearer end of the span, negative when the span misses it.
let fs_inside_mhz = 2150.6 - minimum(freq)
if maximum(freq) - 2150.6 < fs_inside_mhz
  let fs_inside_mhz = maximum(freq) - 2150.6
end

* WAKE AT VTUNE 0.2 V
* The amplitude error compares TANK over the 5 ns after CLK_OK with TANK settled at the same VTUNE.
meas tran t_pd when v(xbench.PD)=$&vh fall=1
meas tran t_ok when v(CLK_OK)=$&vh rise=1
let t_ok_us_low = (t_ok - t_pd)*1e6
let early_end = t_ok + 5n
meas tran early_max max v(TANK) from=$&t_ok to=$&early_end
meas tran early_min min v(TANK) from=$&t_ok to=$&early_end
let amp_err_db_low = abs(20*log10((early_max - early_min)/tank_pp[0]))

* DETECTOR MARGIN AT VTUNE 0.2 V
* Settled TANK amplitude over the amplitude at which the detector copy trips on scaled TANK.
let det_margin_db = -1
let t_trip = 1
meas tran t_trip when v(TRIP)=$&vh rise=1
if t_trip < 1.5u
  let trip_start = t_trip - 2n
  meas tran trip_max max v(TANK) from=$&trip_start to=$&t_trip
  meas tran trip_min min v(TANK) from=$&trip_start to=$&t_trip
  meas tran k_trip find v(KSCALE) at=$&t_trip
  let det_margin_db = 20*log10(tank_pp[0]/(k_trip*(trip_max - trip_min)))
end

* DEVICE STRESS AND HEADROOM AT VTUNE 1.2 V
* Largest junction voltages of M_CG (drain TANK, gate VB_CG, source CGS) and M_SF (drain VDD,
* gate TANK, source RES_A) over the settled window.
let stress_start = 2.48u
let stress_end = 2.5u
let vds_cg = v(TANK) - v(xbench.xdut.xcore.xloop.CGS)
let vgs_cg = v(xbench.xdut.xcore.VB_CG) - v(xbench.xdut.xcore.xloop.CGS)
let vgd_cg = v(xbench.xdut.xcore.VB_CG) - v(TANK)
let vds_sf = v(VDD) - v(RES_A)
let vgs_sf = v(TANK) - v(RES_A)
let vgd_sf = v(TANK) - v(VDD)
let stress_max_v = 0
foreach node vds_cg vgs_cg vgd_cg vds_sf vgs_sf vgd_sf
  meas tran node_max max $node from=$&stress_start to=$&stress_end
  meas tran node_min min $node from=$&stress_start to=$&stress_end
  if node_max > stress_max_v
    let stress_max_v = node_max
  end
  if -node_min > stress_max_v
    let stress_max_v = -node_min
  end
  unlet node_max node_min
end
meas tran res_a_min_v min v(RES_A) from=$&stress_start to=$&stress_end

* CLK_OK HELD WHILE TUNING
let hold_start = t_ok + 10n
meas tran clk_ok_hold_min min v(CLK_OK) from=$&hold_start to=$&t_slip
let clk_ok_hold = clk_ok_hold_min/supply

* CLK_OK THROUGH THE SLIP
let clk_ok_min_v = -1
meas tran clk_ok_min_v min v(CLK_OK) from=$&t_slip to=$&t_last_point
let clk_ok_slip = clk_ok_min_v/supply

* TANK SWING THROUGH THE SLIP
* Peak-to-peak TANK over consecutive 5 ns windows (about 11 carrier cycles), smallest kept.
let tank_slip_vpp = 1e3
let window_start = t_slip
while window_start < t_last_point - 5n
  let window_end = window_start + 5n
  meas tran window_max max v(TANK) from=$&window_start to=$&window_end
  meas tran window_min min v(TANK) from=$&window_start to=$&window_end
  if window_max - window_min < tank_slip_vpp
    let tank_slip_vpp = window_max - window_min
    let tank_slip_at_us = window_start*1e6
  end
  let window_start = window_end
end

* FREQUENCY AT EACH END OF THE SLIP
* 300 TANK cycles ending before the next step, counted at VDD.
let slip_freq = vector(2)*0 - 1
let point = 0
foreach window 2.83u 3.15u
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(TANK)=$&supply rise=1 td=$window
  meas tran t_last when v(TANK)=$&supply rise=301 td=$window
  if t_first > 0
    if t_last > t_first
      let slip_freq[point] = 300/(t_last - t_first)/1e6
    end
  end
  let point = point + 1
end
let f_mhz_zero = slip_freq[0]
let f_mhz_vdd = slip_freq[1]

* A window in which CLK_OUT does not swing holds no carrier, and its crossings are noise.
let swing_margin = vpp_min_mv - 500*supply
if swing_margin > 0
  echo "f_mhz_low = $&f_mhz_low"
  echo "f_mhz_mid = $&f_mhz_mid"
  echo "f_mhz_high = $&f_mhz_high"
  echo "span_mhz = $&span_mhz"
  echo "slope_mhz_per_v = $&slope_mhz_per_v"
  echo "fs_inside_mhz = $&fs_inside_mhz"
else
  echo "no frequency figure: CLK_OUT does not swing in every tune window"
end
echo "vpp_min_mv = $&vpp_min_mv"
echo "power_max_mw = $&power_max_mw"
echo "t_ok_us_low = $&t_ok_us_low"
echo "amp_err_db_low = $&amp_err_db_low"
if det_margin_db > 0
  echo "det_margin_db = $&det_margin_db"
else
  echo "no detector margin: the detector copy did not trip before the tune step"
end
echo "stress_max_v = $&stress_max_v"
echo "res_a_min_v = $&res_a_min_v"
echo "clk_ok_hold = $&clk_ok_hold"
echo "slip_run_end = $&slip_run_end"
if t_last_point > t_slip + 5n
  echo "clk_ok_slip = $&clk_ok_slip"
else
  echo "no CLK_OK figure: the run ended before the slip"
end
if tank_slip_vpp < 1e3
  echo "tank_slip_vpp = $&tank_slip_vpp"
  echo "tank_slip_at_us = $&tank_slip_at_us"
else
  echo "no swing figure: the run ended before the slip"
end
if f_mhz_zero > 0
  echo "f_mhz_zero = $&f_mhz_zero"
else
  echo "no frequency figure at VTUNE 0 V: fewer than 300 TANK cycles in the window"
end
if f_mhz_vdd > 0
  echo "f_mhz_vdd = $&f_mhz_vdd"
else
  echo "no frequency figure at VTUNE VDD: fewer than 300 TANK cycles in the window"
end
.endc
.end
