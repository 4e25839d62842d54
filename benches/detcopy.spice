* DETECTOR THRESHOLD ON A SCALED COPY OF TANK
* A second julbar_det and julbar_cmp see TANK scaled down by KSCALE. KSCALE starts start_db below
* TANK when CLK_OK rises and climbs at rate_db_per_ns, so TRIP rises where the scaled amplitude
* passes the detector's threshold. TRIP rises after the comparator's response, so the threshold
* reads high by the climb over that time, and the margin low.
* The copy takes its bias currents from replicas of julbar_bias's detector and comparator branches,
* whose gates follow the macro's VPF and VCAS through ideal buffers. It therefore runs on the
* macro's own bias, and loads nothing in the macro. Its devices draw from a copy of VDD, so that the
* bench's supply current holds the macro alone.
.subckt julbar_detcopy VDD TANK CLK_OK SLEEP VPF VCAS KSCALE TRIP start_db=-16 rate_db_per_ns=0.04 vref=1.2

* SUPPLY
bvdd vdd_own 0 v = v(VDD)

* SCALE
bramp 0 ramp i = {rate_db_per_ns*1e9*1p}*u(v(CLK_OK) - v(VDD)/2)
cramp ramp 0 1p
rramp ramp 0 1e12
bscale KSCALE 0 v = pow(10, ({start_db} + min(v(ramp), {-start_db}))/20)
btank tank_copy 0 v = v(VDD) + v(KSCALE)*(v(TANK) - v(VDD))

* SLEEP AND REFERENCE
bsleep_b SLEEP_B 0 v = v(VDD) - v(SLEEP)
vref vref_src 0 {vref}
rref vref_src vref_copy 10k

* BIAS BRANCHES
bvpf vpf_copy 0 v = v(VPF)
bvcas vcas_copy 0 v = v(VCAS)
xrdet sdet vdd_own 0 sky130_fd_pr__res_high_po w=1 l=46
xmdet ddet vpf_copy sdet vdd_own sky130_fd_pr__pfet_01v8_lvt l=2 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmdetc IB_DET vcas_copy ddet vdd_own sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdets ddet SLEEP_B vdd_own vdd_own sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrcmp scmp vdd_own 0 sky130_fd_pr__res_high_po w=1 l=46
xmcmp dcmp vpf_copy scmp vdd_own sky130_fd_pr__pfet_01v8_lvt l=2 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmcmpc IB_CMP vcas_copy dcmp vdd_own sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcmps dcmp SLEEP_B vdd_own vdd_own sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DETECTOR AND COMPARATOR
xdet vdd_own 0 tank_copy vref_copy IB_DET SLEEP SLEEP_B DETP DETR julbar_det
xcmp vdd_own 0 DETP DETR IB_CMP SLEEP SLEEP_B TRIP julbar_cmp
xtripload TRIP 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends julbar_detcopy
