# ------------------------------------------------------------------------------
# constraint.sdc: controller clocks, ports and crossings (ps, fF)
# ------------------------------------------------------------------------------

current_design pll_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# clk_ref at 500 MHz, the top of the reference range. clk_fb is the ring
# divided by 8, at the ring's fastest: fmax_ghz = 6.373 at ff (Ring oscillator
# datasheet, Section 5), so 8 / 6.373 GHz = 1255.3 ps.

set ref_period 2000.0
set fb_period  [expr {8000.0 / 6.373}]

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_fb  -period $fb_period  [get_ports clk_fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set io_delay [expr {0.2 * $ref_period}]
set fb_ports {ref_lost pump_en}

set_input_delay  $io_delay -clock clk_ref [delete_from_list [all_inputs] [get_ports {clk_ref clk_fb}]]
set_output_delay $io_delay -clock clk_ref [delete_from_list [all_outputs] [get_ports $fb_ports]]
set_output_delay [expr {0.2 * $fb_period}] -clock clk_fb [get_ports $fb_ports]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [delete_from_list [all_inputs] [get_ports {clk_ref clk_fb}]]
set_load 2.0 [all_outputs]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# The clocks are asynchronous. Each crossing is bounded to one feedback period
# and has no hold check. Clock groups are not used because they would also
# remove the bound, and the Gray count needs it.

proc crossing {bound from to} {
    set_max_delay $bound -ignore_clock_latency -from $from -to $to
    set_false_path -hold -from $from -to $to
}

# Gray count into the reference domain. Its bits must arrive within one
# feedback period of each other, so a sample is never torn across two counts.
crossing $fb_period [get_clocks clk_fb] [get_cells feedback_count.gray_meta*]

# Loss-of-reference flag into its two-flop synchroniser
crossing $fb_period [get_clocks clk_fb] [get_cells reference_loss.lost_meta*]

# Reference toggle, sampled on the falling feedback edge by the loss detector
crossing $fb_period [get_clocks clk_ref] [get_cells reference_loss.sample_fall*]

# Clears of the feedback-domain registers. rst_n, divider_run and pump_allow
# are released while the divider is held or on the edge that releases it, so
# no feedback edge comes near the release.
crossing $fb_period [get_ports rst_n] [get_clocks clk_fb]
crossing $fb_period [get_cells {divider_run* pump_allow*}] [get_clocks clk_fb]

# Pump enable into Locked, which is read as a status bit and driven out. Both
# readers take it as a level that may be one cycle old.
crossing $fb_period [get_cells reference_loss.pump_en*] [get_cells registers.reg_read_data*]
crossing $fb_period [get_cells reference_loss.pump_en*] [get_ports locked]
