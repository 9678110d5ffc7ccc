#!/usr/bin/env tclsh

namespace eval gds {
    # layer numbers of the kit's drawing datatype
    variable layers {
        Activ 1 GatPoly 5 Cont 6 Metal1 8 Metal2 10 pSD 14 Via1 19 Via2 29 Metal3 30
        NWell 31 Via3 49 Metal4 50 Via4 66 Metal5 67 TopVia1 125 TopMetal1 126
        TopVia2 133 TopMetal2 134
    }

    # datatypes that carry text labels on metal (drawing, label, pin, text)
    variable text_types {0 1 2 25}

    # data type that each record must carry; other records are refused as garbled
    variable record_types {
        0x00 {HEADER 2} 0x01 {BGNLIB 2} 0x02 {LIBNAME 6} 0x03 {UNITS 5} 0x04 {ENDLIB 0}
        0x05 {BGNSTR 2} 0x06 {STRNAME 6} 0x07 {ENDSTR 0} 0x08 {BOUNDARY 0} 0x09 {PATH 0}
        0x0A {SREF 0} 0x0B {AREF 0} 0x0C {TEXT 0} 0x0D {LAYER 2} 0x0E {DATATYPE 2}
        0x0F {WIDTH 3} 0x10 {XY 3} 0x11 {ENDEL 0} 0x12 {SNAME 6} 0x13 {COLROW 2}
        0x14 {TEXTNODE 0} 0x15 {NODE 0} 0x16 {TEXTTYPE 2} 0x17 {PRESENTATION 1}
        0x19 {STRING 6} 0x1A {STRANS 1} 0x1B {MAG 5} 0x1C {ANGLE 5} 0x1F {REFLIBS 6}
        0x20 {FONTS 6} 0x21 {PATHTYPE 2} 0x22 {GENERATIONS 2} 0x23 {ATTRTABLE 6}
        0x26 {ELFLAGS 1} 0x2A {NODETYPE 2} 0x2B {PROPATTR 2} 0x2C {PROPVALUE 6}
        0x2D {BOX 0} 0x2E {BOXTYPE 2} 0x2F {PLEX 3} 0x30 {BGNEXTN 3} 0x31 {ENDEXTN 3}
        0x36 {FORMAT 2} 0x37 {MASK 6} 0x38 {ENDMASKS 0}
    }
}

# eight-byte excess-64 real
proc gds::real {bytes} {
    binary scan $bytes Wu word
    set exponent [expr {($word >> 56) & 0x7f}]
    set mantissa [expr {$word & 0x00ffffffffffffff}]
    set value [expr {double($mantissa) / 72057594037927936.0 * pow(16.0, $exponent - 64)}]
    return [expr {($word >> 63) ? -$value : $value}]
}

proc gds::string_of {payload} {
    return [string trimright $payload "\0"]
}

