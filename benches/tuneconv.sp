julbar_tune transfer, wake settling and output noise, biased by julbar_bias

.option num_threads=1
.param sleep_hold={vdd}

* SUPPLIES AND SLEEP DRIVE
* The tune block has its own supply source so that its current is measured alone.
* SLEEP falls at 1 us through 2 kOhm with a 1 ns edge.
VDDB vddb 0 {vdd}
VDDT vddt 0 {vdd}
VSLP sleep_src 0 pwl(0 {sleep_hold} 1u {sleep_hold} 1.001u 0)
RSLP sleep_src sleep 2k
XINVP sleep_b sleep vddb vddb sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN sleep_b sleep 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS AND ITS OTHER LOADS
XBIAS vddb 0 sleep sleep_b ib_loop ib_tune ib_det ib_cmp julbar_bias
XDLOOP ib_loop ib_loop 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad=1.45 as=2.175 pd=12.9 ps=19.35
XDDET ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDCMP ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TUNE INPUT
* VTUNE holds 0.7 V through the wake, then steps to 0.2 V at 5 us and to 1.2 V at 7 us.
* The source impedance is 10 kOhm.
VTSRC vt_src 0 pwl(0 0.7 5u 0.7 5.01u 0.2 7u 0.2 7.01u 1.2) ac 1
RTSRC vt_src vtune 10k

XTUNE vddt 0 vtune ib_tune sleep sleep_b itune fast ib_base julbar_tune

* LOAD
* nmos diode of the loop, through an ammeter
VMTUNE itune dtune 0
XDTUNE dtune dtune 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad=1.45 as=2.175 pd=12.9 ps=19.35

* ITUNE current as a voltage for the noise run
HSENSE sense 0 VMTUNE 1

* estimated wire loads
CW_IB_TUNE ib_tune 0 50f
CW_VTUNE vtune 0 50f
CW_FAST fast 0 10f

* base reference into a copy of the loop's base diode
XDBASE ib_base ib_base 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
CW_ITUNE itune 0 50f

.control
set num_threads=1
save v(sleep) i(VDDT) i(VMTUNE)
tran 1n 9u 0 2n

* LEVELS
let ok = 1
let imid = -1
let ilow = -1
let ihigh = -1
let vsup = -1
meas tran imid avg i(VMTUNE) from=4.5u to=5u
meas tran ilow avg i(VMTUNE) from=6.5u to=7u
meas tran ihigh avg i(VMTUNE) from=8.5u to=9u
meas tran isleep avg i(VDDT) from=0.5u to=1u
meas tran iact avg i(VDDT) from=4.5u to=5u
meas tran vsup find v(sleep) at=0.5u
if imid < 1e-6 | ihigh < 1e-6 | vsup < 1
  echo "error: the converter did not come out of sleep"
  let ok = 0
end

* WAKE
let tfall = -1
let half = vsup / 2
meas tran tfall when v(sleep)=half fall=1 from=0.5u
let lo = 0.95 * imid
let hi = 1.05 * imid
let tin = -1
meas tran tin when i(VMTUNE)=lo cross=last from=1u to=5u
meas tran ipeak max i(VMTUNE) from=1u to=5u
if ipeak > hi
  let tover = -1
  meas tran tover when i(VMTUNE)=hi cross=last from=1u to=5u
  if tover > tin
    let tin = tover
  end
end
if tfall < 0 | tin < 0
  echo "error: a wake measure failed"
  let ok = 0
end

* NOISE
* Operating point awake with VTUNE at 0.7 V, output current noise at 1 MHz.
alterparam sleep_hold = 0
reset
noise v(sense) VTSRC lin 1 1meg 1meg
setplot tran1
let inoise = noise1.onoise_spectrum

if ok > 0
  let itune_low_ua = ilow * 1e6
  let itune_mid_ua = imid * 1e6
  let itune_high_ua = ihigh * 1e6
  let itune_slope_ua_per_v = (ihigh - ilow) * 1e6
  let itune_bow_ua = (imid - (ilow + ihigh) / 2) * 1e6
  let settle_ns = (tin - tfall) * 1e9
  let idd_ua = -iact * 1e6
  let idd_sleep_ua = -isleep * 1e6
  let itune_noise_pa = inoise * 1e12
  print itune_low_ua itune_mid_ua itune_high_ua itune_slope_ua_per_v itune_bow_ua settle_ns idd_ua idd_sleep_ua itune_noise_pa
end
.endc

.end
