v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -880 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -860 0 0 {name=p3 lab=CLK_INT}
C {ipin.sym} -800 -840 0 0 {name=p4 lab=SLEEP}
C {ipin.sym} -800 -820 0 0 {name=p5 lab=SLEEP_B}
C {opin.sym} -800 -800 0 0 {name=p6 lab=CLK_DIV8}
T {SLEEP_B is not used here} -760 -780 0 0 0.2 0.2 {}
T {POWER-DOWN} -460 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -400 -500 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -500 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} -380 -470 0 1 {name=l3 lab=VDD_DIV}
C {lab_pin.sym} -380 -500 0 1 {name=l4 lab=VDD}
T {hvt header: 66 pA/um off at ff 85 C.
W 8: 40 mV average drop at 65 uA} -340 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l5 lab=VDD_DIV}
C {lab_pin.sym} -420 200 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} -380 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -380 200 0 1 {name=l8 lab=VSS}
T {Rail pull-down, W min. It keeps the
stopped stages at VSS in sleep.} -340 240 0 0 0.2 0.2 {}
T {DIVIDE BY 2 (TSPC)} 340 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l9 lab=VDD_DIV}
C {lab_pin.sym} 380 -500 0 0 {name=l10 lab=DIV2}
C {lab_pin.sym} 420 -470 0 1 {name=l11 lab=DIV2_PSTACK}
C {lab_pin.sym} 420 -500 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=DIV2_PSTACK}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=CLK_INT}
C {lab_pin.sym} 420 -170 0 1 {name=l15 lab=DIV2_LATCH1}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=VDD}
T {pmos W 1.26, 1.5x the nmos:
toggles at 2.15 GHz at ss} 460 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=DIV2_LATCH1}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=DIV2}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=VSS}
T {nmos W 0.84: stacked pairs
still discharge within half a
2.15 GHz period at ss} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l21 lab=VDD_DIV}
C {lab_pin.sym} 680 -500 0 0 {name=l22 lab=CLK_INT}
C {lab_pin.sym} 720 -470 0 1 {name=l23 lab=DIV2_LATCH2}
C {lab_pin.sym} 720 -500 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l25 lab=DIV2_LATCH2}
C {lab_pin.sym} 680 200 0 0 {name=l26 lab=DIV2_LATCH1}
C {lab_pin.sym} 720 230 0 1 {name=l27 lab=DIV2_NSTACK2}
C {lab_pin.sym} 720 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l29 lab=DIV2_NSTACK2}
C {lab_pin.sym} 680 500 0 0 {name=l30 lab=CLK_INT}
C {lab_pin.sym} 720 530 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 500 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M9 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l33 lab=VDD_DIV}
C {lab_pin.sym} 980 -500 0 0 {name=l34 lab=DIV2_LATCH2}
C {lab_pin.sym} 1020 -470 0 1 {name=l35 lab=DIV2}
C {lab_pin.sym} 1020 -500 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l37 lab=DIV2}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=DIV2_LATCH2}
C {lab_pin.sym} 1020 230 0 1 {name=l39 lab=DIV2_NSTACK3}
C {lab_pin.sym} 1020 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l41 lab=DIV2_NSTACK3}
C {lab_pin.sym} 980 500 0 0 {name=l42 lab=CLK_INT}
C {lab_pin.sym} 1020 530 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=DIV2}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=SLEEP}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=VSS}
T {output pull-down, W min} 1360 240 0 0 0.2 0.2 {}
T {DIVIDE BY 4, sized as the first stage} 1540 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=M13 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l49 lab=VDD_DIV}
C {lab_pin.sym} 1580 -500 0 0 {name=l50 lab=DIV4}
C {lab_pin.sym} 1620 -470 0 1 {name=l51 lab=DIV4_PSTACK}
C {lab_pin.sym} 1620 -500 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M14 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l53 lab=DIV4_PSTACK}
C {lab_pin.sym} 1580 -200 0 0 {name=l54 lab=DIV2}
C {lab_pin.sym} 1620 -170 0 1 {name=l55 lab=DIV4_LATCH1}
C {lab_pin.sym} 1620 -200 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l57 lab=DIV4_LATCH1}
C {lab_pin.sym} 1580 200 0 0 {name=l58 lab=DIV4}
C {lab_pin.sym} 1620 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -500 0 0 {name=M16 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -530 0 1 {name=l61 lab=VDD_DIV}
C {lab_pin.sym} 1880 -500 0 0 {name=l62 lab=DIV2}
C {lab_pin.sym} 1920 -470 0 1 {name=l63 lab=DIV4_LATCH2}
C {lab_pin.sym} 1920 -500 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l65 lab=DIV4_LATCH2}
C {lab_pin.sym} 1880 200 0 0 {name=l66 lab=DIV4_LATCH1}
C {lab_pin.sym} 1920 230 0 1 {name=l67 lab=DIV4_NSTACK2}
C {lab_pin.sym} 1920 200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l69 lab=DIV4_NSTACK2}
C {lab_pin.sym} 1880 500 0 0 {name=l70 lab=DIV2}
C {lab_pin.sym} 1920 530 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1920 500 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -500 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=l73 lab=VDD_DIV}
C {lab_pin.sym} 2180 -500 0 0 {name=l74 lab=DIV4_LATCH2}
C {lab_pin.sym} 2220 -470 0 1 {name=l75 lab=DIV4}
C {lab_pin.sym} 2220 -500 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l77 lab=DIV4}
C {lab_pin.sym} 2180 200 0 0 {name=l78 lab=DIV4_LATCH2}
C {lab_pin.sym} 2220 230 0 1 {name=l79 lab=DIV4_NSTACK3}
C {lab_pin.sym} 2220 200 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l81 lab=DIV4_NSTACK3}
C {lab_pin.sym} 2180 500 0 0 {name=l82 lab=DIV2}
C {lab_pin.sym} 2220 530 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2220 500 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l85 lab=DIV4}
C {lab_pin.sym} 2480 200 0 0 {name=l86 lab=SLEEP}
C {lab_pin.sym} 2520 230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2520 200 0 1 {name=l88 lab=VSS}
T {output pull-down, W min} 2560 240 0 0 0.2 0.2 {}
T {DIVIDE BY 8, sized as the first stage} 2740 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -500 0 0 {name=M23 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -530 0 1 {name=l89 lab=VDD_DIV}
C {lab_pin.sym} 2780 -500 0 0 {name=l90 lab=DIV8_B}
C {lab_pin.sym} 2820 -470 0 1 {name=l91 lab=DIV8_PSTACK}
C {lab_pin.sym} 2820 -500 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=M24 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l93 lab=DIV8_PSTACK}
C {lab_pin.sym} 2780 -200 0 0 {name=l94 lab=DIV4}
C {lab_pin.sym} 2820 -170 0 1 {name=l95 lab=DIV8_LATCH1}
C {lab_pin.sym} 2820 -200 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l97 lab=DIV8_LATCH1}
C {lab_pin.sym} 2780 200 0 0 {name=l98 lab=DIV8_B}
C {lab_pin.sym} 2820 230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2820 200 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -500 0 0 {name=M26 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -530 0 1 {name=l101 lab=VDD_DIV}
C {lab_pin.sym} 3080 -500 0 0 {name=l102 lab=DIV4}
C {lab_pin.sym} 3120 -470 0 1 {name=l103 lab=DIV8_LATCH2}
C {lab_pin.sym} 3120 -500 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 200 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 170 0 1 {name=l105 lab=DIV8_LATCH2}
C {lab_pin.sym} 3080 200 0 0 {name=l106 lab=DIV8_LATCH1}
C {lab_pin.sym} 3120 230 0 1 {name=l107 lab=DIV8_NSTACK2}
C {lab_pin.sym} 3120 200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 500 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 470 0 1 {name=l109 lab=DIV8_NSTACK2}
C {lab_pin.sym} 3080 500 0 0 {name=l110 lab=DIV4}
C {lab_pin.sym} 3120 530 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3120 500 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -500 0 0 {name=M29 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -530 0 1 {name=l113 lab=VDD_DIV}
C {lab_pin.sym} 3380 -500 0 0 {name=l114 lab=DIV8_LATCH2}
C {lab_pin.sym} 3420 -470 0 1 {name=l115 lab=DIV8_B}
C {lab_pin.sym} 3420 -500 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=l117 lab=DIV8_B}
C {lab_pin.sym} 3380 200 0 0 {name=l118 lab=DIV8_LATCH2}
C {lab_pin.sym} 3420 230 0 1 {name=l119 lab=DIV8_NSTACK3}
C {lab_pin.sym} 3420 200 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 500 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 470 0 1 {name=l121 lab=DIV8_NSTACK3}
C {lab_pin.sym} 3380 500 0 0 {name=l122 lab=DIV4}
C {lab_pin.sym} 3420 530 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3420 500 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 200 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 170 0 1 {name=l125 lab=DIV8_B}
C {lab_pin.sym} 3680 200 0 0 {name=l126 lab=SLEEP}
C {lab_pin.sym} 3720 230 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3720 200 0 1 {name=l128 lab=VSS}
T {output pull-down, W min} 3760 240 0 0 0.2 0.2 {}
T {OUTPUT} 3940 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=M33 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l129 lab=VDD_DIV}
C {lab_pin.sym} 3980 -200 0 0 {name=l130 lab=DIV8_B}
C {lab_pin.sym} 4020 -170 0 1 {name=l131 lab=CLK_DIV8}
C {lab_pin.sym} 4020 -200 0 1 {name=l132 lab=VDD}
T {W 1.68, 2x the nmos: drives a
flop clock pin and wire (10 fF)} 4060 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l133 lab=CLK_DIV8}
C {lab_pin.sym} 3980 200 0 0 {name=l134 lab=DIV8_B}
C {lab_pin.sym} 4020 230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 4020 200 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4300 200 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 170 0 1 {name=l137 lab=CLK_DIV8}
C {lab_pin.sym} 4280 200 0 0 {name=l138 lab=SLEEP}
C {lab_pin.sym} 4320 230 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 4320 200 0 1 {name=l140 lab=VSS}
T {holds CLK_DIV8 low in sleep, W min} 4360 240 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -460 860 0 0 0.3 0.3 {}
C {capa.sym} -400 1000 0 0 {name=CW_DIV2 value=1f m=1}
C {lab_pin.sym} -400 970 0 0 {name=l141 lab=DIV2}
C {lab_pin.sym} -400 1030 0 0 {name=l142 lab=VSS}
C {capa.sym} 0 1000 0 0 {name=CW_DIV4 value=1f m=1}
C {lab_pin.sym} 0 970 0 0 {name=l143 lab=DIV4}
C {lab_pin.sym} 0 1030 0 0 {name=l144 lab=VSS}
C {capa.sym} 400 1000 0 0 {name=CW_DIV8_B value=1f m=1}
C {lab_pin.sym} 400 970 0 0 {name=l145 lab=DIV8_B}
C {lab_pin.sym} 400 1030 0 0 {name=l146 lab=VSS}
C {capa.sym} 800 1000 0 0 {name=CW_CLK_DIV8 value=2f m=1}
C {lab_pin.sym} 800 970 0 0 {name=l147 lab=CLK_DIV8}
C {lab_pin.sym} 800 1030 0 0 {name=l148 lab=VSS}
