create_clock -name clk -period 400 [get_ports CLK]
set_input_transition 20 [all_inputs]
# B holds the side inputs of the NAND2 stages at their passing level
set_input_delay 0 -clock clk [get_ports B]
set_false_path -from [get_ports B]
set_propagated_clock [all_clocks]
