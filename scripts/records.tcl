set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches model_params.tcl]
source [file join $here records_corners.tcl]

namespace eval records {
    variable root [file dirname $::here]
    variable cases 1000
    variable seed 7
    variable corners {tt ss_cold ff_hot}
    variable units 127

    # the search takes 5.33 us, so the model steps at 0.5 ns here and the
    # codes at tt are checked against its usual 0.1 ns
    variable step_ns 0.5
    variable check_step_ns 0.1

    variable bin_mv 0.05

    # drift: the code found at one temperature, the trip point read at another.
    # The rule's tail of 0.1 % is judged on a wider draw, where 99.9 % leaves
    # ten parts rather than one, with the codes of the search on the trip points.
    variable processes {ss tt ff}
    variable share 0.999
    variable wide_cases 10000
    variable wide_seed 11
}

# the pre-trim offsets of the trim bench's mismatch samples, in mV
proc records::pretrim {path} {
    set values {}
    foreach {line_number line} [table::lines $path] {
        set fields [split $line ,]
        if {[lindex $fields 0] ne "offset_pretrim"} {
            continue
        }
        if {[llength $fields] < 3} {
            error "$path line $line_number: [llength $fields] fields: $line"
        }
        lappend values [table::number [lindex $fields 2] "$path line $line_number"]
    }
    if {[llength $values] < 2} {
        error "$path: [llength $values] values of offset_pretrim, too few for a sigma"
    }
    return $values
}

# the samples are magnitudes of a spread about zero, so their root mean square is the sigma
proc records::sigma {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

proc records::draw {count sigma seed} {
    expr {srand($seed)}
    set offsets {}
    while {[llength $offsets] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * acos(-1) * rand()}]
        lappend offsets [expr {$sigma * $radius * cos($angle)}] [expr {$sigma * $radius * sin($angle)}]
    }
    return [lrange $offsets 0 $count-1]
}

# the part's parameters of a model parameter file; the search needs none of
# the operating point's, whose lines are read only for their numbers
proc records::parameters {path} {
    set found [dict create]
    foreach {line_number line} [table::lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set where "$path line $line_number"
        if {[llength $fields] == 2 && $name in [concat $model_params::part_names $model_params::point_names]} {
            dict set found $name [table::number [lindex $fields 1] $where]
        } elseif {[llength $fields] == 4 && $name in $model_params::point_names} {
            foreach field [lrange $fields 1 end] {
                table::number $field $where
            }
        } else {
            error "$where: unreadable: $line"
        }
    }
    foreach name {gm itail iu offset} {
        if {![dict exists $found $name]} {
            error "$path: no $name"
        }
    }
    return $found
}

# trip point of the model at a code, with the offset that was drawn, in V
proc records::trip {parameters offset code} {
    variable units
    set share [expr {(2.0 * $code - $units) * [dict get $parameters iu] / [dict get $parameters itail]}]
    if {abs($share) >= 1} {
        error "code $code draws more trim current than the tail carries"
    }
    return [expr {$offset + [dict get $parameters itail] / [dict get $parameters gm] * 0.5 * log((1 + $share) / (1 - $share))}]
}

# the code that the search ends on, decided on the model's trip points,
# for the temperatures between the ends where the logic is not run
proc records::search {parameters offset} {
    set code 0
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[trip $parameters $offset $trial] < 0} {
            set code $trial
        }
    }
    return $code
}

# least-squares slope of y on x
proc records::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "[llength $xs] and [llength $ys] values, too few or unequal for a slope"
    }
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
    }
    if {$sxx == 0} {
        error "all $count values of x are equal, no slope"
    }
    return [expr {$sxy / $sxx}]
}

# counts maps {process t_cal t_read} to {over_1mv over_2mv}; the largest
# temperature change below which every move keeps the share of parts within
# the limit, and the first change that breaks it, or "none"
proc records::rule {counts limit cases share} {
    if {![dict size $counts]} {
        error "no temperature moves to judge"
    }
    set index [dict get {1 0 2 1} $limit]
    set allowed [expr {int(floor($cases * (1.0 - $share) + 1e-9))}]
    set worst [dict create]
    dict for {key pair} $counts {
        lassign $key - t_cal t_read
        set change [expr {abs($t_read - $t_cal)}]
        if {$change == 0} {
            error "a move from $t_cal C to $t_read C"
        }
        set count [lindex $pair $index]
        if {![dict exists $worst $change] || $count > [dict get $worst $change]} {
            dict set worst $change $count
        }
    }
    set held 0
    set broken none
    foreach change [lsort -real [dict keys $worst]] {
        if {[dict get $worst $change] > $allowed} {
            set broken $change
            break
        }
        set held $change
    }
    return [list $held $broken]
}

