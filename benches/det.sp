julbar_det and julbar_cmp testbench: sleep current, amplitude threshold and response

.param f0=2.15e9 vref=1.2 iref=10u
.param t_wake=40n t_ramp=130n a_start=0.1 ramp=0.25e6 t_stop=530n
.param t_step=650n step_rate=10e6 a_step=0.4 t_end=750n

* SUPPLIES
VDDD vddd 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0

* SLEEP CONTROL
VSL sleep_src 0 PWL(0 {vdd} {t_wake} {vdd} {t_wake+100p} 0)
VSB sleep_b_src 0 PWL(0 0 {t_wake} 0 {t_wake+100p} {vdd})
RSL sleep_src sleep 1k
RSB sleep_b_src sleep_b 1k

* REFERENCE CURRENTS
* The reference is parked on a kit switch in sleep, so the bench mirror is off like the bias block.
IREF mref 0 {2*iref}
XMREF mref mref vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
XMOFF mref sleep_b vddb vddb sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMDET ib_det mref vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMCMP ib_cmp mref vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* AMPLITUDE REFERENCE
VREFS vref_src 0 {vref}
RREF vref_src vref 10k

* TANK DRIVE
* env is the sine amplitude in volts, a slow ramp for the threshold, then a drop and a fast ramp
* for the response.
VENV env 0 PWL(0 0 {t_ramp} 0 {t_ramp+1n} {a_start} {t_stop} {a_start+ramp*(t_stop-t_ramp-1n)}
+ {t_stop+1n} 0 {t_step} 0 {t_step+a_step/step_rate} {a_step} {t_end} {a_step})
BTANK tank_src 0 V={vdd} + v(env)*sin(2*pi*f0*time)
RTANK tank_src tank_meter 50
VTM tank_meter tank 0

* DEVICE AND LOADS
xdet vddd vss tank vref ib_det sleep sleep_b detp detr julbar_det
xcmp vddd vss detp detr ib_cmp sleep sleep_b det julbar_cmp
XLDET det vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1

.option num_threads=1
.save v(env) v(det) v(detp) v(detr) i(vddd) i(vtm)
.tran 5p {t_end} 0 12p

* SLEEP
.meas tran i_sleep avg i(vddd) from=20n to={t_wake}
.meas tran idd_sleep_ua param='-i_sleep*1e6'
.meas tran det_sleep_v max v(det) from=5n to={t_wake}

* ACTIVE, NO SWING
.meas tran i_active avg i(vddd) from={t_ramp-30n} to={t_ramp}
.meas tran idd_active_ua param='-i_active*1e6'
.meas tran det_idle_v max v(det) from={t_wake+20n} to={t_ramp}
.meas tran detr_v find v(detr) at={t_ramp}
.meas tran detp_idle_max_mv max par('(v(detp)-v(detr))*1e3') from={t_wake+30n} to={t_ramp}

* THRESHOLD ON THE SLOW RAMP
.meas tran a_det find v(env) when v(det)='vdd/2' rise=1 td={t_ramp}
.meas tran det_threshold_mv param='a_det*1e3'
.meas tran t_fall when v(det)='vdd/2' fall=1 td={t_stop}
.meas tran det_fall_ns param='(t_fall-t_stop)*1e9'

* RESPONSE ON THE FAST RAMP
.meas tran t_det2 when v(det)='vdd/2' rise=1 td={t_step}
.meas tran det_response_ns param='(t_det2 - t_step - a_det/step_rate)*1e9'

* TANK LOAD
* The in-phase part of the TANK current against cos(wt) is the load capacitance.
.meas tran i_quad avg par('i(vtm)*cos(2*pi*f0*time)') from={t_end-50n} to={t_end}
.meas tran tank_load_ff param='i_quad/(a_step*3.14159265*f0)*1e15'

.end
