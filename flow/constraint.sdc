# Fouref sequencer constraints

current_design fouref_seq

# 10 MHz clock
# The sequencer runs at 1 MHz +-20%; the constraint is eight times the fastest clock.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5% derate on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers, loads and limits
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# en clears the synchroniser at once and is released through it, so it keeps only a one-period bound
# and no removal check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# outputs to the analog switches
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
