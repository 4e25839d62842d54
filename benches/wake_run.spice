.include $ROOT/spice/julbar_wake_cosim.spice
.include $ROOT/spice/julbar_core.spice
.include $ROOT/spice/julbar.spice
.include $ROOT/spice/fbar_mbvd.spice
.include $ROOT/spice/ind_q10.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/probes.spice
.include $ROOT/benches/detcopy.spice
.option num_threads=1 klu

vdd VDD 0 {vdd}
xbench VDD CLK_OUT CLK_OK TANK RES_A RES_B julbar_bench vtune={wake_vtune}
xres RES_A RES_B fbar_mbvd

* SETTLED SLEEP
.ic v(xbench.xdut.sleep)={vdd}

* run length after CLK_OK, in ns, and whether the deck carries the detector copy, read back by the
* control block
vextend wake_extend 0 {wake_extend*1e9}
vcopy det_copy 0 {det_copy}

.save v(xbench.PD) v(CLK_OK) v(CLK_OUT) v(TANK) v(VDD) i(vdd) i(vprobe_loop) i(vprobe_tune) i(vprobe_base) v(xbench.xdut.DET) v(wake_extend) v(det_copy)
.control
* The run stops wake_extend after CLK_OK rises. A run in which CLK_OK never rises reaches 3 us and
* leaves the CLK_OK measures empty, which voids it.
stop when v(CLK_OK) > 0.75
run
let t_stop = time[length(time)-1] + v(wake_extend)[0]*1e-9
delete all
stop when time > $&t_stop
resume
let t_end = time[length(time)-1]
let vmid = v(VDD)[0]
let vh = 0.5*vmid

meas tran t_pd when v(xbench.PD)=$&vh fall=1
meas tran t_ok when v(CLK_OK)=$&vh rise=1
let t_ok_us = (t_ok - t_pd)*1e6

* AMPLITUDE AT CLK_OK
let early_end = t_ok + 5n
let final_start = t_end - 20n
let settle_start = t_end - 220n
let settle_end = t_end - 200n
meas tran early_max max v(TANK) from=$&t_ok to=$&early_end
meas tran early_min min v(TANK) from=$&t_ok to=$&early_end
meas tran final_max max v(TANK) from=$&final_start to=$&t_end
meas tran final_min min v(TANK) from=$&final_start to=$&t_end
meas tran settle_max max v(TANK) from=$&settle_start to=$&settle_end
meas tran settle_min min v(TANK) from=$&settle_start to=$&settle_end
meas tran out_early_max max v(CLK_OUT) from=$&t_ok to=$&early_end
meas tran out_early_min min v(CLK_OUT) from=$&t_ok to=$&early_end
meas tran out_final_max max v(CLK_OUT) from=$&final_start to=$&t_end
meas tran out_final_min min v(CLK_OUT) from=$&final_start to=$&t_end
let tank_vpp_mv = (final_max - final_min)*1e3
let amp_err_db = abs(20*log10((early_max - early_min)/(final_max - final_min)))
let clk_out_amp_err_db = abs(20*log10((out_early_max - out_early_min)/(out_final_max - out_final_min)))
let final_drift_db = abs(20*log10((settle_max - settle_min)/(final_max - final_min)))

* FREQUENCY, FINAL AND AT CLK_OK
let f_start = t_end - 150n
meas tran t_first when v(TANK)=$&vmid rise=1 td=$&f_start
meas tran t_last when v(TANK)=$&vmid rise=301 td=$&f_start
meas tran ok_first when v(TANK)=$&vmid rise=1 td=$&t_ok
meas tran ok_last when v(TANK)=$&vmid rise=21 td=$&t_ok
let f_mhz = 300/(t_last - t_first)/1e6
let f_ok_mhz = 20/(ok_last - ok_first)/1e6
let f_err_ok_mhz = abs(f_ok_mhz - f_mhz)

