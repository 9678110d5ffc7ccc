source [file join [file dirname [file normalize [info script]]] harness.tcl]

# the routine writes its parameter file beside its inputs, so each case runs on a copy
set scratch [file join $root build tests model_params]
file delete -force $scratch
file mkdir $scratch

proc copy {name} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    foreach path [glob -nocomplain -directory [file join $::cases $name] *] {
        file copy -force $path $dir
    }
    return $dir
}

proc parameter_file {name folder expected} {
    set path [file join $::scratch $folder flutail_params.txt]
    if {[catch {open $path r} chan]} {
        report $name "no parameter file: $chan"
        return
    }
    set found {}
    foreach line [split [string trim [read $chan]] \n] {
        lassign $line key value
        dict set found $key $value
    }
    close $chan
    set problems {}
    dict for {key pair} $expected {
        lassign $pair value tolerance
        if {![dict exists $found $key]} {
            lappend problems "no $key"
        } elseif {abs([dict get $found $key] - $value) > $tolerance} {
            lappend problems "$key = [dict get $found $key], expected $value"
        }
    }
    if {[dict size $found] != 13} {
        lappend problems "[dict size $found] parameters, expected 13"
    }
    report $name [join $problems {; }]
}

# known answers: gm 200 uS from a gain of 20 over 100 kOhm, a lag of 0.02 rad
# at 1 MHz, 4.5 ns and 4.25 ns through stage 2, and the charge capacitances
# go t / ln(1 + |v| go / amp) from d2's levels before the drive's ramps
# (-0.3 V and +0.1 V), 8.5 ns and 3.5 ns to balance from the ramps'
# midpoints, and the signal at 20 mV, 24.92 uA tanh(0.1605) = 3.966 uA
expect model_clean [run model_params [copy model_clean] 64] {
    gm_us {200 0.001} go_us {10 0.0001} itail_ua {24.92 0.0001} iu_na {40 0.0001}
    cd2_low_ff {150.9009 0.001} cd2_high_ff {155.6546 0.001} vlow_mv {-300 0.001} vhigh_mv {250 0.001}
    offset_mv {0.8 0.0001} trip_mv {1 0.0001} gm_lag_ns {3.1831 0.0001}
    stage_rise_ns {4.5 0.0001} stage_fall_ns {4.25 0.0001} vfl_mv {450 0.001}
}
parameter_file model_clean_file model_clean {
    gm {2e-4 1e-9} go {1e-5 1e-10} itail {2.492e-5 1e-10} cd2_low {1.509009e-13 1e-18} cd2_high {1.556546e-13 1e-18}
    vlow {-0.3 1e-6} vhigh {0.25 1e-6} iu {4e-8 1e-12} offset {8e-4 1e-8} gm_lag {3.1831 1e-4}
    delay_rise {4.5 1e-4} delay_fall {4.25 1e-4} vfl {0.45 1e-6}
}

# the code sets the offset: at code 0 the trim current of -127 units
# balances the pair, 124.6 mV atanh(0.2039) = 25.76 mV from the trip
expect model_code_0 [run model_params [copy model_clean] 0] {
    offset_mv {26.7609 0.001} trip_mv {1 0.0001} cd2_low_ff {150.9009 0.001}
}

# twice the impedance halves gm, go, the signal and with them the capacitances
expect model_doubled [run model_params [copy model_doubled] 64] {
    gm_us {100 0.001} go_us {5 0.0001} cd2_low_ff {75.8204 0.001} cd2_high_ff {78.2743 0.001}
    offset_mv {-2.4 0.0001} gm_lag_ns {3.1831 0.0001} trip_mv {-2 0.0001} vfl_mv {412 0.001}
}

# swapped signs and edges
expect_failure model_swapped_gain [run model_params [copy model_swapped_gain] 64] "swapped sign"
expect_failure model_swapped_levels [run model_params [copy model_swapped_levels] 64] "swapped sign"
expect_failure model_lead [run model_params [copy model_lead] 64] "outside -29 to 0 deg"
expect_failure model_swapped_edge [run model_params [copy model_swapped_edge] 64] "swapped edge"
expect_failure model_one_edge [run model_params [copy model_one_edge] 64] "expected a rise and then a fall"
expect_failure model_stuck [run model_params [copy model_stuck] 64] "does not cross"
expect_failure model_tail [run model_params [copy model_tail] 64] "does not exceed"
expect_failure model_floor_high [run model_params [copy model_floor_high] 64] "floor 710.0 mV lies outside"

# bad input
expect_failure model_missing [run model_params [copy delay_clean] 64] "blocks.txt: file not found"
expect_failure model_no_stage2 [run model_params [copy model_no_stage2] 64] "stage2.txt: file not found"
expect_failure model_empty [run model_params [copy model_empty] 64] "empty"
expect_failure model_missing_point [run model_params [copy model_missing_point] 64] "missing current at two frequencies"
expect_failure model_no_floor [run model_params [copy model_no_floor] 64] "missing floor"
expect_failure model_twice [run model_params [copy model_twice] 64] "load appears twice"
expect_failure model_garbled [run model_params [copy model_garbled] 64] "not a number"
expect_failure model_unknown [run model_params [copy model_unknown] 64] "unknown line: gain 20"
expect_failure model_short_line [run model_params [copy model_short_line] 64] "3 fields, expected 4"
expect_failure model_frequencies [run model_params [copy model_frequencies] 64] "responses are at"
expect_failure model_no_dir [run model_params [copy model_clean] 64 {SIGNOFF_DIR {}}] SIGNOFF_DIR
expect_failure model_no_vdd [run model_params [copy model_clean] 64 {SIGNOFF_VDD {}}] SIGNOFF_VDD
expect_failure model_arguments [run model_params [copy model_clean] {}] usage
expect_failure model_code [run model_params [copy model_clean] 128] "not one of 0 to 127"
expect_failure model_early [run model_params [copy model_early] 64] "before the drive steps"
expect_failure model_one_drive [run model_params [copy model_one_drive] 64] "the drive steps 1 times"

exit [expr {$failures > 0}]
