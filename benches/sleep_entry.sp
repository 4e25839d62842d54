Julbar sleep entry on the clock path, PD rising at four phases of the divided clock
.include $ROOT/build/wake/julbar_wake_cells.spice
.option num_threads=1

* TIMING
* Every phase is its own run from the same operating point, so the divider starts at the same phase
* of the drive each time and the PD rise k falls k*t_shift later into the divided clock. t_shift is
* a quarter of CLK_DIV8 plus a quarter of TANK, so the rises also fall at four phases of CLK_OUT.
.param f0=2.15e9 tank_amp=0.55 r_tank=330
.param t_shift='2/f0 + 0.25/f0' t_first=14n t_after=7n
.param t_pd={t_first}
.csparam t_first='t_first'
.csparam t_shift='t_shift'
.csparam t_after='t_after'

vdd VDD 0 {vdd}

* TANK DRIVE
* The settled TANK swing at tt (1.1 Vpp) behind the tank's loaded resistance. SLEEP alone stops the
* clock path, while TANK keeps swinging.
vtank tank_src 0 sin({vdd} {tank_amp} {f0})
rtank tank_src TANK {r_tank}

* INPUTS
vpd pd_src 0 pwl(0 0 {t_pd} 0 {t_pd+200p} {vdd})
rpd pd_src PD 1k
vdet det_src 0 {vdd}
rdet det_src DET 1k

* CLOCK PATH AND LOGIC
xbuf VDD 0 TANK SLEEP SLEEP_B CLK_OUT CLK_INT julbar_buf
xdiv VDD 0 CLK_INT SLEEP SLEEP_B CLK_DIV8 julbar_div8
xwake VDD 0 PD DET CLK_DIV8 CLK_OK SLEEP julbar_wake
xbias VDD 0 SLEEP SLEEP_B 0 0 0 0 julbar_bias
xpdsw VDD 0 SLEEP SLEEP_B NG_LOOP NG_TUNE VB_CG PG_VB julbar_pdsw

* LOADS
* The detector, comparator and tune converter hang 11 um2 of gate on SLEEP and 1.2 um2 on SLEEP_B.
xsleepload SLEEP 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsleepbload SLEEP_B 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcload CLK_OUT 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xoutload CLK_OUT 0 0 VDD VDD CLK_OUT_B sky130_fd_sc_hd__inv_1
xokload CLK_OK 0 0 VDD VDD CLK_OK_B sky130_fd_sc_hd__inv_1

* QUALIFIER PRELOAD
* Each run starts awake with DET high, both synchroniser stages set and the count at 61, so CLK_OK
* rises on the third divided edge instead of the 66th. The master and slave storage nodes of each
* register are set. A register renamed by synthesis makes ngspice stop on these lines.
.ic v(xwake.xcount_0___DFFE_PN0P.a_761_289#)={vdd} v(xwake.xcount_0___DFFE_PN0P.a_1108_47#)={vdd}
.ic v(xwake.xcount_1___DFFE_PN0P.a_761_289#)=0 v(xwake.xcount_1___DFFE_PN0P.a_1108_47#)=0
.ic v(xwake.xcount_2___DFFE_PN0P.a_761_289#)={vdd} v(xwake.xcount_2___DFFE_PN0P.a_1108_47#)={vdd}
.ic v(xwake.xcount_3___DFFE_PN0P.a_761_289#)={vdd} v(xwake.xcount_3___DFFE_PN0P.a_1108_47#)={vdd}
.ic v(xwake.xcount_4___DFFE_PN0P.a_761_289#)={vdd} v(xwake.xcount_4___DFFE_PN0P.a_1108_47#)={vdd}
.ic v(xwake.xcount_5___DFFE_PN0P.a_761_289#)={vdd} v(xwake.xcount_5___DFFE_PN0P.a_1108_47#)={vdd}
.ic v(xwake.xok__DFFE_PN0P.a_761_289#)=0 v(xwake.xok__DFFE_PN0P.a_1108_47#)=0
.ic v(xwake.xsync_0___DFF_PN0.a_761_289#)={vdd} v(xwake.xsync_0___DFF_PN0.a_1108_47#)={vdd}
.ic v(xwake.xsync_1___DFF_PN0.a_761_289#)={vdd} v(xwake.xsync_1___DFF_PN0.a_1108_47#)={vdd}

.save v(PD) v(CLK_OK) v(SLEEP) v(CLK_OUT) v(CLK_DIV8)
.control
set wr_singlescale
set wr_vecnames
foreach phase 0 1 2 3
  let start = t_first + $phase*t_shift
  let stop = start + t_after
  alterparam t_pd = $&start
  reset
  tran 20p $&stop 0 20p
  let last = time[length(time)-1]
  if last < stop - 1e-12
    echo "sleep_entry: run $phase stopped at $&last"
    quit 1
  end
  wrdata sleep_entry_{$phase}.txt v(PD) v(CLK_OK) v(SLEEP) v(CLK_OUT) v(CLK_DIV8)
end
.endc
.end
