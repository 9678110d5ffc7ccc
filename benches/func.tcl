source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval func {
    # a comparator that never becomes ready reads as this enable time,
    # far past any limit, so the row fails without breaking the run
    variable never_ready_us 1000

    # an input closer to zero than this leaves the right decision unknown
    variable least_input 1e-3
}


proc func::rising {times values threshold from} {
    set last [expr {[llength $times] - 1}]
    for {set i $from} {$i < $last} {incr i} {
        if {[lindex $values $i] < $threshold && [lindex $values $i+1] >= $threshold} {
            return [list $i [table::interpolate $times $values $i $threshold]]
        }
    }
    return {}
}

proc func::sample {times values time} {
    set i [lsearch -sorted -real -bisect $times $time]
    if {$i == [llength $times] - 1} {
        return [lindex $values end]
    }
    set fraction [expr {($time - [lindex $times $i]) / ([lindex $times $i+1] - [lindex $times $i])}]
    return [expr {[lindex $values $i] + $fraction * ([lindex $values $i+1] - [lindex $values $i])}]
}

proc func::main {arguments} {
    variable never_ready_us
    variable least_input
    if {[llength $arguments] == 0} {
        error "usage: tclsh benches/func.tcl decision-ns ?decision-ns ...?"
    }
    set offsets {}
    foreach text $arguments {
        set offset [table::number $text "decision time"]
        if {$offset < 0} {
            error "decision time $text ns is before RDY rises"
        }
        lappend offsets [expr {$offset * 1e-9}]
    }
    set supply [table::supply]
    set dir [table::folder]
    set path [file join $dir func.txt]
    lassign [table::load $path {en rdy out vdiff}] times enables readies outputs inputs
    set threshold [expr {$supply / 2.0}]

    # enable to ready
    set enable [rising $times $enables $threshold 0]
    if {$enable eq ""} {
        error "$path: en never rises through VDD/2"
    }
    lassign $enable from enabled
    set ready [rising $times $readies $threshold $from]
    if {$ready eq ""} {
        return [list "tcal_us = $never_ready_us" "errors = [llength $offsets]"]
    }
    set readied [lindex $ready 1]
    set lines [list [format "tcal_us = %.4f" [expr {($readied - $enabled) * 1e6}]]]

    # decisions
    set errors 0
    foreach text $arguments offset $offsets {
        set time [expr {$readied + $offset}]
        if {$time > [lindex $times end]} {
            error [format "%s: decision at %s ns after RDY, %.4f us, is past the end of the data at %.4f us" \
                $path $text [expr {$time * 1e6}] [expr {[lindex $times end] * 1e6}]]
        }
        set input [sample $times $inputs $time]
        if {abs($input) < $least_input} {
            error [format "%s: vdiff is %.4f mV at the decision %s ns after RDY, too small to decide" \
                $path [expr {$input * 1e3}] $text]
        }
        set expected [expr {$input > 0}]
        set actual [expr {[sample $times $outputs $time] > $threshold}]
        if {$actual != $expected} {
            incr errors
        }
    }
    lappend lines "decisions = [llength $offsets]" "errors = $errors"
    return $lines
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    table::run func func::main
}
