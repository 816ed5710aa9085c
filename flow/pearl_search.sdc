# CLOCKS
create_clock -name ref_clk -period 6.4 [get_ports ref_clk]
create_clock -name div_out -period 1.6 [get_ports div_out]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# CROSSING
# The only crossing is the Gray count, sampled by two flops in the ref_clk domain. Its bits must land within
# one div_out period of each other, so the path is bounded at that period without the clocks' latency
# rather than cut, and takes no hold check. OpenSTA lets clock groups override a max delay, so none are set.
set_max_delay 1.6 -ignore_clock_latency -from [get_clocks div_out] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div_out] -to [get_clocks ref_clk]
set_false_path -from [get_clocks ref_clk] -to [get_clocks div_out]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_output_delay -clock ref_clk -max 1.28 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# en reaches only a two-flop synchroniser, and rst_n is asserted asynchronously and released through the
# RTL's own synchronisers. Neither has an input delay: both are bounded at one div_out period from the
# port instead, and their hold and removal checks are cut.
set_max_delay 1.6 -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
