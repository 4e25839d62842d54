.subckt julbar_core VDD VSS VTUNE IB_LOOP IB_TUNE SLEEP SLEEP_B TANK RES_A RES_B
xloop VDD VSS TANK RES_A RES_B IB_LOOP ITUNE NG_LOOP NG_TUNE VB_CG PG_VB FAST IB_BASE julbar_loop
xtune VDD VSS VTUNE IB_TUNE SLEEP SLEEP_B ITUNE FAST IB_BASE julbar_tune
xpdsw VDD VSS SLEEP SLEEP_B NG_LOOP NG_TUNE VB_CG PG_VB julbar_pdsw
.ends julbar_core
