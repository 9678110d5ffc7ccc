source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root benches logic.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flutail_logic_[pid]]
file mkdir $scratch

# the figures of a tally of logs under tests/cases, in the form that expect takes
proc tally {args} {
    set runs {}
    foreach {kind name} $args {
        lappend runs $kind [file dirname $name] [file join $::cases $name]
    }
    if {[catch {logic::tally $runs} lines]} {
        return [list 1 $lines]
    }
    set figures [lsearch -all -inline -regexp $lines {^\S+ = \S+$}]
    return [list 0 [join $figures \n]]
}

proc listed {name runs line} {
    if {[catch {logic::tally $runs} lines]} {
        report $name $lines
    } elseif {[lsearch -exact $lines $line] < 0} {
        report $name "no line \"$line\""
    } else {
        report $name ""
    }
}

proc attempt {script} {
    return [list [catch {uplevel 1 $script} message] $message]
}

# counts
expect logic_clean [tally bench logic_clean/bench.log reset logic_clean/reset.log] {failures {0 0} unknown {0 0}}
expect logic_failure [tally bench logic_failure/bench.log reset logic_clean/reset.log] {failures {1 0} unknown {0 0}}
expect logic_failures_both [tally bench logic_failure/bench.log bench logic_failures/bench.log] {failures {3 0}}
expect logic_failures_reversed [tally bench logic_failures/bench.log bench logic_failure/bench.log] {failures {3 0}}
expect logic_unknown [tally bench logic_clean/bench.log reset logic_unknown/reset.log] {failures {0 0} unknown {3 0}}
expect logic_unknown_many [tally reset logic_unknown_many/reset.log reset logic_unknown/reset.log] {unknown {1420 0}}
expect logic_unknown_not_failure [tally bench logic_clean/bench.log reset logic_unknown_many/reset.log] {failures {0 0} unknown {1417 0}}

# listed misses
listed logic_failure_listed [list bench "rtl end_low" [file join $cases logic_failure bench.log]] \
    "FAIL rtl end_low code: TRIM 127, ideal 54 for an offset of 4.560 mV"
listed logic_unknown_listed [list reset "netlist reset" [file join $cases logic_unknown reset.log]] \
    "netlist reset unknown at 6555.0 ns: OUT 0, RDY x, TRIM 1000000, cal 1, eq 0"
listed logic_unknown_summary [list reset "netlist reset" [file join $cases logic_unknown reset.log]] \
    "FAIL netlist reset: 3 of 1513 samples unknown"

# bad logs
expect_failure logic_missing [tally bench logic_clean/missing.log] "missing.log: file not found"
expect_failure logic_empty [tally bench logic_empty/bench.log] "empty"
expect_failure logic_garbled [tally bench logic_garbled/bench.log] "line 2: unparsed line: VVP ERROR"
expect_failure logic_truncated [tally bench logic_truncated/bench.log] "stopped early"
expect_failure logic_miscount [tally bench logic_miscount/bench.log] "closes on 4 checks after 3"
expect_failure logic_no_checks [tally bench logic_no_checks/bench.log] "no checks"
expect_failure logic_reset_as_bench [tally bench logic_clean/reset.log] "unparsed line: done: 1513 samples"
expect_failure logic_reset_missing [tally reset logic_clean/missing.log] "file not found"
expect_failure logic_reset_truncated [tally reset logic_reset_truncated/reset.log] "stopped early"
expect_failure logic_reset_miscount [tally reset logic_reset_miscount/reset.log] "closes on 2 unknown of 1513 samples after 1"
expect_failure logic_no_samples [tally reset logic_no_samples/reset.log] "no samples"
expect_failure logic_nothing [tally] "no runs"

# failed commands and missing inputs
set log [file join $scratch compile.log]
expect_failure logic_compile_error [attempt {
    logic::execute $log iverilog -g2012 -o [file join $scratch broken.vvp] [file join $cases logic_broken broken.sv]
}] "iverilog failed \\(exit"
expect_failure logic_simulation_error [attempt {
    logic::execute $log vvp -n [file join $scratch missing.vvp]
}] "vvp failed \\(exit"
expect_failure logic_no_tool [attempt {logic::tool nosimulator}] "missing tool: nosimulator"
expect_failure logic_no_netlist [attempt {
    logic::fresh [file join $scratch missing.v] [file join $root rtl flutail_ctrl.sv]
}] "missing file: .*missing.v"
foreach {name age} {old.v 100 new.sv 0} {
    close [open [file join $scratch $name] w]
    file mtime [file join $scratch $name] [expr {[clock seconds] - $age}]
}
expect_failure logic_stale_netlist [attempt {
    logic::fresh [file join $scratch old.v] [file join $scratch new.sv]
}] "older than .*run make logic"
expect_failure logic_arguments [attempt {logic::main extra}] usage

# the bench's ideal codes: an offset of +19 units (iu/gm) balances at code 54,
# -19 units at 73, and offsets placed by their balance code round to that code
set image [file join $scratch bench.vvp]
if {[catch {
    logic::execute [file join $scratch bench.log] iverilog -g2012 -s logic_tb -o $image \
        benches/logic_tb.sv model/flutail.sv model/flutail_model.sv rtl/flutail_ctrl.sv
} message]} {
    report logic_bench_compile $message
} else {
    foreach {name plusargs ideal sign} {
        logic_ideal_plus_19  +units=19       54 ""
        logic_ideal_minus_19 +units=-19      73 -
        logic_ideal_end_low  +balance=0.2    0  ""
        logic_ideal_end_high +balance=127.2  127 -
        logic_ideal_outside  +balance=-1.5   0  ""
    } {
        set log [file join $scratch $name.log]
        if {[catch {logic::execute $log vvp -n $image $plusargs +decisions=large} message]} {
            report $name $message
            continue
        }
        set chan [open $log r]
        set text [read $chan]
        close $chan
        if {![regexp -line {^\S+ code: TRIM \d+, ideal (\d+) for an offset of (-?)[0-9.]+ mV$} $text -> found found_sign]} {
            report $name "no code line in $log"
        } elseif {$found != $ideal || $found_sign ne $sign} {
            report $name "ideal $found for an offset of sign '$found_sign', expected $ideal and '$sign'"
        } else {
            report $name ""
        }
    }
}

file delete -force $scratch
exit [expr {$failures > 0}]
