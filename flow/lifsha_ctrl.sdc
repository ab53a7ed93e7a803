# CLOCK
# The registers take the falling edge: the hold edge of the sample clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_input_transition 0.2 [all_inputs]
set_load 0.01 [get_ports ready]

# pd and bias_ok clear every register at once and have no clock. Their release
# reaches the registers with no edge to meet, and the two-flop synchroniser
# takes the metastable one. So they keep only a bound on the clear's delay, a
# tenth of the period, and no hold or removal check.
set_max_delay -ignore_clock_latency 10 -from [get_ports {pd bias_ok}]
set_false_path -hold -from [get_ports {pd bias_ok}]

# ready is read in the hold that its falling edge starts
set_output_delay -clock clk -clock_fall -max 10 [get_ports ready]
set_output_delay -clock clk -clock_fall -min 0 [get_ports ready]
