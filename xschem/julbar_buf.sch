v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -860 0 0 {name=p3 lab=TANK}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=SLEEP}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=SLEEP_B}
C {opin.sym} -600 -800 0 0 {name=p6 lab=CLK_OUT}
C {opin.sym} -600 -780 0 0 {name=p7 lab=CLK_INT}
T {INPUT COUPLING} -260 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=C1 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=TANK}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=AC_IN}
T {W 4 L 4: 34 fF, about 2.3x the
first inverter's input. The tank
sees 9 to 12 fF} -160 -20 0 0 0.2 0.2 {}
T {SELF-BIASED INVERTER} 140 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M2 L=0.35 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l4 lab=AC_IN}
C {lab_pin.sym} 220 -170 0 1 {name=l5 lab=AMP1}
C {lab_pin.sym} 220 -200 0 1 {name=l6 lab=VDD}
T {lvt: standard Vt pair is in weak
inversion at ss 1.62 V -40 C.
W 4.5: 3x the nmos for a mid-rail trip} 260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=AMP1}
C {lab_pin.sym} 180 200 0 0 {name=l8 lab=AC_IN}
C {lab_pin.sym} 220 230 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l10 lab=VSS}
T {W 1.5: gain near 2 at 2.15 GHz
into the second stage at ss} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l11 lab=AC_IN}
C {lab_pin.sym} 180 600 0 0 {name=l12 lab=SLEEP}
C {lab_pin.sym} 220 630 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l14 lab=VSS}
T {input clamp, W min: least load on AC_IN} 260 640 0 0 0.2 0.2 {}
T {FEEDBACK} 560 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -600 0 0 {name=R1 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -630 0 0 {name=l15 lab=AMP1}
C {lab_pin.sym} 600 -570 0 0 {name=l16 lab=FEEDBACK_A}
C {lab_pin.sym} 580 -600 0 0 {name=l17 lab=VSS}
T {L 80: 81k. The switch sits between
two equal resistors, so neither side
carries the 2.15 GHz swing it would rectify} 420 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -830 0 1 {name=l18 lab=FEEDBACK_A}
C {lab_pin.sym} 880 -800 0 0 {name=l19 lab=SLEEP}
C {lab_pin.sym} 920 -770 0 1 {name=l20 lab=FEEDBACK_B}
C {lab_pin.sym} 920 -800 0 1 {name=l21 lab=VDD}
T {W min: off leakage in sleep} 960 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -500 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l22 lab=FEEDBACK_A}
C {lab_pin.sym} 880 -500 0 0 {name=l23 lab=SLEEP_B}
C {lab_pin.sym} 920 -470 0 1 {name=l24 lab=FEEDBACK_B}
C {lab_pin.sym} 920 -500 0 1 {name=l25 lab=VSS}
T {lvt W 1: on at mid-rail at ss} 960 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -600 0 0 {name=R2 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -630 0 0 {name=l26 lab=FEEDBACK_B}
C {lab_pin.sym} 1200 -570 0 0 {name=l27 lab=AC_IN}
C {lab_pin.sym} 1180 -600 0 0 {name=l28 lab=VSS}
T {L 80: bias settles in 10 ns at ss} 1240 -620 0 0 0.2 0.2 {}
T {SECOND STAGE} 1540 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -500 0 0 {name=M6 L=0.15 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1580 -500 0 0 {name=l30 lab=SLEEP}
C {lab_pin.sym} 1620 -470 0 1 {name=l31 lab=VDD_AMP2}
C {lab_pin.sym} 1620 -500 0 1 {name=l32 lab=VDD}
T {hvt header: the lvt pmos below
leaks 0.4 uA/um at ff 85 C.
W 30: 20 mV average drop} 1660 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=M7 L=0.35 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l33 lab=VDD_AMP2}
C {lab_pin.sym} 1580 -200 0 0 {name=l34 lab=AMP1}
C {lab_pin.sym} 1620 -170 0 1 {name=l35 lab=AMP2}
C {lab_pin.sym} 1620 -200 0 1 {name=l36 lab=VDD}
T {lvt like the first stage, so both
trip at the bias point. W 7: sets
duty near 50% over corners} 1660 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l37 lab=AMP2}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=AMP1}
C {lab_pin.sym} 1620 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l40 lab=VSS}
T {W 2: drives both branches} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l41 lab=VDD_AMP2}
C {lab_pin.sym} 1580 600 0 0 {name=l42 lab=SLEEP}
C {lab_pin.sym} 1620 630 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l44 lab=VSS}
T {rail pull-down, W min} 1660 640 0 0 0.2 0.2 {}
T {OUTPUT BRANCH} 2140 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2180 -200 0 0 {name=l46 lab=AMP2}
C {lab_pin.sym} 2220 -170 0 1 {name=l47 lab=DRIVE_OUT}
C {lab_pin.sym} 2220 -200 0 1 {name=l48 lab=VDD}
T {W 6: fan-out 4 into the driver} 2260 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l49 lab=DRIVE_OUT}
C {lab_pin.sym} 2180 200 0 0 {name=l50 lab=AMP2}
C {lab_pin.sym} 2220 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2220 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 -500 0 0 {name=M12 L=0.15 W=150 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2820 -530 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2780 -500 0 0 {name=l54 lab=SLEEP}
C {lab_pin.sym} 2820 -470 0 1 {name=l55 lab=VDD_OUT}
C {lab_pin.sym} 2820 -500 0 1 {name=l56 lab=VDD}
T {hvt header: the driver pmos leaks
1 uA at ff 85 C. W 150: 60 mV drop
on the rising edge at ss} 2860 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=M13 L=0.15 W=22 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l57 lab=VDD_OUT}
C {lab_pin.sym} 2780 -200 0 0 {name=l58 lab=DRIVE_OUT}
C {lab_pin.sym} 2820 -170 0 1 {name=l59 lab=CLK_OUT}
C {lab_pin.sym} 2820 -200 0 1 {name=l60 lab=VDD}
T {W 22: full swing into 100 fF at ss;
3.4x the nmos for 50% duty} 2860 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M14 L=0.15 W=6.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l61 lab=CLK_OUT}
C {lab_pin.sym} 2780 200 0 0 {name=l62 lab=DRIVE_OUT}
C {lab_pin.sym} 2820 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2820 200 0 1 {name=l64 lab=VSS}
T {holds CLK_OUT low in sleep} 2860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l65 lab=VDD_OUT}
C {lab_pin.sym} 2780 600 0 0 {name=l66 lab=SLEEP}
C {lab_pin.sym} 2820 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l68 lab=VSS}
T {Rail pull-down, W min. The header gate
kicks VDD_OUT above VDD at sleep entry,
and a floating rail takes microseconds
to leak back down} 2860 640 0 0 0.2 0.2 {}
T {DIVIDER BRANCH} 3340 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -200 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 3380 -200 0 0 {name=l70 lab=AMP2}
C {lab_pin.sym} 3420 -170 0 1 {name=l71 lab=DRIVE_INT}
C {lab_pin.sym} 3420 -200 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=l73 lab=DRIVE_INT}
C {lab_pin.sym} 3380 200 0 0 {name=l74 lab=AMP2}
C {lab_pin.sym} 3420 230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 3420 200 0 1 {name=l76 lab=VSS}
T {W 1: the divider clock input is about 6 fF} 3460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 -500 0 0 {name=M18 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4020 -530 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 3980 -500 0 0 {name=l78 lab=SLEEP}
C {lab_pin.sym} 4020 -470 0 1 {name=l79 lab=VDD_INT}
C {lab_pin.sym} 4020 -500 0 1 {name=l80 lab=VDD}
T {hvt header, W 10} 4060 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=M19 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l81 lab=VDD_INT}
C {lab_pin.sym} 3980 -200 0 0 {name=l82 lab=DRIVE_INT}
C {lab_pin.sym} 4020 -170 0 1 {name=l83 lab=CLK_INT}
C {lab_pin.sym} 4020 -200 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l85 lab=CLK_INT}
C {lab_pin.sym} 3980 200 0 0 {name=l86 lab=DRIVE_INT}
C {lab_pin.sym} 4020 230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 4020 200 0 1 {name=l88 lab=VSS}
T {holds CLK_INT low in sleep} 4060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 570 0 1 {name=l89 lab=VDD_INT}
C {lab_pin.sym} 3980 600 0 0 {name=l90 lab=SLEEP}
C {lab_pin.sym} 4020 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 4020 600 0 1 {name=l92 lab=VSS}
T {rail pull-down, W min} 4060 640 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -260 860 0 0 0.3 0.3 {}
C {capa.sym} -200 1000 0 0 {name=CW_AC_IN value=1f m=1}
C {lab_pin.sym} -200 970 0 0 {name=l93 lab=AC_IN}
C {lab_pin.sym} -200 1030 0 0 {name=l94 lab=VSS}
C {capa.sym} 200 1000 0 0 {name=CW_AMP1 value=1f m=1}
C {lab_pin.sym} 200 970 0 0 {name=l95 lab=AMP1}
C {lab_pin.sym} 200 1030 0 0 {name=l96 lab=VSS}
C {capa.sym} 600 1000 0 0 {name=CW_AMP2 value=2f m=1}
C {lab_pin.sym} 600 970 0 0 {name=l97 lab=AMP2}
C {lab_pin.sym} 600 1030 0 0 {name=l98 lab=VSS}
C {capa.sym} 1000 1000 0 0 {name=CW_DRIVE_OUT value=3f m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l99 lab=DRIVE_OUT}
C {lab_pin.sym} 1000 1030 0 0 {name=l100 lab=VSS}
C {capa.sym} 1400 1000 0 0 {name=CW_CLK_OUT value=5f m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l101 lab=CLK_OUT}
C {lab_pin.sym} 1400 1030 0 0 {name=l102 lab=VSS}
C {capa.sym} 1800 1000 0 0 {name=CW_DRIVE_INT value=1f m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l103 lab=DRIVE_INT}
C {lab_pin.sym} 1800 1030 0 0 {name=l104 lab=VSS}
C {capa.sym} 2200 1000 0 0 {name=CW_CLK_INT value=3f m=1}
C {lab_pin.sym} 2200 970 0 0 {name=l105 lab=CLK_INT}
C {lab_pin.sym} 2200 1030 0 0 {name=l106 lab=VSS}
