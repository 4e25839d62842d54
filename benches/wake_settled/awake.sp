Julbar from its awake operating point
.include @HEADER@
.include @NETLIST@
.include julbar_wake_cosim.spice
.include @ROOT@/spice/julbar_core.spice
.include @ROOT@/spice/julbar.spice
.include @ROOT@/spice/fbar_mbvd.spice
.include @ROOT@/spice/ind_q10.spice
.include @ROOT@/benches/harness.spice
.option num_threads=1 klu

* PD is low from the start and SLEEP has no .ic, so the qualifier's outputs read low at the
* operating point and every filter starts at its awake DC value.
vdd VDD 0 {vdd}
xbench VDD CLK_OUT CLK_OK TANK RES_A RES_B julbar_bench vtune=@VTUNE@ pd_start=0
xres RES_A RES_B fbar_mbvd

.save v(TANK)
.tran 10p @T_END@ 0 10p
.control
run
wrdata awake.txt v(TANK)
.endc
.end
