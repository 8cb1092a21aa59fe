# worst setup and hold slack of the final layout at one corner
foreach name {FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if { ![file exists $::env($name)] } {
    error "missing $name: $::env($name)"
  }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

report_parasitic_annotation
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_checks -from [get_ports shot] -digits 4
