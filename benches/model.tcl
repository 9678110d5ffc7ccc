set here [file dirname [file normalize [info script]]]
source [file join $here delay.tcl]
source [file join $here model_params.tcl]

namespace eval model {
    variable root [file dirname $::here]

    # ngspice reports these and still exits 0
    variable failures {^\s*(error|fatal)\M|\merror:|timestep too small|simulation\(s\) aborted|no such (vector|command)|undefined parameter|unable to open|failed!|=\s*failed\s*$|is not a valid|too (few|many) parameters}
}

# a deck of the project with the corner's header, the cells and its parameters
proc model::deck {name parameters} {
    variable root
    set dir [file normalize [table::folder]]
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

proc model::ngspice {name {parameters {}}} {
    variable failures
    set dir [file normalize [table::folder]]
    set deck [deck $name $parameters]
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

proc model::icarus {parameter_file trip supply} {
    variable root
    set dir [table::folder]
    set binary [file join $dir model_tb.vvp]
    set table [file join $dir model.txt]
    set log [file join $dir model_tb.log]
    file delete $table
    if {[catch {exec iverilog -g2012 -o $binary [file join $root benches model_tb.sv] \
            [file join $root model flutail_model.sv] >$log 2>@1} message]} {
        error "iverilog failed: $message (see $log)"
    }
    set status [catch {exec vvp -n $binary +flutail_params=$parameter_file +trip=$trip +supply=$supply \
            +table=$table >>$log 2>@1} message]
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

# each edge's delay, the worse edge of each, and the larger error of the two edges
proc model::compare {model transistors} {
    set lines {}
    set error 0.0
    foreach edge {rise fall} {
        set ours [expr {double([dict get $model $edge])}]
        set theirs [expr {double([dict get $transistors $edge])}]
        if {$theirs <= 0} {
            error "transistor delay of the $edge edge is [format %.4f $theirs] ns"
        }
        lappend lines [format "delay_%s_ns = %.4f" $edge $ours] [format "tran_delay_%s_ns = %.4f" $edge $theirs]
        set error [expr {max($error, abs($ours - $theirs) / $theirs * 100)}]
    }
    lappend lines [format "delay_ns = %.4f" [expr {max([dict get $model rise], [dict get $model fall])}]]
    lappend lines [format "tran_delay_ns = %.4f" [expr {max([dict get $transistors rise], [dict get $transistors fall])}]]
    lappend lines [format "delay_err_pct = %.4f" $error]
    return $lines
}

proc model::main {arguments} {
    if {[llength $arguments] != 0} {
        error "usage: tclsh benches/model.tcl"
    }
    set dir [table::folder]
    set supply [table::supply]

    # block runs and the parameter file
    ngspice model_blocks
    set blocks [file join $dir blocks.txt]
    set parameters [model_params::first_stage [model_params::read_blocks $blocks] $blocks]
    set trip [dict get $parameters trip]
    ngspice model_stage2 [list trip $trip amp [dict get $parameters signal]]
    set delays [model_params::stage_delays [file join $dir stage2.txt] [dict get $parameters balance] $supply]
    dict set parameters delay_rise [dict get $delays rise]
    dict set parameters delay_fall [dict get $delays fall]
    set parameter_file [file join $dir flutail_params.txt]
    model_params::write $parameter_file $parameters

    # the same step on the model and on the transistors
    set model [edges [icarus $parameter_file $trip $supply] $supply]
    ngspice model_step [list trip $trip]
    set transistors [edges [file join $dir step.txt] $supply]

    return [list {*}[model_params::figures $parameters] {*}[compare $model $transistors]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    table::run model model::main
}