# codes that the logic finds on the model, one calibration for each offset in V
proc records::calibrate {dir parameter_file offsets step} {
    variable root
    file mkdir $dir
    set source [file join $dir offsets.txt]
    set sink [file join $dir codes.txt]
    set log [file join $dir records_tb.log]
    set binary [file join $dir records_tb.vvp]
    set chan [open $source w]
    foreach offset $offsets {
        puts $chan [format %.9e $offset]
    }
    close $chan
    file delete $sink
    if {[catch {exec iverilog -g2012 -Precords_tb.step_ns=$step -o $binary \
            [file join $root benches records_tb.sv] [file join $root model flutail.sv] \
            [file join $root model flutail_model.sv] [file join $root rtl flutail_ctrl.sv] >$log 2>@1} message]} {
        error "iverilog failed: $message (see $log)"
    }
    set arguments [list +offsets=$source +codes=$sink]
    if {$parameter_file ne ""} {
        lappend arguments +flutail_params=$parameter_file
    }
    set status [catch {exec vvp -n $binary {*}$arguments >>$log 2>@1} message]
    set text [table::text $log]
    if {[regexp -nocase -line {^.*(fatal|error).*$} $text line]} {
        error "the calibration run failed: [string trim $line] (see $log)"
    }
    if {$status} {
        error "vvp failed: $message (see $log)"
    }
    set codes {}
    foreach line [split [string trim [table::text $sink]] \n] {
        lassign $line - code
        lappend codes $code
    }
    if {[llength $codes] != [llength $offsets]} {
        error "$sink: [llength $codes] codes for [llength $offsets] offsets"
    }
    return $codes
}

# the residual of largest magnitude, with its sign, and the counts past 1 mV and 2 mV
proc records::summary {residuals} {
    set worst 0.0
    set over_1mv 0
    set over_2mv 0
    foreach residual $residuals {
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
        incr over_1mv [expr {abs($residual) > 1.0}]
        incr over_2mv [expr {abs($residual) > 2.0}]
    }
    return [dict create worst $worst over_1mv $over_1mv over_2mv $over_2mv]
}

# counts in bins of a width, keyed by the bin's lower edge
proc records::histogram {values width} {
    set counts [dict create]
    foreach value $values {
        set edge [format %g [expr {floor($value / $width + 1e-9) * $width}]]
        dict incr counts $edge
    }
    return [lsort -stride 2 -index 0 -real $counts]
}

# each process over its temperatures: the search is decided on the trip
# points, the logic calibrates at both ends when asked, and every code is
# read at every other temperature of the same process
proc records::drift {folder offsets name logic} {
    variable processes
    variable share
    variable step_ns
    set cases [llength $offsets]
    set lines [list [format "drift over %d offsets (%s), codes of the %s" $cases $name \
        [expr {$logic ? "logic at both ends and of the search between them" : "search at every temperature"}]]]
    set rows {}
    set counts [dict create]
    foreach process $processes {
        set corners [records_corners::corners $process]
        set temperatures $records_corners::temperatures
        set ends [list [lindex $corners 0] [lindex $corners end]]
        foreach corner $corners temperature $temperatures {
            set parameters($temperature) [parameters [file join $folder model spec model_range $corner flutail_params.txt]]
            set pretrim($temperature) [lmap offset $offsets {
                expr {$offset + [dict get $parameters($temperature) offset]}
            }]
            set codes($temperature) [lmap offset $pretrim($temperature) {search $parameters($temperature) $offset}]
            if {$logic && $corner in $ends} {
                set found [calibrate [file join $folder drift $corner] \
                    [file join $folder model spec model_range $corner flutail_params.txt] $pretrim($temperature) $step_ns]
                set differ 0
                foreach code $codes($temperature) other $found {
                    incr differ [expr {$code != $other}]
                }
                lappend lines "$corner: $differ of $cases codes of the logic differ from the search on the trip points"
                set codes($temperature) $found
            }
        }
        foreach t_cal $temperatures {
            foreach t_read $temperatures {
                if {$t_cal == $t_read} {
                    continue
                }
                set after [lmap offset $offsets code $codes($t_cal) {
                    expr {[trip $parameters($t_read) [expr {$offset + [dict get $parameters($t_read) offset]}] $code] * 1e3}
                }]
                set summary [summary $after]
                dict set counts [list $process $t_cal $t_read] \
                    [list [dict get $summary over_1mv] [dict get $summary over_2mv]]
                set end_move [expr {$t_cal in [list [lindex $temperatures 0] [lindex $temperatures end]]
                    && $t_read in [list [lindex $temperatures 0] [lindex $temperatures end]]}]
                if {$end_move} {
                    set before [lmap offset $pretrim($t_cal) {expr {$offset * 1e3}}]
                    lappend lines [format "%s %d C to %d C: worst %.4f mV, %.1f %% over 1 mV, %.1f %% over 2 mV, share of the pre-trim offset %.4f" \
                        $process $t_cal $t_read [dict get $summary worst] \
                        [expr {100.0 * [dict get $summary over_1mv] / $cases}] \
                        [expr {100.0 * [dict get $summary over_2mv] / $cases}] [slope $before $after]]
                    foreach offset $before code $codes($t_cal) value $after {
                        lappend rows [format "%s,%d,%d,%.4f,%d,%.4f" $process $t_cal $t_read $offset $code $value]
                    }
                }
            }
        }
        array unset parameters
        array unset pretrim
        array unset codes
    }

    # the largest change on the grid after which each limit holds
    foreach limit {2 1} {
        lassign [rule $counts $limit $cases $share] held broken
        lappend lines [format "rule %d mV: every move of up to %s C keeps %.1f %% of parts within it, %s" \
            $limit $held [expr {100 * $share}] \
            [expr {$broken eq "none" ? "and no move of the grid breaks it" : "first break at $broken C"}]]
    }
    set changes [lsort -real -unique [lmap key [dict keys $counts] {expr {abs([lindex $key 2] - [lindex $key 1])}}]]
    lappend lines "parts over 1 mV and over 2 mV of $cases, most of any move of each size, at [join $processes {, }]"
    foreach change $changes {
        set line "  $change C:"
        foreach process $processes {
            set worst {0 0}
            dict for {key pair} $counts {
                lassign $key moved t_cal t_read
                if {$moved eq $process && abs($t_read - $t_cal) == $change} {
                    set worst [list [expr {max([lindex $worst 0], [lindex $pair 0])}] \
                        [expr {max([lindex $worst 1], [lindex $pair 1])}]]
                }
            }
            append line " [join $worst /]"
        }
        lappend lines $line
    }

    set chan [open [file join $folder drift_$name.csv] w]
    puts $chan "process,t_cal,t_read,pretrim_mv,code,offset_mv"
    puts $chan [join $rows \n]
    close $chan
    return $lines
}

