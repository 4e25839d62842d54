Julbar supply pushing at VTUNE 0.7 V, VDD 1.62 and 1.98 V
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
.tran 10p 2u 0 10p
.control
let freq = vector(2)
let supply = vector(2)
let point = 0
foreach vs 1.62 1.98
  alterparam vdd=$vs
  reset
  run
  let vh = 0.5*v(VDD)[0]
  meas tran t_first when v(CLK_OUT)=$&vh rise=1 td=1.85u
  meas tran t_last when v(CLK_OUT)=$&vh rise=301 td=1.85u
  let f_point = 300/(t_last - t_first)/1e6
  echo "f_mhz_vdd_$&point = $&f_point"
  set f_keep = "$&f_point"
  setplot const
  let freq[point] = $f_keep
  let supply[point] = $vs
  let point = point + 1
end
setplot const
let mhz_per_v = abs(freq[1] - freq[0])/(supply[1] - supply[0])
echo "mhz_per_v = $&mhz_per_v"
.endc
.end
