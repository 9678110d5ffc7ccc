namespace eval table {}

proc table::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what: \"$text\" is not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) == Inf} {
        error "$what: \"$text\" is out of range"
    }
    return $value
}

proc table::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "environment variable $name is not set"
    }
    return [string trim $::env($name)]
}

proc table::supply {} {
    set vdd [number [setting SIGNOFF_VDD] SIGNOFF_VDD]
    if {$vdd <= 0} {
        error "SIGNOFF_VDD: supply $vdd V is not positive"
    }
    return $vdd
}

proc table::folder {} {
    set dir [setting SIGNOFF_DIR]
    if {![file isdirectory $dir]} {
        error "SIGNOFF_DIR: $dir is not a folder"
    }
    return $dir
}

proc table::text {path} {
    if {![file exists $path]} {
        error "$path: file not found"
    }
    if {[catch {open $path r} chan]} {
        error "$path: cannot read: $chan"
    }
    set text [read $chan]
    close $chan
    if {[string trim $text] eq ""} {
        error "$path: file is empty"
    }
    return $text
}

# line numbers and trimmed lines of a text file, without blank lines or
# lines that start with the comment mark, when one is given
proc table::lines {path {comment ""}} {
    set result {}
    set line_number 0
    foreach line [split [text $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || ($comment ne "" && [string index $line 0] eq $comment)} {
            continue
        }
        lappend result $line_number $line
    }
    return $result
}

proc table::column {name} {
    set name [string tolower $name]
    regexp {^v\((.+)\)$} $name -> name
    return $name
}

# wrdata writes a header only with wr_vecnames and a single time column
# only with wr_singlescale; without a header the vectors are taken in
# the order given, each after its own time column or after one shared
proc table::load {path wanted} {
    set lines [split [text $path] \n]
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] ne ""} {
            break
        }
    }
    set fields [regexp -all -inline {\S+} $line]
    set width [llength $fields]
    set count [llength $wanted]

    # column layout
    if {[catch {number [lindex $fields 0] header}]} {
        set names [lmap field $fields {column $field}]
        if {[lindex $names 0] ne "time"} {
            error "$path line $line_number: header does not start with time: [string trim $line]"
        }
        set vectors [lsearch -all -inline -not -exact $names time]
        if {[llength [lsort -unique $vectors]] != [llength $vectors]} {
            error "$path line $line_number: header names a column twice: [string trim $line]"
        }
        set clocks [lsearch -all -exact $names time]
        set positions {}
        foreach name $wanted {
            set position [lsearch -exact $names [column $name]]
            if {$position < 0} {
                error "$path line $line_number: no column [column $name] in header: [string trim $line]"
            }
            lappend positions $position
        }
        set first [expr {$line_number + 1}]
    } elseif {$width == $count + 1} {
        set clocks 0
        set positions {}
        for {set i 1} {$i <= $count} {incr i} {
            lappend positions $i
        }
        set first $line_number
    } elseif {$width == 2 * $count} {
        set clocks {}
        set positions {}
        for {set i 0} {$i < $width} {incr i 2} {
            lappend clocks $i
            lappend positions [expr {$i + 1}]
        }
        set first $line_number
    } else {
        error "$path line $line_number: $width fields without a header; expected [expr {$count + 1}] or [expr {2 * $count}] for time and [join $wanted {, }]"
    }

    # data rows
    set times {}
    set columns [lrepeat $count {}]
    set line_number [expr {$first - 1}]
    foreach line [lrange $lines $line_number end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $line_number: [llength $fields] fields, expected $width"
        }
        set values [lmap field $fields {number $field "$path line $line_number"}]
        set time [lindex $values 0]
        foreach clock $clocks {
            if {[lindex $values $clock] != $time} {
                error "$path line $line_number: time columns disagree: [string trim $line]"
            }
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path line $line_number: time $time does not increase on [lindex $times end]"
        }
        lappend times $time
        set i 0
        foreach position $positions {
            lset columns $i end+1 [lindex $values $position]
            incr i
        }
    }
    if {[llength $times] < 3} {
        error "$path: [llength $times] data rows, too few to judge"
    }
    return [list $times {*}$columns]
}

proc table::interpolate {times values i level} {
    set before [lindex $values $i]
    set after [lindex $values $i+1]
    set fraction [expr {($level - $before) / ($after - $before)}]
    return [expr {[lindex $times $i] + $fraction * ([lindex $times $i+1] - [lindex $times $i])}]
}

# crossings of a threshold between samples first and last, as {edge i}
# where the crossing lies between samples i and i+1
proc table::edges {values threshold first last} {
    set found {}
    for {set i $first} {$i < $last} {incr i} {
        set before [lindex $values $i]
        set after [lindex $values $i+1]
        if {$before < $threshold && $after >= $threshold} {
            lappend found [list rise $i]
        } elseif {$before >= $threshold && $after < $threshold} {
            lappend found [list fall $i]
        }
    }
    return $found
}

# runs a routine's main when its file is the script, as a bench's post does
proc table::run {name main} {
    if {[catch {$main $::argv} lines]} {
        puts stderr "$name: $lines"
        exit 1
    }
    puts [join $lines \n]
}
