# worst setup and hold slack of the final layout at one corner, and the code bits' arrival window
foreach name {FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if { ![file exists $::env($name)] } {
    error "missing $name: $::env($name)"
  }
}

# The SDC measures the tree, so the parasitics come first.
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

report_parasitic_annotation
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_checks -from [get_ports shot] -digits 4
report_checks -to [get_ports code*] -path_delay min_max -digits 4

# earliest and latest arrival of any code bit at its port, from the clock edge at clk
foreach side {min max} {
  foreach port [get_ports code*] {
    set ends [find_timing_paths -to $port -path_delay $side -group_path_count 1]
    if { [llength $ends] != 1 } {
      error "[get_full_name $port]: [llength $ends] $side paths"
    }
    set arrival [sta::time_sta_ui [[lindex $ends 0] data_arrival_time]]
    puts [format "code arrival %s %s %.4f" $side [get_full_name $port] $arrival]
  }
}
