# Rows of hv device fingers

namespace eval jabs {}

# Shortest gate that the layout rules allow for each type (Gat.a3, Gat.a4)
proc jabs::row_minimum_lengths {} {
    return {nmos 0.45 pmos 0.40}
}

# Refuse a device type, width or length that the kit cannot draw or model
proc jabs::row_check_device {generator p lengths} {
    dict with p {}
    if {$type ni {nmos pmos}} {
        error "$generator: type '$type' is not nmos or pmos"
    }

    # Take the width minimum from the kit's PCells (nmosHV_minW, pmosHV_minW)
    jabs::at_least $generator w $w 0.30
    jabs::at_least $generator l $l [dict get $lengths $type]
    foreach key {w l} {
        set value [dict get $p $key]
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "$generator: $key $value is not a multiple of 0.01 um"
        }
    }
}

# Refuse a dummy count or ring flag that the row cannot draw
proc jabs::row_check_ends {generator p} {
    jabs::count_at_least $generator dummies [dict get $p dummies] 0
    set ring [dict get $p ring]
    if {$ring ni {0 1}} {
        error "$generator: ring '$ring' is not 0 or 1"
    }
}

# Draw the kit device of a row and return its rules, wiring sizes and places
proc jabs::row_draw {type w l total} {
    # read the kit's device rules
    set rules $sg13g2::ruleset
    set contact [dict get $rules contact_size]
    set diff_surround [dict get $rules diff_surround]
    set poly_surround [dict get $rules poly_surround]
    set metal_surround [dict get $rules metal_surround]
    set metal_spacing [dict get $rules metal_spacing]
    set gate_to_diff [dict get $rules gate_to_diffcont]
    set gate_to_poly [dict get $rules gate_to_polycont]

    # Set own wiring sizes. A gate bar of 0.24 um keeps a single finger's bar
    # above the Metal1 minimum area (M1.d), and the ring gap clears both the
    # Metal1 wide spacing (M1.e) and the HV gate to tap distance (pSD.j1).
    set gate_bar 0.24
    set rail 0.30
    set via 0.20
    set via_end 0.045
    set via_cover 0.05
    set ring_width 0.5
    set ring_gap 0.3

    # Draw the kit device first: its generator always draws centred on the origin.
    # Gate contacts go on both ends of every finger and vias stay off, since the
    # kit's own vias leave Metal2 pieces below the minimum area (M2.d).
    set device [dict merge [sg13g2::sg13_hv_${type}_defaults] [list \
        w $w l $l nf $total m 1 guard 0 topc 1 botc 1 \
        conn_gates 0 gate_ring 0 full_metal 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0]]
    sg13g2::sg13_hv_${type}_draw $device

    # place strips and gates from the lower left of the diffusion
    set pitch [expr {$l + 2 * $gate_to_diff}]
    set strip_half [expr {$contact / 2.0 + $diff_surround}]
    set x0 [expr {-($total * $pitch + 2 * $strip_half) / 2.0}]
    set y0 [expr {-$w / 2.0}]
    set y1 [expr {$w / 2.0}]
    set pad_half [expr {$l / 2.0 - $poly_surround + $metal_surround}]
    set left [expr {$x0 + $strip_half}]
    set right [expr {$x0 + $strip_half + $total * $pitch}]

    # Size the strip metal for a via and the Metal1 minimum area. Narrow
    # fingers get wider strips, as their height may grow by only 0.03 um.
    set strip_height [expr {max($w - 2 * $diff_surround, $via + 0.02)}]
    set strip_width [expr {ceil(max($via + 2 * $via_cover, 0.09 / $strip_height) * 100 - 1e-6) / 100.0}]

    # place the gate pads at both ends of the fingers
    set top_pad [expr {$y1 + $gate_to_poly - $contact / 2.0}]
    set bottom_pad [expr {$y0 - $gate_to_poly + $contact / 2.0}]

    # return them all by name
    set row {}
    foreach name {contact diff_surround poly_surround metal_surround metal_spacing
            gate_to_diff gate_to_poly gate_bar rail via via_end via_cover ring_width
            ring_gap pitch strip_half x0 y0 y1 pad_half left right strip_height
            strip_width top_pad bottom_pad} {
        dict set row $name [set $name]
    }
    return $row
}

# Run a rail along the row
proc jabs::row_rail {row layer span} {
    dict with row {}
    jabs::rect $layer [expr {$left - $via / 2.0}] [lindex $span 0] \
        [expr {$right + $via / 2.0}] [lindex $span 1]
}

