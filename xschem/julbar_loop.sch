v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -760 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -760 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} 720 -660 3 0 {name=p3 lab=TANK}
C {iopin.sym} 1240 -250 0 1 {name=p4 lab=RES_A}
C {iopin.sym} 880 -250 0 0 {name=p5 lab=RES_B}
C {ipin.sym} -760 -560 0 0 {name=p6 lab=IB_LOOP}
C {ipin.sym} -760 -150 0 0 {name=p7 lab=ITUNE}
C {iopin.sym} -240 -360 1 0 {name=p8 lab=NG_LOOP}
C {iopin.sym} -100 -60 3 0 {name=p9 lab=NG_TUNE}
C {iopin.sym} 340 -700 3 0 {name=p10 lab=VB_CG}
C {iopin.sym} -100 -560 0 0 {name=p11 lab=PG_VB}
C {ipin.sym} -260 -120 0 0 {name=p12 lab=FAST}
C {ipin.sym} -760 100 0 0 {name=p13 lab=IB_BASE}
C {sky130_fd_pr/nfet_01v8.sym} 380 -480 0 0 {name=MCG L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -600 0 0 {name=MSF L=0.15 W=100 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -570 0 0 {name=CT model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 440 -700 0 0 {name=RD W=2.85 L=2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -220 0 0 {name=CS model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 790 -250 1 0 {name=CC model=cap_mim_m3_1 W=31.6 L=31.6 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 -500 0 0 {name=MDL L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -480 -530 0 0 {name=RFL W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -390 0 0 {name=CFL model=cap_mim_m3_1 W=31.6 L=31.6 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MTSF L=2 W=1048 nf=131 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MTB L=2 W=216 nf=27 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 -90 0 0 {name=MDT L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -480 -120 0 0 {name=RFT W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 30 0 0 {name=CFT model=cap_mim_m3_1 W=31.6 L=31.6 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MTT L=2 W=400 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -340 -530 0 0 {name=MFL L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 -120 0 0 {name=MFT L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 160 0 0 {name=MDB L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 -420 0 0 {name=MVN L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -140 -700 0 1 {name=MVPD L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MVP L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -580 0 0 {name=MREP L=0.15 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 -490 0 0 {name=RVB W=0.69 L=9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -610 0 0 {name=CVB model=cap_mim_m3_1 W=31.6 L=31.6 MF=2 spiceprefix=X}
C {lab_pin.sym} -600 -470 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -500 -530 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -360 -530 0 0 {name=l3 lab=FAST}
C {lab_pin.sym} -320 -530 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -400 -360 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -160 -390 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -580 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -535 0 1 {name=l8 lab=VBR}
C {lab_pin.sym} 20 -460 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 0 -490 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 240 -580 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -700 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 560 -540 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 400 -480 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1300 -600 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -190 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 400 -350 0 1 {name=l17 lab=CGS}
C {lab_pin.sym} 580 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 720 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 30 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} -600 -60 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -500 -120 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -220 -120 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -380 60 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -600 190 0 1 {name=l25 lab=VSS}
N -760 -800 -160 -800 {}
N -160 -800 20 -800 {}
N 20 -800 440 -800 {}
N 440 -800 1300 -800 {}
N -760 -560 -660 -560 {}
N -660 -560 -600 -560 {}
N -600 -560 -480 -560 {}
N -480 -560 -320 -560 {}
N -600 -560 -600 -530 {}
N -640 -500 -660 -500 {}
N -660 -500 -660 -560 {}
N -600 -500 -600 -470 {}
N -480 -500 -480 -420 {}
N -320 -500 -320 -420 {}
N -480 -420 -400 -420 {}
N -400 -420 -320 -420 {}
N -320 -420 -240 -420 {}
N -240 -420 -200 -420 {}
N -240 -420 -240 -360 {}
N -160 -420 -160 -390 {}
N -160 -450 -160 -560 {}
N -160 -560 -160 -640 {}
N -160 -640 -160 -670 {}
N -160 -560 -100 -560 {}
N -160 -730 -160 -800 {}
N -160 -700 -160 -730 {}
N 20 -730 20 -800 {}
N 20 -700 20 -730 {}
N -120 -700 -70 -700 {}
N -70 -700 -20 -700 {}
N -70 -700 -70 -640 {}
N -70 -640 -160 -640 {}
N -20 -580 -40 -580 {}
N -40 -580 -40 -640 {}
N -40 -640 20 -640 {}
N 20 -670 20 -640 {}
N 20 -640 20 -610 {}
N 20 -550 20 -535 {}
N 20 -535 20 -520 {}
N 20 -640 240 -640 {}
N 240 -640 340 -640 {}
N 340 -640 340 -480 {}
N 340 -480 360 -480 {}
N 340 -640 340 -700 {}
N 440 -800 440 -730 {}
N 440 -670 440 -600 {}
N 400 -510 400 -600 {}
N 400 -600 440 -600 {}
N 440 -600 560 -600 {}
N 560 -600 720 -600 {}
N 720 -600 1260 -600 {}
N 720 -600 720 -660 {}
N 1300 -800 1300 -630 {}
N 1300 -570 1300 -250 {}
N 1300 -250 1300 -30 {}
N 1240 -250 1300 -250 {}
N 400 -450 400 -350 {}
N 400 -350 400 -250 {}
N 400 -250 580 -250 {}
N 580 -250 720 -250 {}
N 720 -250 760 -250 {}
N 400 -250 320 -250 {}
N 820 -250 880 -250 {}
N 580 -30 580 -250 {}
N 720 -30 720 -250 {}
N 580 0 580 30 {}
N 720 0 720 30 {}
N 1300 0 1300 30 {}
N -760 -150 -660 -150 {}
N -660 -150 -600 -150 {}
N -600 -150 -480 -150 {}
N -480 -150 -220 -150 {}
N -600 -150 -600 -120 {}
N -640 -90 -660 -90 {}
N -660 -90 -660 -150 {}
N -600 -90 -600 -60 {}
N -480 -90 -480 0 {}
N -220 -90 -220 0 {}
N -480 0 -380 0 {}
N -380 0 -220 0 {}
N -220 0 -100 0 {}
N -100 0 540 0 {}
N -100 0 -100 -60 {}
N -760 100 -660 100 {}
N -660 100 -600 100 {}
N -600 100 680 100 {}
N 680 100 1260 100 {}
N 1260 100 1260 0 {}
N 680 100 680 0 {}
N -600 100 -600 130 {}
N -640 160 -660 160 {}
N -660 160 -660 100 {}
N -600 160 -600 190 {}
T {W 60u: input conductance about 25 mS at 2.7 mA, Cgs kept inside C_S} 430 -440 0 0 0.15 0.15 {}
T {W 100u: about 20 ohm out at 4.9 mA, small next to the resonator loss budget} 740 -690 0 0 0.15 0.15 {}
T {MIM under half the tank capacitance, the rest is device and wire} 590 -550 0 0 0.15 0.15 {}
T {about 330 ohm: tank loaded Q near 2.9 with the 6 nH inductor} 470 -770 0 0 0.15 0.15 {}
T {0.65 pF with the drawn CGS load: sets B at CGS, the tuning lever} -60 -200 0 0 0.15 0.15 {}
T {8 pF pulling capacitor, bottom plate on CGS} 740 -310 0 0 0.15 0.15 {}
T {reference diode, 100 uA} -760 -450 0 0 0.15 0.15 {}
T {about 4.5k: with CFL and the tail gates about 100 ns, so the tails settle before CLK_OK} -760 -620 0 0 0.15 0.15 {}
T {follower tail, 131 x IB_BASE: 4.9 mA at tt so it never cuts off; L 2u for flicker noise} 760 130 0 0 0.15 0.15 {}
T {I_BASE, 27 x IB_BASE: 1.0 mA at tt, 0.8 mA at ss where the loop must still start} 760 -70 0 0 0.15 0.15 {}
T {tune diode, 0 to 100 uA} -760 -30 0 0 0.15 0.15 {}
T {I_TUNE, 20 x: 0 to 2.0 mA, so M_CG spans 0.7 to 2.7 mA} 220 -40 0 0 0.15 0.15 {}
T {shorts RFL while FAST is high: tails settle with the diode, not the filter} -760 -320 0 0 0.15 0.15 {}
T {shorts RFT while FAST is high} -200 -180 0 0 0.15 0.15 {}
T {base diode, 37 uA from the tune block's unit current, which spreads less over corners than IB_LOOP} -760 220 0 0 0.15 0.15 {}
T {100 uA into the replica stack} 40 -770 0 0 0.15 0.15 {}
T {M_CG replica at its 2.7 mA current density} 60 -670 0 0 0.15 0.15 {}
T {about 4.5k: CGS sits near 0.45 V at full tune, headroom for the tails} -20 -440 0 0 0.15 0.15 {}
T {4 pF bypass, M_CG gate at RF ground} 140 -530 0 0 0.15 0.15 {}
T {GATE BIAS VB_CG} -760 -760 0 0 0.3 0.3 {}
T {COMMON-GATE STAGE AND FOLLOWER} 460 -880 0 0 0.3 0.3 {}
T {CURRENT SOURCES} -760 -220 0 0 0.3 0.3 {}
T {FBAR || L0, off the die} 930 -215 0 0 0.2 0.2 {}
T {L_T to VDD, off the die} 740 -640 0 0 0.2 0.2 {}
