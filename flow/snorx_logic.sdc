current_design snorx_logic

# clock
set clk_period 12.412                            ;# clk_161 divided by 2, 80.57 MHz
create_clock -name clk_word -period $clk_period [get_ports clk_word]
set_clock_uncertainty -setup 0.2 [get_clocks clk_word]  ;# divider jitter and margin
set_clock_uncertainty -hold 0.05 [get_clocks clk_word]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]  ;# level shifters and the user's logic
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk_word]  ;# the shift-and-load's 2/4 um inverter, taken weaker
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {data64[*]}]  ;# its 0.6 um output inverters
set_load 0.01 [all_outputs]                      ;# a few gates of the user's logic and 100 um of wire
set_load 0.03 [get_ports {phase_sel[*] dac_code[*]}]  ;# wire across to the lane's CMOS inputs

# shift-and-load
# data64 is loaded on the clk_161 edge opposite to clk_word's toggle, so it changes a quarter period
# after every clk_word edge. Both edges launch it, because the first load is taken on the fall.
set load_offset [expr {$clk_period / 4}]         ;# half a clk_161 period, 3.103 ns
set load_skew 0.5                                ;# clock-to-output of the data flops against the divider, clk_161 duty, wire
set data_ports [get_ports {data64[*]}]
set_input_delay -clock clk_word -max [expr {$load_offset + $load_skew}] $data_ports
set_input_delay -clock clk_word -min [expr {$load_offset - $load_skew}] $data_ports
set_input_delay -clock clk_word -clock_fall -add_delay -max [expr {$load_offset + $load_skew}] $data_ports
set_input_delay -clock clk_word -clock_fall -add_delay -min [expr {$load_offset - $load_skew}] $data_ports

# edge flags
# flag_clr clears the flags no earlier than three 1.289 GHz cycles after clk_word rises at the
# shift-and-load. The delay counts from clk_word at the port, so the hold check also takes off the
# tree's insertion delay up to the synchroniser.
set clear_delay [expr {3 / 1.2891}]              ;# 2.327 ns
set clock_wire 0.2                               ;# clk_word's wire from the shift-and-load, which delays the sampling edge
set flag_ports [get_ports {flag[*]}]
set_input_delay -clock clk_word -min [expr {$clear_delay - $clock_wire}] $flag_ports
# a data edge sets a flag at any time, so no setup check applies. A set that the synchroniser misses
# at the rise is cleared unread by the next flag_clr, and the model counts that span as blind.
set_false_path -setup -from $flag_ports

# reset
# asserted asynchronously, and its release is retimed by the reset synchroniser
set_input_delay -clock clk_word 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# register access
set io_pct 0.3                                   ;# of the period, for the master's clock-to-output and wire
set reg_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_word -max [expr {$io_pct * $clk_period}] $reg_inputs
set_input_delay -clock clk_word -min 0 $reg_inputs

# user outputs
set user_outputs [get_ports {reg_rdata[*] data128[*]}]
set_output_delay -clock clk_word -max [expr {$io_pct * $clk_period}] $user_outputs
set_output_delay -clock clk_word -min 0 $user_outputs

# quasi-static outputs
# the codes and the status change at most once a word and are read as levels, so half a period is plenty
set level_outputs [get_ports {phase_sel[*] dac_code[*] ready cal_fail search_timeout in_burst locked}]
set_output_delay -clock clk_word -max [expr {$clk_period / 2}] $level_outputs
set_output_delay -clock clk_word -min 0 $level_outputs
