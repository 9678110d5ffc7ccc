source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root benches model.tcl]

set scratch [file join $root build tests model]
file delete -force $scratch
set env(SIGNOFF_VDD) 1.2

# delays of the model's step with a parameter file of a case, in ns
proc model_step {name {case ""} {code 64} {common_mode 0.8}} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set ::env(SIGNOFF_DIR) $dir
    set parameters [file join $::cases [expr {$case eq "" ? $name : $case}] flutail_params.txt]
    return [model::edges [model::icarus [model::compile] $dir $parameters $code $common_mode 1.2] 1.2]
}

# the trip point that the testbench found, in mV
proc model_trip {name case code} {
    model_step $name $case $code
    set log [table::text [file join $::scratch $name model_tb.log]]
    if {![regexp {trip point (\S+) mV} $log -> found]} {
        error "no trip point in the log"
    }
    return $found
}

proc expect_trip {name case code expected} {
    if {[catch {model_trip $name $case $code} found]} {
        report $name $found
    } elseif {abs($found - $expected) > 0.001} {
        report $name "trip point $found mV, expected $expected"
    } else {
        report $name ""
    }
}

proc expect_step {name expected {case ""} {code 64} {common_mode 0.8}} {
    if {[catch {model_step $name $case $code $common_mode} found]} {
        report $name $found
        return
    }
    set problems {}
    foreach edge {rise fall} value $expected {
        if {abs([dict get $found $edge] - $value) > 0.15} {
            lappend problems "$edge [format %.3f [dict get $found $edge]] ns, expected $value"
        }
    }
    report $name [join $problems {; }]
}

proc expect_step_failure {name pattern} {
    if {![catch {model_step $name} found]} {
        report $name "no failure: $found"
    } elseif {![regexp -nocase -- $pattern $found]} {
        report $name "failed without \"$pattern\": $found"
    } else {
        report $name ""
    }
}

proc expect_lines {name lines expected} {
    set problems {}
    foreach line $lines {
        regexp {^(\S+) = (\S+)$} $line -> figure value
        dict set figures $figure $value
    }
    dict for {figure value} $expected {
        if {![dict exists $figures $figure]} {
            lappend problems "no $figure"
        } elseif {abs([dict get $figures $figure] - $value) > 0.001} {
            lappend problems "$figure = [dict get $figures $figure], expected $value"
        }
    }
    report $name [join $problems {; }]
}

# 4 uA into 100 fF and 10 uS from 0.4 V below balance crosses after
# 10 ns * ln 2, plus 2 ns or 3 ns through stage 2; a lag of 2 ns moves the
# crossing to 9.110 ns, where 0.4 + 0.2 exp(-t/2) - exp(-t/10) is zero.
# the model's step and the sampling add 0.05 ns, give or take 0.1 ns
expect_step model_tb_step {8.98 9.98}
expect_step model_tb_lag {11.16 12.16}
expect_step model_tb_low_side {8.98 16.91}
expect_step_failure model_tb_unknown "unknown parameter gout"
expect_step_failure model_tb_garbled "unreadable line"
expect_step_failure model_tb_floor "parameters out of range"
expect_step_failure model_tb_missing "cannot read"

# one point of the grid: 200 fF below balance at 0.9 V and code 127 doubles
# the time constant of the rise there, 150 fF halfway to it at 0.85 V, and
# the rest of the grid keeps 100 fF
expect_step grid_point {15.91 9.98} model_tb_grid 127 0.9
expect_step grid_between {12.45 9.98} model_tb_grid 127 0.85
expect_step grid_elsewhere {8.98 9.98} model_tb_grid 64 0.9
expect_step_failure model_tb_off_grid "not a point of the grid"
expect_step_failure model_tb_part_grid "gm has no grid"

# the testbench steps about the model's own trip point: 2 mV of offset plus
# 50 mV atanh(0.127) either way at the ends of the code, with gm 200 uS,
# itail 10 uA and iu 10 nA, and the same delays as without the offset
expect_trip trip_code_127 model_tb_trip 127 8.3845
expect_trip trip_code_0 model_tb_trip 0 -4.3845
expect_trip trip_code_64 model_tb_trip 64 2.0500
expect_step model_tb_trip {8.98 9.98}

# the larger error of the two edges, in both orders
expect_lines compare_rise_worse [model::compare {rise 22 fall 12} {rise 18 fall 12.5}] {
    delay_ns 22 tran_delay_ns 18 delay_err_pct 22.2222
}
expect_lines compare_fall_worse [model::compare {rise 12 fall 22} {rise 12.5 fall 18}] {
    delay_ns 22 tran_delay_ns 18 delay_err_pct 22.2222
}
expect_lines compare_model_fast [model::compare {rise 10 fall 20} {rise 12 fall 18}] {
    delay_rise_ns 10 tran_delay_fall_ns 18 delay_ns 20 delay_err_pct 16.6667
}
expect_lines compare_suffix [model::compare {rise 10 fall 20} {rise 12 fall 18} _0p65_127] {
    delay_rise_ns_0p65_127 10 delay_ns_0p65_127 20 delay_err_pct_0p65_127 16.6667
}

# the worst of the conditions, in both orders, and none at all
expect_lines worst_first [list [model::worst {"delay_err_pct_0p65_0 = 12.5000" "delay_ns_0p65_0 = 40.0000" "delay_err_pct_0p9_0 = 3.2500"}]] {
    delay_err_worst_pct 12.5
}
expect_lines worst_last [list [model::worst {"delay_err_pct_0p65_0 = 3.2500" "delay_err_pct_0p9_0 = 12.5000" "delay_ns_0p9_0 = 40.0000"}]] {
    delay_err_worst_pct 12.5
}
if {[catch {model::worst {"delay_ns_0p65_0 = 40.0000"}} message]} {
    report worst_none [expr {[string match "*no delay error*" $message] ? "" : $message}]
} else {
    report worst_none "no failure: $message"
}

if {[catch {model::compare {rise 10 fall 10} {rise 0 fall 10}} message]} {
    report compare_no_delay [expr {[string match "*rise edge*" $message] ? "" : $message}]
} else {
    report compare_no_delay "no failure"
}

# the bench runs at the main point or over the grid, and nothing else
set env(SIGNOFF_DIR) $scratch
foreach arguments {{} {points} {grid point}} {
    if {![catch {model::main $arguments} message]} {
        report "main_arguments_[llength $arguments]" "no failure: $message"
    } else {
        report "main_arguments_[llength $arguments]" [expr {[string match "usage:*" $message] ? "" : $message}]
    }
}

# bad tables
set env(SIGNOFF_DIR) $scratch
foreach {name path pattern} [list \
    edges_missing [file join $cases model_clean step.txt] "file not found" \
    edges_rise_only [file join $cases delay_rise_only delay_0.8.txt] "no falling step" \
    edges_swapped [file join $cases delay_swapped delay_0.8.txt] swapped \
] {
    if {![catch {model::edges $path 1.2} message]} {
        report $name "no failure: $message"
    } else {
        report $name [expr {[regexp -nocase -- $pattern $message] ? "" : $message}]
    }
}

exit [expr {$failures > 0}]
