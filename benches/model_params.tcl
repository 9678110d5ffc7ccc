source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval model_params {
    variable units 127

    # input overdrive of the delay step
    variable overdrive 0.02

    # the lag is read from one phase, so the phase must stay where a
    # single pole still describes it
    variable largest_phase 0.5

    variable scalars {trip balance level_low level_high load dac floor}

    # the floor must stay below the low end of the specified common mode
    variable common_mode_low 0.65

    # the model's parameters: one value for the part, or one at each point
    # of its grid of input common mode and code
    variable part_names {gm itail iu offset vfl}
    variable point_names {go cd2_low cd2_high vlow vhigh gm_lag delay_rise delay_fall}
}

proc model_params::read_blocks {path} {
    variable scalars
    set raw [dict create]
    foreach {line_number line} [table::lines $path #] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        set where "$path line $line_number"
        if {$kind in $scalars} {
            set key $kind
            set count 2
        } elseif {$kind in {input current}} {
            set key $kind
            set count 4
        } else {
            error "$where: unknown line: $line"
        }
        if {[llength $fields] != $count} {
            error "$where: [llength $fields] fields, expected $count: $line"
        }
        set values [lmap field [lrange $fields 1 end] {
            table::number $field $where
        }]
        if {$kind in {input current}} {
            if {[dict exists $raw $key] && [lindex $values 0] in [lmap point [dict get $raw $key] {lindex $point 0}]} {
                error "$where: $kind at [lindex $fields 1] Hz appears twice"
            }
            dict lappend raw $key $values
            continue
        }
        if {[dict exists $raw $key]} {
            error "$where: [join $key { }] appears twice"
        }
        dict set raw $key $values
    }

    # completeness
    set missing {}
    foreach name $scalars {
        if {![dict exists $raw $name]} {
            lappend missing $name
        }
    }
    foreach kind {input current} {
        if {![dict exists $raw $kind] || [llength [dict get $raw $kind]] != 2} {
            lappend missing "$kind at two frequencies"
        }
    }
    if {[llength $missing]} {
        error "$path: missing [join $missing {, }]"
    }
    return $raw
}

# the response of d2 to the input or to a current, at the low or the high frequency
proc model_params::response {raw kind which} {
    set points [lsort -real -index 0 [dict get $raw $kind]]
    return [lindex $points [expr {$which eq "low" ? 0 : 1}]]
}

