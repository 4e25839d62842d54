* FBAR, modified Butterworth-Van Dyke bench model
.subckt fbar_mbvd A B
Rs A M 0.8
Rm M M1 1.027
Lm M1 M2 69.59n
Cm M2 B 78.7f
R0 M M3 0.2
C0 M3 B 1.48p
.ends fbar_mbvd
