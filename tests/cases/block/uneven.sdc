create_clock -name clk -period 7.0 [get_ports {clk}]
set_input_delay 1.0 -clock [get_clocks {clk}] -clock_fall [get_ports {raddr[0]}]
set_input_delay 1.5 -clock [get_clocks {clk}] -clock_fall [get_ports {we}]
set_output_delay 1.0 -clock [get_clocks {clk}] -clock_fall [get_ports {rdata[0]}]
