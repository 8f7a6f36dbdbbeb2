# Controller constraints, 50 MHz on clk_ctrl
set period 20.0
# CLK may have a duty of 45 to 55 % (datasheet), and the clock buffer, which inverts it onto
# clk_ctrl, moves the duty by at most 0.15 % (clock_buffer bench, four corners). The capture flops
# take the comparators' decisions on the rising edge and the state loads on the falling one, so
# the paths between them have the high phase, and the paths from the comparators to the capture
# flops the low phase. The flow repairs with the high phase at its shortest, 44.5 % of the period
# (CLK at 55 %). flow/run.py times each corner once more with CONTROLLER_HIGH_SHARE at 0.555
# (CLK at 45 %), which leaves the low phase at its shortest.
if {[info exists ::env(CONTROLLER_HIGH_SHARE)]} {
  set high_share $::env(CONTROLLER_HIGH_SHARE)
} else {
  set high_share 0.445
}
set high_phase [expr {$high_share * $period}]
create_clock -name clk -period $period -waveform [list 0 $high_phase] [get_ports clk]

# The clock buffer's edge into the controller is at most 0.5 ns (clock_edge row)
set_input_transition 0.4 [get_ports clk]

# Sign-off derates, so that the flow repairs against them
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision
# The comparator fires on the falling edge of clk, and the latch output settles within 5 ns of
# it. The decision flop alone samples it, on the next rising edge.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {up low high low_b high_b en}]
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {up low high}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {up low high}]

# Window comparators
# They decide with the main comparator, and their latched decisions are captured like up. The
# latches' other outputs also reach the switch drivers through the direct path's gates, which
# must settle within the outputs' half period below.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {low_b high_b}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {low_b high_b}]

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
