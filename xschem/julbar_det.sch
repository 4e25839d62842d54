v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -1360 0 0 {name=p3 lab=TANK}
C {ipin.sym} -400 -1340 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 -1320 0 0 {name=p5 lab=IB_DET}
C {ipin.sym} -400 -1300 0 0 {name=p6 lab=SLEEP}
C {ipin.sym} -400 -1280 0 0 {name=p7 lab=SLEEP_B}
C {opin.sym} -400 -1260 0 0 {name=p8 lab=DETP}
C {opin.sym} -400 -1240 0 0 {name=p9 lab=DETR}
T {BIAS AND SINKS} -20 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDB L=8 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB_DET}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_DET}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {L 8: sinks at 1/20 of IB_DET} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MDS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=IB_DET}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {minimum: sleep clamp} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSP L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=DETP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IB_DET}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {W 1 L 8: 0.5 uA keeps the follower} 580 50 0 0 0.2 0.2 {}
T {in weak inversion} 580 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSR L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=DETR}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=IB_DET}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {matches MSP} 880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=DETP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=SLEEP}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {minimum: sleep clamp,} 1180 50 0 0 0.2 0.2 {}
T {leaks equally on both sides} 1180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MCR L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=DETR}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=SLEEP}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {matches MCP} 1480 50 0 0 0.2 0.2 {}
T {FOLLOWERS} 580 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MFP L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l25 lab=follow_vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=gate_det}
C {lab_pin.sym} 620 -270 0 1 {name=l27 lab=DETP}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=VSS}
T {W 2 L 1: matching, and in weak inversion} 580 -250 0 0 0.2 0.2 {}
T {the gate loads TANK by about 8 fF} 580 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MFR L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l29 lab=follow_vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l30 lab=gate_rep}
C {lab_pin.sym} 920 -270 0 1 {name=l31 lab=DETR}
C {lab_pin.sym} 920 -300 0 1 {name=l32 lab=VSS}
T {replica of MFP} 880 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -300 0 0 {name=MH L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l34 lab=SLEEP}
C {lab_pin.sym} 1220 -270 0 1 {name=l35 lab=follow_vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l36 lab=VDD}
T {hvt: sleep leakage, W 1 carries 1 uA} 1180 -250 0 0 0.2 0.2 {}
T {COUPLING AND HOLD} 580 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=CCP W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l37 lab=gate_det}
C {lab_pin.sym} 600 -570 0 0 {name=l38 lab=TANK}
T {167 fF: 0.9 of the swing reaches the gate} 620 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -600 0 0 {name=CCR W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -630 0 0 {name=l39 lab=gate_rep}
C {lab_pin.sym} 900 -570 0 0 {name=l40 lab=VDD}
T {matches CCP, sees no RF} 920 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -600 0 0 {name=CHP W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 0 {name=l41 lab=DETP}
C {lab_pin.sym} 1200 -570 0 0 {name=l42 lab=VSS}
T {206 fF: 1 mV ripple at 0.5 uA} 1220 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=CHR W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 0 {name=l43 lab=DETR}
C {lab_pin.sym} 1500 -570 0 0 {name=l44 lab=VSS}
T {matches CHP} 1520 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -600 0 0 {name=CDT W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 0 {name=l45 lab=tap}
C {lab_pin.sym} 1800 -570 0 0 {name=l46 lab=VSS}
T {bypasses RF leaking back through RBP} 1820 -560 0 0 0.2 0.2 {}
T {GATE BIAS} 580 -980 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -900 0 0 {name=RBP L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -930 0 0 {name=l47 lab=tap}
C {lab_pin.sym} 600 -870 0 0 {name=l48 lab=gate_det}
C {lab_pin.sym} 580 -900 0 0 {name=l49 lab=VSS}
T {100 k: 9 MHz corner with CCP} 620 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -900 0 0 {name=RBR L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -930 0 0 {name=l50 lab=VREF}
C {lab_pin.sym} 900 -870 0 0 {name=l51 lab=gate_rep}
C {lab_pin.sym} 880 -900 0 0 {name=l52 lab=VSS}
T {matches RBP} 920 -860 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 580 -1280 0 0 0.4 0.4 {}
C {devices/capa.sym} 600 -1200 0 0 {name=CW_gate_det value=1f m=1}
C {lab_pin.sym} 600 -1230 0 0 {name=l53 lab=gate_det}
C {lab_pin.sym} 600 -1170 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 900 -1200 0 0 {name=CW_gate_rep value=1f m=1}
C {lab_pin.sym} 900 -1230 0 0 {name=l55 lab=gate_rep}
C {lab_pin.sym} 900 -1170 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 1200 -1200 0 0 {name=CW_TANK value=3f m=1}
C {lab_pin.sym} 1200 -1230 0 0 {name=l57 lab=TANK}
C {lab_pin.sym} 1200 -1170 0 0 {name=l58 lab=VSS}
T {estimated wire loads, not devices} 580 -1140 0 0 0.2 0.2 {}
T {REFERENCE DIVIDER} 2080 -980 0 0 0.4 0.4 {}
T {21 of 22 equal units: the detector gate sits VREF/22 below the replica} 2080 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -900 0 0 {name=RD[0:21] L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -930 0 0 {name=l100 lab=VREF,tap,div[1:20]}
C {lab_pin.sym} 2100 -870 0 0 {name=l101 lab=tap,div[1:20],div_foot}
C {lab_pin.sym} 2080 -900 0 0 {name=l102 lab=VSS}
T {L 20: 20 k units, 2.6 uA from VREF} 2120 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MDV L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l59 lab=div_foot}
C {lab_pin.sym} 1780 0 0 0 {name=l60 lab=SLEEP_B}
C {lab_pin.sym} 1820 30 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l62 lab=VSS}
T {W 1: a few k against 450 k of divider} 1780 50 0 0 0.2 0.2 {}
