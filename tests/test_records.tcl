source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root scripts records.tcl]

set scratch [file join $root build tests records]
file delete -force $scratch

proc near {name found expected tolerance} {
    if {[catch {expr {abs($found - $expected) > $tolerance}} far] || $far} {
        report $name "$found, expected $expected"
    } else {
        report $name ""
    }
}

proc fails {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        report $name "no failure: $message"
    } elseif {![regexp -nocase -- $pattern $message]} {
        report $name "failed without \"$pattern\": $message"
    } else {
        report $name ""
    }
}

# sigma of the samples, whose sign is lost
near records_sigma [records::sigma [records::pretrim [file join $cases records_clean values.csv]]] 0.70711 0.00001
near records_sigma_reversed [records::sigma {-0.8 0.6}] 0.70711 0.00001
fails records_one_sample {records::pretrim [file join $cases records_one_sample values.csv]} "too few"
fails records_garbled {records::pretrim [file join $cases records_garbled values.csv]} "not a number"
fails records_missing {records::pretrim [file join $cases records_clean nothing.csv]} "file not found"

# a fixed seed draws the same set, whose spread is the sigma asked for
set first [records::draw 1000 1e-3 7]
set again [records::draw 1000 1e-3 7]
report records_draw_repeats [expr {$first eq $again ? "" : "two draws with one seed differ"}]
report records_draw_count [expr {[llength [records::draw 1001 1e-3 7]] == 1001 ? "" : "wrong count"}]
near records_draw_sigma [records::sigma $first] 1e-3 5e-5
near records_draw_mean [expr {[tcl::mathop::+ {*}$first] / 1000}] 0 1e-4

# the trip point moves by iu / gm for each code, up with the code
set parameters {gm 2e-4 itail 25e-6 iu 50e-9}
near records_trip_64 [expr {[records::trip $parameters 1e-3 64] * 1e3}] 1.25 0.0001
near records_trip_63 [expr {[records::trip $parameters 1e-3 63] * 1e3}] 0.75 0.0001
near records_trip_0 [expr {[records::trip $parameters 0 0] * 1e3}] -32.4605 0.0001
fails records_trip_beyond {records::trip {gm 2e-4 itail 1e-6 iu 50e-9} 0 127} "more trim current"

# worst residual by magnitude, in both orders
set summary [records::summary {0.3 -1.5 2.2 0.9}]
report records_summary [expr {$summary eq {worst 2.2 over_1mv 2 over_2mv 1} ? "" : $summary}]
set summary [records::summary {-2.5 2.2}]
report records_summary_negative [expr {[dict get $summary worst] == -2.5 ? "" : $summary}]
set summary [records::summary {2.2 -2.5}]
report records_summary_negative_last [expr {[dict get $summary worst] == -2.5 ? "" : $summary}]
set counts [records::histogram {0.01 0.06 0.07 -0.01} 0.05]
report records_histogram [expr {$counts eq {-0.05 1 0 1 0.05 2} ? "" : $counts}]

# parameter files
near records_parameters [dict get [records::parameters [file join $cases model_tb_step flutail_params.txt]] gm] 2e-4 1e-12
near records_parameters_grid [dict get [records::parameters [file join $cases model_tb_grid flutail_params.txt]] iu] 1e-15 1e-20
fails records_parameters_part_grid {records::parameters [file join $cases model_tb_part_grid flutail_params.txt]} unreadable
fails records_parameters_garbled {records::parameters [file join $cases model_tb_garbled flutail_params.txt]} "not a number"
fails records_parameters_unknown {records::parameters [file join $cases model_tb_unknown flutail_params.txt]} unreadable

# calibration on the model's own parameters: gm / iu is 4197 per volt, and the
# search keeps the highest code whose trip point lies below zero, so the codes
# floor((127 - 4197 * offset) / 2) are 65, 62 and 59
if {[catch {records::calibrate [file join $scratch three] "" {-1.1e-3 0.3e-3 2e-3} 0.5} codes]} {
    report records_calibrate $codes
} else {
    report records_calibrate [expr {$codes eq {65 62 59} ? "" : "codes $codes"}]
}
fails records_calibrate_params {records::calibrate [file join $scratch bad] [file join $cases model_tb_unknown flutail_params.txt] {0} 0.5} "unknown parameter"

# the search on the trip points ends where the logic does on the same offsets,
# and at the ends of the code
set defaults {gm 161.6e-6 itail 24.0e-6 iu 38.5e-9}
set codes [lmap offset {-1.1e-3 0.3e-3 2e-3} {records::search $defaults $offset}]
report records_search [expr {$codes eq {65 62 59} ? "" : "codes $codes"}]
set codes [lmap offset {-0.1 0.1} {records::search $defaults $offset}]
report records_search_ends [expr {$codes eq {127 0} ? "" : "codes $codes"}]

# slope of the offset after a move on the offset before it
near records_slope [records::slope {1 2 4} {-0.3 -0.8 -1.8}] -0.5 1e-9
near records_slope_reversed [records::slope {4 2 1} {-1.8 -0.8 -0.3}] -0.5 1e-9
fails records_slope_one {records::slope {1} {2}} "too few"
fails records_slope_flat {records::slope {1 1} {2 3}} "no slope"

