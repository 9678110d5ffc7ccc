set script scripts/logic_spice.tcl

# every net gets 1 fF of wire for each cell input on it, and an output port
# counts as one input for its route to the next cell. the kit's flow on
# flutail_ctrl (make flow, 6_final.spef) gave 1.03 fF for each input on
# average over its 87 nets that are neither ports nor clock.
set wire_per_input 1.0

set output_pins {X Y Z Q Q_N GCLK L_HI L_LO}

proc fail {message} {
    puts stderr "logic_spice: $message"
    exit 1
}

proc where {line} {
    return "$::netlist:$line"
}

# kit cells

proc read_kit {path} {
    if {![file readable $path]} {
        fail "cannot read kit cell file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set cells [dict create]
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && $current ne {}} {
            dict lappend cells $current {*}$rest
            continue
        }
        set current {}
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name pins]} {
            set current $name
            dict set cells $name [regexp -all -inline {\S+} $pins]
        }
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt lines in kit cell file $path"
    }
    return $cells
}

# tokens

proc scan_verilog {text} {
    set tokens {}
    set line 1
    set pos 0
    set length [string length $text]
    while {$pos < $length} {
        if {[regexp -start $pos {\A(\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\))} $text skip]} {
        } elseif {[regexp -start $pos {\A[A-Za-z_][A-Za-z0-9_$]*} $text skip]} {
            lappend tokens [list id $skip $line]
        } elseif {[regexp -start $pos {\A\\(\S+)} $text skip name]} {
            lappend tokens [list id $name $line]
        } elseif {[regexp -start $pos {\A[0-9]+'[bB][01xXzZ_]+} $text skip]} {
            lappend tokens [list const $skip $line]
        } elseif {[regexp -start $pos {\A[0-9]+} $text skip]} {
            lappend tokens [list number $skip $line]
        } elseif {[regexp -start $pos {\A[][(){},;.:=#]} $text skip]} {
            lappend tokens [list symbol $skip $line]
        } else {
            set rest [string range $text $pos [expr {$pos + 20}]]
            fail "[where $line]: cannot parse text \"[lindex [split $rest \n] 0]\""
        }
        incr line [regexp -all \n $skip]
        incr pos [string length $skip]
    }
    lappend tokens [list end {end of file} $line]
    return $tokens
}

# parser

proc peek {} {
    global tokens at
    return [lindex $tokens $at]
}

proc next {} {
    global tokens at
    set token [lindex $tokens $at]
    if {[lindex $token 0] ne "end"} {
        incr at
    }
    return $token
}

proc expect {type {value {}}} {
    lassign [next] found text line
    if {$found ne $type || ($value ne {} && $text ne $value)} {
        set wanted [expr {$value eq {} ? $type : "\"$value\""}]
        fail "[where $line]: expected $wanted, found \"$text\""
    }
    return $text
}

proc accept {value} {
    lassign [peek] type text
    if {$type in {symbol id} && $text eq $value} {
        next
        return 1
    }
    return 0
}

proc range_of {} {
    if {![accept \[]} {
        return {}
    }
    set msb [expect number]
    expect symbol :
    set lsb [expect number]
    expect symbol \]
    return [list $msb $lsb]
}

proc indices {msb lsb} {
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set result {}
    for {set i $msb} {$i != $lsb + $step} {incr i $step} {
        lappend result $i
    }
    return $result
}

proc bit_key {name index} {
    return [expr {$index eq {} ? $name : "$name\[$index\]"}]
}

# Each bit of an expression is {net key} or {const 0|1|x|z}, most significant first.
proc expression {} {
    global nets
    lassign [next] type text line
    if {$type eq "const"} {
        regexp {^([0-9]+)'[bB](.*)$} $text -> width digits
        set digits [string tolower [string map {_ {}} $digits]]
        set digits [string range [string repeat 0 $width]$digits end-[expr {$width - 1}] end]
        set bits {}
        foreach digit [split $digits {}] {
            lappend bits [list const $digit]
        }
        return $bits
    }
    if {$type eq "symbol" && $text eq "\{"} {
        set bits [expression]
        while {[accept ,]} {
            lappend bits {*}[expression]
        }
        expect symbol \}
        return $bits
    }
    if {$type ne "id"} {
        fail "[where $line]: expected a net, found \"$text\""
    }
    if {![dict exists $nets $text]} {
        fail "[where $line]: net $text is not declared"
    }
    set range [dict get $nets $text]
    if {[accept \[]} {
        set msb [expect number]
        set lsb $msb
        if {[accept :]} {
            set lsb [expect number]
        }
        expect symbol \]
        if {$range eq {}} {
            fail "[where $line]: net $text is not a bus"
        }
        set declared [indices {*}$range]
        foreach index [list $msb $lsb] {
            if {$index ni $declared} {
                fail "[where $line]: bit $index is outside $text\[[join $range :]\]"
            }
        }
        set selected [indices $msb $lsb]
    } elseif {$range eq {}} {
        return [list [list net $text]]
    } else {
        set selected [indices {*}$range]
    }
    set bits {}
    foreach index $selected {
        lappend bits [list net [bit_key $text $index]]
    }
    return $bits
}

proc declare {kind line} {
    global nets directions
    set range [range_of]
    while 1 {
        set name [expect id]
        if {[dict exists $nets $name] && [dict get $nets $name] ne $range} {
            fail "[where $line]: net $name is declared twice with different widths"
        }
        dict set nets $name $range
        if {$kind ne "wire"} {
            dict set directions $name $kind
        }
        if {![accept ,]} {
            break
        }
    }
    expect symbol \;
}

proc instance {type line} {
    global instances
    if {[lindex [peek] 1] eq "#"} {
        fail "[where $line]: parameters on instance of $type are not supported"
    }
    set name [expect id]
    expect symbol (
    set pins [dict create]
    if {![accept )]} {
        while 1 {
            lassign [peek] found text pin_line
            if {$found ne "symbol" || $text ne "."} {
                fail "[where $pin_line]: instance $name of $type: positional connections are not supported"
            }
            next
            set pin [expect id]
            expect symbol (
            set bits {}
            if {![accept )]} {
                set bits [expression]
                expect symbol )
            }
            if {[dict exists $pins $pin]} {
                fail "[where $pin_line]: instance $name connects pin $pin twice"
            }
            if {[llength $bits] > 1} {
                fail "[where $pin_line]: instance $name pin $pin is connected to [llength $bits] bits"
            }
            dict set pins $pin [lindex $bits 0]
            if {![accept ,]} {
                break
            }
        }
        expect symbol )
    }
    expect symbol \;
    lappend instances [list $name $type $pins $line]
}

proc parse_module {} {
    global ports nets assigns
    expect id module
    set module [expect id]
    expect symbol (
    if {![accept )]} {
        while 1 {
            lappend ports [expect id]
            if {![accept ,]} {
                break
            }
        }
        expect symbol )
    }
    expect symbol \;
    while 1 {
        lassign [next] type text line
        if {$type eq "id" && $text eq "endmodule"} {
            break
        } elseif {$type eq "id" && $text in {input output inout wire}} {
            declare $text $line
        } elseif {$type eq "id" && $text eq "assign"} {
            set target [expression]
            expect symbol =
            set source [expression]
            expect symbol \;
            if {[llength $target] != [llength $source]} {
                fail "[where $line]: assign of [llength $source] bits to [llength $target] bits"
            }
            foreach a $target b $source {
                lappend assigns [list $a $b $line]
            }
        } elseif {$type eq "id" && $text ni {module reg always initial generate function task}} {
            instance $text $line
        } else {
            fail "[where $line]: cannot parse statement starting with \"$text\""
        }
    }
    lassign [peek] type text line
    if {$type ne "end"} {
        fail "[where $line]: expected one flat module, found \"$text\" after endmodule"
    }
    return $module
}

# net merging

proc find {key} {
    global parent
    while {[dict exists $parent $key]} {
        set key [dict get $parent $key]
    }
    return $key
}

proc describe {bit} {
    lassign $bit kind value
    return [expr {$kind eq "const" ? "constant 1'b$value" : "net $value"}]
}

# spice names

proc allocate {wanted} {
    global taken
    set base [regsub -all {[^A-Za-z0-9_]} $wanted _]
    set name $base
    set count 0
    while {[dict exists $taken [string tolower $name]]} {
        set name ${base}_[incr count]
    }
    dict set taken [string tolower $name] 1
    return $name
}

proc spice_base {key} {
    if {[regexp {^(.*)\[([0-9]+)\]$} $key -> name index]} {
        return $name$index
    }
    return $key
}

# main

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh $script netlist.v output.spice"
    exit 2
}
lassign $argv netlist output

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set kit [read_kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]

