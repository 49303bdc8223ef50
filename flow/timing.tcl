read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design rx_cal
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# constraint coverage
if { ![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks] } {
  puts "constraints incomplete"
  exit 1
}
foreach port [all_inputs -no_clocks] {
  if { [llength [find_timing_paths -from $port -path_delay min_max]] == 0 } {
    puts "no constrained path from [get_full_name $port]"
    exit 1
  }
}
foreach port [all_outputs] {
  if { [llength [find_timing_paths -to $port -path_delay min_max]] == 0 } {
    puts "no constrained path to [get_full_name $port]"
    exit 1
  }
}

report_checks -path_delay max -fields {slew cap input_pins} -digits 3 -format full_clock_expanded
report_checks -path_delay min -fields {slew cap input_pins} -digits 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts "no constrained path"
    exit 1
  }
}
puts [format "worst_setup_ns %.3f" $setup]
puts [format "worst_hold_ns %.3f" $hold]
