source [file join [file dirname [file normalize [info script]]] harness.tcl]

proc caps {args} {
    return [outcome scripts/drain_caps.tcl {*}$args]
}

# a copy of a case with its text mapped
proc mapped {from to mapping} {
    set chan [open $from r]
    set text [read $chan]
    close $chan
    set chan [open $to w]
    puts -nonewline $chan [string map $mapping $text]
    close $chan
    return $to
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flutail_test_drain_caps_[pid]]
file mkdir $scratch
set clean [file join $cases drain_caps_clean flutail_core.spice]

# known answers; the capacitor between the drains counts on both
expect drain_caps_clean [caps $clean] {d1_cap_ff {3.32 0.001} d2_cap_ff {3.35 0.001} drain_cap_difference_ff {0.03 0.001}}
expect drain_caps_swapped [caps [mapped $clean [file join $scratch swapped.spice] {d1 d2 d2 d1}]] \
    {d1_cap_ff {3.35 0.001} d2_cap_ff {3.32 0.001} drain_cap_difference_ff {-0.03 0.001}}

# drains apart by more than the tolerance: figures printed, then a failure
lassign [caps [file join $cases drain_caps_apart flutail_core.spice]] status output
set problems {}
if {$status != 1} {
    lappend problems "exit $status, expected 1"
}
foreach pattern {{d1_cap_ff = 3\.3200} {d2_cap_ff = 4\.1200} {drain_cap_difference_ff = 0\.8000} {violation: d1 and d2 differ by 0\.8000 fF}} {
    if {![regexp -line -- $pattern $output]} {
        lappend problems "no \"$pattern\" in: $output"
    }
}
report drain_caps_apart [join $problems {; }]

# bad input
expect_failure drain_caps_missing [caps [file join $cases drain_caps_missing flutail_core.spice]] "no capacitance on net d2"
expect_failure drain_caps_garbled [caps [file join $cases drain_caps_garbled flutail_core.spice]] {line 9: "1\.45e-1S" is not a number}
expect_failure drain_caps_short_line [caps [mapped $clean [file join $scratch short.spice] {"Cw4 cs d2 1.45e-15" "Cw4 cs d2"}]] "line 9: capacitor with 3 fields"
expect_failure drain_caps_other_cell [caps [mapped $clean [file join $scratch other.spice] {flutail_core flutail_loop}]] "no subcircuit flutail_core"
expect_failure drain_caps_no_file [caps [file join $scratch absent.spice]] "file not found"
expect_failure drain_caps_usage [caps $clean $clean] usage
file delete -force $scratch

exit [expr {$failures > 0}]
