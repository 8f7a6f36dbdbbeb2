# Controller constraints, 50 MHz on clk_ctrl
set period 20.0
# CLK may have a duty of 45 to 55 % (datasheet), and the clock buffer, which inverts it onto
# clk_ctrl, moves the duty by at most 0.15 % (clock_buffer bench, four corners). The decision flop
# captures on the rising edge and the state loads on the falling one, so that path has the high
# phase, timed here at its shortest, 44.5 % of the period. The paths from the comparators'
# falling-edge outputs to the rising edge have the low phase, which this file times at 55.5 %.
# At 50 % they had 5.1 ns of slack at the slow corner (flow report), so about 4.0 ns at a 44.5 %
# low phase, by subtraction and not timed.
set high_phase [expr {0.445 * $period}]
create_clock -name clk -period $period -waveform [list 0 $high_phase] [get_ports clk]

# The clock buffer's edge into the controller is at most 0.5 ns (clock_edge row)
set_input_transition 0.4 [get_ports clk]

# Sign-off derates, so that the flow repairs against them
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision
# The comparator fires on the falling edge of clk, and the latch output settles within 5 ns of
# it. The decision flop alone samples it, on the next rising edge.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {up low high low_now high_now en}]
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {up low high}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {up low high}]

# Window comparators
# They decide with the main comparator, and their latched decisions are captured like up. Their
# outputs while they evaluate also reach the switch drivers through gates, within the outputs'
# half period below.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {low_now high_now}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {low_now high_now}]

# Enable
# EN is asynchronous to clk and enters only the first flop of its synchroniser, which clears the
# registers synchronously. The path keeps only a bound of one period and no hold check.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay -ignore_clock_latency $period -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Switch drivers
# The outputs change on the falling edge and must settle within half a period, ahead of the
# next comparator decision. Each drives a switch's gate driver (about 2 fF) and its wire.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -clock_fall -max [expr {$period / 2}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# Direct path from the window capture flops
# On the rising edge these flops take over the switch drivers from the comparators' own outputs,
# which already hold the same decision there, until the falling edge that loads the state. Their
# paths to the outputs are timed to the falling edge after next instead of the next one.
set_multicycle_path -setup 2 -from [get_cells {low_decision* high_decision*}] -to [all_outputs]
set_multicycle_path -hold 1 -from [get_cells {low_decision* high_decision*}] -to [all_outputs]
