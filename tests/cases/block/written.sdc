current_design ardom_rf16x4
create_clock -name clk -period 9.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {raddr[0]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {we}]
set_output_delay 1.2000 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {rdata[0]}]
set_output_delay 1.2000 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {rdata[1]}]