if {![file readable $netlist]} {
    fail "cannot read netlist $netlist"
}
set handle [open $netlist r]
set tokens [scan_verilog [read $handle]]
close $handle

set at 0
set ports {}
set nets [dict create]
set directions [dict create]
set assigns {}
set instances {}
set module [parse_module]

# port bits, lowest index first
set port_bits {}
foreach port $ports {
    if {![dict exists $directions $port]} {
        fail "port $port has no direction"
    }
    set range [dict get $nets $port]
    if {$range eq {}} {
        lappend port_bits $port
    } else {
        foreach index [lsort -integer [indices {*}$range]] {
            lappend port_bits [bit_key $port $index]
        }
    }
}

set parent [dict create]
set port_set [dict create]
foreach key $port_bits {
    dict set port_set [list net $key] 1
}
foreach item $assigns {
    lassign $item target source line
    foreach bit [list $target $source] {
        if {[lindex $bit 0] eq "const"} {
            fail "[where $line]: assign ties [describe $target] to [describe $source]; map constants to tie cells"
        }
    }
    set a [find $target]
    set b [find $source]
    if {$a eq $b} {
        continue
    }
    if {[dict exists $port_set $a] && [dict exists $port_set $b]} {
        fail "[where $line]: assign joins ports [lindex $a 1] and [lindex $b 1]; put a buffer between them"
    }
    if {[dict exists $port_set $b]} {
        dict set parent $a $b
    } else {
        dict set parent $b $a
    }
}

