# avant_block: one clock; the DET stages capture at both of its edges, the counter at the rising one.
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports {din rst_n}]
set_output_delay 1.0 -clock clk [all_outputs]