proc records::main {arguments} {
    variable cases
    variable seed
    variable wide_cases
    variable wide_seed
    variable corners
    variable step_ns
    variable check_step_ns
    variable bin_mv
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/records.tcl FOLDER (with the trim and model runs in FOLDER/trim and FOLDER/model)"
    }
    set folder [lindex $arguments 0]
    set samples [pretrim [file join $folder trim spec values.csv]]
    set sigma_mv [sigma $samples]
    set offsets [draw $cases [expr {$sigma_mv * 1e-3}] $seed]

    set rows {}
    set lines [list [format "pretrim samples = %d, from %.3f mV to %.3f mV, sigma = %.4f mV" \
        [llength $samples] [tcl::mathfunc::min {*}$samples] [tcl::mathfunc::max {*}$samples] $sigma_mv]]
    set all_codes [dict create]
    set all_residuals [dict create]
    foreach corner $corners {
        set parameter_file [file join $folder model spec model_range $corner flutail_params.txt]
        set parameters [parameters $parameter_file]
        set codes [calibrate [file join $folder calibration $corner] $parameter_file $offsets $step_ns]
        if {$corner eq [lindex $corners 0]} {
            set check [calibrate [file join $folder calibration ${corner}_check] $parameter_file $offsets $check_step_ns]
            set differ 0
            foreach code $codes other $check {
                incr differ [expr {$code != $other}]
            }
            lappend lines "$corner: $differ of $cases codes differ between steps of $step_ns ns and $check_step_ns ns"
        }
        set residuals {}
        foreach offset $offsets code $codes {
            set residual [expr {[trip $parameters $offset $code] * 1e3}]
            lappend residuals $residual
            lappend rows [format "%s,%.4f,%d,%.4f" $corner [expr {$offset * 1e3}] $code $residual]
        }
        dict set all_codes $corner $codes
        dict set all_residuals $corner $residuals
        set summary [summary $residuals]
        lappend lines [format "%s: worst residual %.4f mV, %d over 1 mV, %d over 2 mV, codes %d to %d" $corner \
            [dict get $summary worst] [dict get $summary over_1mv] [dict get $summary over_2mv] \
            [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]]
    }

    lappend lines {*}[drift $folder $offsets records 1]
    lappend lines {*}[drift $folder [draw $wide_cases [expr {$sigma_mv * 1e-3}] $wide_seed] wide 0]

    # raw data for the datasheet's plots
    set chan [open [file join $folder calibration.csv] w]
    puts $chan "corner,offset_mv,code,residual_mv"
    puts $chan [join $rows \n]
    close $chan

    # histograms, one column for each corner
    foreach {title values width} [list "residual_mv" $all_residuals $bin_mv "code" $all_codes 1] {
        set tables {}
        set edges {}
        foreach corner $corners {
            set table [histogram [dict get $values $corner] $width]
            dict set tables $corner $table
            lappend edges {*}[dict keys $table]
        }
        lappend lines "$title histogram, lower edge of each bin and its counts at [join $corners {, }]"
        foreach edge [lsort -real -unique $edges] {
            set counts [lmap corner $corners {
                expr {[dict exists [dict get $tables $corner] $edge] ? [dict get $tables $corner $edge] : 0}
            }]
            lappend lines "  $edge [join $counts { }]"
        }
    }
    return $lines
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {records::main $::argv} lines]} {
        puts stderr "records: $lines"
        exit 1
    }
    puts [join $lines \n]
}
