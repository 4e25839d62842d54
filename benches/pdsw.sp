julbar_pdsw clamps of the core entering sleep

.option num_threads=1

* SUPPLY AND SLEEP DRIVE
* SLEEP rises at 100 ns through 2 kOhm with a 1 ns edge.
VDD vdd 0 {vdd}
VSLP sleep_src 0 pwl(0 0 100n 0 101n {vdd})
RSLP sleep_src sleep 2k

XPDSW vdd 0 sleep sleep_b ng_loop ng_tune vb_cg pg_vb julbar_pdsw

* LOADS
* The mirror gates and their filter capacitors are about 20 pF each behind the 18 kOhm filter
* resistors, whose far ends stay on their nmos diodes. Their bias current is left on, so each
* clamp also sinks what the diode node pushes through the filter.
CG_LOOP ng_loop 0 20p
RF_LOOP ng_loop dl 18k
RB_LOOP vdd dl 11k
XDLOOP dl dl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad=1.45 as=2.175 pd=12.9 ps=19.35
CG_TUNE ng_tune 0 20p
RF_TUNE ng_tune dt 18k
RB_TUNE vdd dt 11k
XDTUNE dt dt 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad=1.45 as=2.175 pd=12.9 ps=19.35

* VB_CG holds its 4 pF bypass against a weak pull to VDD, and PG_VB its mirror gates against one to VSS.
CB_CG vb_cg 0 4p
RP_CG vdd vb_cg 1meg
CG_VB pg_vb 0 1p
RP_VB pg_vb 0 1meg

* the SLEEP_B gates of every block
CL_SLEEP_B sleep_b 0 0.5p

.control
set num_threads=1
save v(sleep) v(sleep_b) v(ng_loop) v(ng_tune) v(vb_cg) v(pg_vb)
tran 0.1n 1.1u 0 1n

* AWAKE AND ASLEEP LEVELS
let ok = 1
let vloop0 = -1
let vsup = -1
let vloop = -1
let vtune = -1
let vcg = -1
let vvb = -1
meas tran vloop0 find v(ng_loop) at=90n
meas tran vsup find v(sleep) at=1u
meas tran vloop avg v(ng_loop) from=1u to=1.1u
meas tran vtune avg v(ng_tune) from=1u to=1.1u
meas tran vcg avg v(vb_cg) from=1u to=1.1u
meas tran vvb avg v(pg_vb) from=1u to=1.1u
if vloop0 < 0.3 | vsup < 1 | vloop < 0 | vtune < 0 | vcg < 0 | vvb < 0
  echo "error: a level measure failed"
  let ok = 0
end

* CLAMP TIME
* from SLEEP through VDD/2 to the last of the four nodes within 100 mV of its rail
let trise = -1
let tloop = -1
let ttune = -1
let tcg = -1
let tvb = -1
let half = vsup / 2
let high = vsup - 0.1
meas tran trise when v(sleep)=half rise=1
meas tran tloop when v(ng_loop)=0.1 fall=1 from=100n
meas tran ttune when v(ng_tune)=0.1 fall=1 from=100n
meas tran tcg when v(vb_cg)=0.1 fall=1 from=100n
meas tran tvb when v(pg_vb)=high rise=1 from=100n
if trise < 0 | tloop < 0 | ttune < 0 | tcg < 0 | tvb < 0
  echo "error: a node did not reach its clamped level"
  let ok = 0
end

* worst of the four
let tlast = tloop
let vworst = vloop
if ttune > tlast
  let tlast = ttune
end
if tcg > tlast
  let tlast = tcg
end
if tvb > tlast
  let tlast = tvb
end
if vtune > vworst
  let vworst = vtune
end
if vcg > vworst
  let vworst = vcg
end
if vsup - vvb > vworst
  let vworst = vsup - vvb
end

if ok > 0
  let clamp_ns = (tlast - trise) * 1e9
  let clamp_mv = vworst * 1e3
  print clamp_ns clamp_mv
end
.endc

.end
