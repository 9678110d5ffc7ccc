source [file join [file dirname [file dirname [file normalize [info script]]]] benches table.tcl]

namespace eval flow_figures {
    variable slacks {setup_slack_ns hold_slack_ns}
    variable counts {max_slew_violations max_capacitance_violations max_fanout_violations antenna_violations}

    # OpenSTA reports a slack of 1e30 where no path is constrained
    variable largest_slack 1e6
}

proc flow_figures::count {text what} {
    if {![string is digit -strict $text]} {
        error "$what: \"$text\" is not a count"
    }
    return [scan $text %d]
}

# one corner's report, written by flow/timing.tcl
proc flow_figures::corner {folder corner} {
    variable slacks
    variable counts
    variable largest_slack
    set path [file join $folder 7_timing_$corner.rpt]
    set fields {}
    foreach {line_number line} [table::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "$path line $line_number: expected a name and a value: $line"
        }
        lassign $words name value
        if {$name ni [list corner {*}$slacks {*}$counts]} {
            error "$path line $line_number: unknown field $name"
        }
        if {[dict exists $fields $name]} {
            error "$path line $line_number: $name appears twice"
        }
        dict set fields $name $value
    }
    foreach name [list corner {*}$slacks {*}$counts] {
        if {![dict exists $fields $name]} {
            error "$path: no $name"
        }
    }
    if {[dict get $fields corner] ne $corner} {
        error "$path: the report is of corner [dict get $fields corner], not $corner"
    }

    set result {}
    foreach name $slacks {
        set value [table::number [dict get $fields $name] "$path $name"]
        if {abs($value) >= $largest_slack} {
            error "$path: $name is $value, no constrained path"
        }
        dict set result $name $value
    }
    foreach name $counts {
        dict set result $name [count [dict get $fields $name] "$path $name"]
    }
    return $result
}

# the detailed router's last report lists each violation as a type, its
# sources and a box, and is empty when routing is clean
proc flow_figures::route_violations {folder} {
    set path [file join $folder 5_route_drc.rpt]
    if {![file exists $path]} {
        error "$path: file not found"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set types 0
    set boxes 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string match "srcs:*" $line]} {
            continue
        }
        if {[string match "violation type:*" $line]} {
            incr types
        } elseif {[regexp {^bbox = \([-0-9., ]+\) - \([-0-9., ]+\) on Layer \S+$} $line]} {
            incr boxes
        } else {
            error "$path line $line_number: not a violation: $line"
        }
    }
    if {$types != $boxes} {
        error "$path: $types violations with $boxes boxes"
    }
    return $types
}

proc flow_figures::main {arguments} {
    variable slacks
    variable counts
    if {[llength $arguments] < 2} {
        error "usage: tclsh scripts/flow_figures.tcl reports-folder corner ?corner ...?"
    }
    set corners [lassign $arguments folder]
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        error "a corner is given twice: [join $corners { }]"
    }
    if {![file isdirectory $folder]} {
        error "$folder is not a folder"
    }

    # worst of the corners
    set worst {}
    set lines {}
    foreach corner $corners {
        set figures [corner $folder $corner]
        foreach name $slacks {
            set value [dict get $figures $name]
            lappend lines [format "%s_%s_ns = %.4f" [string range $name 0 end-3] $corner $value]
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
        foreach name $counts {
            set value [dict get $figures $name]
            if {![dict exists $worst $name] || $value > [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
    }
    foreach name $slacks {
        lappend lines [format "%s = %.4f" $name [dict get $worst $name]]
    }

    # violations of every kind
    set total [route_violations $folder]
    lappend lines "route_violations = $total"
    foreach name $counts {
        lappend lines "$name = [dict get $worst $name]"
        incr total [dict get $worst $name]
    }
    lappend lines "violations = $total"
    return $lines
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    table::run flow_figures flow_figures::main
}
