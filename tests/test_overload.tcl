source [file join [file dirname [file normalize [info script]]] harness.tcl]

proc case {name} {
    file join $::cases $name
}

# known answers
expect overload_clean [run overload [case overload_clean] {20 3}] {
    errors {0 0} tpd_ns {25 0.01} errors_3mv {0 0} tpd_3mv_ns {40 0.01}
    y_working_mv {300 0.01} y_excursion_mv {45 0.01}
}
expect overload_worst_first [run overload [case overload_worst_first] {20 3}] {
    tpd_ns {30 0.01} tpd_3mv_ns {45 0.01} y_excursion_mv {60 0.01}
}
expect overload_worst_last [run overload [case overload_worst_last] {20 3}] {
    tpd_ns {33 0.01} tpd_3mv_ns {48 0.01} y_excursion_mv {70 0.01}
}
expect overload_glitch [run overload [case overload_glitch] {20 3}] {errors {0 0} tpd_ns {35 0.01}}
expect overload_sets_swapped [run overload [case overload_clean] {3 20}] {
    tpd_ns {40 0.01} tpd_20mv_ns {25 0.01}
}

# wrong outputs
expect overload_stuck [run overload [case overload_stuck] {20 3}] {
    errors {1 0} tpd_ns {1000 0.01} errors_3mv {0 0} tpd_3mv_ns {40 0.01}
}
expect overload_swapped [run overload [case overload_swapped] {20 3}] {errors {1 0} tpd_ns {25 0.01}}
expect overload_untimed [run overload [case overload_untimed] {20 3}] {errors {1 0} tpd_ns {1000 0.01}}
expect overload_start_low [run overload [case overload_start_low] {20 3}] {errors {1 0} errors_3mv {0 0}}

# bad runs
expect_failure overload_short [run overload [case overload_short] {20 3}] "stay back for only"
expect_failure overload_truncated [run overload [case overload_truncated] {20 3}] "ends during an excursion"
expect_failure overload_uneven [run overload [case overload_uneven] {20 3}] "other excursions"
expect_failure overload_flat [run overload [case overload_flat] {20 3}] "never leave"
expect_failure overload_unknown_set [run overload [case overload_clean] {20 5}] "matches no overdrive"
expect_failure overload_missing_set [run overload [case overload_clean] {20 3 10}] "no return is 10 mV apart"

# bad input
expect_failure overload_missing [run overload [case delay_clean] {20 3}] "overload.txt: file not found"
expect_failure overload_empty [run overload [case overload_empty] {20 3}] "empty"
expect_failure overload_garbled [run overload [case overload_garbled] {20 3}] "not a number"
expect_failure overload_no_tail [run overload [case overload_no_tail] {20 3}] "no column xdut.y"
expect_failure overload_no_vdd [run overload [case overload_clean] {20 3} {SIGNOFF_VDD {}}] SIGNOFF_VDD
expect_failure overload_no_dir [run overload [case overload_clean] {20 3} {SIGNOFF_DIR {}}] SIGNOFF_DIR
expect_failure overload_no_set [run overload [case overload_clean] {}] usage
expect_failure overload_bad_set [run overload [case overload_clean] {20 3x}] "not a number"
expect_failure overload_zero_set [run overload [case overload_clean] {20 0}] "not positive"
expect_failure overload_twice [run overload [case overload_clean] {20 20}] "given twice"

exit [expr {$failures > 0}]
