.subckt julbar_wake VDD VSS PD DET CLK_DIV8 CLK_OK SLEEP vsup={vdd}

* INPUT BRIDGES
aadc [CLK_DIV8 PD DET] [clk_d pd_d det_d] julbar_wake_in
.model julbar_wake_in adc_bridge (in_low={vsup/2} in_high={vsup/2}
+ rise_delay=10p fall_delay=10p)

* LOGIC
* The vectors follow the module's port order, inputs clk pd det and outputs clk_ok sleep.
alogic [clk_d pd_d det_d] [ok_d sleep_d] julbar_wake_logic
.model julbar_wake_logic d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/wake/julbar_wake.vvp"] delay=10p)

* OUTPUT BRIDGES
adac [ok_d sleep_d] [ok_a sleep_a] julbar_wake_out
.model julbar_wake_out dac_bridge (out_low=0 out_high={vsup} out_undef={vsup/2}
+ t_rise=10p t_fall=10p)

* OUTPUT DRIVERS
xok ok_a VSS VSS VDD VDD CLK_OK sky130_fd_sc_hd__buf_2
xsleep sleep_a VSS VSS VDD VDD SLEEP sky130_fd_sc_hd__buf_2

.ends
