v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -500 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=SLEEP}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=SLEEP_B}
C {opin.sym} -400 -440 0 0 {name=p5 lab=IB_LOOP}
C {opin.sym} -400 -420 0 0 {name=p6 lab=IB_TUNE}
C {opin.sym} -400 -400 0 0 {name=p7 lab=IB_DET}
C {opin.sym} -400 -380 0 0 {name=p8 lab=IB_CMP}
T {BETA MULTIPLIER} -120 -110 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {L 4u: reference flicker noise} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2 L=4 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=C2}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=VN}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VR}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {W 4x M1: K = 4} 610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M54 L=0.5 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=VP}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=VN}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=C2}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {self-cascode: M2 VDS fixed} 1130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=R1 W=1 L=35.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l13 lab=VR}
C {lab_pin.sym} 1560 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l15 lab=VSS}
T {about 11.6k: 10 uA at tt} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 230 0 0 {name=M3 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=SP3}
C {lab_pin.sym} -20 230 0 0 {name=l17 lab=VP}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=C3}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VDD}
T {lvt: headroom at ss, 1.62 V} 90 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 230 0 0 {name=M52 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 200 0 1 {name=l20 lab=C3}
C {lab_pin.sym} 500 230 0 0 {name=l21 lab=VP}
C {lab_pin.sym} 540 260 0 1 {name=l22 lab=VN}
C {lab_pin.sym} 540 230 0 1 {name=l23 lab=VDD}
T {self-cascode: M3 VSD fixed} 610 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 230 0 0 {name=R3 W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 200 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1040 260 0 1 {name=l25 lab=SP3}
C {lab_pin.sym} 1020 230 0 0 {name=l26 lab=VSS}
T {about 15k: matches the output degeneration} 1130 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 230 0 0 {name=M4 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 200 0 1 {name=l27 lab=SP4}
C {lab_pin.sym} 1540 230 0 0 {name=l28 lab=VP}
C {lab_pin.sym} 1580 260 0 1 {name=l29 lab=C4}
C {lab_pin.sym} 1580 230 0 1 {name=l30 lab=VDD}
T {unit pmos: 10 uA, L 2u} 1650 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=M53 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=C4}
C {lab_pin.sym} -20 460 0 0 {name=l32 lab=VP}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=VP}
C {lab_pin.sym} 20 460 0 1 {name=l34 lab=VDD}
T {as M52} 90 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 460 0 0 {name=R4 W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 430 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 520 490 0 1 {name=l36 lab=SP4}
C {lab_pin.sym} 500 460 0 0 {name=l37 lab=VSS}
T {START-UP} -120 810 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} -20 920 0 0 {name=l39 lab=SLEEP}
C {lab_pin.sym} 20 950 0 1 {name=l40 lab=XE}
C {lab_pin.sym} 20 920 0 1 {name=l41 lab=VDD}
T {start-up off in sleep} 90 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 920 0 0 {name=M6 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 890 0 1 {name=l42 lab=XE}
C {lab_pin.sym} 500 920 0 0 {name=l43 lab=VN}
C {lab_pin.sym} 540 950 0 1 {name=l44 lab=START}
C {lab_pin.sym} 540 920 0 1 {name=l45 lab=VDD}
T {pull-up weakens as VN rises} 610 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 920 0 0 {name=M7 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 890 0 1 {name=l46 lab=START}
C {lab_pin.sym} 1020 920 0 0 {name=l47 lab=VN}
C {lab_pin.sym} 1060 950 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1060 920 0 1 {name=l49 lab=VSS}
T {senses the core current} 1130 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 920 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 890 0 1 {name=l50 lab=VP}
C {lab_pin.sym} 1540 920 0 0 {name=l51 lab=START}
C {lab_pin.sym} 1580 950 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1580 920 0 1 {name=l53 lab=VSS}
T {L 1u: limits the start-up kick} 1650 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l54 lab=START}
C {lab_pin.sym} -20 1150 0 0 {name=l55 lab=SLEEP}
C {lab_pin.sym} 20 1180 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 20 1150 0 1 {name=l57 lab=VSS}
T {POWER-DOWN} -120 1500 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1610 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1580 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} -20 1610 0 0 {name=l59 lab=SLEEP_B}
C {lab_pin.sym} 20 1640 0 1 {name=l60 lab=VP}
C {lab_pin.sym} 20 1610 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1610 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1580 0 1 {name=l62 lab=VN}
C {lab_pin.sym} 500 1610 0 0 {name=l63 lab=SLEEP}
C {lab_pin.sym} 540 1640 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 540 1610 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1610 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1580 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1020 1610 0 0 {name=l67 lab=SLEEP_B}
C {lab_pin.sym} 1060 1640 0 1 {name=l68 lab=VPF}
C {lab_pin.sym} 1060 1610 0 1 {name=l69 lab=VDD}
T {L 0.5u: off leakage into VPF} 1130 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1610 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1580 0 1 {name=l70 lab=C3}
C {lab_pin.sym} 1540 1610 0 0 {name=l71 lab=SLEEP}
C {lab_pin.sym} 1580 1640 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1580 1610 0 1 {name=l73 lab=VSS}
T {sleep: no VDS on M52} 1650 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1840 0 0 {name=M58 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} -20 1840 0 0 {name=l75 lab=SLEEP_B}
C {lab_pin.sym} 20 1870 0 1 {name=l76 lab=C4}
C {lab_pin.sym} 20 1840 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1840 0 0 {name=M59 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1810 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 500 1840 0 0 {name=l79 lab=SLEEP_B}
C {lab_pin.sym} 540 1870 0 1 {name=l80 lab=C2}
C {lab_pin.sym} 540 1840 0 1 {name=l81 lab=VDD}
T {sleep: no VDS on M54} 610 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1840 0 0 {name=M60 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1810 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1020 1840 0 0 {name=l83 lab=SLEEP_B}
C {lab_pin.sym} 1060 1870 0 1 {name=l84 lab=C13}
C {lab_pin.sym} 1060 1840 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1840 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1810 0 1 {name=l86 lab=C17}
C {lab_pin.sym} 1540 1840 0 0 {name=l87 lab=SLEEP}
C {lab_pin.sym} 1580 1870 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1580 1840 0 1 {name=l89 lab=VSS}
T {NOISE FILTER} -120 2190 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 0 2300 0 0 {name=R5 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2270 0 1 {name=l90 lab=VP}
C {lab_pin.sym} 0 2330 0 1 {name=l91 lab=VPF}
C {lab_pin.sym} -20 2300 0 0 {name=l92 lab=VSS}
T {about 0.93 MOhm} 90 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2300 0 0 {name=C1 W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l93 lab=VPF}
C {lab_pin.sym} 520 2330 0 1 {name=l94 lab=VDD}
T {4 pF: 42 kHz corner with R5} 610 2280 0 0 0.2 0.2 {}
T {FAST SETTLE} -120 2650 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2760 0 0 {name=M13 L=2 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l95 lab=SPB}
C {lab_pin.sym} -20 2760 0 0 {name=l96 lab=BOOST}
C {lab_pin.sym} 20 2790 0 1 {name=l97 lab=C13}
C {lab_pin.sym} 20 2760 0 1 {name=l98 lab=VDD}
T {8 units: replica of M4} 90 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2760 0 0 {name=M55 L=0.5 W=320 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2730 0 1 {name=l99 lab=C13}
C {lab_pin.sym} 500 2760 0 0 {name=l100 lab=BOOST}
C {lab_pin.sym} 540 2790 0 1 {name=l101 lab=BOOST}
C {lab_pin.sym} 540 2760 0 1 {name=l102 lab=VDD}
T {replica of M53} 610 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 2760 0 0 {name=R6 W=8 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2730 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1040 2790 0 1 {name=l104 lab=SPB}
C {lab_pin.sym} 1020 2760 0 0 {name=l105 lab=VSS}
T {W 8x: R4 / 8} 1130 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2760 0 0 {name=M14 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2730 0 1 {name=l106 lab=BOOST}
C {lab_pin.sym} 1540 2760 0 0 {name=l107 lab=FAST}
C {lab_pin.sym} 1580 2790 0 1 {name=l108 lab=VPF}
C {lab_pin.sym} 1580 2760 0 1 {name=l109 lab=VSS}
T {lvt: strong at mid-rail} 1650 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2990 0 0 {name=M15 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2960 0 1 {name=l110 lab=VPF}
C {lab_pin.sym} -20 2990 0 0 {name=l111 lab=FAST_B}
C {lab_pin.sym} 20 3020 0 1 {name=l112 lab=BOOST}
C {lab_pin.sym} 20 2990 0 1 {name=l113 lab=VDD}
T {regular Vt, L 0.5u: off leakage} 90 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2990 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2960 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 500 2990 0 0 {name=l115 lab=SLEEP_B}
C {lab_pin.sym} 540 3020 0 1 {name=l116 lab=BOOST}
C {lab_pin.sym} 540 2990 0 1 {name=l117 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2990 0 0 {name=M17 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2960 0 1 {name=l118 lab=SPC}
C {lab_pin.sym} 1020 2990 0 0 {name=l119 lab=VP}
C {lab_pin.sym} 1060 3020 0 1 {name=l120 lab=C17}
C {lab_pin.sym} 1060 2990 0 1 {name=l121 lab=VDD}
T {unit copy of M4} 1130 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2990 0 0 {name=M56 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2960 0 1 {name=l122 lab=C17}
C {lab_pin.sym} 1540 2990 0 0 {name=l123 lab=VP}
C {lab_pin.sym} 1580 3020 0 1 {name=l124 lab=COPY}
C {lab_pin.sym} 1580 2990 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 3220 0 0 {name=R7 W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3190 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 0 3250 0 1 {name=l127 lab=SPC}
C {lab_pin.sym} -20 3220 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 3220 0 0 {name=M18 L=1 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3190 0 1 {name=l129 lab=COPY}
C {lab_pin.sym} 500 3220 0 0 {name=l130 lab=COPY}
C {lab_pin.sym} 540 3250 0 1 {name=l131 lab=SDC}
C {lab_pin.sym} 540 3220 0 1 {name=l132 lab=VSS}
T {W 1u fingers as M21} 610 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3220 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3190 0 1 {name=l133 lab=SDC}
C {lab_pin.sym} 1020 3220 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 1060 3250 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1060 3220 0 1 {name=l136 lab=VSS}
T {dummy of M22 at 1/8} 1130 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3220 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3190 0 1 {name=l137 lab=COPY}
C {lab_pin.sym} 1540 3220 0 0 {name=l138 lab=SLEEP}
C {lab_pin.sym} 1580 3250 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1580 3220 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 3450 0 0 {name=M21 L=1 W=16 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3420 0 1 {name=l141 lab=BOOST}
C {lab_pin.sym} -20 3450 0 0 {name=l142 lab=COPY}
C {lab_pin.sym} 20 3480 0 1 {name=l143 lab=SINK}
C {lab_pin.sym} 20 3450 0 1 {name=l144 lab=VSS}
T {8x M18} 90 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3450 0 0 {name=M22 L=0.15 W=6.72 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3420 0 1 {name=l145 lab=SINK}
C {lab_pin.sym} 500 3450 0 0 {name=l146 lab=FAST}
C {lab_pin.sym} 540 3480 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 540 3450 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3450 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3420 0 1 {name=l149 lab=SINK}
C {lab_pin.sym} 1020 3450 0 0 {name=l150 lab=SLEEP}
C {lab_pin.sym} 1060 3480 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1060 3450 0 1 {name=l152 lab=VSS}
T {FAST-SETTLE TIMER} -120 3800 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3910 0 0 {name=M24 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3880 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} -20 3910 0 0 {name=l154 lab=SLEEP}
C {lab_pin.sym} 20 3940 0 1 {name=l155 lab=TA}
C {lab_pin.sym} 20 3910 0 1 {name=l156 lab=VDD}
T {L 0.5u pmos: sleep leakage} 90 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3910 0 0 {name=M25 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3880 0 1 {name=l157 lab=TA}
C {lab_pin.sym} 500 3910 0 0 {name=l158 lab=START}
C {lab_pin.sym} 540 3940 0 1 {name=l159 lab=ARM}
C {lab_pin.sym} 540 3910 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3910 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3880 0 1 {name=l161 lab=ARM}
C {lab_pin.sym} 1020 3910 0 0 {name=l162 lab=SLEEP}
C {lab_pin.sym} 1060 3940 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1060 3910 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3910 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3880 0 1 {name=l165 lab=ARM}
C {lab_pin.sym} 1540 3910 0 0 {name=l166 lab=START}
C {lab_pin.sym} 1580 3940 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1580 3910 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 4140 0 0 {name=R8 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4110 0 1 {name=l169 lab=ARM}
C {lab_pin.sym} 0 4170 0 1 {name=l170 lab=DELAY}
C {lab_pin.sym} -20 4140 0 0 {name=l171 lab=VSS}
T {about 0.51 MOhm} 90 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 4140 0 0 {name=C2 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 4110 0 1 {name=l172 lab=DELAY}
C {lab_pin.sym} 520 4170 0 1 {name=l173 lab=VSS}
T {0.5 pF: about 220 ns} 610 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4140 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4110 0 1 {name=l174 lab=DELAY}
C {lab_pin.sym} 1020 4140 0 0 {name=l175 lab=SLEEP}
C {lab_pin.sym} 1060 4170 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 1060 4140 0 1 {name=l177 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4140 0 0 {name=M29 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4110 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1540 4140 0 0 {name=l179 lab=SLEEP}
C {lab_pin.sym} 1580 4170 0 1 {name=l180 lab=FA}
C {lab_pin.sym} 1580 4140 0 1 {name=l181 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 4370 0 0 {name=M30 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4340 0 1 {name=l182 lab=FA}
C {lab_pin.sym} -20 4370 0 0 {name=l183 lab=DELAY}
C {lab_pin.sym} 20 4400 0 1 {name=l184 lab=FAST0}
C {lab_pin.sym} 20 4370 0 1 {name=l185 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 4370 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4340 0 1 {name=l186 lab=FAST0}
C {lab_pin.sym} 500 4370 0 0 {name=l187 lab=DELAY}
C {lab_pin.sym} 540 4400 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 540 4370 0 1 {name=l189 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4370 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4340 0 1 {name=l190 lab=FAST0}
C {lab_pin.sym} 1020 4370 0 0 {name=l191 lab=SLEEP}
C {lab_pin.sym} 1060 4400 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 1060 4370 0 1 {name=l193 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4370 0 0 {name=M33 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4340 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 1540 4370 0 0 {name=l195 lab=FAST0}
C {lab_pin.sym} 1580 4400 0 1 {name=l196 lab=FAST_B}
C {lab_pin.sym} 1580 4370 0 1 {name=l197 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 4600 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l198 lab=FAST_B}
C {lab_pin.sym} -20 4600 0 0 {name=l199 lab=FAST0}
C {lab_pin.sym} 20 4630 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 20 4600 0 1 {name=l201 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 4600 0 0 {name=M35 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4570 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 500 4600 0 0 {name=l203 lab=FAST_B}
C {lab_pin.sym} 540 4630 0 1 {name=l204 lab=FAST}
C {lab_pin.sym} 540 4600 0 1 {name=l205 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4600 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4570 0 1 {name=l206 lab=FAST}
C {lab_pin.sym} 1020 4600 0 0 {name=l207 lab=FAST_B}
C {lab_pin.sym} 1060 4630 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 1060 4600 0 1 {name=l209 lab=VSS}
T {CASCODE BIAS} -120 4950 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5060 0 0 {name=M49 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5030 0 1 {name=l210 lab=VCAS}
C {lab_pin.sym} -20 5060 0 0 {name=l211 lab=VN}
C {lab_pin.sym} 20 5090 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 20 5060 0 1 {name=l213 lab=VSS}
T {2x M1: 20 uA} 90 5040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 5060 0 0 {name=M50 L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 5030 0 1 {name=l214 lab=SCB}
C {lab_pin.sym} 500 5060 0 0 {name=l215 lab=VCAS}
C {lab_pin.sym} 540 5090 0 1 {name=l216 lab=VCAS}
C {lab_pin.sym} 540 5060 0 1 {name=l217 lab=VDD}
T {W 1.5u: main devices keep 0.35 V} 610 5040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 5060 0 0 {name=R13 W=2 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 5030 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 1040 5090 0 1 {name=l219 lab=SCB}
C {lab_pin.sym} 1020 5060 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 5060 0 0 {name=M51 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5030 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1540 5060 0 0 {name=l222 lab=SLEEP_B}
C {lab_pin.sym} 1580 5090 0 1 {name=l223 lab=VCAS}
C {lab_pin.sym} 1580 5060 0 1 {name=l224 lab=VDD}
T {cascodes off in sleep} 1650 5040 0 0 0.2 0.2 {}
T {OUTPUTS} -120 5410 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5520 0 0 {name=M37 L=2 W=100 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5490 0 1 {name=l225 lab=SL}
C {lab_pin.sym} -20 5520 0 0 {name=l226 lab=VPF}
C {lab_pin.sym} 20 5550 0 1 {name=l227 lab=DL}
C {lab_pin.sym} 20 5520 0 1 {name=l228 lab=VDD}
T {10 units: 100 uA, L 2u flicker} 90 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 5520 0 0 {name=R9 W=10 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 5490 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 520 5550 0 1 {name=l230 lab=SL}
C {lab_pin.sym} 500 5520 0 0 {name=l231 lab=VSS}
T {W 10x: 0.15 V at 100 uA} 610 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 5520 0 0 {name=M38 L=1 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 5490 0 1 {name=l232 lab=DL}
C {lab_pin.sym} 1020 5520 0 0 {name=l233 lab=VCAS}
C {lab_pin.sym} 1060 5550 0 1 {name=l234 lab=IB_LOOP}
C {lab_pin.sym} 1060 5520 0 1 {name=l235 lab=VDD}
T {cascode and sleep switch, L 1u: off leakage} 1130 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 5520 0 0 {name=M39 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5490 0 1 {name=l236 lab=VDD}
C {lab_pin.sym} 1540 5520 0 0 {name=l237 lab=SLEEP_B}
C {lab_pin.sym} 1580 5550 0 1 {name=l238 lab=DL}
C {lab_pin.sym} 1580 5520 0 1 {name=l239 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5750 0 0 {name=M40 L=2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5720 0 1 {name=l240 lab=ST}
C {lab_pin.sym} -20 5750 0 0 {name=l241 lab=VPF}
C {lab_pin.sym} 20 5780 0 1 {name=l242 lab=DT}
C {lab_pin.sym} 20 5750 0 1 {name=l243 lab=VDD}
T {2 units: 20 uA} 90 5730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 5750 0 0 {name=R10 W=2 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 5720 0 1 {name=l244 lab=VDD}
C {lab_pin.sym} 520 5780 0 1 {name=l245 lab=ST}
C {lab_pin.sym} 500 5750 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 5750 0 0 {name=M41 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 5720 0 1 {name=l247 lab=DT}
C {lab_pin.sym} 1020 5750 0 0 {name=l248 lab=VCAS}
C {lab_pin.sym} 1060 5780 0 1 {name=l249 lab=IB_TUNE}
C {lab_pin.sym} 1060 5750 0 1 {name=l250 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 5750 0 0 {name=M42 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5720 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 1540 5750 0 0 {name=l252 lab=SLEEP_B}
C {lab_pin.sym} 1580 5780 0 1 {name=l253 lab=DT}
C {lab_pin.sym} 1580 5750 0 1 {name=l254 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5980 0 0 {name=M43 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5950 0 1 {name=l255 lab=SD}
C {lab_pin.sym} -20 5980 0 0 {name=l256 lab=VPF}
C {lab_pin.sym} 20 6010 0 1 {name=l257 lab=DD}
C {lab_pin.sym} 20 5980 0 1 {name=l258 lab=VDD}
T {1 unit: 10 uA} 90 5960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 5980 0 0 {name=R11 W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 5950 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 520 6010 0 1 {name=l260 lab=SD}
C {lab_pin.sym} 500 5980 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 5980 0 0 {name=M44 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 5950 0 1 {name=l262 lab=DD}
C {lab_pin.sym} 1020 5980 0 0 {name=l263 lab=VCAS}
C {lab_pin.sym} 1060 6010 0 1 {name=l264 lab=IB_DET}
C {lab_pin.sym} 1060 5980 0 1 {name=l265 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 5980 0 0 {name=M45 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5950 0 1 {name=l266 lab=VDD}
C {lab_pin.sym} 1540 5980 0 0 {name=l267 lab=SLEEP_B}
C {lab_pin.sym} 1580 6010 0 1 {name=l268 lab=DD}
C {lab_pin.sym} 1580 5980 0 1 {name=l269 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6210 0 0 {name=M46 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 6180 0 1 {name=l270 lab=SC}
C {lab_pin.sym} -20 6210 0 0 {name=l271 lab=VPF}
C {lab_pin.sym} 20 6240 0 1 {name=l272 lab=DC}
C {lab_pin.sym} 20 6210 0 1 {name=l273 lab=VDD}
T {1 unit: 10 uA} 90 6190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 6210 0 0 {name=R12 W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 6180 0 1 {name=l274 lab=VDD}
C {lab_pin.sym} 520 6240 0 1 {name=l275 lab=SC}
C {lab_pin.sym} 500 6210 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 6210 0 0 {name=M47 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 6180 0 1 {name=l277 lab=DC}
C {lab_pin.sym} 1020 6210 0 0 {name=l278 lab=VCAS}
C {lab_pin.sym} 1060 6240 0 1 {name=l279 lab=IB_CMP}
C {lab_pin.sym} 1060 6210 0 1 {name=l280 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 6210 0 0 {name=M48 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 6180 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1540 6210 0 0 {name=l282 lab=SLEEP_B}
C {lab_pin.sym} 1580 6240 0 1 {name=l283 lab=DC}
C {lab_pin.sym} 1580 6210 0 1 {name=l284 lab=VDD}
