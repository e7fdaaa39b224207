current_design lo6g_trim
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
create_clock -name div_clk -period 2.0000 [get_ports {div_clk}]
set_propagated_clock [get_clocks {div_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
