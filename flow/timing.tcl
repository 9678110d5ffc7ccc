set corner $::env(FLOW_CORNER)
if {$corner ni $::env(CORNERS)} {
    error "corner $corner is not among the flow's corners: $::env(CORNERS)"
}

# the routed block at one corner
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
if {![design_is_routed]} {
    error "the final database has unrouted nets"
}

# paths for the log
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set lines [list \
    "corner $corner" \
    "setup_slack_ns [format %.4f [sta::worst_slack -max]]" \
    "hold_slack_ns [format %.4f [sta::worst_slack -min]]" \
    "max_slew_violations [sta::max_slew_violation_count]" \
    "max_capacitance_violations [sta::max_capacitance_violation_count]" \
    "max_fanout_violations [sta::max_fanout_violation_count]" \
    "antenna_violations [check_antennas]"]

# written last, so that a failed session leaves no report
set path $::env(REPORTS_DIR)/7_timing_$corner.rpt
set chan [open $path.part w]
puts $chan [join $lines \n]
close $chan
file rename -force $path.part $path
