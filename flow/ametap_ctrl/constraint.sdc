# =============================================================================
# constraint.sdc  ametap_ctrl on the divided clock, 75 MHz
# =============================================================================
current_design ametap_ctrl

# ---- clock
# clk_div at its highest rate, 600 MHz / 8.
set clk_period 13.333
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]      ;# the forwarded clock's jitter through the divider, with room
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- derate
# 5 % on every cell and net, early and late, data and clock.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- ports
set async_inputs  [get_ports {rst_n up}]
set reg_inputs    [get_ports {run preset c_init[*] t_init[*] trim[*]}]
set code_outputs  [get_ports {c_m1[*] t_m1[*] c_m2[*] t_m2[*] c_m3[*] t_m3[*] c_m4[*] t_m4[*] c_s[*] t_s[*] ld}]
set flag_outputs  [get_ports {lock lol cal_fail trim_sat c_m_bin[*] t_m_bin[*] c_s_bin[*] t_s_bin[*] k_bin[*] k_valid k_retries[*]}]

# ---- electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]                            ;# a code pin of the analog top and its wire
set_max_fanout 8 [current_design]                       ;# Liberty's own limit, stated

# ---- asynchronous and quasi-static inputs
# Each input is clocked at clk so that a bound can be set; the bound then replaces the clock's
# edge. up comes from the detector on the reference clock and meets two flops (the first on the
# falling edge); rst_n asserts at any time and is released through two flops; the registers
# change seldom and are taken only when two synchronised samples agree. None has a hold
# relation to clk, and each reaches its first flop within 2 ns.
set_input_delay 0 -clock clk [concat $async_inputs $reg_inputs]
set_max_delay 2.0 -ignore_clock_latency -from [concat $async_inputs $reg_inputs]   ;# asynchronous: a bound, no edge
set_false_path -hold -from [concat $async_inputs $reg_inputs]                      ;# asynchronous: no hold relation

# ---- code words
# Every code word and ld within 2.5 ns of clk: the line and detector need 2T + 0.6 ns (3.9 ns at
# 600 MHz) of the half cycle before the falling edge, and the retimer takes the slave word two
# slave edges after ld.
set_output_delay -max [expr {$clk_period - 2.5}] -clock clk $code_outputs
set_output_delay -min 0 -clock clk $code_outputs

# ---- flags and readback
# Read through a register interface that synchronises them: within one period.
set_output_delay -max 0 -clock clk $flag_outputs
set_output_delay -min 0 -clock clk $flag_outputs
