.subckt julbar_bench VDD CLK_OUT CLK_OK TANK RES_A RES_B vsup={vdd} kick_sigma=3.9u
+ pd_start={vsup} pd_fall=20n pd_rise=1 pd_fall2=2
+ vtune=0.7 vtune2={vtune} vtune3={vtune} vtune4={vtune} vtune5={vtune} vtune6={vtune}
+ tune_step=1 tune_step2=2 tune_step3=3 tune_step4=4 tune_step5=5

* INPUTS
* The decks hold SLEEP high for the operating point with .ic. The d_cosim outputs read low until the
* logic's first step, so without it every run started from the awake bias, and 100 ns of sleep from
* there left slow nodes charged and read the wake 0.11 us short at tt. PD falls 20 ns in.
* pd_start=0 holds PD low from the start, for a run at the awake operating point.
vpd pd_src 0 pwl(0 {pd_start} {pd_fall} {pd_start} {pd_fall+200p} 0 {pd_rise} 0 {pd_rise+200p} {vsup}
+ {pd_fall2} {vsup} {pd_fall2+200p} 0)
rpd pd_src PD 1k
vtune tune_src 0 pwl(0 {vtune} {tune_step} {vtune} {tune_step+20n} {vtune2} {tune_step2} {vtune2}
+ {tune_step2+20n} {vtune3} {tune_step3} {vtune3} {tune_step3+20n} {vtune4} {tune_step4} {vtune4}
+ {tune_step4+20n} {vtune5} {tune_step5} {vtune5} {tune_step5+20n} {vtune6})
rtune tune_src VTUNE 1k
ctune VTUNE 0 1p
vref ref_src 0 1.2
rref ref_src VREF 10k

* MACRO AND OFF-CORE INDUCTORS
xdut VDD 0 PD VTUNE VREF CLK_OUT CLK_OK TANK RES_A RES_B julbar vsup={vsup}
xlt VDD TANK ind_q10 l=6n
xl0 RES_A RES_B ind_q10 l=3.7n

* LOADS
xcload CLK_OUT 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xokload CLK_OK 0 0 VDD VDD CLK_OK_B sky130_fd_sc_hd__inv_1

* START-UP KICK
* Gaussian current into RES_B, held for 200 ps a sample. ngspice devices are silent in transient, so
* this stands in for the loop's own noise. kick_sigma is the loopgain bench's kick_sigma_ua at tt.
* A shorter hold puts a breakpoint every few steps and doubles the run time. The kick starts when PD
* first falls, because its breakpoints cost 60% more time in the sleep before the wake. ngspice-45
* does not refresh trrandom on a current source (alone it stays at zero, beside a trrandom voltage
* source it holds its first sample), so a unit trrandom voltage sets a behavioural current. The
* current flows only while PD is low: in sleep the loop is off, and a live kick there holds the
* step short after every sample. The samples start 37 ps after PD falls, off the round times of
* the bench schedules: a sample on another breakpoint stopped the tune bench with a time step too
* small at its first VTUNE step.
vkick kick_unit 0 dc 0 trrandom(2 200p {pd_fall+37p} 1 0)
bkick RES_B 0 i={kick_sigma}*v(kick_unit)*(v(pd_src) < {vsup/2} ? 1 : 0)
.ends julbar_bench
