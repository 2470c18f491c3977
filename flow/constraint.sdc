current_design capo_null_cal

set clock_period 200.0
set output_budget 20.0

# clock on CLK, with the 2 ns edges of the testbench source
create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_transition 2.0 [get_clocks clk]

# EN reaches only the clears of the synchroniser, which takes it at any time.
# KEEP clears VALID and its own synchroniser at any time, and VALID sets only
# once that synchroniser has seen KEEP high over two edges.
set_false_path -from [get_ports EN]
set_false_path -from [get_ports KEEP]

# CMP comes from the latch, which STROBE starts in the decide cycle. The late
# value leaves STROBE its 20 ns output budget and the latch 40 ns to resolve.
# The SR latch holds CMP through the next edge, so it moves no sooner than
# STROBE's own clock-to-output and the latch's decision after an edge.
set_input_delay -max 60.0 -clock clk [get_ports CMP]
set_input_delay -min 2.0 -clock clk [get_ports CMP]

# outputs to the analog buffers within 20 ns of the edge that launches them
set rise_outputs [get_ports {DONE HALF CAL STROBE TRIM[*]}]
set_output_delay -max [expr {$clock_period - $output_budget}] -clock clk $rise_outputs
set_output_delay -min 0.0 -clock clk $rise_outputs

# AMP falls at the falling edge in the decide cycle, so it is held to both edges
set amp [get_ports AMP]
set_output_delay -max [expr {$clock_period / 2 - $output_budget}] -clock clk $amp
set_output_delay -min 0.0 -clock clk -add_delay $amp
set_output_delay -max [expr {$clock_period / 2 - $output_budget}] -clock clk -clock_fall -add_delay $amp
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay $amp

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
