source [file join [file dirname [file normalize [info script]]] harness.tcl]

# known answers
set clean [file join $cases delay_clean]
expect delay_clean [run delay $clean {0.65 0.8 0.9}] {
    tpd_rise_ns_0p65 {15 0.01} tpd_fall_ns_0p65 {12 0.01}
    tpd_rise_ns_0p8 {20 0.01} tpd_fall_ns_0p8 {14 0.01}
    tpd_rise_ns_0p9 {5 0.01} tpd_fall_ns_0p9 {6 0.01}
    tpd_ns {20 0.01}
}
expect delay_worst_first [run delay $clean {0.8 0.65 0.9}] {tpd_ns {20 0.01}}
expect delay_worst_last [run delay $clean {0.65 0.9 0.8}] {tpd_ns {20 0.01}}
expect delay_one_mode [run delay $clean 0.9] {tpd_rise_ns_0p9 {5 0.01} tpd_fall_ns_0p9 {6 0.01} tpd_ns {6 0.01}}

# rc of 20 ns crosses half way after 20 ns * ln 2
expect delay_ngspice [run delay [file join $cases delay_ngspice] 0.8] {
    tpd_rise_ns_0p8 {13.863 0.2} tpd_fall_ns_0p8 {13.863 0.2} tpd_ns {13.863 0.2}
}

# bad edges
expect_failure delay_swapped [run delay [file join $cases delay_swapped] 0.8] swapped
expect_failure delay_stuck [run delay [file join $cases delay_stuck] 0.8] "does not cross"
expect_failure delay_rise_only [run delay [file join $cases delay_rise_only] 0.8] "no falling step"
expect_failure delay_flat [run delay [file join $cases delay_flat] 0.8] "no step found"

# bad input
expect_failure delay_missing [run delay $clean {0.65 0.7}] "delay_0.7.txt: file not found"
expect_failure delay_empty [run delay [file join $cases delay_empty] 0.8] "empty"
expect_failure delay_garbled [run delay [file join $cases delay_garbled] 0.8] "not a number"
expect_failure delay_no_vdd [run delay $clean 0.8 {SIGNOFF_VDD {}}] SIGNOFF_VDD
expect_failure delay_no_dir [run delay $clean 0.8 {SIGNOFF_DIR {}}] SIGNOFF_DIR
expect_failure delay_no_mode [run delay $clean {}] usage
expect_failure delay_bad_mode [run delay $clean 0.8x] "not a number"

exit [expr {$failures > 0}]
