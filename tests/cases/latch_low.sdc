# ll opens on the falling edge at 80 ps, before the data from r2 arrives
create_clock -name clk -period 160 [get_ports CLK]
set_input_transition 20 [all_inputs]
set_input_delay 0 -clock clk [get_ports D]
# B holds the side inputs of the NAND2 stages at their passing level
set_input_delay 0 -clock clk [get_ports B]
set_false_path -from [get_ports B]
set_output_delay 0 -clock clk [get_ports Q]
set_propagated_clock [all_clocks]
