v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -680 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -660 0 0 {name=p3 lab=TANK}
C {iopin.sym} -600 -640 0 0 {name=p4 lab=RES_A}
C {iopin.sym} -600 -620 0 0 {name=p5 lab=RES_B}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=IB_LOOP}
C {ipin.sym} -600 -580 0 0 {name=p7 lab=ITUNE}
C {iopin.sym} -600 -560 0 0 {name=p8 lab=NG_LOOP}
C {iopin.sym} -600 -540 0 0 {name=p9 lab=NG_TUNE}
C {iopin.sym} -600 -520 0 0 {name=p10 lab=VB_CG}
C {iopin.sym} -600 -500 0 0 {name=p11 lab=PG_VB}
C {ipin.sym} -600 -480 0 0 {name=p12 lab=FAST}
C {ipin.sym} -600 -460 0 0 {name=p13 lab=IB_BASE}
T {COMMON-GATE STAGE AND FOLLOWER} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MCG L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=TANK}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=VB_CG}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=CGS}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VSS}
T {W 60u: input conductance about 25 mS at 2.7 mA, Cgs kept inside C_S} 60 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MSF L=0.15 W=100 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=TANK}
C {lab_pin.sym} 320 -570 0 1 {name=l7 lab=RES_A}
C {lab_pin.sym} 320 -600 0 1 {name=l8 lab=VSS}
T {W 100u: about 20 ohm out at 4.9 mA, small next to the resonator loss budget} 360 -640 0 0 0.15 0.15 {}
T {TANK, C_T, R_D AND COUPLING} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -380 0 0 {name=CT model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -410 0 0 {name=l9 lab=TANK}
C {lab_pin.sym} 0 -350 0 0 {name=l10 lab=VSS}
T {MIM under half the tank capacitance, the rest is device and wire} 30 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -380 0 0 {name=RD W=2.85 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -410 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 300 -350 0 0 {name=l12 lab=TANK}
C {lab_pin.sym} 280 -380 0 0 {name=l13 lab=VSS}
T {about 330 ohm: tank loaded Q near 2.9 with the 6 nH inductor} 330 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -380 0 0 {name=CS model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -410 0 0 {name=l14 lab=CGS}
C {lab_pin.sym} 600 -350 0 0 {name=l15 lab=VSS}
T {0.65 pF with the drawn CGS load: sets B at CGS, the tuning lever} 630 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -380 0 0 {name=CC model=cap_mim_m3_1 W=31.6 L=31.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 900 -410 0 0 {name=l16 lab=RES_B}
C {lab_pin.sym} 900 -350 0 0 {name=l17 lab=CGS}
T {8 pF pulling capacitor, bottom plate on CGS} 930 -400 0 0 0.15 0.15 {}
T {CURRENT SOURCES} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MDL L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l18 lab=IB_LOOP}
C {lab_pin.sym} -20 -180 0 0 {name=l19 lab=IB_LOOP}
C {lab_pin.sym} 20 -150 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 20 -180 0 1 {name=l21 lab=VSS}
T {reference diode, 100 uA} 60 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -180 0 0 {name=RFL W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -210 0 0 {name=l22 lab=IB_LOOP}
C {lab_pin.sym} 300 -150 0 0 {name=l23 lab=NG_LOOP}
C {lab_pin.sym} 280 -180 0 0 {name=l24 lab=VSS}
T {about 4.5k: with CFL and the tail gates about 100 ns, so the tails settle before CLK_OK} 330 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -180 0 0 {name=CFL model=cap_mim_m3_1 W=31.6 L=31.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 -210 0 0 {name=l25 lab=NG_LOOP}
C {lab_pin.sym} 600 -150 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=MTSF L=2 W=1048 nf=131 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -210 0 1 {name=l27 lab=RES_A}
C {lab_pin.sym} 880 -180 0 0 {name=l28 lab=IB_BASE}
C {lab_pin.sym} 920 -150 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 920 -180 0 1 {name=l30 lab=VSS}
T {follower tail, 131 x IB_BASE: 4.9 mA at tt so it never cuts off; L 2u for flicker noise} 960 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -180 0 0 {name=MTB L=2 W=216 nf=27 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l31 lab=CGS}
C {lab_pin.sym} 1280 -180 0 0 {name=l32 lab=IB_BASE}
C {lab_pin.sym} 1320 -150 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1320 -180 0 1 {name=l34 lab=VSS}
T {I_BASE, 27 x IB_BASE: 1.0 mA at tt, 0.8 mA at ss where the loop must still start} 1360 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDT L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l35 lab=ITUNE}
C {lab_pin.sym} -20 0 0 0 {name=l36 lab=ITUNE}
C {lab_pin.sym} 20 30 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l38 lab=VSS}
T {tune diode, 0 to 100 uA} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RFT W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l39 lab=ITUNE}
C {lab_pin.sym} 300 30 0 0 {name=l40 lab=NG_TUNE}
C {lab_pin.sym} 280 0 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CFT model=cap_mim_m3_1 W=31.6 L=31.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l42 lab=NG_TUNE}
C {lab_pin.sym} 600 30 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MTT L=2 W=400 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l44 lab=CGS}
C {lab_pin.sym} 880 0 0 0 {name=l45 lab=NG_TUNE}
C {lab_pin.sym} 920 30 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l47 lab=VSS}
T {I_TUNE, 20 x: 0 to 2.0 mA, so M_CG spans 0.7 to 2.7 mA} 960 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=MFL L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 1 {name=l80a lab=IB_LOOP}
C {lab_pin.sym} 1680 -180 0 0 {name=l80b lab=FAST}
C {lab_pin.sym} 1720 -150 0 1 {name=l80c lab=NG_LOOP}
C {lab_pin.sym} 1720 -180 0 1 {name=l80d lab=VSS}
T {shorts RFL while FAST is high: tails settle with the diode, not the filter} 1740 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MFT L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l81a lab=ITUNE}
C {lab_pin.sym} 1280 0 0 0 {name=l81b lab=FAST}
C {lab_pin.sym} 1320 30 0 1 {name=l81c lab=NG_TUNE}
C {lab_pin.sym} 1320 0 0 1 {name=l81d lab=VSS}
T {shorts RFT while FAST is high} 1340 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MDB L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l90 lab=IB_BASE}
C {lab_pin.sym} 1680 0 0 0 {name=l91 lab=IB_BASE}
C {lab_pin.sym} 1720 30 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l93 lab=VSS}
T {base diode, 37 uA from the tune block's unit current, which spreads less over corners than IB_LOOP} 1760 -40 0 0 0.15 0.15 {}
T {GATE BIAS VB_CG} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MVN L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l48 lab=PG_VB}
C {lab_pin.sym} -20 220 0 0 {name=l49 lab=NG_LOOP}
C {lab_pin.sym} 20 250 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=MVPD L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 280 220 0 0 {name=l53 lab=PG_VB}
C {lab_pin.sym} 320 250 0 1 {name=l54 lab=PG_VB}
C {lab_pin.sym} 320 220 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=MVP L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 580 220 0 0 {name=l57 lab=PG_VB}
C {lab_pin.sym} 620 250 0 1 {name=l58 lab=VB_CG}
C {lab_pin.sym} 620 220 0 1 {name=l59 lab=VDD}
T {100 uA into the replica stack} 660 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MREP L=0.15 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l60 lab=VB_CG}
C {lab_pin.sym} 880 220 0 0 {name=l61 lab=VB_CG}
C {lab_pin.sym} 920 250 0 1 {name=l62 lab=VBR}
C {lab_pin.sym} 920 220 0 1 {name=l63 lab=VSS}
T {M_CG replica at its 2.7 mA current density} 960 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 220 0 0 {name=RVB W=0.69 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 190 0 0 {name=l64 lab=VBR}
C {lab_pin.sym} 1200 250 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1180 220 0 0 {name=l66 lab=VSS}
T {about 4.5k: CGS sits near 0.45 V at full tune, headroom for the tails} 1230 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 220 0 0 {name=CVB model=cap_mim_m3_1 W=31.6 L=31.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 1500 190 0 0 {name=l67 lab=VB_CG}
C {lab_pin.sym} 1500 250 0 0 {name=l68 lab=VSS}
T {4 pF bypass, M_CG gate at RF ground} 1530 200 0 0 0.15 0.15 {}
