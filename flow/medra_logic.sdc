current_design medra_logic

# clocks
# div_clk is timed at 7.18 ns, the least modulus (27) at the top of the band (3.76 GHz). That bounds every
# cycle in lock, whose shortest is near 7.45 ns (27 periods just below a ratio of 29).
set ref_period 8.0
set div_period 7.18
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# 30% of the reference period outside the logic for the bus and the analog controls, and half a
# divider period for n to reach the divider's cells
set bus_inputs [get_ports {write address[*] write_data[*]}]
set ref_outputs [get_ports {read_data[*] en rst b[*] icp[*] pre[*]}]
set_input_delay [expr {0.3 * $ref_period}] -clock ref_clk $bus_inputs
set_output_delay [expr {0.3 * $ref_period}] -clock ref_clk $ref_outputs
set_output_delay [expr {0.5 * $div_period}] -clock div_clk [get_ports {n[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $bus_inputs
set_load 0.01 [all_outputs]

# rst_n asserts asynchronously. Its release reaches the reference domain through reset_release, and
# the divider domain's clock is stopped when it is released, because the divider is then held in reset.
set_false_path -from [get_ports rst_n]

# crossings
# Every crossing lands on a synchroniser or on a word held still while its flag crosses (ratio and
# step behind load, the edge count behind busy). One divider period, the shorter clock, keeps a held
# word ahead of its flag and the Gray bits within one count. An early change is harmless, so no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk] $div_period
set_max_delay -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk] $div_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
