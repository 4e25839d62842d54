* Julbar loop with its real loads, as in the macro with PD low and no logic
.subckt model_loop VDD RES_A RES_B TANK LT_I vtune=0.7

* INPUTS
vsleep SLEEP 0 0
vtune tune_src 0 {vtune}
rtune tune_src VTUNE 1k
ctune VTUNE 0 1p
vref ref_src 0 1.2
rref ref_src VREF 10k

* BLOCKS
xbias VDD 0 SLEEP SLEEP_B IB_LOOP IB_TUNE IB_DET IB_CMP julbar_bias
xcore VDD 0 VTUNE IB_LOOP IB_TUNE SLEEP SLEEP_B TANK RES_A RES_B julbar_core
xbuf VDD 0 TANK SLEEP SLEEP_B CLK_OUT CLK_INT julbar_buf
xdet VDD 0 TANK VREF IB_DET SLEEP SLEEP_B DETP DETR julbar_det
xcmp VDD 0 DETP DETR IB_CMP SLEEP SLEEP_B DET julbar_cmp
xdiv VDD 0 CLK_INT SLEEP SLEEP_B CLK_DIV8 julbar_div8

* TANK INDUCTOR AND LOADS
* LT_I carries the L_T current as a voltage (1 V/A), for the M_CG drain current.
vlt VDD lt_top 0
hlt LT_I 0 vlt 1
xlt lt_top TANK ind_q10 l=6n
xcload CLK_OUT 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends model_loop
