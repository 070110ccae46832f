set clk_period 976.5625

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LIMITS
set_max_fanout 8 [current_design]

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk 0 [get_ports pd]

# PD is asynchronous and only sets the two synchroniser flip-flops, so no path
# from the port is timed. A release close to a CLK edge can leave the first one
# metastable. The second one takes a 1 on that edge however its own set is
# released, and samples the first a whole clock later. The synchroniser's
# output resets the rest of the logic and keeps its recovery and removal
# checks against clk.
set_false_path -from [get_ports pd]

# OUTPUTS
# The phases and RST drive the inverter drivers of the switches (a few gate
# inputs, about 10 fF), and no register captures them. SAMPLE goes to the
# ADC's sampler and is given the same load. A quarter of a clock is allowed
# for every edge to arrive, so RST still falls three quarters of a clock ahead
# of PHI1, the two-cycle gaps keep more than a clock, and SAMPLE falls at least
# three quarters of a clock ahead of PHI1E.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {$clk_period * 0.75}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
