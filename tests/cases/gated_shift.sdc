create_clock -name clk -period 1000 [get_ports CLK]
set_input_transition 20 [all_inputs]
set_input_delay 0 -clock clk [get_ports {ENA TE SE SI D P}]
# P holds the side inputs of the NAND2 stages at their passing level
set_false_path -from [get_ports P]
# functional mode, in which the scan and test enables stay low and SI passes nowhere
set_case_analysis 0 [get_ports {SE TE}]
set_false_path -from [get_ports SI]
set_output_delay 0 -clock clk [get_ports Q]
set_propagated_clock [all_clocks]
