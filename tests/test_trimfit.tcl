source [file join [file dirname [file normalize [info script]]] harness.tcl]

# known answers
expect trimfit_down [run trimfit [file join $cases trimfit_down] {}] {
    range_mv {18.8 0.001} step_mv {0.62 0.001} pretrim_mv {4.0 0.001} slope_mv {-37.69 0.001} nonmono_steps {1 0}
}
expect trimfit_up [run trimfit [file join $cases trimfit_up] {}] {
    range_mv {21.09 0.001} step_mv {0.66 0.001} pretrim_mv {2.5 0.001} slope_mv {43.41 0.001} nonmono_steps {2 0}
}

# bad codes
expect_failure trimfit_missing_code [run trimfit [file join $cases trimfit_missing_code] {}] "codes missing: 77"
expect_failure trimfit_twice [run trimfit [file join $cases trimfit_twice] {}] "code 5 appears twice"
expect_failure trimfit_flat [run trimfit [file join $cases trimfit_flat] {}] "does not move"

# bad input
expect_failure trimfit_missing [run trimfit [file join $cases delay_clean] {}] "trim.txt: file not found"
expect_failure trimfit_empty [run trimfit [file join $cases trimfit_empty] {}] "empty"
expect_failure trimfit_garbled [run trimfit [file join $cases trimfit_garbled] {}] "not a number"
expect_failure trimfit_no_dir [run trimfit [file join $cases trimfit_up] {} {SIGNOFF_DIR {}}] SIGNOFF_DIR
expect_failure trimfit_arguments [run trimfit [file join $cases trimfit_up] 64] usage

exit [expr {$failures > 0}]
