source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval trip {
    variable modes {offset shift}
    variable reference 0.8
    variable shifted {0.65 0.9}

    # the cal bench's second run of the reference ramp, at the far end of
    # the temperature range
    variable far_table trip_${reference}_far.txt

    # a solved node may wander by the simulator's voltage tolerance
    # (vntol, 1 uV by default) without the ramp turning back
    variable wander 1e-6

    # an output that stays on one side through the window reads as a trip
    # point this far out on that side, past any limit, so the row fails
    # without breaking the run
    variable outside 1.0
}

proc trip::crossings {times inputs outputs first last threshold} {
    set found {}
    foreach crossing [table::edges $outputs $threshold $first $last] {
        lassign $crossing edge i
        set before [lindex $outputs $i]
        set fraction [expr {($threshold - $before) / ([lindex $outputs $i+1] - $before)}]
        set input [expr {[lindex $inputs $i] + $fraction * ([lindex $inputs $i+1] - [lindex $inputs $i])}]
        set time [table::interpolate $times $outputs $i $threshold]
        lappend found [list $edge $input $time]
    }
    return $found
}

proc trip::single_crossing {found edge ramp path} {
    set readings [lmap crossing $found {
        format "%s at %.4f mV" [lindex $crossing 0] [expr {[lindex $crossing 1] * 1e3}]
    }]
    if {[llength $found] > 1} {
        error "$path: output chatters, [llength $found] crossings on the $ramp ramp: [join $readings {, }]"
    }
    if {[llength $found] == 0 || [lindex $found 0 0] ne $edge} {
        set what [expr {$edge eq "rise" ? "rising" : "falling"}]
        set seen [expr {[llength $found] ? " (only [lindex $readings 0])" : ""}]
        error "$path: output has no $what crossing on the $ramp ramp$seen"
    }
    return [lindex $found 0 1]
}

# the lag reads the trip late in the ramp's direction on both ramps,
# so the mean of the two readings cancels it
proc trip::trip_point {path supply {input vdiff} {output out}} {
    variable wander
    variable outside
    lassign [table::load $path [list $input $output]] times inputs outputs
    set last [expr {[llength $inputs] - 1}]

    # split at the peak
    set top [lindex [lsort -real -decreasing $inputs] 0]
    set peak [lsearch -exact -real $inputs $top]
    if {$peak == 0 || [lindex $inputs end] >= $top - $wander} {
        error "$path: no up ramp followed by a down ramp on [table::column $input]"
    }
    for {set i 0} {$i < $last} {incr i} {
        set step [expr {[lindex $inputs $i+1] - [lindex $inputs $i]}]
        if {($i < $peak && $step < -$wander) || ($i >= $peak && $step > $wander)} {
            set time [lindex $times $i+1]
            error "$path: [table::column $input] turns back at time $time; expected one up ramp then one down ramp"
        }
    }

    # output on one side throughout, or already high at the foot of the ramp
    set threshold [expr {$supply / 2.0}]
    set up [crossings $times $inputs $outputs 0 $peak $threshold]
    set down [crossings $times $inputs $outputs $peak $last $threshold]
    set foot [lindex [lsort -real $inputs] 0]
    set high_at_foot [expr {[llength $up] && [lindex $up 0 0] eq "rise" && [lindex $up 0 1] - $foot <= $wander}]
    if {$high_at_foot || ([llength $up] == 0 && [llength $down] == 0)} {
        if {$high_at_foot || [lindex $outputs $peak] >= $threshold} {
            return [expr {-$outside}]
        }
        return $outside
    }

    # one edge per ramp
    set rising [single_crossing $up rise up $path]
    set falling [single_crossing $down fall down $path]
    return [expr {($rising + $falling) / 2.0}]
}

proc trip::shift {trips {reference 0.8}} {
    if {![dict exists $trips $reference]} {
        error "no trip point at the reference common mode $reference V"
    }
    set base [dict get $trips $reference]
    set worst {}
    dict for {cm trip} $trips {
        if {$cm == $reference} {
            continue
        }
        set distance [expr {abs($trip - $base)}]
        if {$worst eq "" || $distance > $worst} {
            set worst $distance
        }
    }
    if {$worst eq ""} {
        error "no trip point besides the reference common mode $reference V"
    }
    return $worst
}

proc trip::figure {name volts} {
    format "%s = %.4f" $name [expr {$volts * 1e3}]
}

proc trip::main {arguments} {
    variable modes
    variable reference
    variable shifted
    variable far_table
    set usage "usage: tclsh benches/trip.tcl [join $modes |] ?input-column output-column?"
    if {[llength $arguments] ni {1 3}} {
        error $usage
    }
    lassign $arguments mode input output
    if {$mode ni $modes} {
        error "unknown mode \"$mode\"; $usage"
    }
    if {$input eq ""} {
        set input vdiff
        set output out
    }
    # trip points
    set supply [table::supply]
    set dir [table::folder]

    set trips {}
    set cms [expr {$mode eq "offset" ? [list $reference] : [list $reference {*}$shifted]}]
    foreach cm $cms {
        dict set trips $cm [trip_point [file join $dir trip_$cm.txt] $supply $input $output]
    }

    # figures
    if {$mode eq "offset"} {
        set trip [dict get $trips $reference]
        set far [trip_point [file join $dir $far_table] $supply $input $output]
        return [list [figure trip_mv $trip] [figure offset_mv [expr {abs($trip)}]] \
            [figure temp_offset_mv [expr {abs($far)}]]]
    }
    set lines {}
    dict for {cm trip} $trips {
        lappend lines [figure trip_[string map {. p} $cm]_mv $trip]
    }
    lappend lines [figure shift_mv [shift $trips $reference]]
    return $lines
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    table::run trip trip::main
}