proc model_params::first_stage {raw path code} {
    variable units
    variable overdrive
    variable largest_phase
    variable common_mode_low
    foreach name {trip balance level_low level_high load dac floor} {
        set $name [lindex [dict get $raw $name] 0]
    }

    # transconductance as the ratio of the two responses of d2
    set gain {}
    foreach which {low high} {
        lassign [response $raw input $which] frequency input_re input_im
        lassign [response $raw current $which] other current_re current_im
        if {$other != $frequency} {
            error "$path: the input and current responses are at [format %g $frequency] Hz and [format %g $other] Hz"
        }
        set size [expr {$current_re ** 2 + $current_im ** 2}]
        if {$size == 0} {
            error "$path: d2 does not respond to a current at [format %g $frequency] Hz"
        }
        set re [expr {($input_re * $current_re + $input_im * $current_im) / $size}]
        set im [expr {($input_im * $current_re - $input_re * $current_im) / $size}]
        dict set gain $which [list $frequency $re $im $current_re]
    }
    lassign [dict get $gain low] - gm - impedance
    if {$gm <= 0} {
        error "$path: d2 falls as the input rises (transconductance [format %.4g $gm] S), a swapped sign"
    }
    if {$impedance <= 0} {
        error "$path: d2 falls as current flows into it (impedance [format %.4g $impedance] Ohm)"
    }
    set go [expr {1.0 / $impedance}]

    # lag of the signal current from the phase at the high frequency
    lassign [dict get $gain high] frequency re im
    set phase [expr {-atan2($im, $re)}]
    if {$phase < 0 || $phase > $largest_phase} {
        error [format "%s: transconductance phase %.2f deg at %g Hz is outside %.0f to 0 deg" \
            $path [expr {-$phase * 180 / acos(-1)}] $frequency [expr {-$largest_phase * 180 / acos(-1)}]]
    }
    set lag [expr {$phase / (2 * acos(-1) * $frequency)}]

    # currents
    if {$dac <= 0} {
        error "$path: DAC current [format %.4g $dac] A is not positive"
    }
    set itail [expr {$load - $dac}]
    if {$itail <= 0} {
        error "$path: load current [format %.4g $load] A does not exceed the DAC current [format %.4g $dac] A"
    }
    set iu [expr {$dac / $units}]
    set share [expr {(2 * $code - $units) * $iu / $itail}]
    if {abs($share) >= 1} {
        error "$path: the trim current at code $code exceeds the tail current"
    }

    # levels
    set vlow [expr {$level_low - $balance}]
    set vhigh [expr {$level_high - $balance}]
    if {$vlow >= 0 || $vhigh <= 0} {
        error [format "%s: d2 is %.1f mV from balance at -20 mV and %.1f mV at +20 mV, a swapped sign" \
            $path [expr {$vlow * 1e3}] [expr {$vhigh * 1e3}]]
    }

    # common-mode floor
    if {$floor <= 0 || $floor >= $common_mode_low} {
        error [format "%s: floor %.1f mV lies outside 0 to %.0f mV" $path [expr {$floor * 1e3}] \
            [expr {$common_mode_low * 1e3}]]
    }

    # offset that puts the model's trip point of this code on the measured one
    set offset [expr {$trip - $itail / $gm * 0.5 * log((1 + $share) / (1 - $share))}]
    set signal [expr {$itail * tanh($gm * $overdrive / $itail)}]
    return [dict create gm $gm go $go itail $itail vlow $vlow vhigh $vhigh iu $iu offset $offset \
        gm_lag [expr {$lag * 1e9}] vfl $floor trip $trip balance $balance signal $signal]
}

