set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_figures.tcl]

set corners {slow fast}

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

# the end of a log, for a failed step
proc tail {path} {
    if {[catch {open $path r} chan]} {
        return ""
    }
    set lines [split [string trimright [read $chan]] \n]
    close $chan
    return [join [lrange $lines end-19 end] \n]
}

# work folder
if {[llength $argv] == 1} {
    set work [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    stop "usage: tclsh scripts/flow.tcl ?work-folder? (default \$SIGNOFF_DIR)"
}
set work [file normalize $work]

# tools
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    stop "FLOW_HOME is not set (the folder of OpenROAD-flow-scripts' Makefile)"
}
set makefile [file join $env(FLOW_HOME) Makefile]
if {![file readable $makefile]} {
    stop "cannot read $makefile"
}
if {[auto_execok make] eq ""} {
    stop "missing tool: make"
}

# a fresh run, so that no result of an earlier one is read
foreach name {logs objects reports results home} {
    file delete -force [file join $work $name]
}
file mkdir [file join $work home]
set reports [file join $work reports ihp-sg13g2 flutail_ctrl base]

# KLayout and Python keep settings under HOME, which may be empty or
# shared, so they get one of their own. The flow's make must not inherit
# the options or job server of a make that called this script.
set env(HOME) [file join $work home]
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEFILES} {
    unset -nocomplain env($name)
}

set make [list make -f $makefile DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=1]

proc step {log arguments} {
    global make work
    set path [file join $work $log]
    cd $work
    if {[catch {exec {*}$make {*}$arguments >& $path} message]} {
        stop "make [lindex $arguments end] failed, see $path\n[tail $path]"
    }
}

# synthesis to the final report
step flow.log finish

# timing of the routed block, one corner at a time
foreach corner $corners {
    set env(FLOW_CORNER) $corner
    set log timing_$corner.log
    step $log [list RUN_SCRIPT=[file join $root flow timing.tcl] \
        RUN_LOG_NAME_STEM=7_timing_$corner run]

    # the flow's run target pipes OpenROAD through tee, which hides its exit status
    if {![file exists [file join $reports 7_timing_$corner.rpt]]} {
        stop "the $corner timing session wrote no report, see [file join $work $log]\n[tail [file join $work $log]]"
    }
}

if {[catch {flow_figures::main [list $reports {*}$corners]} lines]} {
    stop $lines
}
puts [join $lines \n]
