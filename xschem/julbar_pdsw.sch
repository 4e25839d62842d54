v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=SLEEP}
C {opin.sym} -600 -340 0 0 {name=p4 lab=SLEEP_B}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=NG_LOOP}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=NG_TUNE}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VB_CG}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=PG_VB}
T {SLEEP_B DRIVER} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MIP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} 20 -350 0 1 {name=l3 lab=SLEEP_B}
C {lab_pin.sym} 20 -380 0 1 {name=l4 lab=VDD}
T {drives every block's SLEEP_B gates, about 0.5 pF, in under 1 ns} 60 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MIN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=SLEEP_B}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=VSS}
T {CORE CLAMPS} 400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=MCL L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -410 0 1 {name=l9 lab=NG_LOOP}
C {lab_pin.sym} 380 -380 0 0 {name=l10 lab=SLEEP}
C {lab_pin.sym} 420 -350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -380 0 1 {name=l12 lab=VSS}
T {tail and base mirror gates to ground, discharges 4 pF in a few ns} 460 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MCT L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l13 lab=NG_TUNE}
C {lab_pin.sym} 380 -250 0 0 {name=l14 lab=SLEEP}
C {lab_pin.sym} 420 -220 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MCV L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l17 lab=VB_CG}
C {lab_pin.sym} 380 -120 0 0 {name=l18 lab=SLEEP}
C {lab_pin.sym} 420 -90 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -120 0 1 {name=l20 lab=VSS}
T {M_CG gate low, so CGS and TANK have no DC path} 460 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -380 0 0 {name=MCP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 780 -380 0 0 {name=l22 lab=SLEEP_B}
C {lab_pin.sym} 820 -350 0 1 {name=l23 lab=PG_VB}
C {lab_pin.sym} 820 -380 0 1 {name=l24 lab=VDD}
T {VB_CG source mirror off} 860 -420 0 0 0.15 0.15 {}