* DETECTOR MARGIN
* Settled TANK amplitude over the amplitude at which the detector copy trips on scaled TANK.
let det_margin_db = -1
if v(det_copy)[0] > 0.5
  let t_trip = 1
  meas tran t_trip when v(TRIP)=$&vh rise=1
  if t_trip < t_end
    let trip_start = t_trip - 2n
    meas tran trip_max max v(TANK) from=$&trip_start to=$&t_trip
    meas tran trip_min min v(TANK) from=$&trip_start to=$&t_trip
    meas tran k_trip find v(KSCALE) at=$&t_trip
    let det_margin_db = 20*log10((final_max - final_min)/(k_trip*(trip_max - trip_min)))
  end
end

* TAIL CURRENTS AT CLK_OK
* The mirror lines carry carrier ripple, so each current is averaged over a few cycles.
let ok_start = t_ok - 2.5n
let ok_end = t_ok + 2.5n
meas tran loop_ok avg i(vprobe_loop) from=$&ok_start to=$&ok_end
meas tran tune_ok avg i(vprobe_tune) from=$&ok_start to=$&ok_end
meas tran base_ok avg i(vprobe_base) from=$&ok_start to=$&ok_end
meas tran loop_final avg i(vprobe_loop) from=$&final_start to=$&t_end
meas tran tune_final avg i(vprobe_tune) from=$&final_start to=$&t_end
meas tran base_final avg i(vprobe_base) from=$&final_start to=$&t_end
let tail_err_loop = abs(loop_ok/loop_final - 1)*100
* At VTUNE 0.2 V the tune line carries almost no current, and its error is not counted.
let tail_err_tune = 0
if tune_final > 5u
  let tail_err_tune = abs(tune_ok/tune_final - 1)*100
end
let tail_err_base = abs(base_ok/base_final - 1)*100
let tail_err_pct = tail_err_loop
if tail_err_tune > tail_err_pct
  let tail_err_pct = tail_err_tune
end
if tail_err_base > tail_err_pct
  let tail_err_pct = tail_err_base
end

meas tran idd_avg avg i(vdd) from=$&final_start to=$&t_end
let power_mw = -idd_avg*vmid*1e3
echo "t_ok_us = $&t_ok_us"
echo "amp_err_db = $&amp_err_db"
echo "clk_out_amp_err_db = $&clk_out_amp_err_db"
echo "final_drift_db = $&final_drift_db"
echo "f_mhz = $&f_mhz"
echo "f_err_ok_mhz = $&f_err_ok_mhz"
echo "tail_err_loop_pct = $&tail_err_loop"
echo "tail_err_tune_pct = $&tail_err_tune"
echo "tail_err_base_pct = $&tail_err_base"
echo "tail_err_pct = $&tail_err_pct"
if v(det_copy)[0] > 0.5
  if det_margin_db > 0
    echo "det_margin_db = $&det_margin_db"
  else
    echo "no detector margin: the detector copy did not trip before the run ended"
  end
end
echo "tank_vpp_mv = $&tank_vpp_mv"
echo "power_mw = $&power_mw"

* ENVELOPE FOR THE DATASHEET
* TANK extremes, PD and CLK_OK over blocks of 100 time points (about 1 ns), written to the run folder.
let env_count = floor(length(time)/100)
let env_time = vector(env_count)
let env_max = vector(env_count)
let env_min = vector(env_count)
let env_ok = vector(env_count)
let env_pd = vector(env_count)
let env_index = 0
while env_index < env_count
  let env_first = env_index*100
  let env_last = env_first + 99
  let env_time[env_index] = time[env_first]
  let env_max[env_index] = vecmax(v(TANK)[env_first,env_last])
  let env_min[env_index] = vecmin(v(TANK)[env_first,env_last])
  let env_ok[env_index] = v(CLK_OK)[env_last]
  let env_pd[env_index] = v(xbench.PD)[env_last]
  let env_index = env_index + 1
end
set tran_plot = $curplot
setplot new
let time = {$tran_plot}.env_time
let tank_max = {$tran_plot}.env_max
let tank_min = {$tran_plot}.env_min
let clk_ok = {$tran_plot}.env_ok
let pd = {$tran_plot}.env_pd
setscale time
set wr_singlescale
set wr_vecnames
wrdata wake_envelope.txt tank_max tank_min pd clk_ok
.endc
