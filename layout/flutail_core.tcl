# pair fingers, upper row then lower row
set pair_order {A A B B B B A A}

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via_at {layer x y} {
    paint_box $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc track {y x1 x2} {
    paint_box metal2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    paint_box metal3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
    via_at via2 $x $y1
    via_at via2 $x $y2
}

# metal2 tracks, drawn at the end over every point that reaches them
array set reach {}

proc reach_point {y x} {
    global reach
    lappend reach([format %.3f $y]) $x
}

proc draw_tracks {} {
    global reach
    foreach key [array names reach] {
        set xs [lsort -real $reach($key)]
        set low [lindex $xs 0]
        set high [expr {max([lindex $xs end], $low + 0.3)}]
        track $key $low $high
    }
}

# a via from a metal1 strap to its track; one too close to another on the
# same track is bridged to it on metal1 instead, to keep the via spacing
array set vias {}
proc track_via {x y} {
    global vias
    set key [format %.3f $y]
    if {[info exists vias($key)]} {
        foreach other $vias($key) {
            if {abs($other - $x) > 0.01 && abs($other - $x) < 0.7} {
                paint_box metal1 [expr {min($x, $other) - 0.13}] [expr {$y - 0.15}] \
                    [expr {max($x, $other) + 0.13}] [expr {$y + 0.15}]
                return
            }
        }
    }
    lappend vias($key) $x
    via_at via1 $x $y
    reach_point $y $x
}

# one row of single-finger nmos cells on a common diffusion; side is where the
# gate contacts sit (-1 below, 1 above), drains and sources leave on the other side
set device_count 0
proc fet_row {x0 cy side w l gates nodes tracks gate_tracks {gate_offset 0}} {
    global device_count
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2.0}]
    if {$side < 0} {
        set contacts {topc 0 botc 1}
        set metal_edge [expr {$cy + $half + 0.025}]
        set pad_edge [expr {$cy - $half - 0.125}]
    } else {
        set contacts {topc 1 botc 0}
        set metal_edge [expr {$cy - $half - 0.025}]
        set pad_edge [expr {$cy + $half + 0.125}]
    }

    set finger 0
    foreach gate $gates {
        set cx [expr {$x0 + ($finger + 0.5) * $pitch}]
        set corner_x [um [expr {$cx - $l / 2.0 - 0.34}]]
        set corner_y [um [expr {$cy - $half - 0.275}]]
        box values $corner_x $corner_y $corner_x $corner_y
        incr device_count
        magic::gencell sg13g2::sg13_lv_nmos fet$device_count w $w l $l nf 1 {*}$contacts \
            viasrc 0 viadrn 0 viagate 0

        if {$gate eq "tie"} {
            # a dummy: gate joined to its outer diffusion, so that it has one net
            if {$finger == 0} {
                set outer [expr {$cx - $pitch / 2.0}]
                set inner [expr {$cx - $l / 2.0 + 0.3}]
            } else {
                set outer [expr {$cx + $pitch / 2.0}]
                set inner [expr {$cx + $l / 2.0 - 0.3}]
            }
            set strip_end [expr {$cy + $side * ($half - 0.465)}]
            paint_box metal1 [expr {min($outer, $inner) - 0.13}] [expr {min($pad_edge, $strip_end) - 0.08}] \
                [expr {max($outer, $inner) + 0.13}] [expr {max($pad_edge, $strip_end) + 0.08}]
        } else {
            set gx [expr {$cx + $gate_offset}]
            set gy [dict get $gate_tracks $gate]
            paint_box metal1 [expr {$gx - 0.15}] [expr {min($pad_edge, $gy) - 0.15}] \
                [expr {$gx + 0.15}] [expr {max($pad_edge, $gy) + 0.15}]
            track_via $gx $gy
        }
        incr finger
    }

    set node 0
    foreach net $nodes {
        set nx [expr {$x0 + $node * $pitch}]
        set ty [dict get $tracks $net]
        paint_box metal1 [expr {$nx - 0.13}] [expr {min($metal_edge, $ty) - 0.15}] \
            [expr {$nx + 0.13}] [expr {max($metal_edge, $ty) + 0.15}]
        track_via $nx $ty
        incr node
    }
}

