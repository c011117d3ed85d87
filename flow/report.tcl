# worst slacks at each corner and routing DRC of the routed block
source $::env(SCRIPTS_DIR)/util.tcl

set results $::env(RESULTS_DIR)
set report_file $::env(CAL_FLOW_REPORT)
file delete -force $report_file

read_db $results/6_final.odb
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# the flow's own extraction (OpenRCX), as in its final report
if { ![file exists $results/6_final.spef] } {
  error "no $results/6_final.spef: the flow wrote no extraction"
}
read_spef $results/6_final.spef

# paths for the log
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set lines [list "design [[ord::get_db_block] getName]"]
lappend lines "period_ns [get_property [get_clocks adc_clk] period]"
lappend lines "instances [llength [get_cells *]]"
lappend lines "registers [llength [all_registers]]"
foreach port {trim cal_gain cal_fine gain fine} {
  lappend lines "port_bits $port [llength [get_ports $port*]]"
}
foreach corner $::env(CORNERS) {
  lappend lines "setup_slack_ns $corner [sta::worst_slack -corner $corner -max]"
  lappend lines "hold_slack_ns $corner [sta::worst_slack -corner $corner -min]"
}

# routing DRC on the final database
set drc_file [file rootname $report_file].drc
file delete -force $drc_file
drt::check_drc -output_file $drc_file
if { ![file exists $drc_file] } {
  error "check_drc wrote no $drc_file"
}
set drc_text [read [set drc_channel [open $drc_file]]]
close $drc_channel
lappend lines "drc_errors [regexp -all -line {^\s*violation type:} $drc_text]"

# write the report only once every figure is in
set out [open $report_file w]
puts $out [join $lines "\n"]
close $out
