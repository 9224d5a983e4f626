# maize_ctrl timing at the fastest control clock, 50 MHz
current_design maize_ctrl

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# request and request_rate come from logic on clk; ready goes back to it
set_input_delay 4.0 -clock clk [get_ports {request request_rate}]
set_output_delay 4.0 -clock clk [get_ports {rst rate ready}]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# rst_n and clock_stable are asynchronous and meet two-flop synchronisers
set_false_path -from [get_ports {rst_n clock_stable}]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
