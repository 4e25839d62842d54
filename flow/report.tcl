# ROUTED RESULT
read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
set ::clock_tree_built 1
read_sdc $::env(JULBAR_ROOT)/flow/julbar_wake.sdc
read_spef -corner slow $::env(FLOW_RESULTS)/6_final.spef
read_spef -corner fast $::env(FLOW_RESULTS)/6_final.spef

# TIMING
# Max checks hold setup, recovery and the output paths, min checks hold and removal.
foreach corner {slow fast} {
  puts "setup_${corner}_ns = [format %.4f [worst_slack -max -corner $corner]]"
  puts "hold_${corner}_ns = [format %.4f [worst_slack -min -corner $corner]]"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ANTENNAS
puts "antenna_nets = [check_antennas]"
