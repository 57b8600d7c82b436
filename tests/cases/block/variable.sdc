current_design ardom_rf16x4

set clk_period 7.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay 1.0 -clock clk -clock_fall [get_ports {we waddr* wdata* raddr*}]
set_output_delay 0.5 -clock clk -clock_fall [get_ports {rdata*}]
