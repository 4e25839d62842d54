julbar_buf testbench: tank drive, wake, oscillation and sleep

.param amp=0.3 f0=2.15e9
.param t_wake=2n t_osc=20n t_stop='20n + 64/f0'

* SUPPLIES
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VSS vss 0 0

* SLEEP CONTROL
VSL sleep_src 0 PWL(0 {vdd} {t_wake} {vdd} {t_wake+100p} 0 {t_stop} 0 {t_stop+100p} {vdd})
VSB sleep_b_src 0 PWL(0 0 {t_wake} 0 {t_wake+100p} {vdd} {t_stop} {vdd} {t_stop+100p} 0)
RSL sleep_src sleep 1k
RSB sleep_b_src sleep_b 1k

* TANK DRIVE
* The second sine cancels the first after a whole number of cycles, so the tank stops at VDD for the
* sleep part of the run.
VT1 t1 0 SIN({vdd} {amp} {f0} {t_osc} 0 0)
VT2 t2 t1 SIN(0 {-amp} {f0} {t_stop} 0 0)
RT t2 tmeter 50
VTM tmeter tank 0

* DEVICE AND LOADS
xbuf vddb vss tank sleep sleep_b clk_out clk_int julbar_buf
xdiv vddd vss clk_int sleep sleep_b clk_div8 julbar_div8
XCL clk_out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCD clk_div8 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.option num_threads=1
.save v(clk_out) v(xbuf.ac_in) i(vddb) i(vtm)
.tran 1p 65n 0 5p

* BENCH SETTINGS
.csparam p_amp='amp' p_f0='f0' p_wake='t_wake' p_osc='t_osc' t_bias='t_osc - 0.1n'
.csparam p_half='vdd/2' t_on='t_osc + 20/f0' t_off='t_osc + 63/f0' t_edge='t_osc + 40/f0'

.control
run

* BIAS POINT AFTER WAKE
meas tran x_final FIND v(xbuf.ac_in) AT=$&t_bias
meas tran x_peak MAX v(xbuf.ac_in) FROM=$&p_wake TO=$&t_bias
let x_low = x_final - 0.01
meas tran t_in WHEN v(xbuf.ac_in)=$&x_low CROSS=LAST FROM=$&p_wake TO=$&t_bias

* OUTPUT
meas tran v_max MAX v(clk_out) FROM=$&t_on TO=$&t_off
meas tran v_min MIN v(clk_out) FROM=$&t_on TO=$&t_off
meas tran t_r1 WHEN v(clk_out)=$&p_half RISE=1 TD=$&t_edge
meas tran t_f1 WHEN v(clk_out)=$&p_half FALL=1 TD=$&t_edge
meas tran t_r2 WHEN v(clk_out)=$&p_half RISE=11 TD=$&t_edge

* SUPPLY CURRENT
meas tran i_active AVG i(vddb) FROM=$&t_on TO=$&t_off
meas tran i_sleep AVG i(vddb) FROM=60n TO=65n

* TANK LOAD
* The tank current in quadrature with the drive gives the capacitance that the buffer adds to TANK.
let i_cos = i(vtm)*cos(2*pi*p_f0*(time - p_osc))
meas tran i_quad AVG i_cos FROM=$&t_on TO=$&t_off

let period = (t_r2 - t_r1)/10
let high = t_f1 - t_r1
if high < 0
  let high = high + period
end
let clk_out_vpp_mv = 1e3*(v_max - v_min)
let clk_out_duty = high/period
let idd_active_ma = -1e3*i_active
let idd_sleep_ua = -1e6*i_sleep
let settle_ns = 1e9*(t_in - p_wake)
let overshoot_mv = 1e3*(x_peak - x_final)
let tank_load_ff = 1e15*2*i_quad/(p_amp*2*pi*p_f0)
print clk_out_vpp_mv clk_out_duty idd_active_ma idd_sleep_ua settle_ns overshoot_mv tank_load_ff
.endc

.end
