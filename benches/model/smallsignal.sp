Julbar model open loop, motional port noise and M_CG bias noise
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/julbar_core.spice
.include @ROOT@/spice/ind_q10.spice
.include @ROOT@/benches/model/loop.spice
.include params.spice
.option num_threads=1

vdd VDD 0 {vdd}

* CLOSED LOOP, MOTIONAL BRANCH OPEN
* iport stands in the motional branch, and itest is the reference for M_CG bias current noise.
xloop VDD RES_A RES_B TANK LT_I model_loop vtune={vtune}
xl0 RES_A RES_B ind_q10 l=3.7n
rs RES_A mbvd_m {rs}
r0 mbvd_m mbvd_3 {r0}
c0 mbvd_3 RES_B {c0}
iport RES_B mbvd_m dc 0 ac 1
itest xloop.xcore.xloop.cgs 0 dc 0 ac 1

* OPEN LOOP AT RES_B
* The far end of the resonator is loaded by a second loop at its RES_B pin, as in the loopgain bench.
vinj inj 0 dc 0 ac 1
xopen VDD RA inj TANK_O LT_O model_loop vtune={vtune}
xres_o RA X fbar_mbvd
xl0_o RA X ind_q10 l=3.7n
xload VDD RA_L X TANK_L LT_L model_loop vtune={vtune}
xres_l RA_L Y fbar_mbvd
xl0_l RA_L Y ind_q10 l=3.7n
xcy Y 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.subckt fbar_mbvd A B
rs A M {rs}
rm M M1 {rm}
lm M1 M2 {lm}
cm M2 B {cm}
r0 M M3 {r0}
c0 M3 B {c0}
.ends fbar_mbvd

.control
ac lin @AC_POINTS@ @AC_START@ @AC_STOP@
wrdata openloop.txt v(X)/v(inj)

* Each noise run spans 1 kHz, so that the integrated plot gives every generator's density.
noise v(mbvd_m, RES_B) iport lin 2 @F_NOISE@ @F_NOISE_END@ 1
print all > port_noise.txt
setplot noise1
wrdata port_density.txt onoise_spectrum

noise v(LT_I) itest lin 2 @FM_1@ @FM_1_END@ 1
print all > bias_noise_1.txt
setplot noise3
wrdata bias_density_1.txt inoise_spectrum

noise v(LT_I) itest lin 2 @FM_2@ @FM_2_END@ 1
print all > bias_noise_2.txt
setplot noise5
wrdata bias_density_2.txt inoise_spectrum
.endc
.end
