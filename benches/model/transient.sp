Julbar model transient of the loop on the MBVD resonator
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/julbar_core.spice
.include @ROOT@/spice/ind_q10.spice
.include @ROOT@/benches/model/loop.spice
.include params.spice
.option num_threads=1

vdd VDD 0 {vdd}
xloop VDD RES_A RES_B TANK LT_I model_loop vtune={vtune}
xl0 RES_A RES_B ind_q10 l=3.7n

* RESONATOR
* vmot senses the motional current.
rs RES_A mbvd_m {rs}
rm mbvd_m mbvd_1 {rm}
vmot mbvd_1 mbvd_1s 0
lm mbvd_1s mbvd_2 {lm}
cm mbvd_2 RES_B {cm}
r0 mbvd_m mbvd_3 {r0}
c0 mbvd_3 RES_B {c0}

* KICK
* A DC current circulates through Lm and L0 at the operating point and is cut at t = 0, so the
* motional branch starts near its settled amplitude instead of growing from noise.
ikick RES_B mbvd_2 pwl(0 {kick} 1p 0)

.save v(TANK) i(vmot)
.tran @STEP@ @T_END@ @T_SAVE@ @STEP@
.control
run
wrdata transient.txt v(TANK) i(vmot)
.endc
.end
