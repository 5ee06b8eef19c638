# gsl_block: a virtual clock times the combinational input -> output paths; the clocked lane
# (gsl_ser2_1, gsl_latn_1) runs on the clock ck, which also times its data inputs and outputs.
set clk_period 2.0
create_clock -name vclk -period $clk_period
create_clock -name ck -period $clk_period [get_ports ck]
set_input_delay  0.2 -clock vclk [delete_from_list [all_inputs] [get_ports ck]]
set_output_delay 0.2 -clock vclk [all_outputs]
set_input_delay  0.2 -clock ck [get_ports {d1a d1b}]
set_output_delay 0.2 -clock ck [get_ports {outs outq}]
set_load 0.005 [all_outputs]
