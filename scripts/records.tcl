set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches table.tcl]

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
    variable names {gm go itail cd2_low cd2_high vlow vhigh iu offset gm_lag delay_rise delay_fall vfl}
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

proc records::parameters {path} {
    variable names
    set found [dict create]
    foreach {line_number line} [table::lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || [lindex $fields 0] ni $names} {
            error "$path line $line_number: unreadable: $line"
        }
        dict set found [lindex $fields 0] [table::number [lindex $fields 1] "$path line $line_number"]
    }
    foreach name {gm itail iu} {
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

proc records::main {arguments} {
    variable cases
    variable seed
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
        set parameter_file [file join $folder model spec model $corner flutail_params.txt]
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
