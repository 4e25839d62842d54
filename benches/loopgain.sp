Julbar open loop at RES_B, motional and static resonator, VTUNE 0.2 and 1.2 V
.include $ROOT/spice/julbar_core.spice
.include $ROOT/spice/fbar_mbvd.spice
.include $ROOT/spice/fbar_static.spice
.include $ROOT/spice/ind_q10.spice
.option num_threads=1
.param vtune=0.7 vref=1.2

vdd VDD 0 {vdd}
vsleep SLEEP 0 0
vtune VTUNE 0 {vtune}
vref VREF 0 {vref}

* One copy of the loop with its real loads, for each resonator. The injection drives the core's
* RES_B pin, and the resonator's far end is loaded by a second, identical core at its RES_B pin.
.subckt loop_half RES_A RES_B VDD SLEEP VTUNE VREF
xbias VDD 0 SLEEP SLEEP_B IB_LOOP IB_TUNE IB_DET IB_CMP julbar_bias
xcore VDD 0 VTUNE IB_LOOP IB_TUNE SLEEP SLEEP_B TANK RES_A RES_B julbar_core
xbuf VDD 0 TANK SLEEP SLEEP_B CLK_OUT CLK_INT julbar_buf
xdet VDD 0 TANK VREF IB_DET SLEEP SLEEP_B DETP DETR julbar_det
xcmp VDD 0 DETP DETR IB_CMP SLEEP SLEEP_B DET julbar_cmp
xdiv VDD 0 CLK_INT SLEEP SLEEP_B CLK_DIV8 julbar_div8
xlt VDD TANK ind_q10 l=6n
xcload CLK_OUT 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends loop_half

* MOTIONAL RESONATOR
vinj_m inj_m 0 dc 0 ac 1
xmain_m RA_m inj_m VDD SLEEP VTUNE VREF loop_half
xres_m RA_m X_m fbar_mbvd
xl0_m RA_m X_m ind_q10 l=3.7n
xload_m RA_lm X_m VDD SLEEP VTUNE VREF loop_half
xres_lm RA_lm Y_m fbar_mbvd
xl0_lm RA_lm Y_m ind_q10 l=3.7n
xcy_m Y_m 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* STATIC RESONATOR
vinj_s inj_s 0 dc 0 ac 1
xmain_s RA_s inj_s VDD SLEEP VTUNE VREF loop_half
xres_s RA_s X_s fbar_static
xl0_s RA_s X_s ind_q10 l=3.7n
xload_s RA_ls X_s VDD SLEEP VTUNE VREF loop_half
xres_ls RA_ls Y_s fbar_static
xl0_ls RA_ls Y_s ind_q10 l=3.7n
xcy_s Y_s 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ac lin 4501 0.5g 5g
.control
* KICK SIZE
* Noise at the far end of the motional resonator at fs, taken as a current into the loop's RES_B
* impedance. The transient kick holds each Gaussian sample for 200 ps, so its one-sided density at
* fs is sigma * sqrt(2 hold) * sinc(fs hold).
noise v(X_m) vinj_m lin 3 2.1495g 2.1515g
setplot noise1
let noise_x = onoise_spectrum[1]
set noise_keep = "$&noise_x"
ac lin 3 2.1495g 2.1515g
let z_in = abs(1/i(vinj_m)[1])
let noise_x_nv = $noise_keep*1e9
let hold = 200e-12
let phase = pi*2.1505e9*hold
let kick_sigma_ua = $noise_keep/z_in/(sqrt(2*hold)*sin(phase)/phase)*1e6
echo "noise_x_nv = $&noise_x_nv"
echo "kick_sigma_ua = $&kick_sigma_ua"

setplot const
set gain_names = ( low high )
let point = 0
let static_all = vector(2)
foreach vt 0.2 1.2
  alterparam vtune=$vt
  reset
  ac lin 4501 0.5g 5g
  let loop_m = v(X_m)/v(inj_m)
  let loop_s = v(X_s)/v(inj_s)
  let re_m = real(loop_m)
  let im_m = imag(loop_m)
  let re_s = real(loop_s)
  * The window reaches past fp, because at ff and low MIM capacitance the point sits above 2.18 GHz.
  meas ac f_zero when im_m=0 from=2.12g to=2.25g
  meas ac gain_zero find re_m at=$&f_zero
  meas ac static_peak max re_s
  let idx = point + 1
  set tag = $gain_names[$&idx]
  let f_zero_mhz = f_zero/1e6
  echo "mot_gain_$tag = $&gain_zero"
  echo "mot_f_zero_mhz_$tag = $&f_zero_mhz"
  echo "static_gain_$tag = $&static_peak"
  set static_keep = "$&static_peak"
  setplot const
  let static_all[point] = $static_keep
  let point = point + 1
end
setplot const
let static_gain_max = maximum(static_all)
echo "static_gain_max = $&static_gain_max"

.endc
.end
