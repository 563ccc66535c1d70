create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# rst_n leaves the controller's reset synchroniser on clk, so its release is timed
# against clk by the recovery and removal checks
set_input_delay -clock clk -max 25.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# en is asynchronous and passes a two-flop synchroniser, so its delays only keep its paths timed
set_input_delay -clock clk -max 25.0 [get_ports en]
set_input_delay -clock clk -min 1.0 [get_ports en]

# phases to the level shifters of sc_core and to the ADC's switch drivers, hold, pd and park to
# the analog reset, bias and clamps
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
