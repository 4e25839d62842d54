Julbar model stages driven in place of the motional branch
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/julbar_core.spice
.include @ROOT@/spice/ind_q10.spice
.include @ROOT@/benches/model/loop.spice
.include params.spice
.include drive.spice
.option num_threads=1

vdd VDD 0 {vdd}
xloop VDD RES_A RES_B TANK LT_I model_loop vtune={vtune}
xl0 RES_A RES_B ind_q10 l=3.7n

* STATIC PART OF THE RESONATOR
rs RES_A mbvd_m {rs}
r0 mbvd_m mbvd_3 {r0}
c0 mbvd_3 RES_B {c0}

* TAIL STEP
* Extra current drawn from the M_CG source, for the tune slope in Hz per A of M_CG current.
itail xloop.xcore.xloop.cgs 0 pwl(0 0 {t_tail} 0 {t_tail+1n} {tail_step})

.save v(mbvd_m) v(RES_B) v(LT_I)
.tran @STEP@ @T_END@ @T_SAVE@ @STEP@
.control
run
wrdata driven.txt v(mbvd_m) v(RES_B) v(LT_I)
.endc
.end
