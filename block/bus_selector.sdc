# bus_selector: combinational, timed against a virtual clock at the ports
current_design bus_selector

create_clock -name vclk -period 10.0
set_input_delay 2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]
set_load 0.015 [all_outputs]
