# March self-test engine, 50 MHz tester clock
current_design namra_bist

create_clock -name clock -period 20.0 [get_ports clock]
set_clock_uncertainty 0.2 [get_clocks clock]

# tester inputs
set_input_delay -max 4.0 -clock clock [get_ports {reset start}]
set_input_delay -min 0.0 -clock clock [get_ports {reset start}]

# The macro drives Q after the falling edge at 15 ns of the cycle, so the engine gets the last 4 ns.
set_input_delay -max 16.0 -clock clock [get_ports {read_data[*]}]
set_input_delay -min 15.0 -clock clock [get_ports {read_data[*]}]

# macro inputs and tester outputs
set_output_delay -max 4.0 -clock clock [all_outputs]
set_output_delay -min 0.0 -clock clock [all_outputs]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
