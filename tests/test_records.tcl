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

exit [expr {$failures > 0}]
