julbar_div8 testbench: buffered tank clock, division, sleep and a second wake

.param amp=0.3 f0=2.15e9
.param t_wake1=2n t_osc1=20n t_stop='20n + 64/f0' t_wake2=300n t_osc2=315n

* SUPPLIES
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VSS vss 0 0

* SLEEP CONTROL
VSL sleep_src 0 PWL(0 {vdd} {t_wake1} {vdd} {t_wake1+100p} 0 {t_stop} 0 {t_stop+100p} {vdd}
+ {t_wake2} {vdd} {t_wake2+100p} 0)
VSB sleep_b_src 0 PWL(0 0 {t_wake1} 0 {t_wake1+100p} {vdd} {t_stop} {vdd} {t_stop+100p} 0
+ {t_wake2} 0 {t_wake2+100p} {vdd})
RSL sleep_src sleep 1k
RSB sleep_b_src sleep_b 1k

* TANK DRIVE
* The second sine cancels the first after a whole number of cycles, and the third restarts the tank
* after the second wake.
VT1 t1 0 SIN({vdd} {amp} {f0} {t_osc1} 0 0)
VT2 t2 t1 SIN(0 {-amp} {f0} {t_stop} 0 0)
VT3 t3 t2 SIN(0 {amp} {f0} {t_osc2} 0 0)
RT t3 tank 50

* DEVICE AND LOADS
xbuf vddb vss tank sleep sleep_b clk_out clk_int julbar_buf
xdiv vddd vss clk_int sleep sleep_b clk_div8 julbar_div8
XCL clk_out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCD clk_div8 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.option num_threads=1
.save v(clk_div8) i(vddd)
.tran 1p 348n 0 5p

* BENCH SETTINGS
.csparam p_f0='f0' p_half='vdd/2' t_run1='t_osc1 + 5n' t_run2='t_osc2 + 5n'

.control
run

* FIRST WAKE
meas tran t_a1 WHEN v(clk_div8)=$&p_half RISE=1 TD=$&t_run1
meas tran t_a6 WHEN v(clk_div8)=$&p_half RISE=6 TD=$&t_run1
meas tran i_div AVG i(vddd) FROM=$&t_a1 TO=$&t_a6

* SLEEP
meas tran i_sleep AVG i(vddd) FROM=250n TO=300n
meas tran v_sleep MAX v(clk_div8) FROM=55n TO=300n

* SECOND WAKE
meas tran t_b1 WHEN v(clk_div8)=$&p_half RISE=1 TD=$&t_run2
meas tran t_b5 WHEN v(clk_div8)=$&p_half RISE=5 TD=$&t_run2

let f_div8_mhz = 1e-6*5/(t_a6 - t_a1)
let f_div8_rewake_mhz = 1e-6*4/(t_b5 - t_b1)
let div_ratio = 1e-6*p_f0/f_div8_mhz
let div_ratio_rewake = 1e-6*p_f0/f_div8_rewake_mhz
let idd_div_ma = -1e3*i_div
let idd_sleep_ua = -1e6*i_sleep
let clk_div8_sleep_mv = 1e3*v_sleep
print f_div8_mhz f_div8_rewake_mhz div_ratio div_ratio_rewake idd_div_ma idd_sleep_ua clk_div8_sleep_mv
.endc

.end
