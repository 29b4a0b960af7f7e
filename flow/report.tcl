# Figures of the routed design at one corner, for the flow bench, on the flow's own extraction
#
# Each corner gets a session of its own. With both loaded, a generated clock's latency up to its divider is taken
# from the slow corner at the fast one too, and the word clock's hold paths read about 100 ps short.
set corner $::env(REPORT_CORNER)
set report_file $::env(REPORTS_DIR)/6_flow.rpt
set worst_paths 5

foreach library $::env(REPORT_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

proc section { name } {
  upvar report_file report_file
  set channel [open $report_file a]
  puts $channel "== $name"
  close $channel
}

if { ![file exists $report_file] } {
  section "units"
  sta::redirect_file_append_begin $report_file
  report_units
  sta::redirect_file_end
  section "clocks"
  report_clock_properties >> $report_file
}

section "setup $corner"
report_checks -path_delay max -format summary -group_path_count $worst_paths >> $report_file
section "hold $corner"
report_checks -path_delay min -format summary -group_path_count $worst_paths >> $report_file
section "electrical $corner"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report_file

# worst paths in full, for reading
report_checks -path_delay max -format full_clock_expanded > $::env(REPORTS_DIR)/6_flow_setup_$corner.rpt
report_checks -path_delay min -format full_clock_expanded > $::env(REPORTS_DIR)/6_flow_hold_$corner.rpt
