source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # calibration cases and their plusargs. An offset is given in units of
    # iu/gm, half a trim step, or by the code at which the trim current
    # balances it. Offsets past the ends cannot be trimmed out, so only the
    # large inputs are decided after RDY there.
    variable cases {
        offset_minus_19  {+units=-19}
        offset_plus_19   {+units=19}
        offset_minus_14  {+units=-14}
        offset_plus_14   {+units=14}
        middle_low       {+balance=31.4}
        middle_high      {+balance=95.6}
        end_low          {+balance=0.2}
        end_high         {+balance=127.2}
        outside_low      {+balance=-1.5 +decisions=large}
        outside_high     {+balance=129 +decisions=large}
        enable_again     {+units=19 +scenario=enable}
        clock_stop       {+balance=85.6 +scenario=clock}
        floor            {+units=14 +scenario=floor}
    }

    # the kit's cell models as Icarus reads them
    variable cell_models {sg13g2_stdcell.v sg13g2_udp.v}

    # unknown samples that the reset bench lists before it only counts them
    variable listed 10
}

proc logic::require {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "missing file: $path"
    }
    return $path
}

proc logic::tool {name} {
    if {[auto_execok $name] eq ""} {
        error "missing tool: $name"
    }
    return $name
}

# a netlist older than its source would pass the bench for the old logic
proc logic::fresh {netlist source} {
    require $netlist
    require $source
    if {[file mtime $netlist] < [file mtime $source]} {
        error "$netlist is older than $source: run make logic"
    }
    return $netlist
}

proc logic::execute {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit [lindex $code 2]" : $message}]
        set tail ""
        if {[file readable $log]} {
            set chan [open $log r]
            set tail [join [lrange [split [string trim [read $chan]] \n] end-4 end] "\n    "]
            close $chan
        }
        error "[file tail [lindex $args 0]] failed ($status), see $log:\n    $tail"
    }
}

# check lines of the self-checking bench, closed by a count
proc logic::read_bench {path} {
    set lines {}
    set failures 0
    set checks ""
    foreach {line_number line} [table::lines $path] {
        if {$checks ne ""} {
            error "$path line $line_number: text after the closing line: $line"
        }
        if {[regexp {^(PASS|FAIL) [a-z0-9_]+: \S.*$} $line -> verdict]} {
            lappend lines $line
            if {$verdict eq "FAIL"} {
                incr failures
            }
        } elseif {![regexp {^done: ([0-9]+) checks$} $line -> checks]} {
            error "$path line $line_number: unparsed line: $line"
        }
    }
    if {$checks eq ""} {
        error "$path: no closing line, so the simulation stopped early"
    }
    if {$checks != [llength $lines]} {
        error "$path: closes on $checks checks after [llength $lines] check lines"
    }
    if {$checks == 0} {
        error "$path: no checks"
    }
    return [list $failures $lines]
}

# listed unknown samples of the reset bench, closed by the counts
proc logic::read_reset {path} {
    variable listed
    set lines {}
    set counts {}
    foreach {line_number line} [table::lines $path] {
        if {[llength $counts]} {
            error "$path line $line_number: text after the closing line: $line"
        }
        if {[regexp {^unknown at [0-9.]+ ns: \S.*$} $line]} {
            lappend lines $line
        } elseif {[regexp {^done: ([0-9]+) samples, ([0-9]+) unknown$} $line -> samples unknown]} {
            set counts [list $samples $unknown]
        } else {
            error "$path line $line_number: unparsed line: $line"
        }
    }
    if {![llength $counts]} {
        error "$path: no closing line, so the simulation stopped early"
    }
    lassign $counts samples unknown
    if {$samples == 0} {
        error "$path: no samples"
    }
    if {$unknown > $samples || [llength $lines] != min($unknown, $listed)} {
        error "$path: closes on $unknown unknown of $samples samples after [llength $lines] listed"
    }
    return [list $samples $unknown $lines]
}

# runs holds the kind (bench or reset), a label and the log of each simulation
proc logic::tally {runs} {
    set output {}
    set failures 0
    set unknown 0
    foreach {kind label path} $runs {
        if {$kind eq "bench"} {
            lassign [read_bench $path] count lines
            incr failures $count
            foreach line $lines {
                regexp {^(\S+) (.*)$} $line -> verdict rest
                lappend output "$verdict $label $rest"
            }
        } elseif {$kind eq "reset"} {
            lassign [read_reset $path] samples count lines
            incr unknown $count
            foreach line $lines {
                lappend output "$label $line"
            }
            lappend output [format "%s %s: %d of %d samples unknown" \
                [expr {$count ? "FAIL" : "PASS"}] $label $count $samples]
        } else {
            error "unknown kind of run: $kind"
        }
    }
    if {![llength $runs]} {
        error "no runs to tally"
    }
    lappend output "failures = $failures" "unknown = $unknown"
    return $output
}

proc logic::main {arguments} {
    variable root
    variable cases
    variable cell_models
    if {[llength $arguments]} {
        error "usage: tclsh benches/logic.tcl"
    }
    set dir [file normalize [table::folder]]
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set compiler [tool iverilog]
    set simulator [tool vvp]

    # sources of each view of flutail_ctrl
    set model [lmap name {flutail.sv flutail_model.sv} {require [file join $root model $name]}]
    set source [require [file join $root rtl flutail_ctrl.sv]]
    set netlist [fresh [file join $root build logic flutail_ctrl.v] $source]
    set cells [lmap name $cell_models {
        require [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell verilog $name]
    }]
    set views [list rtl [list $source] netlist [list $netlist {*}$cells]]

    # the kit's cell models draw a "sorry" from Icarus for every ifnone on an
    # edge path; their delays are all zero, so the warnings are left in the log
    set runs {}
    foreach {view logic} $views {
        foreach {bench top} {bench logic_tb reset logic_reset_tb} {
            set image [file join $dir $view.$bench.vvp]
            execute [file join $dir $view.$bench.compile.log] $compiler -g2012 -s $top -o $image \
                [require [file join $root benches $top.sv]] {*}$model {*}$logic
        }
        foreach {name plusargs} $cases {
            set log [file join $dir $view.$name.log]
            execute $log $simulator -n [file join $dir $view.bench.vvp] {*}$plusargs
            lappend runs bench "$view $name" $log
        }
        set log [file join $dir $view.reset.log]
        execute $log $simulator -n [file join $dir $view.reset.vvp]
        lappend runs reset "$view reset" $log
    }
    return [tally $runs]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    table::run logic logic::main
}
