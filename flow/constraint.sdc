# Sequencer constraints

set clk_period 1000
set io_delay [expr {0.2 * $clk_period}]

# Bench clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]

# The watchdog's fault is asynchronous. It forces the outputs through gates and reaches the
# state through two flops. Its setup paths keep the input delay above, which bounds the forcing
# gates, and it has no hold paths.
set_false_path -hold -from [get_ports fault]
