Julbar wake from a settled sleep
.include @HEADER@
.include @NETLIST@
.include julbar_wake_cosim.spice
.include @ROOT@/spice/julbar_core.spice
.include @ROOT@/spice/julbar.spice
.include @ROOT@/spice/fbar_mbvd.spice
.include @ROOT@/spice/ind_q10.spice
.include @ROOT@/benches/harness.spice
.option num_threads=1 klu

vdd VDD 0 {vdd}
xbench VDD CLK_OUT CLK_OK TANK RES_A RES_B julbar_bench vtune=@VTUNE@
xres RES_A RES_B fbar_mbvd

* SETTLED SLEEP
.ic v(xbench.xdut.sleep)={vdd}

.save v(xbench.PD) v(CLK_OK) v(TANK)
.tran 10p @T_END@ 0 10p
.control
* The run stops a few cycles after CLK_OK rises, or reaches its end when CLK_OK never rises.
stop when v(CLK_OK) > 0.75
run
let t_stop = time[length(time)-1] + @AFTER@
delete all
stop when time > $&t_stop
resume
wrdata wake.txt v(xbench.PD) v(CLK_OK) v(TANK)
.endc
.end
