v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -760 0 0 {name=p3 lab=DETP}
C {ipin.sym} -400 -740 0 0 {name=p4 lab=DETR}
C {ipin.sym} -400 -720 0 0 {name=p5 lab=IB_CMP}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=SLEEP}
C {ipin.sym} -400 -680 0 0 {name=p7 lab=SLEEP_B}
C {opin.sym} -400 -660 0 0 {name=p8 lab=DET}
T {BIAS} -20 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB_CMP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_CMP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {L 2: 10 uA diode} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCBS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=IB_CMP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {minimum: sleep clamp} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCM L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IB_CMP}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {matches MCB} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MPB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=pbias}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=VDD}
T {lvt: tail headroom at 1.62 V} 580 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPBS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=SLEEP_B}
C {lab_pin.sym} 920 -270 0 1 {name=l19 lab=pbias}
C {lab_pin.sym} 920 -300 0 1 {name=l20 lab=VDD}
T {minimum: sleep clamp} 880 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MT L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1220 -270 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1220 -300 0 1 {name=l24 lab=VDD}
T {matches MPB: 10 uA tail} 1180 -250 0 0 0.2 0.2 {}
T {INPUT PAIR AND HYSTERESIS LOAD} 1480 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=M1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1480 -300 0 0 {name=l26 lab=DETP}
C {lab_pin.sym} 1520 -270 0 1 {name=l27 lab=left}
C {lab_pin.sym} 1520 -300 0 1 {name=l28 lab=VDD}
T {lvt W 16: offset, and inputs} 1480 -250 0 0 0.2 0.2 {}
T {down to 0.45 V at ss} 1480 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=M2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1780 -300 0 0 {name=l30 lab=DETR}
C {lab_pin.sym} 1820 -270 0 1 {name=l31 lab=right}
C {lab_pin.sym} 1820 -300 0 1 {name=l32 lab=VDD}
T {matches M1} 1780 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M3 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l33 lab=left}
C {lab_pin.sym} 1480 0 0 0 {name=l34 lab=left}
C {lab_pin.sym} 1520 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l36 lab=VSS}
T {L 2: offset of the diode load} 1480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M4 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l37 lab=right}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=right}
C {lab_pin.sym} 1820 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l40 lab=VSS}
T {matches M3} 1780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M5 L=2 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l41 lab=left}
C {lab_pin.sym} 2080 0 0 0 {name=l42 lab=right}
C {lab_pin.sym} 2120 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l44 lab=VSS}
T {W 3.6: 0.9 of M3 raises the gain} 2080 50 0 0 0.2 0.2 {}
T {and stops short of a latch} 2080 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M6 L=2 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l45 lab=right}
C {lab_pin.sym} 2380 0 0 0 {name=l46 lab=left}
C {lab_pin.sym} 2420 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l48 lab=VSS}
T {matches M5} 2380 50 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 2680 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M7 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 2680 0 0 0 {name=l50 lab=right}
C {lab_pin.sym} 2720 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l52 lab=VSS}
T {matches M4} 2680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M8 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l53 lab=out}
C {lab_pin.sym} 2980 0 0 0 {name=l54 lab=left}
C {lab_pin.sym} 3020 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l56 lab=VSS}
T {matches M3} 2980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=M9 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2680 -300 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 2720 -270 0 1 {name=l59 lab=mirror}
C {lab_pin.sym} 2720 -300 0 1 {name=l60 lab=VDD}
T {L 1: mirror gain} 2680 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=M10 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2980 -300 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 3020 -270 0 1 {name=l63 lab=out}
C {lab_pin.sym} 3020 -300 0 1 {name=l64 lab=VDD}
T {matches M9} 2980 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=MPMS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 3280 -300 0 0 {name=l66 lab=SLEEP_B}
C {lab_pin.sym} 3320 -270 0 1 {name=l67 lab=mirror}
C {lab_pin.sym} 3320 -300 0 1 {name=l68 lab=VDD}
T {minimum: sleep clamp} 3280 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MOS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l69 lab=out}
C {lab_pin.sym} 3580 0 0 0 {name=l70 lab=SLEEP}
C {lab_pin.sym} 3620 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l72 lab=VSS}
T {minimum: parks out low in sleep} 3580 50 0 0 0.2 0.2 {}
T {At wake the mirror gate starts at VDD, so M10 lags M8. M8 follows the left side,} 2680 130 0 0 0.2 0.2 {}
T {which leads while DETP is below DETR, so out cannot pulse high as the tail starts.} 2680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 3580 -300 0 0 {name=l90 lab=out}
C {lab_pin.sym} 3620 -270 0 1 {name=l91 lab=out_b}
C {lab_pin.sym} 3620 -300 0 1 {name=l92 lab=VDD}
T {W 1: inverter} 3580 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -150 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -180 0 1 {name=l93 lab=out_b}
C {lab_pin.sym} 3580 -150 0 0 {name=l94 lab=out}
C {lab_pin.sym} 3620 -120 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3620 -150 0 1 {name=l96 lab=VSS}
T {OUTPUT GATE} 3880 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -300 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -330 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 3880 -300 0 0 {name=l74 lab=SLEEP}
C {lab_pin.sym} 3920 -270 0 1 {name=l75 lab=stack}
C {lab_pin.sym} 3920 -300 0 1 {name=l76 lab=VDD}
T {W 1: series pair of the NOR} 3880 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -330 0 1 {name=l77 lab=stack}
C {lab_pin.sym} 4180 -300 0 0 {name=l78 lab=out_b}
C {lab_pin.sym} 4220 -270 0 1 {name=l79 lab=DET}
C {lab_pin.sym} 4220 -300 0 1 {name=l80 lab=VDD}
T {matches MP1} 4180 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l81 lab=DET}
C {lab_pin.sym} 3880 0 0 0 {name=l82 lab=out_b}
C {lab_pin.sym} 3920 30 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 3920 0 0 1 {name=l84 lab=VSS}
T {minimum} 3880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l85 lab=DET}
C {lab_pin.sym} 4180 0 0 0 {name=l86 lab=SLEEP}
C {lab_pin.sym} 4220 30 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 4220 0 0 1 {name=l88 lab=VSS}
T {minimum: holds DET low in sleep} 4180 50 0 0 0.2 0.2 {}
