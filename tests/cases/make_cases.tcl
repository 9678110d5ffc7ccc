set here [file dirname [file normalize [info script]]]
set vdd 1.2

proc pwl_at {points time} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    if {$time <= $previous_time} {
        return $previous_value
    }
    foreach {t v} [lrange $points 2 end] {
        if {$time <= $t} {
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $previous_value
}

# rows at every corner keep the signals exact under linear interpolation.
# the tables name no maker because wrdata has no comment line and the
# routines read the first line as the header
proc write_table {path names signals {garble {}}} {
    set times {}
    foreach points $signals {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set chan [open $path w]
    set header ""
    foreach name [list time {*}[lmap name $names {string cat v( $name )}]] {
        append header [format " %-15s" $name]
    }
    puts $chan $header
    set row 0
    foreach t $times {
        incr row
        set line [format " % .8e" [expr {$t * 1e-9}]]
        foreach points $signals {
            append line [format " % .8e" [pwl_at $points $t]]
        }
        if {[dict exists $garble $row]} {
            set line [dict get $garble $row]
        }
        puts $chan $line
    }
    close $chan
}

proc write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc folder {name} {
    set dir [file join $::here $name]
    file mkdir $dir
    return $dir
}

# steps are {time_ns edge delay_ns}; the input edge takes 1 ns and the
# output edge 2 ns centred on the input midpoint plus the delay
proc delay_signals {steps {trip 2e-3} {inverted 0}} {
    set low [expr {$trip - 20e-3}]
    set high [expr {$trip + 20e-3}]
    set level $low
    set state [expr {$inverted ? $::vdd : 0.0}]
    set input [list 0 $level]
    set output [list 0 $state]
    set end 1000
    if {[llength $steps] == 0} {
        lappend input 500 $level
    }
    foreach step $steps {
        lassign $step start edge delay
        set next [expr {$edge eq "rise" ? $high : $low}]
        lappend input $start $level [expr {$start + 1}] $next
        set level $next
        if {$delay ne ""} {
            set high_out [expr {($edge eq "rise") != $inverted}]
            set next_state [expr {$high_out ? $::vdd : 0.0}]
            set centre [expr {$start + 0.5 + $delay}]
            lappend output [expr {$centre - 1}] $state [expr {$centre + 1}] $next_state
            set state $next_state
        }
        set end [expr {$start + 200}]
    }
    lappend input $end $level
    lappend output $end $state
    return [list $input $output]
}

proc delay_case {name cm steps args} {
    write_table [file join [folder $name] delay_$cm.txt] {vdiff out} [delay_signals $steps {*}$args]
}

# delay
delay_case delay_clean 0.65 {{100 rise 10} {300 fall 12} {500 rise 15} {700 fall 11}}
delay_case delay_clean 0.8 {{100 rise 20} {300 fall 9} {500 rise 8} {700 fall 14}}
delay_case delay_clean 0.9 {{100 rise 5} {300 fall 6}} -1e-3
delay_case delay_swapped 0.8 {{100 rise 10} {300 fall 12}} 2e-3 1
delay_case delay_stuck 0.8 {{100 rise 10} {300 fall {}}}
delay_case delay_rise_only 0.8 {{100 rise 10}}
delay_case delay_flat 0.8 {}
write_file [file join [folder delay_empty] delay_0.8.txt] ""
write_table [file join [folder delay_garbled] delay_0.8.txt] {vdiff out} \
    [delay_signals {{100 rise 10} {300 fall 12}}] {4 " 1.10500000e-07  2.20000000e-02 nan"}

# func: enable at 1000 ns, ready at 5000 ns
# a level index in wrong leaves the output where it was
proc func_signals {{ready 1} {wrong {}} {levels {10e-3 -10e-3 5e-3 -5e-3}}} {
    set enable {0 0 999.5 0 1000.5 1.2 6500 1.2}
    set rdy [expr {$ready ? {0 0 4999.5 0 5000.5 1.2 6500 1.2} : {0 0 6500 0}}]
    set input [list 0 [lindex $levels 0]]
    set output [list 0 [expr {[lindex $levels 0] > 0 ? $::vdd : 0.0}]]
    set previous [lindex $levels 0]
    set state [lindex $output 1]
    set index 0
    foreach start {5200 5600 6000} level [lrange $levels 1 end] {
        incr index
        lappend input $start $previous [expr {$start + 1}] $level
        set previous $level
        set next [expr {$level > 0 ? $::vdd : 0.0}]
        if {$index in $wrong} {
            set next $state
        }
        lappend output [expr {$start + 10}] $state [expr {$start + 12}] $next
        set state $next
    }
    lappend input 6500 $previous
    lappend output 6500 $state
    return [list $enable $rdy $output $input]
}

proc func_case {name args} {
    write_table [file join [folder $name] func.txt] {en rdy out vdiff} [func_signals {*}$args]
}

func_case func_clean
func_case func_wrong 1 2
func_case func_never_ready 0
func_case func_ambiguous 1 {} {10e-3 -10e-3 0.5e-3 -5e-3}
write_file [file join [folder func_empty] func.txt] ""
write_table [file join [folder func_garbled] func.txt] {en rdy out vdiff} \
    [func_signals] {6 " 4.99950000e-06  0.00000000e+00  4.99950000e-06"}
write_table [file join [folder func_no_enable] func.txt] {en rdy out vdiff} \
    [lreplace [func_signals] 0 0 {0 0 6500 0}]

# trim: trip points from code 64 outward by the given steps
proc trim_table {path centre steps {order 1} {drop {}} {extra {}}} {
    set trips [dict create 64 $centre]
    for {set code 64} {$code < 127} {incr code} {
        dict set trips [expr {$code + 1}] [expr {[dict get $trips $code] + [lindex $steps $code]}]
    }
    for {set code 64} {$code > 0} {incr code -1} {
        dict set trips [expr {$code - 1}] [expr {[dict get $trips $code] - [lindex $steps $code-1]}]
    }
    set chan [open $path w]
    puts $chan "# made by tests/cases/make_cases.tcl"
    for {set i 0} {$i < 128} {incr i} {
        set code [expr {($i * $order) % 128}]
        if {$code in $drop} {
            continue
        }
        puts $chan [format "%d %.6f" $code [dict get $trips $code]]
    }
    foreach line $extra {
        puts $chan $line
    }
    close $chan
}

proc trim_steps {default changes} {
    set steps [lrepeat 127 $default]
    foreach {code step} $changes {
        lset steps $code $step
    }
    return $steps
}

set down [trim_steps -0.3 {126 -0.62 20 0.1 90 0.03}]
set up [trim_steps 0.35 {0 0.66 100 -0.2 101 -0.06 30 -0.04}]
trim_table [file join [folder trimfit_down] trim.txt] 4.0 $down 37
trim_table [file join [folder trimfit_up] trim.txt] -2.5 $up
trim_table [file join [folder trimfit_missing_code] trim.txt] -2.5 $up 1 77
trim_table [file join [folder trimfit_twice] trim.txt] -2.5 $up 1 {} {"5 -20.0"}
trim_table [file join [folder trimfit_garbled] trim.txt] -2.5 $up 1 12 {"12 -2O.5"}
trim_table [file join [folder trimfit_flat] trim.txt] 0.0 [lrepeat 127 0.0]
write_file [file join [folder trimfit_empty] trim.txt] ""

# overload: excursions from 700 ns, 1500 ns apart and 1000 ns long, with
# 1 ns edges; a case is {inp inn back_inp back_inn held delay ?next?}, where
# held is OUT during the excursion, delay runs from the midpoint of the return
# to the midpoint of OUT's 2 ns edge to next (by default the side of the
# return), and a delay with held already on that side is a glitch there and
# back; windups are the tail gate's departures, one for each case
proc overload_signals {cases windups {start_state 1} {end 0}} {
    set working 0.3
    set positive {0 0.82}
    set negative {0 0.8}
    set state [expr {$start_state ? $::vdd : 0.0}]
    set output [list 0 $state]
    set tail [list 0 $working]
    lassign {0.82 0.8} last_positive last_negative
    set k 0
    foreach case $cases windup $windups {
        lassign $case out_positive out_negative back_positive back_negative held delay next
        set start [expr {700 + 1500 * $k}]
        set back [expr {$start + 1000}]
        lappend positive $start $last_positive [expr {$start + 1}] $out_positive $back $out_positive \
            [expr {$back + 1}] $back_positive
        lappend negative $start $last_negative [expr {$start + 1}] $out_negative $back $out_negative \
            [expr {$back + 1}] $back_negative
        set level [expr {$held ? $::vdd : 0.0}]
        lappend output [expr {$start + 10}] $state [expr {$start + 12}] $level
        set state $level
        if {$next eq ""} {
            set next [expr {$back_positive > $back_negative}]
        }
        set next [expr {$next ? $::vdd : 0.0}]
        if {$delay ne ""} {
            set centre [expr {$back + 0.5 + $delay}]
            if {$next == $state} {
                set other [expr {$::vdd - $state}]
                lappend output [expr {$back + 1}] $state [expr {$back + 3}] $other
                set state $other
            }
            lappend output [expr {$centre - 1}] $state [expr {$centre + 1}] $next
            set state $next
        }
        lappend tail [expr {$start + 1}] $working [expr {$start + 500}] [expr {$working + $windup}] \
            [expr {$back + 100}] $working
        lassign [list $back_positive $back_negative] last_positive last_negative
        incr k
    }
    if {$end == 0} {
        set end [expr {700 + 1500 * $k}]
    }
    lappend positive $end $last_positive
    lappend negative $end $last_negative
    lappend output $end $state
    lappend tail $end $working
    return [lmap points [list $positive $negative $output $tail] {clip $points $end}]
}

# points up to a time, ending exactly there
proc clip {points end} {
    set kept {}
    foreach {t v} $points {
        if {$t < $end} {
            lappend kept $t $v
        }
    }
    lappend kept $end [pwl_at $points $end]
    return $kept
}

proc overload_case {name cases windups args} {
    write_table [file join [folder $name] overload.txt] {inp_src inn_src out xdut.y} \
        [overload_signals $cases $windups {*}$args]
}

# both to VSS and back to 0.8 V either side, INP to VDD, both to VDD and
# back to 0.9 V either side, at 20 mV and then at 3 mV
proc overload_cases {delays {overrides {}}} {
    set cases {}
    foreach wide {0.02 0.003} {
        lappend cases \
            [list 0 0 [expr {0.8 - $wide}] 0.8 1] \
            [list 0 0 [expr {0.8 + $wide}] 0.8 1] \
            [list 1.2 0.8 [expr {0.8 - $wide}] 0.8 1] \
            [list 1.2 1.2 [expr {0.9 - $wide / 2}] [expr {0.9 + $wide / 2}] 0] \
            [list 1.2 1.2 [expr {0.9 + $wide / 2}] [expr {0.9 - $wide / 2}] 0]
    }
    set k 0
    foreach delay $delays {
        lset cases $k end+1 $delay
        incr k
    }
    foreach {k field value} $overrides {
        while {[llength [lindex $cases $k]] <= $field} {
            lset cases $k end+1 ""
        }
        lset cases $k $field $value
    }
    return $cases
}

set windups {0.012 0.014 -0.002 -0.045 -0.01 0.013 0.015 -0.002 -0.04 0.03}
overload_case overload_clean [overload_cases {12 {} 25 7 9 15 {} 40 5 31}] $windups
overload_case overload_worst_first [overload_cases {30 {} 25 7 9 45 {} 40 5 31}] \
    {0.06 0.014 -0.002 -0.045 -0.01 0.013 0.015 -0.002 -0.04 0.03}
overload_case overload_worst_last [overload_cases {12 {} 25 7 33 15 {} 40 5 48}] \
    {0.012 0.014 -0.002 -0.045 -0.01 0.013 0.015 -0.002 -0.04 -0.07}
overload_case overload_stuck [overload_cases {12 {} {} 7 9 15 {} 40 5 31}] $windups
overload_case overload_swapped [overload_cases {12 {} 25 7 9 15 {} 40 5 31} {3 5 5 3 6 1}] $windups
overload_case overload_untimed [overload_cases {12 {} 25 7 9 15 {} 40 5 31} {0 4 0}] $windups
overload_case overload_start_low [overload_cases {12 {} 25 7 9 15 {} 40 5 31}] $windups 0
overload_case overload_short [overload_cases {12 {} 25 7 9 15 {} 40 5 31}] $windups 1 15400
overload_case overload_truncated [overload_cases {12 {} 25 7 9 15 {} 40 5 31}] $windups 1 14500
overload_case overload_glitch [overload_cases {12 {} 25 35 9 15 {} 40 5 31}] $windups
overload_case overload_uneven [lrange [overload_cases {12 {} 25 7 9 15 {} 40 5 31}] 0 7] \
    [lrange $windups 0 7]
write_table [file join [folder overload_flat] overload.txt] {inp_src inn_src out xdut.y} \
    {{0 0.82 2000 0.82 5000 0.82} {0 0.8 1000 0.8 5000 0.8} {0 1.2 3000 1.2 5000 1.2} {0 0.3 4000 0.3 5000 0.3}}
write_table [file join [folder overload_no_tail] overload.txt] {inp_src inn_src out} \
    [lrange [overload_signals [overload_cases {12 {} 25 7 9 15 {} 40 5 31}] $windups] 0 2]
write_file [file join [folder overload_empty] overload.txt] ""
write_table [file join [folder overload_garbled] overload.txt] {inp_src inn_src out xdut.y} \
    [overload_signals [overload_cases {12 {} 25 7 9 15 {} 40 5 31}] $windups] \
    {9 " 1.70100000e-06  7.80000000e-01  8.00000000e-01  1.2e+00  3.0e-01x"}