# {um-per-unit structures}, structures mapping a name to its elements
proc gds::read {path} {
    variable record_types
    if {![file exists $path]} {
        error "$path: file not found"
    }
    set chan [open $path rb]
    set data [::read $chan]
    close $chan
    set size [string length $data]
    if {$size == 0} {
        error "$path: empty file"
    }

    set structures [dict create]
    set unit ""
    set position 0
    set ended 0
    set structure ""
    set element ""
    while {$position < $size} {
        if {$position + 4 > $size} {
            error "$path: truncated at byte $position"
        }
        binary scan $data @${position}Sucucu length type datatype
        if {$position == 0 && ($type != 0 || $length != 6)} {
            error "$path: not a GDSII file (no HEADER record)"
        }
        if {$length < 4 || $length % 2} {
            error "$path: garbled record length $length at byte $position"
        }
        if {$position + $length > $size} {
            error "$path: truncated at byte $position"
        }
        set key [format 0x%02X $type]
        if {![dict exists $record_types $key]} {
            error "$path: garbled record type $key at byte $position"
        }
        lassign [dict get $record_types $key] name expected
        if {$datatype != $expected} {
            error "$path: garbled $name record (data type $datatype) at byte $position"
        }
        set payload [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        set at $position
        incr position $length

        switch -- $name {
            UNITS {
                if {[string length $payload] != 16} {
                    error "$path: garbled UNITS record at byte $at"
                }
                set meters [real [string range $payload 8 15]]
                if {!($meters > 0)} {
                    error "$path: database unit $meters m is not positive"
                }
                set unit [expr {$meters * 1e6}]
            }
            ENDLIB {
                set ended 1
                break
            }
            BGNSTR {
                set structure ""
            }
            STRNAME {
                set structure [string_of $payload]
                if {[dict exists $structures $structure]} {
                    error "$path: structure $structure defined twice"
                }
                dict set structures $structure {}
            }
            ENDSTR {
                set structure ""
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - BOX - NODE {
                if {$structure eq "" || $element ne ""} {
                    error "$path: garbled, $name element out of place at byte $at"
                }
                set element [dict create kind $name layer -1 datatype 0 width 0 pathtype 0 \
                    begin 0 end 0 strans 0 mag 1.0 angle 0.0 columns 1 rows 1 name "" string "" xy {}]
            }
            ENDEL {
                if {$element eq ""} {
                    error "$path: garbled, ENDEL without an element at byte $at"
                }
                dict lappend structures $structure $element
                set element ""
            }
            LAYER - DATATYPE - TEXTTYPE - BOXTYPE - PATHTYPE - COLROW - WIDTH - BGNEXTN - ENDEXTN -
            XY - SNAME - STRING - STRANS - MAG - ANGLE {
                if {$element eq ""} {
                    error "$path: garbled, $name outside an element at byte $at"
                }
                switch -- $name {
                    LAYER { binary scan $payload S value; dict set element layer $value }
                    DATATYPE - TEXTTYPE - BOXTYPE { binary scan $payload S value; dict set element datatype $value }
                    PATHTYPE { binary scan $payload S value; dict set element pathtype $value }
                    COLROW {
                        binary scan $payload SS columns rows
                        dict set element columns $columns
                        dict set element rows $rows
                    }
                    WIDTH { binary scan $payload I value; dict set element width $value }
                    BGNEXTN { binary scan $payload I value; dict set element begin $value }
                    ENDEXTN { binary scan $payload I value; dict set element end $value }
                    XY {
                        if {[string length $payload] % 8} {
                            error "$path: garbled XY record at byte $at"
                        }
                        binary scan $payload I* values
                        dict set element xy $values
                    }
                    SNAME { dict set element name [string_of $payload] }
                    STRING { dict set element string [string_of $payload] }
                    STRANS { binary scan $payload Su value; dict set element strans $value }
                    MAG { dict set element mag [real $payload] }
                    ANGLE { dict set element angle [real $payload] }
                }
            }
        }
    }
    if {!$ended} {
        error "$path: truncated, no ENDLIB record"
    }
    if {$unit eq ""} {
        error "$path: no UNITS record"
    }
    if {[dict size $structures] == 0} {
        error "$path: no structure"
    }
    return [list $unit $structures]
}

# the one structure that nothing references
proc gds::top {structures} {
    set used {}
    dict for {name elements} $structures {
        foreach element $elements {
            if {[dict get $element kind] in {SREF AREF}} {
                set child [dict get $element name]
                if {![dict exists $structures $child]} {
                    error "structure $name places $child, which is not in the file"
                }
                dict set used $child 1
            }
        }
    }
    set tops {}
    foreach name [dict keys $structures] {
        if {![dict exists $used $name]} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        error "expected one top structure, found [llength $tops] ([join $tops {, }])"
    }
    return [lindex $tops 0]
}

# manhattan polygon to rectangles, one slab at a time
proc gds::polygon_rects {points what} {
    set count [expr {[llength $points] / 2}]
    if {[lindex $points 0] == [lindex $points end-1] && [lindex $points 1] == [lindex $points end]} {
        incr count -1
    }
    if {$count < 3} {
        error "$what: polygon with $count points"
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set x1 [lindex $points [expr {2 * $i}]]
        set y1 [lindex $points [expr {2 * $i + 1}]]
        set x2 [lindex $points [expr {2 * $j}]]
        set y2 [lindex $points [expr {2 * $j + 1}]]
        if {$x1 != $x2 && $y1 != $y2} {
            error "$what: polygon edge ($x1 $y1) to ($x2 $y2) is not Manhattan"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend ys $y1
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set bottom [lindex $ys $k]
        set top [lindex $ys [expr {$k + 1}]]
        set xs {}
        foreach edge $edges {
            lassign $edge x low high
            if {$low <= $bottom && $high >= $top} {
                lappend xs $x
            }
        }
        set xs [lsort -integer $xs]
        foreach {left right} $xs {
            if {$right > $left} {
                lappend rects [list $left $bottom $right $top]
            }
        }
    }
    return $rects
}

proc gds::path_rects {element what} {
    set points [dict get $element xy]
    set half [expr {[dict get $element width] / 2.0}]
    if {$half < 0} {
        error "$what: path of absolute width is not supported"
    }
    switch -- [dict get $element pathtype] {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 { set begin [dict get $element begin]; set end [dict get $element end] }
        default { error "$what: round-ended path is not supported" }
    }
    set count [expr {[llength $points] / 2}]
    if {$half == 0 || $count < 2} {
        return {}
    }
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "$what: path segment ($x1 $y1) to ($x2 $y2) is not Manhattan"
        }
        # extend every inner joint by half the width so that corners are filled
        set extend1 [expr {$i == 0 ? $begin : $half}]
        set extend2 [expr {$i == $count - 2 ? $end : $half}]
        if {$x1 == $x2} {
            set sign [expr {$y2 >= $y1 ? 1 : -1}]
            set ya [expr {$y1 - $sign * $extend1}]
            set yb [expr {$y2 + $sign * $extend2}]
            lappend rects [list [expr {$x1 - $half}] [expr {min($ya, $yb)}] [expr {$x1 + $half}] [expr {max($ya, $yb)}]]
        } else {
            set sign [expr {$x2 >= $x1 ? 1 : -1}]
            set xa [expr {$x1 - $sign * $extend1}]
            set xb [expr {$x2 + $sign * $extend2}]
            lappend rects [list [expr {min($xa, $xb)}] [expr {$y1 - $half}] [expr {max($xa, $xb)}] [expr {$y1 + $half}]]
        }
    }
    return $rects
}

# transform {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty
proc gds::placement {element x y what} {
    set strans [dict get $element strans]
    if {$strans & 0x0006} {
        error "$what: absolute magnification or angle is not supported"
    }
    set angle [dict get $element angle]
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) > 1e-9} {
        error "$what: rotation by $angle degrees is not Manhattan"
    }
    set turns [expr {(int(round($quarter)) % 4 + 4) % 4}]
    set mag [dict get $element mag]
    if {!($mag > 0)} {
        error "$what: magnification $mag"
    }
    set cos [lindex {1 0 -1 0} $turns]
    set sin [lindex {0 1 0 -1} $turns]
    set mirror [expr {($strans & 0x8000) ? -1 : 1}]
    return [list [expr {$mag * $cos}] [expr {-$mag * $sin * $mirror}] \
                 [expr {$mag * $sin}] [expr {$mag * $cos * $mirror}] $x $y]
}

