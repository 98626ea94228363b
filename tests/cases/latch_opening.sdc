create_clock -name clk -period 400 [get_ports CLK]
set_input_transition 20 [all_inputs]
# D reaches lh 0.02 ps before it opens in scalar mode and after it opens in normal mode
set_input_delay 15.75 -clock clk [get_ports D]
set_output_delay 0 -clock clk [get_ports Q]
set_propagated_clock [all_clocks]
