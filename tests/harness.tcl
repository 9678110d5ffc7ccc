set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set failures 0
cd $root

# exit status and trimmed output of a tcl script
proc outcome {script args} {
    set chan [open |[list [info nameofexecutable] $script {*}$args 2>@1] r]
    set output [read $chan]
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    return [list $status [string trim $output]]
}

# settings maps a variable to its value, or to {} to leave it unset
proc run {routine dir arguments {settings {}}} {
    set saved {}
    set settings [dict merge [dict create SIGNOFF_DIR $dir SIGNOFF_VDD 1.2] $settings]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    lassign [outcome [file join benches $routine.tcl] {*}$arguments] status output
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return [list $status $output]
}

proc report {name problem} {
    if {$problem eq ""} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: $problem"
        incr ::failures
    }
}

# expected maps each figure to its value and tolerance
proc expect {name result expected} {
    lassign $result status output
    if {$status != 0} {
        report $name "exit $status: $output"
        return
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> figure value] || ![string is double -strict $value]} {
            report $name "unparsed line: $line"
            return
        }
        dict set figures $figure $value
    }
    set problems {}
    dict for {figure pair} $expected {
        lassign $pair value tolerance
        if {![dict exists $figures $figure]} {
            lappend problems "no $figure"
        } elseif {abs([dict get $figures $figure] - $value) > $tolerance} {
            lappend problems "$figure = [dict get $figures $figure], expected $value"
        }
    }
    report $name [join $problems {; }]
}

proc expect_failure {name result pattern} {
    lassign $result status output
    if {$status == 0} {
        report $name "exit 0, expected a failure: [join [split $output \n] {, }]"
    } elseif {![regexp -nocase -- $pattern $output]} {
        report $name "exit $status without \"$pattern\": $output"
    } else {
        report $name ""
    }
}