proc model_params::crossings {times values level} {
    set found {}
    set last [expr {[llength $times] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set before [lindex $values $i]
        set after [lindex $values $i+1]
        if {$before < $level && $after >= $level} {
            lappend found [list rise [table::interpolate $times $values $i $level] $i]
        } elseif {$before >= $level && $after < $level} {
            lappend found [list fall [table::interpolate $times $values $i $level] $i]
        }
    }
    return $found
}

# d2 driven by a current step of amp either way from the input's trip
# point: the charge capacitance on each side of balance that brings the
# model's d2 from its level before the step to balance in the same time,
# C = go t / ln(1 + |v| go / amp), and stage 2 and the restorer from d2
# through balance to OUT through half the supply
proc model_params::stage {path balance go amp supply} {
    lassign [table::load $path {shape d2 out}] times shape d2 outputs
    if {$go <= 0 || $amp <= 0} {
        error [format "%s: output conductance %.4g S and drive %.4g A must be positive" $path $go $amp]
    }
    set drives [crossings $times $shape 0.0]
    set edges [crossings $times $d2 $balance]
    set outputs [crossings $times $outputs [expr {$supply / 2.0}]]
    if {[lmap edge $drives {lindex $edge 0}] ne {rise fall}} {
        error "$path: the drive steps [llength $drives] times ([join [lmap edge $drives {lindex $edge 0}] {, }]), expected a rise and then a fall"
    }
    if {[lmap edge $edges {lindex $edge 0}] ne {rise fall}} {
        error "$path: d2 crosses balance [llength $edges] times ([join [lmap edge $edges {lindex $edge 0}] {, }]), expected a rise and then a fall"
    }
    set result {}
    foreach drive $drives edge $edges next [lrange $edges 1 end] {
        lassign $drive direction stepped
        lassign $edge - start
        set stop [expr {$next eq "" ? Inf : [lindex $next 1]}]
        set what [expr {$direction eq "rise" ? "rising" : "falling"}]
        set side [expr {$direction eq "rise" ? "low" : "high"}]
        if {$start <= $stepped} {
            error "$path: d2 crosses balance [expr {$direction eq "rise" ? "upwards" : "downwards"}] before the drive steps"
        }

        # capacitance, from d2's level before the drive leaves its own
        set level [expr {[lindex $d2 [settled $shape [lindex $drive 2]]] - $balance}]
        dict set result cd2_$side [expr {$go * ($start - $stepped) / log(1 + abs($level) * $go / $amp)}]

        # stage 2 and restorer
        set within [lmap output $outputs {
            expr {[lindex $output 1] >= $start && [lindex $output 1] < $stop ? $output : [continue]}
        }]
        if {[llength $within] == 0} {
            error "$path: OUT does not cross half the supply after d2 [expr {$direction eq "rise" ? "rises" : "falls"}] through balance"
        }
        if {[lindex $within 0 0] ne $direction} {
            error "$path: OUT crosses half the supply the wrong way after d2 $what through balance, a swapped edge"
        }
        if {[lindex $within end 0] ne $direction} {
            error "$path: OUT crosses half the supply and returns after d2 $what through balance"
        }
        dict set result delay_$direction [expr {([lindex $within end 1] - $start) * 1e9}]
    }
    return $result
}

# the last sample before sample i at which a step's drive still sat at
# its level, within a thousandth of that level
proc model_params::settled {drive i} {
    while {$i > 0 && abs([lindex $drive $i] - [lindex $drive $i-1]) > 1e-3 * abs([lindex $drive $i-1])} {
        incr i -1
    }
    return $i
}

# every parameter of one operating point, from the block runs in its folder
proc model_params::point {dir code supply} {
    set blocks [file join $dir blocks.txt]
    set parameters [first_stage [read_blocks $blocks] $blocks $code]
    return [dict merge $parameters [stage [file join $dir stage2.txt] [dict get $parameters balance] \
        [dict get $parameters go] [dict get $parameters signal] $supply]]
}

# the part's parameters from one point, and grid maps each point
# {common_mode code} to its parameters; with no grid, every parameter
# takes that one point's value
proc model_params::write {path parameters {grid {}}} {
    variable part_names
    variable point_names
    set chan [open $path w]
    foreach name $part_names {
        puts $chan [format "%s %.6e" $name [dict get $parameters $name]]
    }
    foreach name $point_names {
        if {![dict size $grid]} {
            puts $chan [format "%s %.6e" $name [dict get $parameters $name]]
            continue
        }
        dict for {point values} $grid {
            lassign $point common_mode code
            puts $chan [format "%s %s %d %.6e" $name $common_mode $code [dict get $values $name]]
        }
    }
    close $chan
}

proc model_params::figures {parameters {grid {}}} {
    set lines {}
    foreach {name key scale} {
        gm_us gm 1e6  go_us go 1e6  itail_ua itail 1e6  iu_na iu 1e9
        cd2_low_ff cd2_low 1e15  cd2_high_ff cd2_high 1e15
        vlow_mv vlow 1e3  vhigh_mv vhigh 1e3  offset_mv offset 1e3  trip_mv trip 1e3
        gm_lag_ns gm_lag 1  stage_rise_ns delay_rise 1  stage_fall_ns delay_fall 1  vfl_mv vfl 1e3
    } {
        lappend lines [format "%s = %.4f" $name [expr {[dict get $parameters $key] * $scale}]]
        if {![dict size $grid] || $key ni $model_params::point_names} {
            continue
        }
        set values [lmap values [dict values $grid] {expr {[dict get $values $key] * $scale}}]
        lappend lines [format "%s_least = %.4f" $name [tcl::mathfunc::min {*}$values]]
        lappend lines [format "%s_largest = %.4f" $name [tcl::mathfunc::max {*}$values]]
    }
    return $lines
}

proc model_params::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/model_params.tcl code"
    }
    set code [lindex $arguments 0]
    if {![string is integer -strict $code] || $code < 0 || $code > $model_params::units} {
        error "code \"$code\" is not one of 0 to $model_params::units"
    }
    set dir [table::folder]
    set parameters [point $dir $code [table::supply]]
    write [file join $dir flutail_params.txt] $parameters
    return [figures $parameters]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    table::run model_params model_params::main
}
