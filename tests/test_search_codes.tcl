source [file join [file dirname [file normalize [info script]]] harness.tcl]

proc codes {args} {
    return [outcome scripts/search_codes.tcl {*}$args]
}

set here [file join $cases search_codes]
lassign [codes [file join $here logic] [file join $here played]] status output
set rows [lrange [split $output \n] 1 end]
report search_codes_same [expr {[regexp {^1\s+63\s+63\s+same$} [lindex $rows 0]] ? "" : "row 1: [lindex $rows 0]"}]
report search_codes_differ [expr {[regexp {^2\s+65\s+64\s+\+1$} [lindex $rows 1]] ? "" : "row 2: [lindex $rows 1]"}]
report search_codes_no_code [expr {[regexp {^3\s+31\s+none\s+no code$} [lindex $rows 2]] ? "" : "row 3: [lindex $rows 2]"}]
report search_codes_misses [expr {[lindex $rows 3] eq "runs without a code = 1" ? "" : "last line: [lindex $rows 3]"}]
report search_codes_order [expr {[lindex [codes [file join $here played] [file join $here logic]] 1] ne $output &&
    [regexp {\n2\s+64\s+65\s+-1\n} [lindex [codes [file join $here played] [file join $here logic]] 1]] ? "" : "sides not kept apart"}]
expect_failure search_codes_garbled [codes [file join $here garbled] [file join $here played]] "not a number"
expect_failure search_codes_missing [codes [file join $here nothing] [file join $here played]] "no sample folders"
expect_failure search_codes_usage [codes [file join $here logic]] usage

exit [expr {$failures > 0}]
