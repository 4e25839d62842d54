current_design julbar_wake

# CLOCK
# CLK_DIV8 runs at 269 MHz (3.72 ns), timed at 3.5 ns for margin.
set period 3.5
create_clock -name clk_div8 -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk_div8]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_div8]
}

# PORTS
# pd and det arrive asynchronously, and their release is timed as if it followed the clock,
# so the recovery and removal of every cleared register is checked.
set_input_delay [expr {0.2 * $period}] -clock clk_div8 [get_ports {pd det}]
set_input_transition 0.2 [get_ports {pd det clk}]
set_output_delay [expr {0.2 * $period}] -clock clk_div8 [get_ports {clk_ok sleep}]
set_load 0.02 [get_ports {clk_ok sleep}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
