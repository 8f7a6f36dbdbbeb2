# Timing, power and structure of the routed controller at one corner, one session per corner
set results $::env(RESULTS_DIR)
set report $::env(CORNER_REPORT)
file delete -force $report

proc record {command} {
  tee -file $::report -append -quiet $command
}

read_db $results/6_final.odb
read_liberty $::env(CORNER_LIBERTY)
read_spef $results/6_final.spef
read_sdc $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]

# The sign-off derates, also if the SDC should lose them
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_cmd_units -capacitance fF
record {report_units}

# Constraint check, expected empty
record {puts "check_setup begin"}
record {check_setup -verbose}
record {puts "check_setup end"}

# Slack
record {report_worst_slack -max -digits 4}
record {report_worst_slack -min -digits 4}
record {report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3}
record {report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3}
# Slew, capacitance and fanout violators, expected none, so that the slack stays inside the
# Liberty tables
record {puts "violators begin"}
record {report_check_types -max_slew -max_capacitance -max_fanout -violators}
record {puts "violators end"}

# Decision input, expected to end at its capture flop for both checks
record {puts "up paths begin"}
record [list report_checks -from [get_ports up] -path_delay min_max -format full_clock_expanded -digits 3]
record {puts "up paths end"}

if {$::env(CORNER_NAME) ne "typical"} {
  exit
}

# Clock load at the port, pin and wire
record {report_net -digits 4 clk}

# Registers and the loads of up, through the input buffers
set registers [dict create]
foreach register [all_registers] {
  dict set registers [get_full_name $register] 1
}
record [list puts "registers [dict size $registers]"]
set frontier [list [get_nets up]]
for {set depth 0} {$depth < 8 && [llength $frontier] > 0} {incr depth} {
  set next {}
  foreach net $frontier {
    foreach pin [get_pins -of_objects $net -filter "direction==input"] {
      set instance [get_cells -of_objects $pin]
      set cell [get_lib_cells -of_objects $instance]
      if {[get_property $cell is_buffer]} {
        lappend next [get_nets -of_objects [get_pins -of_objects $instance -filter "direction==output"]]
      } elseif {[dict exists $registers [get_full_name $instance]]} {
        record [list puts "up_load register [get_full_name $pin] [get_name $cell]"]
      } else {
        record [list puts "up_load logic [get_full_name $pin] [get_name $cell]"]
      }
    }
  }
  set frontier $next
}

# Power at 50 MHz
# Without vectors, every net toggles once in ten cycles, about the registers' mean in the loop
# model at 1 mA and tt. The decision input toggles every other cycle and EN holds still.
set_power_activity -global -activity 0.1
set_power_activity -input_ports up -activity 0.5
set_power_activity -input_ports en -activity 0
record {report_power -digits 4}
