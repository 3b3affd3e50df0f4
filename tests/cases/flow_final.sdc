current_design pll_ctrl
create_clock -name clk_ref -period 2000.0000 [get_ports {clk_ref}]
set_propagated_clock [get_clocks {clk_ref}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
