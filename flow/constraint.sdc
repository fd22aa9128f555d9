current_design pll_ctl

set period 12.860

# CLOCKS
# fb_half is the oscillator over 64. The search can run it from the top of band 0, so it is
# timed at 5.38 GHz, above the fastest band on the schematic and the extraction.
create_clock -name clk_ctl -period $period [get_ports clk_ctl]
create_clock -name fb_half -period 11.900 [get_ports fb_half]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# CROSSINGS
# Only the named synchronisers and fb_enable cross between the domains (doc/pll_ctl.md). Their
# data paths are held to one fb_half period, which the Gray count of the monitor needs, and
# their hold checks are cut, because the clocks are unrelated in phase.
set_max_delay -ignore_clock_latency -from [get_clocks fb_half] -to [get_clocks clk_ctl] 11.900
set_max_delay -ignore_clock_latency -from [get_clocks clk_ctl] -to [get_clocks fb_half] 11.900
set_false_path -hold -from [get_clocks fb_half] -to [get_clocks clk_ctl]
set_false_path -hold -from [get_clocks clk_ctl] -to [get_clocks fb_half]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# INPUTS
set host_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -clock clk_ctl -max [expr 0.30 * $period] $host_inputs
set_input_delay -clock clk_ctl -min 0.0 $host_inputs

# wide changes after each falling ref edge, a quarter and three quarters of a clk_ctl
# period after its rising edge, so it has half a reference cycle to reach wide_read.
set_input_delay -clock clk_ctl -max [expr 0.75 * $period + 0.6] [get_ports wide]
set_input_delay -clock clk_ctl -min [expr 0.25 * $period] [get_ports wide]

# rst_n asserts asynchronously and is released through the reset synchronisers
set_false_path -from [get_ports rst_n]

# The window comparators are unrelated to either clock and enter through their own synchronisers
set_false_path -from [get_ports {vint_hi vint_lo}]

# OUTPUTS
set analog_outputs [get_ports {bias_en osc_en tail_fast band[*] track[*] icp[*] hold cp_en div_rst}]
set_output_delay -clock clk_ctl -max [expr 0.50 * $period] $analog_outputs
set_output_delay -clock clk_ctl -min 0.0 $analog_outputs

set host_outputs [get_ports {reg_rdata[*] lock}]
set_output_delay -clock clk_ctl -max [expr 0.30 * $period] $host_outputs
set_output_delay -clock clk_ctl -min 0.0 $host_outputs
