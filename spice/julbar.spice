.subckt julbar VDD VSS PD VTUNE VREF CLK_OUT CLK_OK TANK RES_A RES_B vsup={vdd}
xcore VDD VSS VTUNE IB_LOOP IB_TUNE SLEEP SLEEP_B TANK RES_A RES_B julbar_core
xbias VDD VSS SLEEP SLEEP_B IB_LOOP IB_TUNE IB_DET IB_CMP julbar_bias
xbuf VDD VSS TANK SLEEP SLEEP_B CLK_OUT CLK_INT julbar_buf
xdet VDD VSS TANK VREF IB_DET SLEEP SLEEP_B DETP DETR julbar_det
xcmp VDD VSS DETP DETR IB_CMP SLEEP SLEEP_B DET julbar_cmp
xdiv VDD VSS CLK_INT SLEEP SLEEP_B CLK_DIV8 julbar_div8
xwake VDD VSS PD DET CLK_DIV8 CLK_OK SLEEP julbar_wake vsup={vsup}
.ends julbar