set taken [dict create 0 1 gnd 1 vdd 1 vss 1]
set node [dict create]
set port_nodes {}
foreach key $port_bits {
    set base [spice_base $key]
    set name [allocate $base]
    if {$name ne $base} {
        fail "port bit $key cannot be named $base in SPICE"
    }
    dict set node [list net $key] $name
    lappend port_nodes $name
}

set lines {}
set inputs [dict create]
foreach item $instances {
    lassign $item name type pins line
    if {![dict exists $kit $type]} {
        fail "[where $line]: instance $name: unknown cell $type"
    }
    set order [dict get $kit $type]
    foreach supply {VDD VSS} {
        if {$supply ni $order} {
            fail "cell $type has no $supply pin in the kit"
        }
        if {[dict exists $pins $supply]} {
            fail "[where $line]: instance $name connects supply pin $supply"
        }
    }
    dict for {pin bit} $pins {
        if {$pin ni $order} {
            fail "[where $line]: instance $name: unknown pin $pin of cell $type"
        }
    }
    set connections {}
    foreach pin $order {
        if {$pin in {VDD VSS}} {
            lappend connections $pin
            continue
        }
        set bit {}
        if {[dict exists $pins $pin]} {
            set bit [dict get $pins $pin]
        }
        if {$bit eq {}} {
            if {$pin ni $output_pins} {
                fail "[where $line]: instance $name: input pin $pin of cell $type is not connected"
            }
            lappend connections [allocate ${name}_$pin]
            continue
        }
        if {[lindex $bit 0] eq "const"} {
            fail "[where $line]: instance $name pin $pin is tied to [describe $bit]; map constants to tie cells"
        }
        set root [find $bit]
        if {![dict exists $node $root]} {
            dict set node $root [allocate [spice_base [lindex $root 1]]]
        }
        set spice_node [dict get $node $root]
        lappend connections $spice_node
        if {$pin ni $output_pins} {
            dict incr inputs $spice_node
        }
    }
    lappend lines "[allocate X$name] [join $connections] $type"
}

# wire loads
foreach key $port_bits name $port_nodes {
    lassign [split $key \[] port
    if {[dict get $directions $port] eq "output"} {
        dict incr inputs $name
    }
}
set wires {}
foreach name [lsort [dict keys $inputs]] {
    set farads [format %g [expr {[dict get $inputs $name] * $wire_per_input}]]
    lappend wires "[allocate Xwire_$name] $name VSS cparasitic C=${farads}f"
}

set text "* generated by $script from $netlist\n\n"
append text ".subckt $module [join $port_nodes] VDD VSS\n"
append text [join $lines \n]\n
append text "\n* wire loads\n"
append text [join $wires \n]\n
append text ".ends\n"

if {[catch {
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
} message]} {
    fail "cannot write $output: $message"
}
