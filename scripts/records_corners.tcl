# types out signoff/records/flutail_records.toml: each process of the
# specification's corners at its own supply, over the temperature range

namespace eval records_corners {
    variable temperatures {-40 -30 -20 -10 0 10 20 30 40 50 60 70 80 85}

    # process, supply, passives, and the specification's corner already at one temperature
    variable processes {
        ss 1.08 wcs {-40 ss_cold}
        tt 1.2  {}  {}
        ff 1.32 bcs {85 ff_hot}
    }
}

proc records_corners::name {process temperature} {
    variable processes
    foreach {name supply passives own} $processes {
        if {$name eq $process && [llength $own] && [lindex $own 0] == $temperature} {
            return [lindex $own 1]
        }
    }
    return [format "%s_%s%d" $process [expr {$temperature < 0 ? "m" : "p"}] [expr {abs($temperature)}]]
}

proc records_corners::text {} {
    variable temperatures
    variable processes
    set lines {
        "# written by scripts/records_corners.tcl"
        "# Corners of the drift records (make records): each process of the"
        "# specification's corners at its own supply, over the temperature range."
        "include = \"signoff/flutail.toml\""
    }
    foreach {process supply passives own} $processes {
        foreach temperature $temperatures {
            if {[llength $own] && [lindex $own 0] == $temperature} {
                continue
            }
            lappend lines "" {[[corner]]} "name = \"[name $process $temperature]\"" \
                "process = \"$process\"" "vdd = $supply" "temp = $temperature"
            if {$passives ne ""} {
                foreach kind {res cap hbt} {
                    lappend lines "$kind = \"$passives\""
                }
            }
        }
    }
    return [join $lines \n]
}

# every corner of one process, coldest first
proc records_corners::corners {process} {
    variable temperatures
    return [lmap temperature $temperatures {name $process $temperature}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {$::argv eq "--list"} {
        # tt for the records at the specification's corners, then the drift's own
        puts [join [concat tt {*}[lmap process {ss tt ff} {records_corners::corners $process}]] ,]
    } elseif {[llength $::argv] == 1} {
        set chan [open [lindex $::argv 0] w]
        puts $chan [records_corners::text]
        close $chan
    } else {
        puts stderr "usage: tclsh scripts/records_corners.tcl FILE | --list"
        exit 1
    }
}
