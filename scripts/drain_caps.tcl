source [file join [file dirname [file dirname [file normalize [info script]]]] benches table.tcl]

namespace eval drain_caps {
    variable cell flutail_core
    variable nets {d1 d2}
    variable tolerance_ff 0.1
    variable scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# a capacitor value in farad, plain or with a spice scale letter (4.2f, 4.2fF)
proc drain_caps::farad {text what} {
    variable scales
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum])f?$} $text -> mantissa scale]} {
        return [expr {[table::number $mantissa $what] * [dict get $scales [string tolower $scale]]}]
    }
    return [table::number $text $what]
}

# wiring capacitance of each net in the cell, a capacitor between two of
# them counted on both
proc drain_caps::totals {path} {
    variable cell
    set totals {}
    set inside 0
    set found 0
    foreach {line_number line} [table::lines $path *] {
        set fields [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $fields 0]]
        if {$card eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {$card eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $card]} {
            continue
        }
        if {[llength $fields] != 4} {
            error "$path line $line_number: capacitor with [llength $fields] fields, expected name, two nets and a value: $line"
        }
        lassign $fields - first second value
        set farad [farad $value "$path line $line_number"]
        if {$farad < 0} {
            error "$path line $line_number: negative capacitance: $line"
        }
        foreach net [lsort -unique [list $first $second]] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $farad}]
        }
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    return $totals
}

proc drain_caps::main {arguments} {
    variable nets
    variable tolerance_ff
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/drain_caps.tcl extracted-netlist"
    }
    set totals [totals [lindex $arguments 0]]

    set lines {}
    set values {}
    foreach net $nets {
        if {![dict exists $totals $net]} {
            error "[lindex $arguments 0]: no capacitance on net $net"
        }
        set femto [expr {[dict get $totals $net] * 1e15}]
        lappend values $femto
        lappend lines [format "%s_cap_ff = %.4f" $net $femto]
    }

    # second less first, so a swap shows as a change of sign
    set difference [expr {[lindex $values 1] - [lindex $values 0]}]
    lappend lines [format "drain_cap_difference_ff = %.4f" $difference]
    set status 0
    if {abs($difference) > $tolerance_ff} {
        lappend lines [format "violation: %s and %s differ by %.4f fF, over %g fF" {*}$nets [expr {abs($difference)}] $tolerance_ff]
        set status 1
    }
    return [list $status $lines]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {drain_caps::main $::argv} result]} {
        puts stderr "drain_caps: $result"
        exit 1
    }
    lassign $result status lines
    puts [join $lines \n]
    exit $status
}
