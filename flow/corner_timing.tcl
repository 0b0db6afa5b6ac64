read_liberty $env(CORNER_LIBERTY)
read_db $env(FLOW_RESULTS)/6_final.odb
read_sdc $env(FLOW_SDC)
read_spef $env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# an endpoint left out of the constraints would drop out of the slack silently
if { ![check_setup -verbose] } {
  puts stderr "corner_timing: constraints leave paths untimed"
  exit 1
}

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4

# worst path of each group
foreach path_end [find_timing_paths -path_delay min_max -group_path_count 1 -endpoint_path_count 1] {
  set kind [expr { [$path_end min_max] eq "max" ? "setup" : "hold" }]
  puts "${kind}_slack = [format %.4f [get_property $path_end slack]] [$path_end check_role] [get_full_name [$path_end pin]]"
}
