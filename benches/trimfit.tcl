source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval trimfit {
    variable codes 128
    variable middle 64

    # steps the wrong way smaller than this are solver noise
    variable wrong_way_mv 0.05
}

proc trimfit::read_trips {path} {
    variable codes
    set trips {}
    foreach {line_number line} [table::lines $path #] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $line_number: [llength $fields] fields, expected code and trip_mv: $line"
        }
        lassign $fields code_text trip_text
        set code [table::number $code_text "$path line $line_number"]
        if {$code != round($code) || $code < 0 || $code >= $codes} {
            error "$path line $line_number: code $code_text is not a whole number from 0 to [expr {$codes - 1}]"
        }
        set code [expr {int(round($code))}]
        if {[dict exists $trips $code]} {
            error "$path line $line_number: code $code appears twice"
        }
        dict set trips $code [table::number $trip_text "$path line $line_number"]
    }
    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $trips $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing]} {
        error "$path: [llength $missing] of $codes codes missing: [join [lrange $missing 0 9] { }][expr {[llength $missing] > 10 ? " ..." : ""}]"
    }
    return $trips
}

proc trimfit::main {arguments} {
    variable codes
    variable middle
    variable wrong_way_mv
    if {[llength $arguments] != 0} {
        error "usage: tclsh benches/trimfit.tcl"
    }
    set path [file join [table::folder] trim.txt]
    set trips [read_trips $path]
    set first [dict get $trips 0]
    set centre [dict get $trips $middle]
    set last [dict get $trips [expr {$codes - 1}]]

    # direction of the trim
    if {$last > $first} {
        set direction 1
    } elseif {$last < $first} {
        set direction -1
    } else {
        error "$path: trip point does not move from code 0 to code [expr {$codes - 1}]"
    }

    # steps
    set largest 0.0
    set wrong_way 0
    for {set code 0} {$code < $codes - 1} {incr code} {
        set step [expr {[dict get $trips [expr {$code + 1}]] - [dict get $trips $code]}]
        if {abs($step) > $largest} {
            set largest [expr {abs($step)}]
        }
        if {$direction * $step < -$wrong_way_mv} {
            incr wrong_way
        }
    }
    set range [expr {min(abs($first - $centre), abs($last - $centre))}]
    return [list \
        [format "range_mv = %.4f" $range] \
        [format "step_mv = %.4f" $largest] \
        [format "pretrim_mv = %.4f" [expr {abs($centre)}]] \
        [format "slope_mv = %.4f" [expr {$last - $first}]] \
        "nonmono_steps = $wrong_way"]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    table::run trimfit trimfit::main
}
