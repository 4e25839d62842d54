* lumped inductor, Q of 10 at 2.151 GHz as a series loss
.subckt ind_q10 A B l=3.7n
.param rloss={2*3.14159265*2.151e9*l/10}
L1 A M {l}
R1 M B {rloss}
.ends ind_q10
