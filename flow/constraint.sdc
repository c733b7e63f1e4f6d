# CLOCK
create_clock -name CLK -period 4.0 [get_ports CLK]
set_clock_uncertainty -setup 0.1 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# FLAG FROM THE COMPARATOR
set_input_delay -clock CLK -max 1.5 [get_ports FLAG]
set_input_delay -clock CLK -min 0.7 [get_ports FLAG]

# TESTER PINS
set tester_inputs [get_ports {CAL TRIM_SEL TRIM[*] RST_N}]
set_input_delay -clock CLK -max 1.0 $tester_inputs
set_input_delay -clock CLK -min 0.5 $tester_inputs
set_output_delay -clock CLK -max 1.0 [get_ports {CAL_CODE[*] CAL_DONE}]
set_output_delay -clock CLK -min 0.0 [get_ports {CAL_CODE[*] CAL_DONE}]

# The trim register takes its word at CLK's falling edge, with a setup of at most -71 ps and a
# hold of at most 231 ps, so these outputs are timed against that edge with margin.
set trim_outputs [get_ports {TRIM_ARRAY[*] SPLITP SPLITN}]
set_output_delay -clock CLK -clock_fall -max 0.1 $trim_outputs
set_output_delay -clock CLK -clock_fall -min -0.25 $trim_outputs

# RESET
# Assertion clears the registers at once, so its paths through to the outputs are false.
# Release keeps its recovery and removal checks at the registers.
set_false_path -from [get_ports RST_N] -to [all_outputs]
