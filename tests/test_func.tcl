source [file join [file dirname [file normalize [info script]]] harness.tcl]

# known answers
set clean [file join $cases func_clean]
set decisions {50 400 800 1200}
expect func_clean [run func $clean $decisions] {tcal_us {4.0 0.001} decisions {4 0} errors {0 0}}
expect func_one_decision [run func $clean 1200] {tcal_us {4.0 0.001} decisions {1 0} errors {0 0}}
expect func_wrong [run func [file join $cases func_wrong] $decisions] {tcal_us {4.0 0.001} decisions {4 0} errors {1 0}}
expect func_wrong_missed [run func [file join $cases func_wrong] {50 400 1200}] {decisions {3 0} errors {0 0}}
expect func_never_ready [run func [file join $cases func_never_ready] $decisions] {tcal_us {1000 0} errors {4 0}}
expect func_ngspice [run func [file join $cases func_ngspice] $decisions] {tcal_us {2.0 0.01} decisions {4 0} errors {0 0}}

# bad decisions
expect_failure func_ambiguous [run func [file join $cases func_ambiguous] $decisions] "too small to decide"
expect_failure func_late [run func $clean {50 400 800 2000}] "past the end"
expect_failure func_no_decisions [run func $clean {}] usage
expect_failure func_before_ready [run func $clean {-50 400}] "before RDY"
expect_failure func_no_enable [run func [file join $cases func_no_enable] $decisions] "en never rises"

# bad input
expect_failure func_missing [run func [file join $cases delay_clean] $decisions] "func.txt: file not found"
expect_failure func_empty [run func [file join $cases func_empty] $decisions] "empty"
expect_failure func_garbled [run func [file join $cases func_garbled] $decisions] "3 fields"
expect_failure func_no_vdd [run func $clean $decisions {SIGNOFF_VDD {}}] SIGNOFF_VDD
expect_failure func_no_dir [run func $clean $decisions {SIGNOFF_DIR {}}] SIGNOFF_DIR

exit [expr {$failures > 0}]
