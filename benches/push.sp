Julbar supply pushing at VTUNE 0.7 V, VDD 1.62 and 1.98 V
.include $ROOT/spice/julbar_wake_cosim.spice
.include $ROOT/spice/julbar_core.spice
.include $ROOT/spice/julbar.spice
.include $ROOT/spice/fbar_mbvd.spice
.include $ROOT/spice/ind_q10.spice
.include $ROOT/benches/harness.spice
.option num_threads=1 klu

* VDD steps from 1.62 to 1.98 V while the macro is awake, because the d_cosim logic does not survive
* a reset. The logic's bridges stay at 1.8 V levels.
vdd VDD 0 pwl(0 1.62 1.2u 1.62 1.3u 1.98)
xbench VDD CLK_OUT CLK_OK TANK RES_A RES_B julbar_bench vtune=0.7 vsup=1.8
xres RES_A RES_B fbar_mbvd

* SETTLED SLEEP
.ic v(xbench.xdut.sleep)=1.62

.save v(CLK_OUT) v(CLK_OK)
.tran 10p 1.75u 0 10p
.control
run
meas tran low_first when v(CLK_OUT)=0.81 rise=1 td=1.05u
meas tran low_last when v(CLK_OUT)=0.81 rise=301 td=1.05u
meas tran high_first when v(CLK_OUT)=0.99 rise=1 td=1.6u
meas tran high_last when v(CLK_OUT)=0.99 rise=301 td=1.6u
meas tran clk_ok_min min v(CLK_OK) from=1.05u to=1.75u
let f_mhz_low = 300/(low_last - low_first)/1e6
let f_mhz_high = 300/(high_last - high_first)/1e6
let mhz_per_v = abs(f_mhz_high - f_mhz_low)/(1.98 - 1.62)
if clk_ok_min > 0.81
  echo "f_mhz_low = $&f_mhz_low"
  echo "f_mhz_high = $&f_mhz_high"
  echo "mhz_per_v = $&mhz_per_v"
else
  echo "no pushing figure: CLK_OK fell during the supply step"
end
.endc
.end
