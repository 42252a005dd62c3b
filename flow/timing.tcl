# Routed sar_logic at one Liberty corner, read by OpenSTA
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sar_logic
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Latest arrival at the ports that drive the ladder and samplers
set clock_to_output 0.0
foreach port [get_ports {trial[*] sample rstl cmpen}] {
  set path [lindex [find_timing_paths -to $port -path_delay max] 0]
  set arrival [sta::time_sta_ui [$path data_arrival_time]]
  if {$arrival > $clock_to_output} {
    set clock_to_output $arrival
  }
}

puts "decision_input $decision_input_ns"
puts "decision_source $comparator_source"
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"
puts "clock_to_output [format %.4f $clock_to_output]"
