create_clock -name clk -period 500 [get_ports CLK]
set_input_transition 20 [all_inputs]
set_input_delay 0 -clock clk [get_ports {D B}]
set_output_delay 0 -clock clk [get_ports Q]
