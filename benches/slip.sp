Julbar wake at VTUNE 1.2 V, then VTUNE slipped to 0 V and to VDD while awake
.include $ROOT/spice/julbar_wake_cosim.spice
.include $ROOT/spice/julbar_core.spice
.include $ROOT/spice/julbar.spice
.include $ROOT/spice/fbar_mbvd.spice
.include $ROOT/spice/ind_q10.spice
.include $ROOT/benches/harness.spice
.option num_threads=1

* The macro wakes at VTUNE 1.2 V, the top of the tune range, and raises CLK_OK between 0.6 and
* 0.75 us over the corners. VTUNE then steps to 0 V at 1.1 us, to VDD at 1.6 us and back to 1.2 V
* at 1.9 us, each step with a 20 ns edge. The 0 V hold is the longest, so that the tune tail has
* decayed at its end.
vdd VDD 0 {vdd}
xbench VDD CLK_OUT CLK_OK TANK RES_A RES_B julbar_bench
+ vtune=1.2 vtune2=0 vtune3={vdd} vtune4=1.2
+ tune_step=1.1u tune_step2=1.6u tune_step3=1.9u
xres RES_A RES_B fbar_mbvd

.save v(xbench.PD) v(CLK_OK) v(VDD) v(TANK) v(xbench.xdut.DET)
.tran 10p 2.1u 0 10p
.control
run
let t_end = 2.1u
let t_slip = 1.1u
let supply = v(VDD)[0]
let vh = 0.5*supply

* RUN END
* A transient that stops early leaves a short time vector. The flag reads 0 then, and the
* measures below see only what was simulated.
let t_last_point = time[length(time)-1]
let slip_run_end = 0
if t_last_point > t_end - 1n
  let slip_run_end = 1
end

* CLK_OK THROUGH THE SLIP
* A failed measure keeps the value set before it, so each one starts from a value that voids it.
let t_ok = 1
meas tran t_ok when v(CLK_OK)=$&vh rise=1
let ok_start = t_ok + 5n
let clk_ok_min_v = -1
if t_ok < t_slip
  meas tran clk_ok_min_v min v(CLK_OK) from=$&ok_start to=$&t_last_point
end
let clk_ok_slip = clk_ok_min_v/supply

* WAKE AT VTUNE 1.2 V
* TANK over the 5 ns after CLK_OK against TANK settled before the slip. A CLK_OK later than
* 0.87 us leaves less than 200 ns to settle, and gives no figure.
meas tran t_pd when v(xbench.PD)=$&vh fall=1
let t_ok_us_high = (t_ok - t_pd)*1e6
let early_end = t_ok + 5n
let settled_start = t_slip - 30n
let settled_end = t_slip - 10n
meas tran early_max max v(TANK) from=$&t_ok to=$&early_end
meas tran early_min min v(TANK) from=$&t_ok to=$&early_end
meas tran settled_max max v(TANK) from=$&settled_start to=$&settled_end
meas tran settled_min min v(TANK) from=$&settled_start to=$&settled_end
let amp_err_db_high = abs(20*log10((early_max - early_min)/(settled_max - settled_min)))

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

* FREQUENCY AT EACH END
* 300 TANK cycles ending before the next step, counted at VDD.
let freq = vector(2)*0 - 1
let point = 0
foreach window 1.43u 1.75u
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(TANK)=$&supply rise=1 td=$window
  meas tran t_last when v(TANK)=$&supply rise=301 td=$window
  if t_first > 0
    if t_last > t_first
      let freq[point] = 300/(t_last - t_first)/1e6
    end
  end
  let point = point + 1
end
let f_mhz_zero = freq[0]
let f_mhz_vdd = freq[1]

echo "slip_run_end = $&slip_run_end"
if t_ok < t_slip - 230n
  echo "t_ok_us_high = $&t_ok_us_high"
  echo "amp_err_db_high = $&amp_err_db_high"
else
  echo "no wake figure: CLK_OK rose less than 200 ns before the slip"
end
if t_ok < t_slip
  echo "clk_ok_min_v = $&clk_ok_min_v"
  echo "clk_ok_slip = $&clk_ok_slip"
else
  echo "no CLK_OK figure: CLK_OK did not rise before VTUNE stepped to 0 V"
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