proc gds::apply {transform rect} {
    lassign $transform a b c d tx ty
    lassign $rect x1 y1 x2 y2
    set xa [expr {round($a * $x1 + $b * $y1 + $tx)}]
    set ya [expr {round($c * $x1 + $d * $y1 + $ty)}]
    set xb [expr {round($a * $x2 + $b * $y2 + $tx)}]
    set yb [expr {round($c * $x2 + $d * $y2 + $ty)}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# shapes of one structure and everything below it, as a dict from layer name to rectangles
proc gds::flatten {structures name {stack {}}} {
    variable layers
    variable flat
    if {[info exists flat($name)]} {
        return $flat($name)
    }
    if {$name in $stack} {
        error "structure $name places itself"
    }
    set numbers [dict create]
    dict for {layer number} $layers {
        dict set numbers $number $layer
    }
    set shapes [dict create]
    foreach element [dict get $structures $name] {
        set kind [dict get $element kind]
        set what "$kind in $name"
        switch -- $kind {
            BOUNDARY - PATH {
                set number [dict get $element layer]
                if {[dict get $element datatype] != 0 || ![dict exists $numbers $number]} {
                    continue
                }
                set layer [dict get $numbers $number]
                if {$kind eq "BOUNDARY"} {
                    set rects [polygon_rects [dict get $element xy] "$what on $layer"]
                } else {
                    set rects [path_rects $element "$what on $layer"]
                }
                foreach rect $rects {
                    dict lappend shapes $layer $rect
                }
            }
            SREF - AREF {
                set child [dict get $element name]
                set inner [flatten $structures $child [linsert $stack end $name]]
                set xy [dict get $element xy]
                if {$kind eq "SREF"} {
                    if {[llength $xy] != 2} {
                        error "$what: SREF of $child has [llength $xy] coordinates"
                    }
                    set origins [list $xy]
                } else {
                    if {[llength $xy] != 6} {
                        error "$what: AREF of $child has [llength $xy] coordinates"
                    }
                    lassign $xy x0 y0 xc yc xr yr
                    set columns [dict get $element columns]
                    set rows [dict get $element rows]
                    if {$columns < 1 || $rows < 1} {
                        error "$what: AREF of $child with $columns columns and $rows rows"
                    }
                    set origins {}
                    for {set i 0} {$i < $columns} {incr i} {
                        for {set j 0} {$j < $rows} {incr j} {
                            lappend origins [list \
                                [expr {$x0 + $i * ($xc - $x0) / double($columns) + $j * ($xr - $x0) / double($rows)}] \
                                [expr {$y0 + $i * ($yc - $y0) / double($columns) + $j * ($yr - $y0) / double($rows)}]]
                        }
                    }
                }
                foreach origin $origins {
                    set transform [placement $element {*}$origin "$what of $child"]
                    dict for {layer rects} $inner {
                        foreach rect $rects {
                            dict lappend shapes $layer [apply $transform $rect]
                        }
                    }
                }
            }
        }
    }
    set flat($name) $shapes
    return $shapes
}

# labels of the top structure: {string layer x y}
proc gds::labels {structures top} {
    variable layers
    variable text_types
    set metals {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    set labels {}
    foreach element [dict get $structures $top] {
        if {[dict get $element kind] ne "TEXT"} {
            continue
        }
        set number [dict get $element layer]
        foreach metal $metals {
            if {[dict get $layers $metal] == $number && [dict get $element datatype] in $text_types} {
                lassign [dict get $element xy] x y
                lappend labels [list [dict get $element string] $metal $x $y]
            }
        }
    }
    return $labels
}

namespace eval region {}

# union of x intervals, touching ones joined
proc region::merge_intervals {intervals} {
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval low high
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            if {$high > [lindex $merged end 1]} {
                lset merged end 1 $high
            }
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

proc region::inside {intervals x} {
    foreach interval $intervals {
        lassign $interval low high
        if {$x > $low && $x < $high} {
            return 1
        }
    }
    return 0
}

# boolean of two rectangle sets as disjoint rectangles (op: or, and, not), in slabs
# between every y coordinate, equal intervals in adjacent slabs joined
proc region::boolean {first second op} {
    set ys {}
    foreach rect [concat $first $second] {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -real -unique $ys]
    set pending [list [lsort -real -index 1 $first] [lsort -real -index 1 $second]]
    set next {0 0}
    set active {{} {}}
    set open [dict create]
    set result {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set bottom [lindex $ys $k]
        set top [lindex $ys [expr {$k + 1}]]
        set sets {}
        foreach side {0 1} {
            set list [lindex $pending $side]
            set index [lindex $next $side]
            set current {}
            foreach rect [lindex $active $side] {
                if {[lindex $rect 3] > $bottom} {
                    lappend current $rect
                }
            }
            while {$index < [llength $list] && [lindex $list $index 1] <= $bottom} {
                set rect [lindex $list $index]
                if {[lindex $rect 3] > $bottom} {
                    lappend current $rect
                }
                incr index
            }
            lset next $side $index
            lset active $side $current
            set intervals {}
            foreach rect $current {
                lappend intervals [list [lindex $rect 0] [lindex $rect 2]]
            }
            lappend sets [merge_intervals $intervals]
        }
        lassign $sets a b
        if {$op eq "or"} {
            set intervals [merge_intervals [concat $a $b]]
        } else {
            set xs {}
            foreach interval [concat $a $b] {
                lappend xs {*}$interval
            }
            set xs [lsort -real -unique $xs]
            set intervals {}
            for {set i 0} {$i < [llength $xs] - 1} {incr i} {
                set low [lindex $xs $i]
                set high [lindex $xs [expr {$i + 1}]]
                set middle [expr {($low + $high) / 2.0}]
                set inA [inside $a $middle]
                set inB [inside $b $middle]
                if {$op eq "and" ? ($inA && $inB) : ($inA && !$inB)} {
                    lappend intervals [list $low $high]
                }
            }
            set intervals [merge_intervals $intervals]
        }

        # join with the slab below where the interval repeats
        set still [dict create]
        foreach interval $intervals {
            if {[dict exists $open $interval]} {
                dict set still $interval [dict get $open $interval]
            } else {
                dict set still $interval $bottom
            }
        }
        dict for {interval start} $open {
            if {![dict exists $still $interval]} {
                lappend result [list [lindex $interval 0] $start [lindex $interval 1] $bottom]
            }
        }
        set open $still
        if {$k == [llength $ys] - 2} {
            dict for {interval start} $open {
                lappend result [list [lindex $interval 0] $start [lindex $interval 1] $top]
            }
        }
    }
    return $result
}

proc region::union {rects} {
    return [boolean $rects {} or]
}

proc region::grow {rects amount} {
    set grown {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend grown [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
    }
    return $grown
}

proc region::bounds {rects} {
    set box {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$box eq ""} {
            set box $rect
        } else {
            lassign $box a b c d
            set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    return $box
}

# parts of a region wider than twice half: erode, then grow back
proc region::wide {rects half} {
    if {![llength $rects]} {
        return {}
    }
    set box [grow [list [bounds $rects]] [expr {2 * $half}]]
    set outside [boolean $box $rects not]
    set eroded [boolean $rects [grow $outside $half] not]
    if {![llength $eroded]} {
        return {}
    }
    return [union [grow $eroded $half]]
}

# groups of touching rectangles of a disjoint set from boolean
# Intervals inside a slab are already joined, so touching rectangles meet only at a shared y.
proc region::components {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set bottoms [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend bottoms [lindex $rects $i 1] $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] x1 y1 x2 y2
        if {![dict exists $bottoms $y2]} {
            continue
        }
        foreach j [dict get $bottoms $y2] {
            lassign [lindex $rects $j] u1 v1 u2 v2
            if {min($x2, $u2) > max($x1, $u1)} {
                set a [find parent $i]
                set b [find parent $j]
                if {$a != $b} {
                    set parent($a) $b
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc region::find {arrayName i} {
    upvar 1 $arrayName parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# outline edges of a disjoint set: {x low high side} for vertical edges, side -1 where
# the shape lies to the right (a left edge) and 1 where it lies to the left;
# horizontal edges likewise with y, and side -1 for a bottom edge
proc region::edges {rects} {
    set vertical [dict create]
    set horizontal [dict create]
    set tops [dict create]
    set bottoms [dict create]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        dict lappend vertical [list $x1 -1] [list $y1 $y2]
        dict lappend vertical [list $x2 1] [list $y1 $y2]
        dict lappend tops $y2 [list $x1 $x2]
        dict lappend bottoms $y1 [list $x1 $x2]
    }
    # a bottom edge is where nothing sits below, a top edge where nothing sits above
    foreach {here there side} [list $bottoms $tops -1 $tops $bottoms 1] {
        dict for {y intervals} $here {
            set covered [expr {[dict exists $there $y] ? [merge_intervals [dict get $there $y]] : {}}]
            foreach interval [merge_intervals $intervals] {
                lassign $interval low high
                set xs [list $low $high]
                foreach cover $covered {
                    lassign $cover a b
                    if {$a > $low && $a < $high} { lappend xs $a }
                    if {$b > $low && $b < $high} { lappend xs $b }
                }
                set xs [lsort -real -unique $xs]
                for {set i 0} {$i < [llength $xs] - 1} {incr i} {
                    set a [lindex $xs $i]
                    set b [lindex $xs [expr {$i + 1}]]
                    if {![inside $covered [expr {($a + $b) / 2.0}]]} {
                        dict lappend horizontal [list $y $side] [list $a $b]
                    }
                }
            }
        }
    }
    set result {}
    foreach {kind lines} [list v $vertical h $horizontal] {
        dict for {key spans} $lines {
            lassign $key position side
            foreach span [merge_intervals $spans] {
                lappend result [list $kind $position {*}$span $side]
            }
        }
    }
    return $result
}

proc region::area {rects} {
    set total 0.0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set total [expr {$total + double($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}

proc region::distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# rectangles binned on a coarse grid, for overlap look-ups
namespace eval grid {
    variable size 2000
}

proc grid::build {items} {
    variable size
    set bins [dict create]
    foreach item $items {
        lassign [lindex $item 0] x1 y1 x2 y2
        for {set i [expr {int(floor($x1 / $size))}]} {$i <= int(floor($x2 / $size))} {incr i} {
            for {set j [expr {int(floor($y1 / $size))}]} {$j <= int(floor($y2 / $size))} {incr j} {
                dict lappend bins $i,$j $item
            }
        }
    }
    return $bins
}

# items whose rectangle overlaps rect (touching too, when touch is 1)
proc grid::query {bins rect {touch 0}} {
    variable size
    lassign $rect x1 y1 x2 y2
    set found [dict create]
    for {set i [expr {int(floor($x1 / $size))}]} {$i <= int(floor($x2 / $size))} {incr i} {
        for {set j [expr {int(floor($y1 / $size))}]} {$j <= int(floor($y2 / $size))} {incr j} {
            if {![dict exists $bins $i,$j]} {
                continue
            }
            foreach item [dict get $bins $i,$j] {
                lassign [lindex $item 0] u1 v1 u2 v2
                if {$touch ? (min($x2, $u2) >= max($x1, $u1) && min($y2, $v2) >= max($y1, $v1))
                           : (min($x2, $u2) > max($x1, $u1) && min($y2, $v2) > max($y1, $v1))} {
                    dict set found [lindex $item 1] 1
                }
            }
        }
    }
    return [dict keys $found]
}

namespace eval rules {
    variable lub_limit_um 20.0

    # largest distance is found to this, in um
    variable lub_resolution_um 0.05

    variable centroid_tolerance_um 0.01

    # {layers width run space}, in um
    variable spacing {
        {Metal1 0.3 1.0 0.22}
        {Metal1 10.0 10.0 0.6}
        {{Metal2 Metal3 Metal4 Metal5} 0.39 1.0 0.24}
        {{Metal2 Metal3 Metal4 Metal5} 10.0 10.0 0.6}
        {TopMetal2 5.0 50.0 5.0}
    }

    # conductors from poly upwards and the cuts between them
    variable stack {
        GatPoly Cont Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 Metal5
        TopVia1 TopMetal1 TopVia2 TopMetal2
    }
}

proc rules::layer {shapes name} {
    return [expr {[dict exists $shapes $name] ? [dict get $shapes $name] : {}}]
}

proc rules::um {value} {
    variable unit
    return [expr {$value * $unit}]
}

# LU.b: largest distance from N+ active outside NWell to a substrate tie
proc rules::latchup {shapes} {
    variable lub_limit_um
    variable lub_resolution_um
    variable unit
    set activ [layer $shapes Activ]
    set psd [layer $shapes pSD]
    set nwell [layer $shapes NWell]
    set outside [region::boolean $activ $nwell not]
    set nplus [region::boolean $outside $psd not]
    set pplus [region::boolean $outside $psd and]

    set contacts [grid::build [lmap rect [layer $shapes Cont] {list $rect 1}]]
    set ties {}
    foreach group [region::components $pplus] {
        foreach rect $group {
            if {[llength [grid::query $contacts $rect]]} {
                lappend ties {*}$group
                break
            }
        }
    }

    set figures {}
    set violations {}
    if {![llength $nplus]} {
        return [list {{lub_worst_um = 0.000}} {}]
    }
    if {![llength $ties]} {
        return [list {} [list "violation: LU.b N+ active outside NWell and no substrate tie"]]
    }
    set resolution [expr {$lub_resolution_um / $unit}]
    set worst 0.0
    foreach group [region::components $nplus] {
        lassign [farthest $group $ties $resolution] distance x y
        set distance [expr {$distance * $unit}]
        set worst [expr {max($worst, $distance)}]
        if {$distance > $lub_limit_um} {
            lappend violations [format "violation: LU.b N+ active at (%.3f, %.3f) um is %.3f um from a substrate tie, over %g um" \
                [um $x] [um $y] $distance $lub_limit_um]
        }
    }
    return [list [list [format "lub_worst_um = %.3f" $worst]] $violations]
}

proc rules::nearest {x y ties} {
    set best Inf
    foreach tie $ties {
        set best [expr {min($best, [region::distance $x $y $tie])}]
    }
    return $best
}

# Branch and bound over the rectangles of one area. A cell whose centre distance plus
# half its diagonal cannot beat the best is dropped, and cells stop splitting at the
# resolution, so the answer is exact at corners and low by at most the resolution.
proc rules::farthest {rects ties resolution} {
    set best -1.0
    set place {0 0}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            set distance [nearest $x $y $ties]
            if {$distance > $best} {
                set best $distance
                set place [list $x $y]
            }
        }
    }
    set cells $rects
    while {[llength $cells]} {
        set cell [lindex $cells end]
        set cells [lrange $cells 0 end-1]
        lassign $cell x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set distance [nearest $x $y $ties]
        if {$distance > $best} {
            set best $distance
            set place [list $x $y]
        }
        set reach [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        if {$distance + $reach <= $best || $reach <= $resolution} {
            continue
        }
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend cells [list $x1 $y1 $x $y2] [list $x $y1 $x2 $y2]
        } else {
            lappend cells [list $x1 $y1 $x2 $y] [list $x1 $y $x2 $y2]
        }
    }
    return [list $best {*}$place]
}

# wide-metal spacing: edges of the wide part against facing edges of the layer
proc rules::spacing {shapes} {
    variable spacing
    variable unit
    set violations {}
    set seen [dict create]
    foreach rule $spacing {
        lassign $rule names width run space
        foreach name $names {
            set metal [region::union [layer $shapes $name]]
            set wide [region::wide $metal [expr {$width / 2.0 / $unit}]]
            if {![llength $wide]} {
                continue
            }
            set limit [expr {$space / $unit}]
            set least [expr {$run / $unit}]

            # facing edges by kind, side and position
            set facing [dict create]
            foreach edge [region::edges $metal] {
                lassign $edge kind position low high side
                dict lappend facing $kind,$side [list $position $low $high]
            }
            foreach edge [region::edges $wide] {
                lassign $edge kind position low high side
                set other [expr {-$side}]
                if {![dict exists $facing $kind,$other]} {
                    continue
                }
                foreach candidate [dict get $facing $kind,$other] {
                    lassign $candidate where from to
                    set gap [expr {($where - $position) * $side}]
                    set overlap [expr {min($high, $to) - max($low, $from)}]
                    if {$gap <= 0 || $gap >= $limit || $overlap <= $least} {
                        continue
                    }
                    set first [expr {min($where, $position)}]
                    set second [expr {max($where, $position)}]
                    set start [expr {max($low, $from)}]
                    set key [format "%s %g %s %.1f %.1f %.1f %.1f" $name $width $kind $first $second $start $overlap]
                    if {[dict exists $seen $key]} {
                        continue
                    }
                    dict set seen $key 1
                    set across [expr {($first + $second) / 2.0}]
                    set along [expr {$start + $overlap / 2.0}]
                    lassign [expr {$kind eq "v" ? [list $across $along] : [list $along $across]}] x y
                    lappend violations [format "violation: %s space %.3f um under %g um beside a line wider than %g um, run %.3f um, at (%.3f, %.3f) um" \
                        $name [um $gap] $space $width [um $overlap] [um $x] [um $y]]
                }
            }
        }
    }
    return [list [list "spacing_violations = [llength $violations]"] $violations]
}

# nets from poly up to TopMetal2, joined where shapes touch and where cuts overlap both sides
proc rules::nets {shapes} {
    variable stack
    variable parent
    variable pieces
    array unset parent
    set pieces [dict create]
    set index 0
    foreach layer $stack {
        if {[string match *Metal* $layer] || $layer eq "GatPoly"} {
            set items {}
            foreach group [region::components [region::union [layer $shapes $layer]]] {
                set parent($index) $index
                foreach rect $group {
                    lappend items [list $rect $index]
                }
                incr index
            }
            dict set pieces $layer [grid::build $items]
        }
    }
    for {set i 1} {$i < [llength $stack] - 1} {incr i 2} {
        set below [lindex $stack [expr {$i - 1}]]
        set cut [lindex $stack $i]
        set above [lindex $stack [expr {$i + 1}]]
        foreach rect [layer $shapes $cut] {
            set ends [concat [grid::query [dict get $pieces $below] $rect] [grid::query [dict get $pieces $above] $rect]]
            foreach end [lrange $ends 1 end] {
                connect [lindex $ends 0] $end
            }
        }
    }
}

proc rules::connect {a b} {
    variable parent
    set a [region::find parent $a]
    set b [region::find parent $b]
    if {$a != $b} {
        set parent($a) $b
    }
}

proc rules::net_at {layer rect {touch 0}} {
    variable parent
    variable pieces
    set found [grid::query [dict get $pieces $layer] $rect $touch]
    if {![llength $found]} {
        return ""
    }
    return [region::find parent [lindex $found 0]]
}

# pair centroid and dummies at the ends of every pair row
proc rules::pair {shapes labels} {
    variable centroid_tolerance_um
    variable unit
    nets $shapes
    set violations {}
    set targets [dict create]
    foreach {text device} {inp_g M1 inn_g M2} {
        dict set targets $device {}
        foreach label $labels {
            lassign $label string metal x y
            if {$string ne $text} {
                continue
            }
            set net [net_at $metal [list $x $y $x $y] 1]
            if {$net eq ""} {
                lappend violations [format "violation: label %s at (%.3f, %.3f) um is on no %s shape" $text [um $x] [um $y] $metal]
            } else {
                dict lappend targets $device $net
            }
        }
    }

    # gate fingers: {device area x y activ}
    set activ [region::components [region::union [layer $shapes Activ]]]
    set activ_bins [grid::build [concat {*}[lmap group $activ {
        set id [incr activ_id]
        lmap rect $group {list $rect $id}
    }]]]
    set fingers {}
    set gates [region::boolean [layer $shapes GatPoly] [layer $shapes Activ] and]
    foreach group [region::components $gates] {
        set area [region::area $group]
        set sx 0.0
        set sy 0.0
        foreach rect $group {
            lassign $rect x1 y1 x2 y2
            set part [expr {double($x2 - $x1) * ($y2 - $y1)}]
            set sx [expr {$sx + $part * ($x1 + $x2) / 2.0}]
            set sy [expr {$sy + $part * ($y1 + $y2) / 2.0}]
        }
        set rect [lindex $group 0]
        set net [net_at GatPoly $rect]
        set device ""
        foreach name {M1 M2} {
            if {$net ne "" && $net in [dict get $targets $name]} {
                set device $name
            }
        }
        lappend fingers [list $device $area [expr {$sx / $area}] [expr {$sy / $area}] [lindex [grid::query $activ_bins $rect] 0]]
    }

    # centroids of gate area
    set centres [dict create]
    foreach name {M1 M2} {
        set total 0.0
        set sx 0.0
        set sy 0.0
        foreach finger $fingers {
            lassign $finger device area x y
            if {$device eq $name} {
                set total [expr {$total + $area}]
                set sx [expr {$sx + $area * $x}]
                set sy [expr {$sy + $area * $y}]
            }
        }
        if {$total > 0} {
            dict set centres $name [list [expr {$sx / $total}] [expr {$sy / $total}]]
        }
    }
    set figures {}
    if {[dict size $centres] < 2} {
        lappend violations "violation: no pair fingers found (gates on inp_g and on inn_g)"
    } else {
        lassign [dict get $centres M1] x1 y1
        lassign [dict get $centres M2] x2 y2
        set offset [expr {hypot($x1 - $x2, $y1 - $y2) * $unit}]
        lappend figures [format "centroid_offset_um = %.4f" $offset]
        if {$offset > $centroid_tolerance_um} {
            lappend violations [format "violation: pair centroid offset %.4f um over %g um" $offset $centroid_tolerance_um]
        }
    }

    # rows: every Activ region with pair fingers must carry another finger beyond each end
    set rows 0
    set regions [lsort -unique [lmap finger $fingers {
        expr {[lindex $finger 0] ne "" ? [lindex $finger 4] : [continue]}
    }]]
    foreach region $regions {
        set members [lmap finger $fingers {expr {[lindex $finger 4] eq $region ? $finger : [continue]}}]
        set xs [lmap finger $members {lindex $finger 2}]
        set ys [lmap finger $members {lindex $finger 3}]
        set along [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] >=
                         [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys] ? 2 : 3}]
        set pair [lmap finger $members {expr {[lindex $finger 0] ne "" ? [lindex $finger $along] : [continue]}}]
        set others [lmap finger $members {expr {[lindex $finger 0] eq "" ? [lindex $finger $along] : [continue]}}]
        set low [tcl::mathfunc::min {*}$pair]
        set high [tcl::mathfunc::max {*}$pair]
        set before 0
        set after 0
        foreach position $others {
            if {$position < $low} { set before 1 }
            if {$position > $high} { set after 1 }
        }
        if {!$before || !$after} {
            incr rows
            set first [lindex $members 0]
            lappend violations [format "violation: pair row of %d fingers near (%.3f, %.3f) um without a dummy at %s" \
                [llength $pair] [um [lindex $first 2]] [um [lindex $first 3]] \
                [expr {!$before && !$after ? "either end" : "one end"}]]
        }
    }
    lappend figures "pair_rows_without_dummies = $rows"
    return [list $figures $violations]
}

proc rules::main {arguments} {
    variable unit
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/layout_rules.tcl GDS"
    }
    lassign [gds::read [lindex $arguments 0]] unit structures
    set top [gds::top $structures]
    set shapes [gds::flatten $structures $top]
    set labels [gds::labels $structures $top]

    set lines {}
    set violations {}
    foreach check [list [latchup $shapes] [spacing $shapes] [pair $shapes $labels]] {
        lassign $check figures found
        lappend lines {*}$figures
        lappend violations {*}$found
    }
    foreach line [concat $lines $violations] {
        if {$line ne ""} {
            puts $line
        }
    }
    return [expr {[llength $violations] > 0}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {rules::main $::argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
