* DETECTOR THRESHOLD ON A SCALED COPY OF TANK
* A second julbar_det and julbar_cmp, with their own julbar_bias, see TANK scaled down by KSCALE.
* KSCALE starts start_db below TANK when CLK_OK rises and climbs at rate_db_per_ns, so TRIP rises
* where the scaled amplitude passes the detector's threshold. The copy wakes with the macro's
* SLEEP and loads nothing in the macro. TRIP rises after the comparator's response, so the
* threshold reads high by the climb over that time, and the margin low.
.subckt julbar_detcopy VDD TANK CLK_OK SLEEP KSCALE TRIP start_db=-16 rate_db_per_ns=0.04 vref=1.2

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

* DETECTOR, COMPARATOR AND THEIR BIAS
xbias VDD 0 SLEEP SLEEP_B IB_LOOP IB_TUNE IB_DET IB_CMP julbar_bias
xloopload IB_LOOP IB_LOOP 0 0 sky130_fd_pr__nfet_01v8 l=2 w=20 nf=2
xtuneload IB_TUNE IB_TUNE 0 0 sky130_fd_pr__nfet_01v8 l=3 w=24 nf=4
xdet VDD 0 tank_copy vref_copy IB_DET SLEEP SLEEP_B DETP DETR julbar_det
xcmp VDD 0 DETP DETR IB_CMP SLEEP SLEEP_B TRIP julbar_cmp
xtripload TRIP 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends julbar_detcopy
