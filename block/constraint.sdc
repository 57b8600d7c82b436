current_design ardom_rf16x4

set clk_period 9.0
create_clock -name clk -period $clk_period [get_ports clk]

# the write port and the read address are taken on the falling edge
set_input_delay 1.0 -clock clk -clock_fall [get_ports {we waddr* wdata* raddr*}]
set_output_delay 1.0 -clock clk -clock_fall [get_ports {rdata*}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
