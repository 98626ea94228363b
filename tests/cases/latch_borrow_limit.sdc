# lh opens on the edge that launches r2 and borrows, and the path through it reaches the falling-edge r3 after its
# capture edge, so that path is the worst
create_clock -name clk -period 280 [get_ports CLK]
set_input_transition 20 [all_inputs]
set_input_delay 0 -clock clk [get_ports D]
# B holds the side inputs of the NAND2 stages at their passing level
set_input_delay 0 -clock clk [get_ports B]
set_false_path -from [get_ports B]
set_output_delay 0 -clock clk [get_ports Q]
set_propagated_clock [all_clocks]
set_max_time_borrow 120 [get_cells lh]
