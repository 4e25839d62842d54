v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=VTUNE}
C {ipin.sym} -400 -500 0 0 {name=p4 lab=IB_TUNE}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=SLEEP}
C {ipin.sym} -400 -460 0 0 {name=p6 lab=SLEEP_B}
C {opin.sym} -400 -440 0 0 {name=p7 lab=ITUNE}
C {opin.sym} -400 -420 0 0 {name=p8 lab=FAST}
C {opin.sym} -400 -400 0 0 {name=p9 lab=IB_BASE}
T {REFERENCE} -120 -110 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=3 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB_TUNE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_TUNE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W/L 8 at 20 uA: VREF near 0.7 V} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 520 0 0 0 {name=M2 L=0.9 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=PT}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=IB_TUNE}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=SU0}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {native: unit current (VREF - VGS)/R1} 610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=SU0}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=SLEEP_B}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=SU}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {sleep switch, 1/8 of M8} 1130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=R1 W=1 L=84.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l13 lab=SU}
C {lab_pin.sym} 1560 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l15 lab=VSS}
T {about 27.5k: 18 uA unit} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 230 0 0 {name=M4 L=2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=SP4}
C {lab_pin.sym} -20 230 0 0 {name=l17 lab=PT}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=PT}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VDD}
T {unit pmos, L 2u} 90 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 230 0 0 {name=R2 W=2 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 520 260 0 1 {name=l21 lab=SP4}
C {lab_pin.sym} 500 230 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 230 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 230 0 0 {name=l24 lab=SLEEP_B}
C {lab_pin.sym} 1060 260 0 1 {name=l25 lab=PT}
C {lab_pin.sym} 1060 230 0 1 {name=l26 lab=VDD}
T {NOISE FILTER} -120 580 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 0 690 0 0 {name=R3 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 660 0 1 {name=l27 lab=PT}
C {lab_pin.sym} 0 720 0 1 {name=l28 lab=PTF}
C {lab_pin.sym} -20 690 0 0 {name=l29 lab=VSS}
T {about 0.93 MOhm} 90 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 690 0 0 {name=C1 W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 660 0 1 {name=l30 lab=PTF}
C {lab_pin.sym} 520 720 0 1 {name=l31 lab=VDD}
T {4 pF: 42 kHz corner with R3} 610 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 690 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 660 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1020 690 0 0 {name=l33 lab=SLEEP_B}
C {lab_pin.sym} 1060 720 0 1 {name=l34 lab=PTF}
C {lab_pin.sym} 1060 690 0 1 {name=l35 lab=VDD}
T {L 0.5u: off leakage into PTF} 1130 670 0 0 0.2 0.2 {}
T {FAST SETTLE} -120 1040 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1150 0 0 {name=M7 L=0.9 W=160 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l36 lab=BOOST}
C {lab_pin.sym} -20 1150 0 0 {name=l37 lab=IB_TUNE}
C {lab_pin.sym} 20 1180 0 1 {name=l38 lab=BS0}
C {lab_pin.sym} 20 1150 0 1 {name=l39 lab=VSS}
T {8x replica of M2} 90 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1150 0 0 {name=M8 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1120 0 1 {name=l40 lab=BS0}
C {lab_pin.sym} 500 1150 0 0 {name=l41 lab=FAST}
C {lab_pin.sym} 540 1180 0 1 {name=l42 lab=BS}
C {lab_pin.sym} 540 1150 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1150 0 0 {name=R4 W=8 L=84.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1120 0 1 {name=l44 lab=BS}
C {lab_pin.sym} 1040 1180 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1020 1150 0 0 {name=l46 lab=VSS}
T {R1 / 8} 1130 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1150 0 0 {name=M9 L=2 W=160 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1120 0 1 {name=l47 lab=SPB}
C {lab_pin.sym} 1540 1150 0 0 {name=l48 lab=BOOST}
C {lab_pin.sym} 1580 1180 0 1 {name=l49 lab=BOOST}
C {lab_pin.sym} 1580 1150 0 1 {name=l50 lab=VDD}
T {8x replica of M4} 1650 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1380 0 0 {name=R5 W=16 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1350 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 0 1410 0 1 {name=l52 lab=SPB}
C {lab_pin.sym} -20 1380 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1380 0 0 {name=M10 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1350 0 1 {name=l54 lab=BOOST}
C {lab_pin.sym} 500 1380 0 0 {name=l55 lab=FAST}
C {lab_pin.sym} 540 1410 0 1 {name=l56 lab=PTF}
C {lab_pin.sym} 540 1380 0 1 {name=l57 lab=VSS}
T {lvt: strong at mid-rail} 610 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1380 0 0 {name=M11 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 1 {name=l58 lab=PTF}
C {lab_pin.sym} 1020 1380 0 0 {name=l59 lab=FAST_B}
C {lab_pin.sym} 1060 1410 0 1 {name=l60 lab=BOOST}
C {lab_pin.sym} 1060 1380 0 1 {name=l61 lab=VDD}
T {regular Vt, L 0.5u: off leakage} 1130 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1380 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1350 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1540 1380 0 0 {name=l63 lab=SLEEP_B}
C {lab_pin.sym} 1580 1410 0 1 {name=l64 lab=BOOST}
C {lab_pin.sym} 1580 1380 0 1 {name=l65 lab=VDD}
T {FAST-SETTLE TIMER} -120 1730 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 0 1840 0 0 {name=R6 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1810 0 1 {name=l66 lab=SLEEP_B}
C {lab_pin.sym} 0 1870 0 1 {name=l67 lab=DELAY}
C {lab_pin.sym} -20 1840 0 0 {name=l68 lab=VSS}
T {about 0.56 MOhm} 90 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1840 0 0 {name=C2 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1810 0 1 {name=l69 lab=DELAY}
C {lab_pin.sym} 520 1870 0 1 {name=l70 lab=VSS}
T {0.5 pF: about 180 ns} 610 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1840 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1810 0 1 {name=l71 lab=DELAY}
C {lab_pin.sym} 1020 1840 0 0 {name=l72 lab=SLEEP}
C {lab_pin.sym} 1060 1870 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1060 1840 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1840 0 0 {name=M14 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1810 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1540 1840 0 0 {name=l76 lab=SLEEP}
C {lab_pin.sym} 1580 1870 0 1 {name=l77 lab=FA}
C {lab_pin.sym} 1580 1840 0 1 {name=l78 lab=VDD}
T {L 0.5u pmos: sleep leakage} 1650 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2070 0 0 {name=M15 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2040 0 1 {name=l79 lab=FA}
C {lab_pin.sym} -20 2070 0 0 {name=l80 lab=DELAY}
C {lab_pin.sym} 20 2100 0 1 {name=l81 lab=FAST0}
C {lab_pin.sym} 20 2070 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 2070 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2040 0 1 {name=l83 lab=FAST0}
C {lab_pin.sym} 500 2070 0 0 {name=l84 lab=DELAY}
C {lab_pin.sym} 540 2100 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 540 2070 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2070 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2040 0 1 {name=l87 lab=FAST0}
C {lab_pin.sym} 1020 2070 0 0 {name=l88 lab=SLEEP}
C {lab_pin.sym} 1060 2100 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1060 2070 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2070 0 0 {name=M18 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2040 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1540 2070 0 0 {name=l92 lab=FAST0}
C {lab_pin.sym} 1580 2100 0 1 {name=l93 lab=FAST_B}
C {lab_pin.sym} 1580 2070 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l95 lab=FAST_B}
C {lab_pin.sym} -20 2300 0 0 {name=l96 lab=FAST0}
C {lab_pin.sym} 20 2330 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 20 2300 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 2300 0 0 {name=M20 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2270 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 500 2300 0 0 {name=l100 lab=FAST_B}
C {lab_pin.sym} 540 2330 0 1 {name=l101 lab=FAST}
C {lab_pin.sym} 540 2300 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2300 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2270 0 1 {name=l103 lab=FAST}
C {lab_pin.sym} 1020 2300 0 0 {name=l104 lab=FAST_B}
C {lab_pin.sym} 1060 2330 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1060 2300 0 1 {name=l106 lab=VSS}
T {TAIL} -120 2650 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2760 0 0 {name=M22 L=2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l107 lab=SPX}
C {lab_pin.sym} -20 2760 0 0 {name=l108 lab=PTF}
C {lab_pin.sym} 20 2790 0 1 {name=l109 lab=NX}
C {lab_pin.sym} 20 2760 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 520 2760 0 0 {name=R7 W=2 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2730 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 520 2790 0 1 {name=l112 lab=SPX}
C {lab_pin.sym} 500 2760 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2760 0 0 {name=M23 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2730 0 1 {name=l114 lab=NX}
C {lab_pin.sym} 1020 2760 0 0 {name=l115 lab=NX}
C {lab_pin.sym} 1060 2790 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1060 2760 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2760 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2730 0 1 {name=l118 lab=NX}
C {lab_pin.sym} 1540 2760 0 0 {name=l119 lab=SLEEP}
C {lab_pin.sym} 1580 2790 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 1580 2760 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2990 0 0 {name=M25 L=2 W=14 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2960 0 1 {name=l122 lab=SA}
C {lab_pin.sym} -20 2990 0 0 {name=l123 lab=NX}
C {lab_pin.sym} 20 3020 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 20 2990 0 1 {name=l125 lab=VSS}
T {3.5x: keeps M27 on at VTUNE 0.2 V} 90 2970 0 0 0.2 0.2 {}
T {DEGENERATED PAIR} -120 3340 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3450 0 0 {name=M26 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3420 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} -20 3450 0 0 {name=l127 lab=SLEEP}
C {lab_pin.sym} 20 3480 0 1 {name=l128 lab=DA}
C {lab_pin.sym} 20 3450 0 1 {name=l129 lab=VDD}
T {cuts M27 in sleep} 90 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 520 3450 0 0 {name=M27 L=0.9 W=80 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 540 3420 0 1 {name=l130 lab=DA}
C {lab_pin.sym} 500 3450 0 0 {name=l131 lab=VTUNE}
C {lab_pin.sym} 540 3480 0 1 {name=l132 lab=SA}
C {lab_pin.sym} 540 3450 0 1 {name=l133 lab=VSS}
T {native: SA follows VTUNE down to 0.2 V} 610 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1040 3450 0 0 {name=M28 L=0.9 W=80 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1060 3420 0 1 {name=l134 lab=FOLD}
C {lab_pin.sym} 1020 3450 0 0 {name=l135 lab=IB_TUNE}
C {lab_pin.sym} 1060 3480 0 1 {name=l136 lab=SB}
C {lab_pin.sym} 1060 3450 0 1 {name=l137 lab=VSS}
T {matches M27} 1130 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 3450 0 0 {name=R8 W=1 L=17.23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 3420 0 1 {name=l138 lab=SA}
C {lab_pin.sym} 1560 3480 0 1 {name=l139 lab=SB}
C {lab_pin.sym} 1540 3450 0 0 {name=l140 lab=VSS}
T {about 5.6k: 100 uA/V with M27, M28} 1650 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3680 0 0 {name=R9 W=1 L=23.69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3650 0 1 {name=l141 lab=SB}
C {lab_pin.sym} 0 3710 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} -20 3680 0 0 {name=l143 lab=VSS}
T {about 7.7k: 70 uA in M28 at mid tune} 90 3660 0 0 0.2 0.2 {}
T {BASE OUTPUT} -120 4030 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4140 0 0 {name=M34 L=2 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4110 0 1 {name=l144 lab=SPBU}
C {lab_pin.sym} -20 4140 0 0 {name=l145 lab=PTF}
C {lab_pin.sym} 20 4170 0 1 {name=l146 lab=IB_BASE}
C {lab_pin.sym} 20 4140 0 1 {name=l147 lab=VDD}
T {2 units: base reference of the loop, flatter than IB_LOOP} 90 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 4140 0 0 {name=R12 W=4 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 4110 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 520 4170 0 1 {name=l149 lab=SPBU}
C {lab_pin.sym} 500 4140 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4140 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4110 0 1 {name=l151 lab=IB_BASE}
C {lab_pin.sym} 1020 4140 0 0 {name=l152 lab=SLEEP}
C {lab_pin.sym} 1060 4170 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1060 4140 0 1 {name=l154 lab=VSS}
T {sinks the off leakage of M34 in sleep} 1130 4120 0 0 0.2 0.2 {}
T {FOLDED OUTPUT} -120 4490 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4600 0 0 {name=M29 L=2 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l155 lab=SPF}
C {lab_pin.sym} -20 4600 0 0 {name=l156 lab=PTF}
C {lab_pin.sym} 20 4630 0 1 {name=l157 lab=FOLD}
C {lab_pin.sym} 20 4600 0 1 {name=l158 lab=VDD}
T {6 units: 120 uA, L 2u flicker} 90 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 4600 0 0 {name=R10 W=12 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 4570 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 520 4630 0 1 {name=l160 lab=SPF}
C {lab_pin.sym} 500 4600 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 4600 0 0 {name=M30 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 4570 0 1 {name=l162 lab=FOLD}
C {lab_pin.sym} 1020 4600 0 0 {name=l163 lab=VC}
C {lab_pin.sym} 1060 4630 0 1 {name=l164 lab=ITUNE}
C {lab_pin.sym} 1060 4600 0 1 {name=l165 lab=VDD}
T {cascode} 1130 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4600 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4570 0 1 {name=l166 lab=FOLD}
C {lab_pin.sym} 1540 4600 0 0 {name=l167 lab=SLEEP}
C {lab_pin.sym} 1580 4630 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 1580 4600 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 4830 0 0 {name=M32 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4800 0 1 {name=l170 lab=VC}
C {lab_pin.sym} -20 4830 0 0 {name=l171 lab=NX}
C {lab_pin.sym} 20 4860 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 20 4830 0 1 {name=l173 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 4830 0 0 {name=M33 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 4800 0 1 {name=l174 lab=SPV}
C {lab_pin.sym} 500 4830 0 0 {name=l175 lab=VC}
C {lab_pin.sym} 540 4860 0 1 {name=l176 lab=VC}
C {lab_pin.sym} 540 4830 0 1 {name=l177 lab=VDD}
T {keeps FOLD near VDD - 0.5 V} 610 4810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 4830 0 0 {name=R11 W=1 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 4800 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1040 4860 0 1 {name=l179 lab=SPV}
C {lab_pin.sym} 1020 4830 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 4830 0 0 {name=C3 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 4800 0 1 {name=l181 lab=VC}
C {lab_pin.sym} 1560 4860 0 1 {name=l182 lab=VDD}
T {TUNE LINE PRECHARGE} -120 5000 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5110 0 0 {name=M36 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5080 0 1 {name=l183 lab=SP36}
C {lab_pin.sym} -20 5110 0 0 {name=l184 lab=BOOST}
C {lab_pin.sym} 20 5140 0 1 {name=l185 lab=ITUNE}
C {lab_pin.sym} 20 5110 0 1 {name=l186 lab=VDD}
T {a quarter of M9 while the replica runs, to charge the loop's tune line in the window} 90 5090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 5110 0 0 {name=R13 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 5080 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 520 5140 0 1 {name=l188 lab=SP36}
C {lab_pin.sym} 500 5110 0 0 {name=l189 lab=VSS}
T {R5 x 4} 610 5090 0 0 0.2 0.2 {}
