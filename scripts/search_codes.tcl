source [file join [file dirname [file dirname [file normalize [info script]]]] benches table.tcl]

# last code that a run printed, or {} where the run printed none
proc code_of {log} {
    if {![file exists $log]} {
        return {}
    }
    set code {}
    foreach line [split [table::text $log] \n] {
        if {[regexp {^\s*trim_code\s*=\s*(\S+)\s*$} $line -> value]} {
            set code [table::number $value "$log: trim_code"]
        }
    }
    if {$code eq ""} {
        return {}
    }
    if {$code != round($code) || $code < 0 || $code > 127} {
        error "$log: trim_code $code is not a code from 0 to 127"
    }
    return [expr {int(round($code))}]
}

proc samples {dir} {
    set found {}
    foreach folder [glob -nocomplain -types d -directory $dir *_sample_*] {
        if {[regexp {_sample_([0-9]+)$} $folder -> sample]} {
            dict set found $sample [file join $folder run.log]
        }
    }
    if {[dict size $found] == 0} {
        error "$dir: no sample folders"
    }
    return $found
}

proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/search_codes.tcl logic-runs played-runs"
    }
    lassign $arguments logic_dir played_dir
    set logic [samples $logic_dir]
    set played [samples $played_dir]
    set lines {}
    set misses 0
    foreach sample [lsort -integer [lsort -unique [concat [dict keys $logic] [dict keys $played]]]] {
        set row [list $sample]
        foreach runs [list $logic $played] {
            set code {}
            if {[dict exists $runs $sample]} {
                set code [code_of [dict get $runs $sample]]
            }
            lappend row [expr {$code eq "" ? "none" : $code}]
        }
        lassign $row - logic_code played_code
        if {$logic_code eq "none" || $played_code eq "none"} {
            set verdict "no code"
            incr misses
        } elseif {$logic_code == $played_code} {
            set verdict same
        } else {
            set verdict [format "%+d" [expr {$logic_code - $played_code}]]
        }
        lappend lines [format "%-8s %-6s %-6s %s" {*}$row $verdict]
    }
    return [list [format "%-8s %-6s %-6s %s" sample logic played difference] {*}$lines "runs without a code = $misses"]
}

if {[catch {main $argv} lines]} {
    puts stderr "search_codes: $lines"
    exit 1
}
puts [join $lines \n]
