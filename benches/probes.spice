* TAIL CURRENT PROBES
* Copies of the loop's reference diodes with their gates on the filtered mirror lines, so that
* i(vprobe_loop) and i(vprobe_tune) follow the tail currents in the ratio of the mirrors. The
* hierarchical node names reach into the macro because the deck is flattened.
xprobe_loop probe_loop xbench.xdut.xcore.ng_loop 0 0 sky130_fd_pr__nfet_01v8 l=2 w=20 nf=2
vprobe_loop VDD probe_loop 0
xprobe_tune probe_tune xbench.xdut.xcore.ng_tune 0 0 sky130_fd_pr__nfet_01v8 l=2 w=20 nf=2
vprobe_tune VDD probe_tune 0
xprobe_base probe_base xbench.xdut.xcore.ib_base 0 0 sky130_fd_pr__nfet_01v8 l=2 w=8 nf=1
vprobe_base VDD probe_base 0
