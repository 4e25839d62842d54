julbar_loop bias point with its macro loads, IB_LOOP 100 uA, IB_BASE 37 uA and ITUNE 50 uA
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/fbar_mbvd.spice
.option num_threads=1

* SUPPLIES
* The reference currents come from a 5 V bench supply through resistors, so they move by only a
* few percent with the diode voltage over the corners.
VDD vdd 0 {vdd}
VBIAS vbias 0 5
RIBL vbias ib_loop 42k
RITN vbias itune 86k
RIBB vbias ib_base 115k
RFAST fast 0 10k

* BLOCK AND LOADS
XDUT vdd 0 tank res_a res_b ib_loop itune ng_loop ng_tune vb_cg pg_vb fast ib_base julbar_loop
VMLT vdd lt 0
XLT lt tank ind_q10 l=6n
XRES res_a res_b fbar_mbvd
XL0 res_a res_b ind_q10 l=3.7n

.control
set num_threads=1
op

* BIAS POINT
let ok = 1
let vcgs = v(xdut.cgs)
let vres = v(res_a)
let ilt = i(VMLT)
let iloop = (5 - v(ib_loop)) / 42e3
let itune = (5 - v(itune)) / 86e3
let ibase = (5 - v(ib_base)) / 115e3
if vcgs < 0.01 | vres < 0.01 | ilt < 1e-5
  echo "error: the loop is not biased"
  let ok = 0
end

if ok > 0
  let vcgs_v = vcgs
  let vres_a_v = vres
  let icg_ma = ilt * 1e3
  let ib_loop_ua = iloop * 1e6
  let itune_ua = itune * 1e6
  let ib_base_ua = ibase * 1e6
  let idd_ma = -i(VDD) * 1e3
  print vcgs_v vres_a_v icg_ma ib_loop_ua ib_base_ua itune_ua idd_ma
end
.endc

.end
