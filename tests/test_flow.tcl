source [file join [file dirname [file normalize [info script]]] harness.tcl]

proc figures {case args} {
    outcome [file join scripts flow_figures.tcl] [file join $::cases $case] {*}$args
}

# the flow script with a setting changed, stopped before any run
proc flow {name value} {
    set saved [array get ::env $name]
    if {$value eq ""} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    set result [outcome [file join scripts flow.tcl] [file join build flow_test]]
    unset -nocomplain ::env($name)
    array set ::env $saved
    return $result
}

# known answers, worst of either corner in both orders
set clean {
    setup_slack_slow_ns {4.6961 1e-4} hold_slack_slow_ns {0.2928 1e-4}
    setup_slack_fast_ns {4.8774 1e-4} hold_slack_fast_ns {0.1237 1e-4}
    setup_slack_ns {4.6961 1e-4} hold_slack_ns {0.1237 1e-4} violations {0 0}
}
expect flow_clean [figures flow_clean slow fast] $clean
expect flow_clean_reversed [figures flow_clean fast slow] $clean
expect flow_one_corner [figures flow_clean fast] {setup_slack_ns {4.8774 1e-4} hold_slack_ns {0.1237 1e-4}}

set negative {
    setup_slack_ns {-0.4521 1e-4} hold_slack_ns {-0.0312 1e-4} route_violations {2 0}
    max_slew_violations {3 0} max_capacitance_violations {2 0} max_fanout_violations {1 0}
    antenna_violations {1 0} violations {9 0}
}
expect flow_negative [figures flow_negative slow fast] $negative
expect flow_negative_reversed [figures flow_negative fast slow] $negative

# bad reports
expect_failure flow_unconstrained [figures flow_unconstrained slow fast] "no constrained path"
expect_failure flow_swapped [figures flow_swapped slow fast] "of corner fast, not slow"
expect_failure flow_incomplete [figures flow_incomplete slow fast] "no hold_slack_ns"

# bad input
expect_failure flow_missing [figures flow_clean slow typ] "7_timing_typ.rpt: file not found"
expect_failure flow_no_drc [figures flow_no_drc slow fast] "5_route_drc.rpt: file not found"
expect_failure flow_empty [figures flow_empty slow fast] "empty"
expect_failure flow_garbled [figures flow_garbled slow fast] "not a number"
expect_failure flow_garbled_drc [figures flow_garbled_drc slow fast] "not a violation"
expect_failure flow_no_folder [figures flow_nothing slow] "not a folder"
expect_failure flow_no_corner [figures flow_clean] usage
expect_failure flow_corner_twice [figures flow_clean slow slow] twice

# the flow script stops without the flow
expect_failure flow_no_home [flow FLOW_HOME {}] "FLOW_HOME is not set"
expect_failure flow_wrong_home [flow FLOW_HOME [file join $cases nokit]] "cannot read"

# stand-ins for the flow that fail or write nothing
expect_failure flow_failing [flow FLOW_HOME [file join $cases flow_failing]] "make finish failed.*congestion"
expect_failure flow_silent [flow FLOW_HOME [file join $cases flow_silent]] "slow timing session wrote no report"
file delete -force [file join build flow_test]

exit [expr {$failures > 0}]
