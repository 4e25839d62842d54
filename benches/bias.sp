julbar_bias start-up from a slow supply ramp and wake from sleep

.option num_threads=1
.param ramp_start=0

* SUPPLY AND SLEEP DRIVE
* The supply ramps over 10 us with SLEEP low, so the start-up circuit must act.
* SLEEP is high from 30 us to 33 us and falls through 2 kOhm with a 1 ns edge.
VDD vdd 0 pwl(0 {vdd*ramp_start} 10u {vdd})
VDRV vdrv 0 pwl(0 {vdd*ramp_start} 10u {vdd})
VSLP sleep_src 0 pwl(0 0 30u 0 30.001u {vdd} 33u {vdd} 33.001u 0) ac 1
RSLP sleep_src sleep 2k
XINVP sleep_b sleep vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN sleep_b sleep 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

XBIAS vdd 0 sleep sleep_b ib_loop ib_tune ib_det ib_cmp julbar_bias

* LOADS
* nmos diodes as the users draw them, each through an ammeter
VMLOOP ib_loop dl 0
XDLOOP dl dl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad=1.45 as=2.175 pd=12.9 ps=19.35
VMTUNE ib_tune dt 0
XDTUNE dt dt 0 0 sky130_fd_pr__nfet_01v8 L=3 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
VMDET ib_det dd 0
XDDET dd dd 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMCMP ib_cmp dc 0
XDCMP dc dc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB_LOOP current as a voltage for the noise run
HSENSE sense 0 VMLOOP 1

* estimated wire loads of the bias lines
CW_IB_LOOP ib_loop 0 50f
CW_IB_TUNE ib_tune 0 50f
CW_IB_DET ib_det 0 50f
CW_IB_CMP ib_cmp 0 50f

.control
set num_threads=1
save v(sleep) i(VDD) i(VMLOOP) i(VMTUNE) i(VMDET) i(VMCMP)
tran 1n 36u 0 5n

* SETTLED VALUES
let ok = 1
let iref = -1
let iloop = -1
let vsup = -1
meas tran iref avg i(VMDET) from=28u to=30u
meas tran iloop avg i(VMLOOP) from=35u to=36u
meas tran idet avg i(VMDET) from=35u to=36u
meas tran itune avg i(VMTUNE) from=35u to=36u
meas tran icmp avg i(VMCMP) from=35u to=36u
meas tran isleep avg i(VDD) from=32u to=33u
meas tran iact avg i(VDD) from=35u to=36u
meas tran vsup find v(sleep) at=31u
let started = 1
if iref < 1e-6
  echo "the reference current did not start after the supply ramp"
  let started = 0
  let ok = 0
end
if vsup < 1
  echo "error: SLEEP did not reach its high level"
  let ok = 0
end

* WAKE
* start_ns is the later of IB_LOOP and IB_DET entering and staying within 10%
let tfall = -1
let half = vsup / 2
meas tran tfall when v(sleep)=half fall=1 from=32u
let tloop = -1
let tdet = -1
let tloop2 = -1
let lo = 0.9 * iloop
meas tran tloop when i(VMLOOP)=lo cross=last from=33u to=36u
let lo = 0.9 * idet
meas tran tdet when i(VMDET)=lo cross=last from=33u to=36u
let lo = 0.98 * iloop
meas tran tloop2 when i(VMLOOP)=lo cross=last from=33u to=36u
meas tran ipeak max i(VMLOOP) from=33u to=36u
meas tran dpeak max i(VMDET) from=33u to=36u
if ipeak > 1.1 * iloop
  let hi = 1.1 * iloop
  let tover = -1
  meas tran tover when i(VMLOOP)=hi cross=last from=33u to=36u
  if tover > tloop
    let tloop = tover
  end
end
if dpeak > 1.1 * idet
  let hi = 1.1 * idet
  let tover = -1
  meas tran tover when i(VMDET)=hi cross=last from=33u to=36u
  if tover > tdet
    let tdet = tover
  end
end
if started > 0 & (tfall < 0 | tloop < 0 | tdet < 0 | tloop2 < 0)
  echo "error: a wake measure failed"
  let ok = 0
end

* NOISE
* IB_LOOP current noise at 1 MHz, awake at full supply
alterparam ramp_start = 1
reset
noise v(sense) VSLP lin 1 1meg 1meg
setplot tran1
let inoise = noise1.onoise_spectrum

if ok > 0
  let start_ns = (max(tloop, tdet) - tfall) * 1e9
  let settle_ns = (tloop2 - tfall) * 1e9
  let iref_ua = iref * 1e6
  let ib_loop_ua = iloop * 1e6
  let ib_tune_ua = itune * 1e6
  let ib_det_ua = idet * 1e6
  let ib_cmp_ua = icmp * 1e6
  let idd_ua = -iact * 1e6
  let idd_sleep_ua = -isleep * 1e6
  let ib_loop_noise_pa = inoise * 1e12
  print start_ns settle_ns iref_ua ib_loop_ua ib_tune_ua ib_det_ua ib_cmp_ua idd_ua idd_sleep_ua ib_loop_noise_pa
end

* A reference that never starts never ends its wake either, so start_ns is the whole wake window,
* a lower bound that fails its row, and no other figure is printed.
if started < 1 & tfall > 0
  let start_ns = (36u - tfall) * 1e9
  print start_ns
end
if started < 1 & tfall < 0
  echo "error: the wake edge was not found"
end
.endc

.end
