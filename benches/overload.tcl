source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval overload {
    # both inputs inside this window count as back in the common-mode range
    variable range_low 0.6
    variable range_high 1.0

    # OUT is judged this long after each return, before the next excursion
    variable window 0.49e-6

    # the state that an excursion leaves is read this long before the return
    variable lead 1e-9

    # a decision that never comes reads as this delay, far past any limit
    variable no_decision 1e-6

    # a return's input must lie within this fraction of an overdrive given
    variable tolerance 0.1

    # returns to either side of one common mode belong to one excursion
    variable mode_step 0.05

    # a solved node may wander by the simulator's voltage tolerance while
    # the input sits on a level
    variable wander 1e-6
}

proc overload::sample {times values time path} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error [format "%s: no data at %.4f us" $path [expr {$time * 1e6}]]
    }
    set i [lsearch -sorted -real -bisect $times $time]
    if {$i == [llength $times] - 1} {
        return [lindex $values end]
    }
    set fraction [expr {($time - [lindex $times $i]) / ([lindex $times $i+1] - [lindex $times $i])}]
    return [expr {[lindex $values $i] + $fraction * ([lindex $values $i+1] - [lindex $values $i])}]
}

proc overload::inside {positive negative} {
    variable range_low
    variable range_high
    expr {$positive >= $range_low && $positive <= $range_high
          && $negative >= $range_low && $negative <= $range_high}
}

# midpoint in time of the edge that spans samples i-1 and i, on the input
# that moves more there
proc overload::edge {times positives negatives i} {
    variable wander
    set values $positives
    set change [expr {[lindex $positives $i] - [lindex $positives $i-1]}]
    set other [expr {[lindex $negatives $i] - [lindex $negatives $i-1]}]
    if {abs($other) > abs($change)} {
        set values $negatives
        set change $other
    }
    set sign [expr {$change > 0 ? 1 : -1}]
    set last [expr {[llength $times] - 1}]
    set start [expr {$i - 1}]
    while {$start > 0 && $sign * ([lindex $values $start] - [lindex $values $start-1]) > $wander} {
        incr start -1
    }
    set end $i
    while {$end < $last && $sign * ([lindex $values $end+1] - [lindex $values $end]) > $wander} {
        incr end
    }
    set middle [expr {([lindex $values $start] + [lindex $values $end]) / 2.0}]
    for {set j $start} {$j < $end} {incr j} {
        if {$sign * ([lindex $values $j+1] - $middle) >= 0} {
            return [table::interpolate $times $values $j $middle]
        }
    }
    return [lindex $times $i]
}

# start and return times of every excursion
proc overload::excursions {times positives negatives path} {
    if {![inside [lindex $positives 0] [lindex $negatives 0]]} {
        error "$path: the inputs start outside the common-mode range"
    }
    set found {}
    set out 0
    set last [expr {[llength $times] - 1}]
    for {set i 1} {$i <= $last} {incr i} {
        set now [expr {![inside [lindex $positives $i] [lindex $negatives $i]]}]
        if {$now == $out} {
            continue
        }
        set time [edge $times $positives $negatives $i]
        if {$now} {
            set start $time
        } else {
            lappend found [list $start $time]
        }
        set out $now
    }
    if {$out} {
        error "$path: the run ends during an excursion"
    }
    if {[llength $found] == 0} {
        error "$path: the inputs never leave the common-mode range"
    }
    return $found
}

# OUT crossings of the threshold between two times, as {edge time}
proc overload::crossings {times outputs threshold from to} {
    set found {}
    set i [lsearch -sorted -real -bisect $times $from]
    set i [expr {max($i, 0)}]
    set last [lsearch -sorted -real -bisect $times $to]
    set last [expr {min($last + 1, [llength $times] - 1)}]
    foreach crossing [table::edges $outputs $threshold $i $last] {
        lassign $crossing edge j
        set time [table::interpolate $times $outputs $j $threshold]
        if {$time >= $from && $time <= $to} {
            lappend found [list $edge $time]
        }
    }
    return $found
}

proc overload::set_name {overdrive sets path time} {
    variable tolerance
    set millivolts [expr {abs($overdrive) * 1e3}]
    foreach wanted $sets {
        if {abs($millivolts - $wanted) <= $tolerance * $wanted} {
            return $wanted
        }
    }
    error [format "%s: the return at %.4f us is %.3f mV apart, which matches no overdrive of %s mV" \
        $path [expr {$time * 1e6}] $millivolts [join $sets {, }]]
}

