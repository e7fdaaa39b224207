current_design lo6g_trim

# 50 MHz reference
create_clock -name clk -period 20.0 [get_ports clk]
# prescaler output, up to 430 MHz
create_clock -name div_clk -period 2.0 [get_ports div_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_input_delay 4.0 -clock clk [get_ports start]
set_output_delay 4.0 -clock clk [get_ports {code[*] done busy error}]

# The crossings go through synchronisers and the handshake. They keep a bound on the
# data path alone, and hold is not timed across them.
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks div_clk]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk]

# asynchronous reset, bounded like a crossing
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
