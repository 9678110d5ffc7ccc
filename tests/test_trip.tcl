source [file join [file dirname [file normalize [info script]]] harness.tcl]

# clean ramp with its input moved by offset volts
proc shifted {from to offset} {
    set chan [open $from r]
    set lines [split [string trimright [read $chan]] \n]
    close $chan
    set chan [open $to w]
    puts $chan [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        lassign $line time input output
        puts $chan [format " % .8e % .8e % .8e" $time [expr {$input + $offset}] $output]
    }
    close $chan
}

# known answers
set clean [file join $cases trip_clean]
expect trip_clean [run trip $clean offset] {trip_mv {1.25 0.01} offset_mv {1.25 0.01} temp_offset_mv {0.75 0.01}}
expect trip_ngspice [run trip [file join $cases trip_ngspice] offset] {trip_mv {1.30 0.02} offset_mv {1.30 0.02} temp_offset_mv {0.70 0.02}}
expect trip_columns [run trip $clean {offset v(vdiff) v(out)}] {trip_mv {1.25 0.01} temp_offset_mv {0.75 0.01}}

# output on one side of the window, either way
expect trip_stuck_high [run trip [file join $cases trip_stuck_high] offset] {trip_mv {-1000 0.01} offset_mv {1000 0.01}}
expect trip_stuck_high_throughout [run trip [file join $cases trip_stuck_high_throughout] offset] {trip_mv {-1000 0.01} offset_mv {1000 0.01}}
expect trip_stuck_low [run trip [file join $cases trip_stuck_low] offset] {trip_mv {1000 0.01} offset_mv {1000 0.01}}

# shift, worst first and worst last
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flutail_test_trip_[pid]]
foreach {name low high} {first 0.5e-3 -0.2e-3 last -0.2e-3 0.5e-3} {
    set dir [file join $scratch $name]
    file mkdir $dir
    file copy -force [file join $clean trip_0.8.txt] $dir
    shifted [file join $clean trip_0.8.txt] [file join $dir trip_0.65.txt] $low
    shifted [file join $clean trip_0.8.txt] [file join $dir trip_0.9.txt] $high
    expect trip_shift_worst_$name [run trip $dir shift] [dict create \
        trip_0p8_mv {1.25 0.01} \
        trip_0p65_mv [list [expr {1.25 + $low * 1e3}] 0.01] \
        trip_0p9_mv [list [expr {1.25 + $high * 1e3}] 0.01] \
        shift_mv {0.5 0.01}]
}

# the far temperature is the cal bench's alone
set dir [file join $scratch far_missing]
file mkdir $dir
file copy -force [file join $clean trip_0.8.txt] $dir
set far_missing [run trip $dir offset]
file delete -force $scratch

# bad input
expect_failure trip_shift_missing [run trip $clean shift] "trip_0.65.txt: file not found"
expect_failure trip_empty [run trip [file join $cases trip_empty] offset] "empty"
expect_failure trip_garbled [run trip [file join $cases trip_garbled] offset] "not a number"
expect_failure trip_far_missing $far_missing "trip_0.8_far.txt: file not found"
expect_failure trip_far_garbled [run trip [file join $cases trip_far_garbled] offset] {trip_0\.8_far\.txt line 5: "1\.2O0+e\+00" is not a number}
expect_failure trip_short [run trip [file join $cases trip_short] offset] "fields"
expect_failure trip_no_vdd [run trip $clean offset {SIGNOFF_VDD {}}] SIGNOFF_VDD
expect_failure trip_no_dir [run trip $clean offset {SIGNOFF_DIR {}}] SIGNOFF_DIR
expect_failure trip_bad_mode [run trip $clean drift] "unknown mode"

exit [expr {$failures > 0}]
