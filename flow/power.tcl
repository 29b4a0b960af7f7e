# Power of the routed logic at the typical library, with the flow's own extraction
foreach library $::env(REPORT_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Random symbols toggle each demux output on half the ck2 cycles. The register port and reset stay still, and the
# tool propagates activity through the logic from these.
set data_activity 0.5
set_power_activity -input_ports [get_ports q*] -activity $data_activity
set_power_activity -input_ports [get_ports {rstn reg_*}] -density 0

package require json
report_power > $::env(REPORTS_DIR)/6_power_tt.rpt
report_power -format json > $::env(REPORTS_DIR)/6_power_tt.json
set channel [open $::env(REPORTS_DIR)/6_power_tt.json]
set total_watts [dict get [json::json2dict [read $channel]] Total total]
close $channel

set channel [open $::env(REPORTS_DIR)/6_power_tt.txt w]
puts $channel "# TT library (0.70 V), q at activity $data_activity per ck2 cycle"
puts $channel [format "power_tt_mw = %.4f" [expr {$total_watts * 1e3}]]
close $channel