proc port_label {name x y layer} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

load flutail_core
box values 0 0 0 0

# vertical plan
set pair_width 2.5
set pair_half [expr {$pair_width / 2.0}]
set pair_top 0.0
set pair_bottom [expr {$pair_top - 2 * $pair_half - 2.7}]
set low_edge [expr {$pair_bottom - $pair_half - 0.025}]
set replica_y [expr {$pair_bottom + $pair_half - 0.625}]

set top_cs [expr {$pair_top + $pair_half + 0.5}]
set top_d1 [expr {$top_cs + 0.6}]
set top_d2 [expr {$top_cs + 1.2}]
set gate_p [expr {$pair_top - $pair_half - 0.7}]
set gate_n [expr {$gate_p - 0.6}]
set low_shield [expr {$low_edge - 0.475}]
set low_d2 [expr {$low_shield - 0.6}]
set low_d1 [expr {$low_shield - 1.2}]
set low_cs [expr {$low_shield - 1.8}]
set low_csr [expr {$low_shield - 2.4}]
set low_x [expr {$low_shield - 3.0}]
set low_vss [expr {$low_shield - 3.6}]
set tail_y [expr {$low_vss - 2.525}]
set tail_gate [expr {$tail_y - 2.7}]

set ring_left -10.2
set ring_right 30.4
set ring_bottom [expr {$tail_y - 3.6}]
set ring_top [expr {$top_d2 + 0.8}]
set ring_width 0.36
set tie_x [expr {$ring_left + $ring_width + 0.45}]

set rise_d1 -2.38
set rise_d2 2.38

# pair: two rows of four fingers, A is M1 on inp_g and B is M2 on inn_g; each
# row starts and ends on the common source, where its dummies are tied
set gate_of {A inp_g B inn_g}
set drain_of {A d1 B d2}

proc pair_nodes {fingers} {
    global drain_of
    set node cs
    set nodes [list cs cs]
    foreach finger $fingers {
        set drain [dict get $drain_of $finger]
        if {$node eq "cs"} {
            set node $drain
        } elseif {$node eq $drain} {
            set node cs
        } else {
            error "pair fingers $fingers share no diffusion between $node and $drain"
        }
        lappend nodes $node
    }
    if {$node ne "cs"} {
        error "pair fingers $fingers end on $node"
    }
    lappend nodes cs
    return $nodes
}

proc pair_gates {fingers} {
    global gate_of
    return [list tie {*}[lmap finger $fingers {dict get $gate_of $finger}] tie]
}

set upper [lrange $pair_order 0 3]
set lower [lrange $pair_order 4 7]
set pair_x0 -7.14
set upper_tracks [dict create cs $top_cs d1 $top_d1 d2 $top_d2]
set lower_tracks [dict create d1 $low_d1 d2 $low_d2 cs $low_shield]
set gate_tracks [dict create inp_g $gate_p inn_g $gate_n]

# the gate straps of the two rows leave their fingers on opposite sides of the
# centre, so that two straps of one column never meet between the rows
fet_row $pair_x0 $pair_top -1 $pair_width 2 [pair_gates $upper] [pair_nodes $upper] $upper_tracks $gate_tracks 0.45
fet_row $pair_x0 $pair_bottom 1 $pair_width 2 [pair_gates $lower] [pair_nodes $lower] $lower_tracks $gate_tracks -0.45

# upper drains and common source down to the lower tracks. d2 lies above d1
# on the upper and on the lower tracks, so both risers have one length, and
# the lower drain tracks run between two common-source tracks, so both see
# the same neighbours
foreach {x upper_y lower_y} [list $rise_d1 $top_d1 $low_d1 $rise_d2 $top_d2 $low_d2 0.0 $top_cs $low_cs] {
    riser $x $upper_y $lower_y
    reach_point $upper_y $x
    reach_point $lower_y $x
}
via_at via2 0.0 $low_shield
reach_point $low_shield 0.0

