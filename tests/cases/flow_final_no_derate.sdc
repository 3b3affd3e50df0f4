current_design pll_ctrl
create_clock -name clk_ref -period 2000.0000 [get_ports {clk_ref}]
