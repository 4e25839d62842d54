* FBAR with its motional branch removed
.subckt fbar_static A B
Rs A M 0.8
R0 M M3 0.2
C0 M3 B 1.48p
.ends fbar_static