# the rule stops at the first change that breaks it, whatever the order of the moves
set counts {
    {ss -40 -30} {0 0}  {ss -30 -40} {0 0}  {ss -40 -20} {2 0}  {ss -20 -40} {1 0}
    {tt -40 -10} {0 0}  {tt -10 -40} {0 3}  {ff -40 0} {1 1}  {ff 0 -40} {0 0}
}
set reversed [lreverse $counts]
set reversed [concat {*}[lmap {value key} $reversed {list $key $value}]]
foreach {name table} [list records_rule $counts records_rule_reversed $reversed] {
    set found [list [records::rule $table 1 1000 0.999] [records::rule $table 2 1000 0.999]]
    report $name [expr {$found eq {{10 20} {20 30}} ? "" : "rule $found, expected {10 20} {20 30}"}]
}
set found [records::rule {{ss -40 -30} {5 0} {ss -40 -20} {0 0}} 1 1000 0.999]
report records_rule_none [expr {$found eq {0 10} ? "" : "rule $found"}]
fails records_rule_empty {records::rule {} 2 1000 0.999} "no temperature moves"
fails records_rule_limit {records::rule {{ss -40 -30} {0 0}} 3 1000 0.999} "not known"
fails records_rule_same {records::rule {{ss 10 10} {0 0}} 2 1000 0.999} "a move from 10 C to 10 C"

# corners of the drift: the specification's own where one sits on the grid
set names [records_corners::corners ss]
report records_corners_ss [expr {[llength $names] == 14 && [lindex $names 0] eq "ss_cold" && [lindex $names 1] eq "ss_m30"
    && [lindex $names end] eq "ss_p85" ? "" : $names}]
set names [records_corners::corners ff]
report records_corners_ff [expr {[lindex $names 0] eq "ff_m40" && [lindex $names 5] eq "ff_p10" && [lindex $names end] eq "ff_hot" ? "" : $names}]
set text [records_corners::text]
report records_corners_text [expr {[regexp -all {\[\[corner\]\]} $text] == 40 && ![string match *ss_cold* $text]
    && [string match "*name = \"tt_m40\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = -40\n*" $text] ? "" : "unexpected corners"}]

# drift over parameter files whose weight iu / gm goes as absolute temperature,
# with a step fine enough that the residual stays under 0.03 mV; calibrated at
# -40 C and read at 85 C a part keeps 1 - 358.15 / 233.15 of its offset, and
# 2.5 mV keeps 0.90 mV after a rise from -10 C to 85 C but 1.07 mV after one
# from -40 C to 60 C
set drift_folder [file join $scratch drift]
foreach process $records::processes {
    foreach corner [records_corners::corners $process] temperature $records_corners::temperatures {
        set dir [file join $drift_folder model spec model_range $corner]
        file mkdir $dir
        set chan [open [file join $dir flutail_params.txt] w]
        puts $chan "gm [expr {2e-4 * 300.0 / ($temperature + 273.15)}]\nitail 25e-6\niu 5e-9\noffset 0"
        close $chan
    }
}
if {[catch {records::drift $drift_folder {-2.5e-3 1.5e-3} test 1} lines]} {
    report records_drift $lines
} else {
    set problems {}
    if {[llength [lsearch -all -regexp $lines {: 0 of 2 codes of the logic differ}]] != 6} {
        lappend problems "the logic and the search differ: [join [lsearch -all -inline $lines *differ*] {; }]"
    }
    foreach {move expected} {"ss -40 C to 85 C" -0.5361 "tt 85 C to -40 C" 0.3490} {
        set line [lsearch -inline $lines "$move:*"]
        if {![regexp {share of the pre-trim offset (\S+)$} $line -> value] || abs($value - $expected) > 0.02} {
            lappend problems "$move: $line, expected a share of $expected"
        }
    }
    set path [file join $drift_folder drift_test.csv]
    if {![file exists $path] || [llength [split [string trim [table::text $path]] \n]] != 13} {
        lappend problems "$path does not hold a header and the 12 rows of the moves between the ends"
    }
    set line [lsearch -inline $lines "rule 1 mV:*"]
    if {![regexp {up to (\S+) C .* first break at (\S+) C} $line -> held broken] || $held != 95 || $broken != 100} {
        lappend problems "rule: $line, expected 95 C and a break at 100 C"
    }
    set line [lsearch -inline $lines "rule 2 mV:*"]
    if {![regexp {up to 125 C .* no move of the grid breaks it} $line]} {
        lappend problems "rule: $line, expected 125 C and no break"
    }
    report records_drift [join $problems {; }]
}
if {[catch {records::drift $drift_folder {1.5e-3 -2.5e-3} reversed 0} other]} {
    report records_drift_search $other
} else {
    set problems {}
    if {[llength [lsearch -all $other *differ*]]} {
        lappend problems "the logic ran"
    }
    foreach prefix {"ss -40 C to 85 C:" "tt 85 C to -40 C:" "rule 1 mV:" "rule 2 mV:"} {
        set ours [lsearch -inline $lines "$prefix*"]
        set theirs [lsearch -inline $other "$prefix*"]
        if {$ours ne $theirs} {
            lappend problems "\"$ours\" against \"$theirs\" with the offsets reversed and no logic"
        }
    }
    report records_drift_search [join $problems {; }]
}
fails records_drift_missing {records::drift [file join $scratch nothing] {1e-3 2e-3} missing 0} "file not found"

exit [expr {$failures > 0}]