# Run Metal2 rails outside the gate bars and return their spans, upper first
proc jabs::row_rails {row} {
    dict with row {}
    set upper [list [expr {$top_pad + $gate_bar}] [expr {$top_pad + $gate_bar + $rail}]]
    set lower [list [expr {$bottom_pad - $gate_bar - $rail}] [expr {$bottom_pad - $gate_bar}]]
    foreach span [list $upper $lower] {
        jabs::row_rail $row metal2 $span
    }
    return [list $upper $lower]
}

# Draw the metal1 over diffusion strip k and return its rectangle
proc jabs::row_strip {row k} {
    dict with row {}
    set center [expr {$left + $k * $pitch}]
    set strip [list [expr {$center - $strip_width / 2.0}] [expr {-$strip_height / 2.0}] \
        [expr {$center + $strip_width / 2.0}] [expr {$strip_height / 2.0}]]
    jabs::rect metal1 {*}$strip
    return $strip
}

# Join strip k to a rail above or below the row with a via and a Metal2 stub
proc jabs::row_stub {row k span} {
    dict with row {}
    set center [expr {$left + $k * $pitch}]
    set x1 [expr {$center - $via / 2.0}]
    set x2 [expr {$center + $via / 2.0}]
    jabs::rect via1 $x1 [expr {-$via / 2.0}] $x2 [expr {$via / 2.0}]
    lassign $span low high
    if {$low > 0} {
        jabs::rect metal2 $x1 [expr {-$via / 2.0 - $via_end}] $x2 $high
    } else {
        jabs::rect metal2 $x1 $low $x2 [expr {$via / 2.0 + $via_end}]
    }
}

# Join the active gates with a bar at each end and return the bars' extent
proc jabs::row_gates {row dummies fingers} {
    dict with row {}
    set first [expr {$left + ($dummies + 0.5) * $pitch - $pad_half}]
    set last [expr {$left + ($dummies + $fingers - 0.5) * $pitch + $pad_half}]
    jabs::rect metal1 $first $top_pad $last [expr {$top_pad + $gate_bar}]
    jabs::rect metal1 $first [expr {$bottom_pad - $gate_bar}] $last $bottom_pad
    return [list $first $last]
}

# Tie the bulk b with a closed ring around the row or, without one, a strip below
proc jabs::row_tie {row type ring bottom top} {
    dict with row {}
    set inner_left [expr {min($x0, $left - $strip_width / 2.0) - $ring_gap}]
    jabs::hv_switch_tie [expr {$type eq "nmos" ? "ptap" : "ntap"}] $ring \
        $inner_left $bottom [expr {-$inner_left}] $top $ring_width b
}

# Tie each group of dummy gates to the diffusion on its sides, at the end
# where that net's rail runs: signoff drops a dummy only when gate, source
# and drain are one net. The pads at the other end join through the poly
# and only need the Metal1 minimum area. A strip on s ties to the lower
# rail, any other to the upper.
proc jabs::row_dummies {row dummies fingers nets upper lower} {
    dict with row {}
    set bottom_bar [list [expr {$bottom_pad - $gate_bar}] $bottom_pad]
    set top_bar [list $top_pad [expr {$top_pad + $gate_bar}]]
    set groups {}
    if {$dummies > 0} {
        set groups [list 0 [expr {$dummies + $fingers}]]
    }
    foreach start $groups {
        set a [expr {$left + ($start + 0.5) * $pitch - $pad_half}]
        set c [expr {$left + ($start + $dummies - 0.5) * $pitch + $pad_half}]

        # Lengthen a single dummy's bars at a gate of 0.41 um or less: its
        # pads alone fall under the Metal1 minimum area (M1.d)
        set short [expr {0.09 / $gate_bar - ($c - $a)}]
        if {$short > 0} {
            set grow [expr {ceil($short / 2.0 / 0.005 - 1e-6) * 0.005}]
            set a [expr {$a - $grow}]
            set c [expr {$c + $grow}]
        }
        foreach bar [list $bottom_bar $top_bar] {
            jabs::rect metal1 $a [lindex $bar 0] $c [lindex $bar 1]
        }

        # drop a via from the tying bar onto a Metal2 patch joined to the rail
        if {[lindex $nets $start] eq "s"} {
            lassign $bottom_bar low high
            set span [list [lindex $lower 0] $high]
        } else {
            lassign $top_bar low high
            set span [list $low [lindex $upper 1]]
        }
        set middle [expr {($a + $c) / 2.0}]
        set level [expr {($low + $high) / 2.0}]
        jabs::rect via1 [expr {$middle - $via / 2.0}] [expr {$level - $via / 2.0}] \
            [expr {$middle + $via / 2.0}] [expr {$level + $via / 2.0}]
        set edge [expr {$left + $start * $pitch}]
        jabs::rect metal2 [expr {$edge - $via / 2.0}] [lindex $span 0] \
            [expr {$edge + $dummies * $pitch + $via / 2.0}] [lindex $span 1]
    }
}
