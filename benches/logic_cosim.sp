julbar_wake d_cosim testbench: sleep, wake, qualify, DET drop and sleep entry

.include $ROOT/spice/julbar_wake_cosim.spice

.param tclk='1/269e6'
.param t_wake=100n t_det=200n t_drop=500n t_redet=510n t_sleep=800n t_end=840n

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* CONTROL INPUTS
VPD pd_src 0 PWL(0 {vdd} {t_wake} {vdd} {t_wake+100p} 0 {t_sleep} 0 {t_sleep+100p} {vdd})
RPD pd_src pd 1k
VDET det_src 0 PWL(0 0 {t_det} 0 {t_det+100p} {vdd} {t_drop} {vdd} {t_drop+100p} 0
+ {t_redet} 0 {t_redet+100p} {vdd})
RDET det_src det 1k

* DIVIDED CLOCK
VCLK clk_src 0 PULSE(0 {vdd} 1n 50p 50p {tclk/2-50p} {tclk})
RCLK clk_src clk 100

* DEVICE AND LOADS
xwake vdd vss pd det clk clk_ok sleep julbar_wake
* CLK_OK leaves the macro, SLEEP fans out to every leaf
XLOK clk_ok vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XLSL sleep vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

.option num_threads=1
.save v(pd) v(det) v(clk) v(clk_ok) v(sleep)
.tran 10p {t_end}

* ASLEEP
.meas tran clk_ok_sleep_v max v(clk_ok) from=5n to={t_wake}
.meas tran sleep_v_asleep min v(sleep) from=5n to={t_wake}

* WAKE AND QUALIFY
.meas tran t_clk0 when v(clk)='vdd/2' rise=1
.meas tran t_clk1 when v(clk)='vdd/2' rise=2
.meas tran t_det_rise when v(det)='vdd/2' rise=1
.meas tran t_ok_rise when v(clk_ok)='vdd/2' rise=1
* divided-clock rising edges after the DET edge, up to the one that sets CLK_OK
.meas tran clk_ok_edges param='floor((t_ok_rise-t_clk0)/(t_clk1-t_clk0)) - ceil((t_det_rise-t_clk0)/(t_clk1-t_clk0)) + 1'
.meas tran sleep_v_awake max v(sleep) from={t_wake+2n} to={t_drop}

* DET DROP
.meas tran t_det_fall when v(det)='vdd/2' fall=1
.meas tran t_ok_fall1 when v(clk_ok)='vdd/2' fall=1
.meas tran det_clear_ps param='(t_ok_fall1-t_det_fall)*1e12'
.meas tran t_ok_rise2 when v(clk_ok)='vdd/2' rise=2
.meas tran t_det_rise2 when v(det)='vdd/2' rise=2
.meas tran clk_ok_requalify_ns param='(t_ok_rise2-t_det_rise2)*1e9'
.meas tran clk_ok_high_v min v(clk_ok) from={t_sleep-10n} to={t_sleep}

* SLEEP ENTRY
* Icarus moves clk_ok and sleep in the same time step, so the order seen here rests on
* the output buffers and their loads. The gate-level order needs the synthesised netlist.
* SLEEP has already risen once, at 0.5 ns, when the first PD sample reached the logic.
.meas tran t_pd_rise when v(pd)='vdd/2' rise=1
.meas tran t_ok_fall2 when v(clk_ok)='vdd/2' fall=2
.meas tran t_sleep_rise when v(sleep)='vdd/2' rise=2
.meas tran pd_clear_ps param='(t_ok_fall2-t_pd_rise)*1e12'
.meas tran sleep_lag_ps param='(t_sleep_rise-t_ok_fall2)*1e12'
.meas tran clk_ok_end_v max v(clk_ok) from={t_sleep+5n} to={t_end}
.meas tran sleep_v_end min v(sleep) from={t_sleep+5n} to={t_end}

.end