proc overload::judge {path supply sets} {
    variable window
    variable lead
    variable no_decision
    variable mode_step
    lassign [table::load $path {inp_src inn_src out xdut.y}] times positives negatives outputs tails
    set threshold [expr {$supply / 2.0}]
    set found [excursions $times $positives $negatives $path]

    # OUT before the first excursion
    set first [lindex $found 0 0]
    set before [expr {$first - $lead}]
    set input [expr {[sample $times $positives $before $path] - [sample $times $negatives $before $path]}]
    set_name $input $sets $path $before
    set start_wrong [expr {([sample $times $outputs $before $path] > $threshold) != ($input > 0)}]

    # tail gate's departure from its working value
    set working [sample $times $tails $before $path]
    set departure 0.0
    set i [lsearch -sorted -real -bisect $times $first]
    foreach value [lrange $tails [expr {max($i, 0)}] end] {
        set departure [expr {max($departure, abs($value - $working))}]
    }

    # each return
    set cases {}
    set count [llength $found]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $found $k] start back
        set check [expr {$back + $window}]
        set next [expr {$k + 1 < $count ? [lindex $found $k+1 0] : [lindex $times end]}]
        if {$check > $next} {
            error [format "%s: the inputs stay back for only %.4f us after %.4f us, less than the %.2f us judged" \
                $path [expr {($next - $back) * 1e6}] [expr {$back * 1e6}] [expr {$window * 1e6}]]
        }
        set positive [sample $times $positives $check $path]
        set negative [sample $times $negatives $check $path]
        set input [expr {$positive - $negative}]
        set overdrive [set_name $input $sets $path $back]
        set rising [expr {$input > 0}]
        set middle [expr {($start + $back) / 2.0}]
        set mode [expr {round(($positive + $negative) / 2.0 / $mode_step) * $mode_step}]
        set group [format "%.2f %.2f %.2f" [sample $times $positives $middle $path] \
            [sample $times $negatives $middle $path] $mode]

        set timed [expr {([sample $times $outputs [expr {$back - $lead}] $path] > $threshold) != $rising}]
        set wrong [expr {([sample $times $outputs $check $path] > $threshold) != $rising}]
        set wanted [expr {$rising ? "rise" : "fall"}]
        set settled ""
        foreach crossing [crossings $times $outputs $threshold $back $check] {
            lassign $crossing edge time
            if {$edge eq $wanted} {
                set settled $time
            }
        }

        # the last entry into the new state, so a glitch at the return counts
        if {$settled ne ""} {
            set delay [expr {$settled - $back}]
        } elseif {$timed} {
            set wrong 1
            set delay $no_decision
        } else {
            set delay 0.0
        }
        lappend cases [list $overdrive $group $back $timed $wrong $delay]
    }

    # every excursion of every overdrive needs at least one timed decision
    set figures {}
    set layout {}
    foreach overdrive $sets {
        set groups {}
        set errors 0
        set worst 0.0
        foreach case $cases {
            lassign $case which group back timed wrong delay
            if {$which != $overdrive} {
                continue
            }
            dict lappend groups $group $timed
            incr errors $wrong
            set worst [expr {max($worst, $delay)}]
        }
        if {[dict size $groups] == 0} {
            error "$path: no return is [format %g $overdrive] mV apart"
        }
        dict for {group timings} $groups {
            if {[tcl::mathfunc::max {*}$timings] == 0} {
                incr errors
                set worst [expr {max($worst, $no_decision)}]
            }
        }
        if {$overdrive == [lindex $sets 0]} {
            incr errors $start_wrong
        }
        if {$layout eq ""} {
            set layout [dict keys $groups]
        } elseif {[dict keys $groups] ne $layout} {
            error [format "%s: the returns %g mV apart follow other excursions than those %g mV apart" \
                $path $overdrive [lindex $sets 0]]
        }
        dict set figures $overdrive [list $errors $worst]
    }
    return [list $figures [expr {$working * 1e3}] [expr {$departure * 1e3}] $cases]
}

proc overload::main {arguments} {
    set verbose 0
    if {[lindex $arguments 0] eq "-cases"} {
        set verbose 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] == 0} {
        error "usage: tclsh benches/overload.tcl ?-cases? overdrive-mV ?overdrive-mV ...?"
    }
    set sets {}
    foreach text $arguments {
        set value [table::number $text "overdrive"]
        if {$value <= 0} {
            error "overdrive $text mV is not positive"
        }
        lappend sets $value
    }
    if {[llength [lsort -unique -real $sets]] != [llength $sets]} {
        error "an overdrive is given twice: [join $arguments { }]"
    }
    set supply [table::supply]
    set path [file join [table::folder] overload.txt]
    lassign [judge $path $supply $sets] figures working departure cases

    # the first overdrive carries the rows' names
    set lines {}
    if {$verbose} {
        foreach case $cases {
            lassign $case overdrive group back timed wrong delay
            lappend lines [format "case at %.4f us: %g mV, inputs %s V, timed %d, wrong %d, delay %.4f ns" \
                [expr {$back * 1e6}] $overdrive $group $timed $wrong [expr {$delay * 1e9}]]
        }
    }
    foreach overdrive $sets {
        lassign [dict get $figures $overdrive] errors worst
        set suffix [expr {$overdrive == [lindex $sets 0] ? "" : "_[string map {. p} [format %g $overdrive]]mv"}]
        lappend lines "errors$suffix = $errors"
        lappend lines [format "tpd%s_ns = %.4f" $suffix [expr {$worst * 1e9}]]
    }
    lappend lines [format "y_working_mv = %.4f" $working]
    lappend lines [format "y_excursion_mv = %.4f" $departure]
    return $lines
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    table::run overload overload::main
}
