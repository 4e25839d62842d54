* three fingers of one tail, one swapped, a diode and a capacitor
.subckt tail OUT GATE VSS
X0 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=2 ps=10 w=8 l=2
X1 VSS GATE OUT VSS sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=1 ps=8 w=8 l=2
X2 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=2 ps=10 w=8 l=2
X3 GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 ad=1k pd=8 as=1 ps=8 w=8 l=2
C0 OUT VSS 1.5f
.ends tail
