source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval delay {
    # a step must be far above the simulator's tolerances to be an edge
    variable least_swing 1e-3

    # a solved node may wander by the simulator's voltage tolerance
    # (vntol, 1 uV by default) while the input sits on a level
    variable wander 1e-6
}

proc delay::steps {times inputs path} {
    variable least_swing
    variable wander
    set sorted [lsort -real $inputs]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    set swing [expr {$high - $low}]
    if {$swing < $least_swing} {
        error [format "%s: no step found on vdiff, it spans %.4f mV" $path [expr {$swing * 1e3}]]
    }

    # edges by hysteresis
    set lower [expr {$low + $swing / 4.0}]
    set upper [expr {$high - $swing / 4.0}]
    set state ""
    set last [expr {[llength $inputs] - 1}]
    set found {}
    for {set i 0} {$i <= $last} {incr i} {
        set value [lindex $inputs $i]
        if {$value <= $lower} {
            set edge fall
        } elseif {$value >= $upper} {
            set edge rise
        } else {
            continue
        }
        if {$state eq "" || ($state eq "low") == ($edge eq "fall")} {
            set state [expr {$edge eq "rise" ? "high" : "low"}]
            continue
        }
        set state [expr {$edge eq "rise" ? "high" : "low"}]
        set sign [expr {$edge eq "rise" ? 1 : -1}]

        # levels either side of the edge
        set start $i
        while {$start > 0 && $sign * ([lindex $inputs $start] - [lindex $inputs $start-1]) > $wander} {
            incr start -1
        }
        set end $i
        while {$end < $last && $sign * ([lindex $inputs $end+1] - [lindex $inputs $end]) > $wander} {
            incr end
        }
        set middle [expr {([lindex $inputs $start] + [lindex $inputs $end]) / 2.0}]
        set time [lindex $times $start]
        for {set j $start} {$j < $end} {incr j} {
            if {$sign * ([lindex $inputs $j+1] - $middle) >= 0} {
                set time [table::interpolate $times $inputs $j $middle]
                break
            }
        }
        lappend found [list $edge $start $time]
    }
    if {[llength $found] == 0} {
        error "$path: no step found on vdiff"
    }
    return $found
}

proc delay::delays {path supply} {
    lassign [table::load $path {vdiff out}] times inputs outputs
    set threshold [expr {$supply / 2.0}]
    set found [steps $times $inputs $path]
    set last [expr {[llength $times] - 1}]
    set result {}
    foreach step $found next [lrange $found 1 end] {
        lassign $step edge start time
        set stop [expr {$next eq "" ? $last : [lindex $next 1]}]
        set what [expr {$edge eq "rise" ? "rising" : "falling"}]
        set at [format "%.4f ns" [expr {$time * 1e9}]]

        # output crossings before the next step
        set crossings {}
        for {set i $start} {$i < $stop} {incr i} {
            set before [lindex $outputs $i]
            set after [lindex $outputs $i+1]
            if {$before < $threshold && $after >= $threshold} {
                lappend crossings [list rise [table::interpolate $times $outputs $i $threshold]]
            } elseif {$before >= $threshold && $after < $threshold} {
                lappend crossings [list fall [table::interpolate $times $outputs $i $threshold]]
            }
        }
        if {[llength $crossings] == 0} {
            error "$path: output does not cross VDD/2 after the $what step at $at"
        }
        lassign [lindex $crossings 0] first_edge first_time
        if {$first_edge ne $edge} {
            error "$path: output crosses VDD/2 the wrong way after the $what step at $at, a swapped edge"
        }
        if {$first_time < $time} {
            error "$path: output switches before the $what step at $at reaches its midpoint"
        }
        lassign [lindex $crossings end] last_edge last_time
        if {$last_edge ne $edge} {
            error "$path: output crosses VDD/2 and returns after the $what step at $at"
        }
        # a chattering output has settled only at its last crossing
        lappend result [list $edge [expr {$last_time - $time}]]
    }
    return $result
}

proc delay::figure {name seconds} {
    format "%s = %.4f" $name [expr {$seconds * 1e9}]
}

proc delay::main {arguments} {
    if {[llength $arguments] == 0} {
        error "usage: tclsh benches/delay.tcl common-mode ?common-mode ...?"
    }
    foreach cm $arguments {
        table::number $cm "common mode"
    }
    if {[llength [lsort -unique -real $arguments]] != [llength $arguments]} {
        error "a common mode is given twice: [join $arguments { }]"
    }
    set supply [table::supply]
    set dir [table::folder]

    # worst of each edge
    set lines {}
    set worst {}
    foreach cm $arguments {
        set path [file join $dir delay_$cm.txt]
        set edges [dict create rise {} fall {}]
        foreach pair [delays $path $supply] {
            dict lappend edges {*}$pair
        }
        foreach edge {rise fall} {
            set values [dict get $edges $edge]
            if {[llength $values] == 0} {
                error "$path: no [expr {$edge eq "rise" ? "rising" : "falling"}] step on vdiff"
            }
            set largest [tcl::mathfunc::max {*}$values]
            lappend lines [figure tpd_${edge}_ns_[string map {. p} $cm] $largest]
            if {$worst eq "" || $largest > $worst} {
                set worst $largest
            }
        }
    }
    lappend lines [figure tpd_ns $worst]
    return $lines
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    table::run delay delay::main
}
