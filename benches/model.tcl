set here [file dirname [file normalize [info script]]]
source [file join $here delay.tcl]
source [file join $here model_params.tcl]

namespace eval model {
    variable root [file dirname $::here]

    # the delay row's conditions, and the one where model_delay is judged
    variable common_modes {0.65 0.8 0.9}
    variable codes {0 64 127}
    variable main_point {0.8 64}

    # ngspice reports these and still exits 0
    variable failures {^\s*(error|fatal)\M|\merror:|timestep too small|simulation\(s\) aborted|no such (vector|command)|undefined parameter|unable to open|failed!|=\s*failed\s*$|is not a valid|too (few|many) parameters}
}

# a deck of the project with the corner's header, the cells and its parameters
proc model::deck {name dir parameters} {
    variable root
    set text [table::text [file join $root benches $name.cir]]
    set text [string map [list \
        {$SIGNOFF_HEADER} [table::setting SIGNOFF_HEADER] \
        {$SIGNOFF_NETLIST} [table::setting SIGNOFF_NETLIST] \
        {$ROOT} $root] $text]
    if {[dict size $parameters]} {
        set lines [split $text \n]
        set params [join [lmap {key value} $parameters {format "%s=%.9g" $key $value}] " "]
        set text [join [linsert $lines 1 ".param $params"] \n]
    }
    set path [file join $dir $name.cir]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

proc model::ngspice {name dir {parameters {}}} {
    variable failures
    set dir [file normalize $dir]
    set deck [deck $name $dir $parameters]
    set log [file join $dir $name.log]
    set start [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >$log 2>@1} message]
    cd $start
    set text [expr {[file exists $log] ? [table::text $log] : ""}]
    set found [lsearch -all -inline -regexp -nocase [split $text \n] $failures]
    if {[llength $found]} {
        error "ngspice on $name.cir: [string trim [lindex $found 0]] (see $log)"
    }
    if {$status} {
        error "ngspice on $name.cir failed: $message (see $log)"
    }
}

proc model::compile {} {
    variable root
    set dir [table::folder]
    set binary [file join $dir model_tb.vvp]
    set log [file join $dir model_tb.log]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root benches model_tb.sv] \
            [file join $root model flutail_model.sv] >$log 2>@1} message]} {
        error "iverilog failed: $message (see $log)"
    }
    return $binary
}

# the model stepped about its own trip point at a code and common mode
proc model::icarus {binary dir parameter_file code common_mode supply} {
    set table [file join $dir model.txt]
    set log [file join $dir model_tb.log]
    file delete $table
    set status [catch {exec vvp -n $binary +flutail_params=$parameter_file +code=$code +vcm=$common_mode \
            +supply=$supply +table=$table >$log 2>@1} message]
    set text [table::text $log]
    if {[regexp -nocase -line {^.*(fatal|error).*$} $text line]} {
        error "the model's run failed: [string trim $line] (see $log)"
    }
    if {$status} {
        error "vvp failed: $message (see $log)"
    }
    return $table
}

proc model::edges {path supply} {
    set result [dict create]
    foreach pair [delay::delays $path $supply] {
        lassign $pair edge seconds
        if {[dict exists $result $edge]} {
            error "$path: more than one [expr {$edge eq "rise" ? "rising" : "falling"}] step"
        }
        dict set result $edge [expr {$seconds * 1e9}]
    }
    foreach edge {rise fall} {
        if {![dict exists $result $edge]} {
            error "$path: no [expr {$edge eq "rise" ? "rising" : "falling"}] step"
        }
    }
    return $result
}

# each edge's delay, the worse edge of each, and the larger error of the
# two edges, under names that end in the suffix
proc model::compare {model transistors {suffix ""}} {
    set lines {}
    set error 0.0
    foreach edge {rise fall} {
        set ours [expr {double([dict get $model $edge])}]
        set theirs [expr {double([dict get $transistors $edge])}]
        if {$theirs <= 0} {
            error "transistor delay of the $edge edge is [format %.4f $theirs] ns"
        }
        lappend lines [format "delay_%s_ns%s = %.4f" $edge $suffix $ours] [format "tran_delay_%s_ns%s = %.4f" $edge $suffix $theirs]
        set error [expr {max($error, abs($ours - $theirs) / $theirs * 100)}]
    }
    lappend lines [format "delay_ns%s = %.4f" $suffix [expr {max([dict get $model rise], [dict get $model fall])}]]
    lappend lines [format "tran_delay_ns%s = %.4f" $suffix [expr {max([dict get $transistors rise], [dict get $transistors fall])}]]
    lappend lines [format "delay_err_pct%s = %.4f" $suffix $error]
    return $lines
}

# the largest of the errors that compare printed
proc model::worst {lines} {
    set worst ""
    foreach line $lines {
        if {[regexp {^delay_err_pct\S* = (\S+)$} $line -> value] && ($worst eq "" || $value > $worst)} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no delay error to judge"
    }
    return [format "delay_err_worst_pct = %.4f" $worst]
}

proc model::suffix {common_mode code} {
    return "_[string map {. p} $common_mode]_$code"
}

# each operating point's runs in a folder of its own
proc model::point_folder {dir common_mode code} {
    return [file join $dir [string range [suffix $common_mode $code] 1 end]]
}

# at the main point alone, every parameter takes that point's value; over
# the grid, each point's parameters are its own
proc model::main {arguments} {
    variable common_modes
    variable codes
    variable main_point
    if {$arguments eq "point"} {
        set points [list $main_point]
    } elseif {$arguments eq "grid"} {
        set points [concat {*}[lmap common_mode $common_modes {
            lmap code $codes {list $common_mode $code}
        }]]
    } else {
        error "usage: tclsh benches/model.tcl point|grid"
    }
    set dir [table::folder]
    set supply [table::supply]

    # block runs and the transistor step at each operating point
    set grid [dict create]
    foreach key $points {
        lassign $key common_mode code
        set point [point_folder $dir $common_mode $code]
        file mkdir $point
        set at [list vcm $common_mode code $code]
        ngspice model_blocks $point $at
        set blocks [file join $point blocks.txt]
        set first [model_params::first_stage [model_params::read_blocks $blocks] $blocks $code]
        set trip [dict get $first trip]
        ngspice model_stage2 $point [list {*}$at trip $trip amp [dict get $first signal]]
        ngspice model_step $point [list {*}$at trip $trip]
        dict set grid $key [model_params::point $point $code $supply]
    }
    set parameters [dict get $grid $main_point]
    set parameter_file [file join $dir flutail_params.txt]
    if {$arguments eq "point"} {
        model_params::write $parameter_file $parameters
        set lines [model_params::figures $parameters]
    } else {
        model_params::write $parameter_file $parameters $grid
        set lines [model_params::figures $parameters $grid]
    }

    # the same step on the model, about its own trip point
    set binary [compile]
    set compared {}
    foreach key $points {
        lassign $key common_mode code
        set point [point_folder $dir $common_mode $code]
        set model [edges [icarus $binary $point $parameter_file $code $common_mode $supply] $supply]
        set transistors [edges [file join $point step.txt] $supply]
        if {$arguments eq "point"} {
            return [list {*}$lines {*}[compare $model $transistors]]
        }
        lappend compared {*}[compare $model $transistors [suffix $common_mode $code]]
    }
    return [list {*}$lines {*}$compared [worst $compared]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    table::run model model::main
}