# tails: M0 in eight fingers around the two of M0R, dummies at the ends
set tail_gates {tie y y y y y y y y y y tie}
set tail_nodes {VSS VSS cs VSS cs VSS csr VSS cs VSS cs VSS VSS}
set tail_tracks [dict create VSS $low_vss cs $low_cs csr $low_csr]
set tail_gate_tracks [dict create y $tail_gate]
fet_row -8.28 $tail_y -1 4 1 $tail_gates $tail_nodes $tail_tracks $tail_gate_tracks

# replica inputs beside the pair, same length and orientation, placed A B B A
# so that the gates on inp_g and on inn_g keep one centroid
set replica_tracks [dict create csr $low_csr x $low_x]
fet_row 10.0 $replica_y 1 1.25 2 {tie inp_g inn_g inn_g inp_g tie} {csr csr x csr x csr csr} $replica_tracks $gate_tracks

# common-gate pmos in its own well, tied to x by a tap in that well
set ma_x 26.8
set ma_y $replica_y
set corner_x [um [expr {$ma_x - 1.15}]]
set corner_y [um [expr {$ma_y - 1.405}]]
box values $corner_x $corner_y $corner_x $corner_y
magic::gencell sg13g2::sg13_lv_pmos ma w 2 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
paint_box nwell [expr {$ma_x - 1.6}] [expr {$ma_y - 1.8}] [expr {$ma_x + 2.8}] [expr {$ma_y + 1.7}]
paint_box nsc [expr {$ma_x + 1.3}] [expr {$ma_y - 1.0}] [expr {$ma_x + 2.3}] [expr {$ma_y + 0.8}]
paint_box metal1 [expr {$ma_x + 0.56}] [expr {$ma_y - 0.3}] [expr {$ma_x + 1.5}] [expr {$ma_y + 0.3}]
paint_box metal1 [expr {$ma_x + 1.65}] [expr {$low_x - 0.15}] [expr {$ma_x + 1.95}] [expr {$ma_y - 0.9}]
via_at via1 [expr {$ma_x + 1.8}] $low_x
reach_point $low_x [expr {$ma_x + 1.8}]

# drain out on metal2 to the left, gate up
via_at via1 [expr {$ma_x - 0.69}] [expr {$ma_y + 0.25}]
paint_box metal2 [expr {$ma_x - 2.4}] [expr {$ma_y + 0.1}] [expr {$ma_x - 0.54}] [expr {$ma_y + 0.4}]
paint_box metal1 [expr {$ma_x - 0.15}] [expr {$ma_y + 1.045}] [expr {$ma_x + 0.15}] [expr {$ma_y + 1.345}]
via_at via1 $ma_x [expr {$ma_y + 1.195}]
paint_box metal2 [expr {$ma_x - 0.15}] [expr {$ma_y + 1.045}] [expr {$ma_x + 0.15}] [expr {$ma_y + 2.8}]

# substrate ring on VSS
paint_box psc $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]
paint_box psc $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top
paint_box psc $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top
paint_box psc [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top
foreach y [list $low_vss] {
    paint_box metal1 [expr {$ring_left + $ring_width - 0.05}] [expr {$y - 0.15}] [expr {$tie_x + 0.15}] [expr {$y + 0.15}]
    via_at via1 $tie_x $y
    reach_point $y $tie_x
}

draw_tracks

# ports, in the schematic's order
port_label VSS [expr {$ring_left + $ring_width + 0.1}] $low_vss metal1
port_label inp_g 12.5 $gate_p metal2
port_label inn_g 12.5 $gate_n metal2
port_label d1 $rise_d1 $pair_top metal3
port_label d2 $rise_d2 $pair_top metal3
port_label x 18.0 $low_x metal2
port_label y 0.0 $tail_gate metal2
port_label ya [expr {$ma_x - 2.0}] [expr {$ma_y + 0.25}] metal2
port_label vba $ma_x [expr {$ma_y + 2.5}] metal2
port_label csr 14.0 $low_csr metal2

gds write flutail_core.gds
quit -noprompt
