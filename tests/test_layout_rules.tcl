source [file join [file dirname [file normalize [info script]]] harness.tcl]

set script [file join $root scripts layout_rules.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flutail_test_layout_rules_[pid]]
file mkdir $scratch

# gds writer, 1 nm database unit, coordinates in um
namespace eval gds {
    variable layers {
        Activ 1 GatPoly 5 Cont 6 Metal1 8 Metal2 10 pSD 14 Via1 19 Metal3 30
        NWell 31 Metal4 50 Metal5 67 TopMetal2 134
    }
}

proc gds::real {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 72057594037927936.0))}]
    return [binary format W [expr {($sign << 63) | ($exponent << 56) | $mantissa}]]
}

proc gds::record {type datatype {payload ""}} {
    if {[string length $payload] % 2} {
        append payload \0
    }
    return [binary format Scc [expr {4 + [string length $payload]}] $type $datatype]$payload
}

proc gds::units {values} {
    return [binary format I* [lmap value $values {expr {round($value * 1000)}}]]
}

proc gds::box {layer x1 y1 x2 y2} {
    return [polygon $layer [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]
}

proc gds::polygon {layer points} {
    variable layers
    lappend points {*}[lrange $points 0 1]
    return [record 0x08 0][record 0x0D 2 [binary format S [dict get $layers $layer]]][record 0x0E 2 [binary format S 0]][record 0x10 3 [units $points]][record 0x11 0]
}

proc gds::path {layer width points {type 0}} {
    variable layers
    return [record 0x09 0][record 0x0D 2 [binary format S [dict get $layers $layer]]][record 0x0E 2 [binary format S 0]][record 0x21 2 [binary format S $type]][record 0x0F 3 [units [list $width]]][record 0x10 3 [units $points]][record 0x11 0]
}

proc gds::text {layer x y string {type 25}} {
    variable layers
    return [record 0x0C 0][record 0x0D 2 [binary format S [dict get $layers $layer]]][record 0x16 2 [binary format S $type]][record 0x10 3 [units [list $x $y]]][record 0x19 6 $string][record 0x11 0]
}

proc gds::transform {mirror angle {mag 1}} {
    set bytes [record 0x1A 1 [binary format S [expr {$mirror ? 0x8000 : 0}]]]
    if {$mag != 1} {
        append bytes [record 0x1B 5 [real $mag]]
    }
    if {$angle != 0} {
        append bytes [record 0x1C 5 [real $angle]]
    }
    return $bytes
}

proc gds::sref {name x y {mirror 0} {angle 0} {mag 1}} {
    return [record 0x0A 0][record 0x12 6 $name][transform $mirror $angle $mag][record 0x10 3 [units [list $x $y]]][record 0x11 0]
}

proc gds::aref {name columns rows x y pitch_x pitch_y} {
    set points [list $x $y [expr {$x + $columns * $pitch_x}] $y $x [expr {$y + $rows * $pitch_y}]]
    return [record 0x0B 0][record 0x12 6 $name][record 0x13 2 [binary format SS $columns $rows]][record 0x10 3 [units $points]][record 0x11 0]
}

# structures: name and elements, top last
proc gds::write {path structures} {
    set date [binary format S* {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set bytes [record 0x00 2 [binary format S 600]][record 0x01 2 $date][record 0x02 6 test]
    append bytes [record 0x03 5 [real 0.001][real 1e-9]]
    foreach {name elements} $structures {
        append bytes [record 0x05 2 $date][record 0x06 6 $name]$elements[record 0x07 0]
    }
    append bytes [record 0x04 0]
    set chan [open $path wb]
    puts -nonewline $chan $bytes
    close $chan
}

proc layout {name structures} {
    set path [file join $::scratch $name.gds]
    gds::write $path $structures
    return [check $path]
}

proc check {path} {
    return [outcome $::script $path]
}

# expected: figures with value and tolerance, the exit status, and a pattern
# that every violation line must match and how many there are
proc expect_rules {name result expected status {violations 0} {pattern .}} {
    lassign $result actual output
    set figures {}
    set found 0
    set problems {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        } elseif {[string match "violation: *" $line]} {
            incr found
            if {![regexp -- $pattern $line]} {
                lappend problems "unexpected $line"
            }
        } else {
            lappend problems "unparsed line: $line"
        }
    }
    if {$actual != $status} {
        lappend problems "exit $actual, expected $status"
    }
    if {$found != $violations} {
        lappend problems "$found violations, expected $violations"
    }
    dict for {figure pair} $expected {
        lassign $pair value tolerance
        if {![dict exists $figures $figure]} {
            lappend problems "no $figure"
        } elseif {![string is double -strict [dict get $figures $figure]]
                  || abs([dict get $figures $figure] - $value) > $tolerance} {
            lappend problems "$figure = [dict get $figures $figure], expected $value"
        }
    }
    if {[llength $problems]} {
        lappend problems "output: [join [split $output \n] {; }]"
    }
    report $name [join $problems {; }]
}


# substrate tie at the origin: p+ active with a contact
proc tie {x y} {
    return [gds::box Activ $x $y [expr {$x + 1}] [expr {$y + 1}]][gds::box pSD [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]][gds::box Cont [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 0.56}] [expr {$y + 0.56}]]
}

# Pair row on one Activ between two ties, fingers 1 um long at a 3 um pitch from x = 3. Pattern letters:
# A (gate on inp_g, contacted at the top), B (on inn_g, at the bottom), D (dummy).
proc pair_row {pattern} {
    set length [expr {3 * [string length $pattern] + 3}]
    set elements [gds::box Activ 0 0 $length 5][tie -3 2][tie [expr {$length + 2}] 2]
    set x 3
    foreach letter [split $pattern ""] {
        set right [expr {$x + 1}]
        switch -- $letter {
            A {
                append elements [gds::box GatPoly $x -1 $right 8] [gds::box Cont [expr {$x + 0.42}] 7.2 [expr {$x + 0.58}] 7.36]
            }
            B {
                append elements [gds::box GatPoly $x -3 $right 6] [gds::box Cont [expr {$x + 0.42}] -2.36 [expr {$x + 0.58}] -2.2]
            }
            D {
                append elements [gds::box GatPoly $x -1 $right 6]
            }
        }
        incr x 3
    }
    set end [expr {$x + 1}]
    append elements [gds::box Metal1 2 7 $end 7.56] [gds::box Metal1 2 -2.56 $end -2]
    append elements [gds::box Via1 2.2 -2.46 2.39 -2.27] [gds::box Metal2 2 -3 2.6 -1.8]
    return $elements
}

proc pair_labels {{map {$x $y}}} {
    set labels {}
    foreach {text layer x y} {inp_g Metal1 2.1 7.3 inn_g Metal2 2.3 -2.4} {
        lassign [apply [list {x y} "list $map"] $x $y] x y
        append labels [gds::text $layer $x $y $text]
    }
    return $labels
}

# LU.b
expect_rules lub_known [layout lub_known [list top [tie 0 0][gds::box Activ 10 0 26 1]]] \
    {lub_worst_um {25.0 0.001} spacing_violations {0 0}} 1 2 {LU.b .*25\.000 um|no pair fingers}
expect_rules lub_21 [layout lub_21 [list top [tie 0 0][gds::box Activ 5 0 22 1]]] \
    {lub_worst_um {21.0 0.001}} 1 2 {LU.b .*21\.000 um|no pair fingers}
expect_rules lub_interior [layout lub_interior [list top [tie 0 0][tie 44.3 0][gds::box Activ 2 0 43.3 1]]] \
    {lub_worst_um {21.65 0.05}} 1 2 {LU.b .*over 20|no pair fingers}
foreach {name order} {lub_worst_first {25 15} lub_worst_last {15 25}} {
    set areas ""
    foreach distance $order {
        append areas [gds::box Activ [expr {$distance - 1}] [expr {$distance / 5.0}] [expr {$distance + 1}] [expr {$distance / 5.0 + 1}]]
    }
    expect_rules $name [layout $name [list top [tie 0 0]$areas]] {lub_worst_um {25.4951 0.001}} 1 2 {LU.b .*at \(26\.000, 6\.000\)|no pair fingers}
}
expect_rules lub_19 [layout lub_19 [list top [tie 0 0][gds::box Activ 5 0 20 1]]] \
    {lub_worst_um {19.0 0.001}} 1 1 {no pair fingers}
expect_rules lub_well_and_psd [layout lub_well_and_psd [list top \
    [tie 0 0][gds::box Activ 40 0 41 1][gds::box NWell 39 -1 42 2][gds::box Activ 50 0 51 1][gds::box pSD 49 -1 52 2][gds::box Activ 3 0 4 1]]] \
    {lub_worst_um {3.0 0.001}} 1 1 {no pair fingers}
expect_rules lub_tie_needs_contact [layout lub_tie_needs_contact [list top \
    [tie 0 0][gds::box Activ 30 0 31 1][gds::box pSD 29 -1 32 2][gds::box Activ 33 0 34 1]]] \
    {lub_worst_um {33.0 0.001}} 1 2 {LU.b .*33\.000 um|no pair fingers}
expect_rules lub_polygon [layout lub_polygon [list top [tie 0 0][gds::polygon Activ {2 0 3 0 3 20 12 20 12 21 2 21}]]] \
    {lub_worst_um {22.8254 0.001}} 1 2 {LU.b .*at \(12\.000, 21\.000\)|no pair fingers}

# wide-metal spacing
set wide_m1 [gds::box Metal1 0 0 5 0.5]
expect_rules m1_space_under [layout m1_space_under [list top $wide_m1[gds::box Metal1 1 0.7 3 0.9]]] \
    {spacing_violations {1 0}} 1 2 {Metal1 space 0\.200 um under 0\.22 um .*run 2\.000 um|no pair fingers}
expect_rules m1_space_at_bar [layout m1_space_at_bar [list top $wide_m1[gds::box Metal1 1 0.72 3 0.92]]] \
    {spacing_violations {0 0}} 1 1 {no pair fingers}
expect_rules m1_short_run [layout m1_short_run [list top $wide_m1[gds::box Metal1 1 0.7 1.9 0.9]]] \
    {spacing_violations {0 0}} 1 1 {no pair fingers}
expect_rules m1_narrow_line [layout m1_narrow_line [list top [gds::box Metal1 0 0 5 0.3][gds::box Metal1 1 0.5 3 0.7]]] \
    {spacing_violations {0 0}} 1 1 {no pair fingers}
expect_rules m1_merged_halves [layout m1_merged_halves [list top \
    [gds::box Metal1 0 0 5 0.2][gds::box Metal1 0 0.2 5 0.4][gds::box Metal1 -0.2 1 -0.05 3]]] \
    {spacing_violations {0 0}} 1 1 {no pair fingers}
expect_rules m1_merged_under [layout m1_merged_under [list top \
    [gds::box Metal1 0 0 5 0.2][gds::box Metal1 0 0.2 5 0.4][gds::box Metal1 1 0.6 3 0.8]]] \
    {spacing_violations {1 0}} 1 2 {Metal1 space 0\.200|no pair fingers}
expect_rules m1_path [layout m1_path [list top [gds::path Metal1 0.5 {0 0.25 5 0.25}][gds::box Metal1 1 0.7 3 0.9]]] \
    {spacing_violations {1 0}} 1 2 {Metal1 space 0\.200|no pair fingers}
expect_rules m1_polygon [layout m1_polygon [list top [gds::polygon Metal1 {0 0 5 0 5 0.5 0.5 0.5 0.5 5 0 5}][gds::box Metal1 0.7 1 0.9 4]]] \
    {spacing_violations {1 0}} 1 2 {Metal1 space 0\.200 um .*run 3\.000 um, at \(0\.600, 2\.500\)|no pair fingers}
expect_rules m2_space_under [layout m2_space_under [list top [gds::box Metal2 0 0 5 0.4][gds::box Metal2 0.5 -0.43 4.5 -0.23]]] \
    {spacing_violations {1 0}} 1 2 {Metal2 space 0\.230 um under 0\.24 um .*run 4\.000|no pair fingers}
expect_rules m2_space_at_bar [layout m2_space_at_bar [list top [gds::box Metal2 0 0 5 0.4][gds::box Metal2 0.5 -0.44 4.5 -0.24]]] \
    {spacing_violations {0 0}} 1 1 {no pair fingers}
expect_rules m2_narrow_line [layout m2_narrow_line [list top [gds::box Metal2 0 0 5 0.39][gds::box Metal2 0.5 -0.43 4.5 -0.23]]] \
    {spacing_violations {0 0}} 1 1 {no pair fingers}
expect_rules m4_vertical [layout m4_vertical [list top [gds::box Metal4 0 0 0.5 5][gds::box Metal4 -0.4 1 -0.2 3]]] \
    {spacing_violations {1 0}} 1 2 {Metal4 space 0\.200 um .*at \(-0\.100, 2\.000\)|no pair fingers}
expect_rules m3_very_wide [layout m3_very_wide [list top [gds::box Metal3 0 0 12 12][gds::box Metal3 12.5 0.5 13 11.5]]] \
    {spacing_violations {1 0}} 1 2 {Metal3 space 0\.500 um under 0\.6 um .*wider than 10 um, run 11\.000|no pair fingers}
expect_rules m3_very_wide_short [layout m3_very_wide_short [list top [gds::box Metal3 0 0 12 12][gds::box Metal3 12.5 0.5 13 9.5]]] \
    {spacing_violations {0 0}} 1 1 {no pair fingers}
expect_rules tm2_space_under [layout tm2_space_under [list top [gds::box TopMetal2 0 0 6 60][gds::box TopMetal2 10 2 12 58]]] \
    {spacing_violations {1 0}} 1 2 {TopMetal2 space 4\.000 um under 5 um .*run 56\.000|no pair fingers}
expect_rules tm2_space_at_bar [layout tm2_space_at_bar [list top [gds::box TopMetal2 0 0 6 60][gds::box TopMetal2 11 2 13 58]]] \
    {spacing_violations {0 0}} 1 1 {no pair fingers}
expect_rules spacing_two_wide_lines [layout spacing_two_wide_lines [list top [gds::box Metal1 0 0 5 0.5][gds::box Metal1 0 0.7 5 1.2]]] \
    {spacing_violations {1 0}} 1 2 {Metal1 space 0\.200|no pair fingers}

# pair centroid and dummies
expect_rules pair_common_centroid [layout pair_common_centroid [list top [pair_row DABBAD][pair_labels]]] \
    {centroid_offset_um {0 0.0001} pair_rows_without_dummies {0 0}} 0
expect_rules pair_swapped [layout pair_swapped [list top [pair_row DAABBD][pair_labels]]] \
    {centroid_offset_um {6.0 0.0001} pair_rows_without_dummies {0 0}} 1 1 {pair centroid offset 6\.0000 um over 0\.01 um}
expect_rules pair_swapped_other_way [layout pair_swapped_other_way [list top [pair_row DBBAAD][pair_labels]]] \
    {centroid_offset_um {6.0 0.0001}} 1 1 {pair centroid offset 6\.0000 um}
expect_rules pair_no_dummies [layout pair_no_dummies [list top [pair_row ABBA][pair_labels]]] \
    {centroid_offset_um {0 0.0001} pair_rows_without_dummies {1 0}} 1 1 {pair row of 4 fingers .*either end}
expect_rules pair_one_dummy [layout pair_one_dummy [list top [pair_row DABBA][pair_labels]]] \
    {pair_rows_without_dummies {1 0}} 1 1 {pair row .*one end}
expect_rules pair_no_labels [layout pair_no_labels [list top [pair_row DABBAD]]] \
    {lub_worst_um {12.633 0.001}} 1 1 {no pair fingers}

# hierarchy: mirrored and turned placements, arrays
expect_rules sref_mirror_turn [layout sref_mirror_turn [list \
    cell [pair_row DAABBD] \
    top [gds::sref cell 0 0 1 90][pair_labels {$y $x}]]] \
    {centroid_offset_um {6.0 0.0001} pair_rows_without_dummies {0 0}} 1 1 {pair centroid offset 6\.0000}
expect_rules sref_lub [layout sref_lub [list nplus [gds::box Activ 5 0 6 1] top [tie 0 0][gds::sref nplus 10 0 1 90]]] \
    {lub_worst_um {11.1803 0.001}} 1 1 {no pair fingers}
expect_rules sref_lub_turn [layout sref_lub_turn [list nplus [gds::box Activ 5 0 6 1] top [tie 0 0][gds::sref nplus 10 0 0 90]]] \
    {lub_worst_um {10.2956 0.001}} 1 1 {no pair fingers}
expect_rules sref_lub_magnified [layout sref_lub_magnified [list nplus [gds::box Activ 1 0 2 1] top [tie 0 0][gds::sref nplus 10 0 0 0 2]]] \
    {lub_worst_um {13.0384 0.001}} 1 1 {no pair fingers}
expect_rules aref_lub [layout aref_lub [list nplus [gds::box Activ 0 0 1 1] top [tie 0 0][gds::aref nplus 3 1 10 0 10 10]]] \
    {lub_worst_um {30.0 0.001}} 1 2 {LU.b .*30\.000|no pair fingers}

# files that cannot be read
expect_failure missing_file [check [file join $scratch none.gds]] "not found"
set empty [file join $scratch empty.gds]
close [open $empty w]
expect_failure empty_file [check $empty] "empty"
set garbled [file join $scratch garbled.gds]
set chan [open $garbled wb]
puts -nonewline $chan "this is not a layout file at all\n"
close $chan
expect_failure garbled_file [check $garbled] "not a GDSII file"
gds::write [file join $scratch whole.gds] [list top [tie 0 0][pair_row DABBAD][pair_labels]]
set chan [open [file join $scratch whole.gds] rb]
set bytes [read $chan]
close $chan
set chan [open [file join $scratch truncated.gds] wb]
puts -nonewline $chan [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $chan
expect_failure truncated_file [check [file join $scratch truncated.gds]] "truncated"
set middle 0
while {$middle < [string length $bytes] / 2} {
    binary scan $bytes @${middle}Su length
    incr middle $length
}
set chan [open [file join $scratch scrambled.gds] wb]
puts -nonewline $chan [string replace $bytes $middle [expr {$middle + 3}] [binary format Scc 3 0x7f 0x7f]]
close $chan
expect_failure scrambled_file [check [file join $scratch scrambled.gds]] "garbled|truncated"

file delete -force $scratch
exit [expr {$failures > 0}]
