# Matched pair of hv devices

namespace eval jabs {}

source [file join [file dirname [file normalize [info script]]] hv_switch.tcl]

proc jabs::matched_pair_defaults {} {
    return {type "" w "" l "" fingers "" pattern "" dummies 1 ring 1}
}

# Refuse a pair that the kit cannot draw or model, or that cannot match
proc jabs::matched_pair_check {parameters} {
    set p [jabs::merge matched_pair [jabs::matched_pair_defaults] $parameters]
    jabs::require matched_pair $p {type w l fingers pattern dummies ring}
    jabs::row_check_device matched_pair $p [jabs::row_minimum_lengths]
    dict with p {}

    # check the finger count against the pattern
    jabs::count_at_least matched_pair fingers $fingers 2
    if {$fingers % 2} {
        error "matched_pair: fingers $fingers is not even"
    }
    if {$pattern ni {interdigitated common_centroid}} {
        error "matched_pair: pattern '$pattern' is not interdigitated or common_centroid"
    }

    # Refuse a common centroid unless fingers is a multiple of 4: a unit is
    # two fingers, and only an even number of units per device mirrors
    # about the row centre.
    if {$pattern eq "common_centroid" && $fingers % 4} {
        error "matched_pair: fingers $fingers is not a multiple of 4 for common_centroid"
    }

    jabs::row_check_ends matched_pair $p
    return $p
}

# Return the device of each unit, left to right
proc jabs::matched_pair_units {fingers pattern} {
    set units {}
    for {set k 0} {$k < $fingers} {incr k} {
        if {$pattern eq "interdigitated"} {
            lappend units [lindex {A B} [expr {$k % 2}]]
        } else {
            lappend units [lindex {A B B A} [expr {$k % 4}]]
        }
    }
    return $units
}

# Draw the fingers with the kit generator, then all wiring, ties and ports
proc jabs::matched_pair_draw {parameters} {
    set p [jabs::matched_pair_check $parameters]
    dict with p {}
    set units [jabs::matched_pair_units $fingers $pattern]
    set active [expr {2 * $fingers}]
    set total [expr {$active + 2 * $dummies}]

    set row [jabs::row_draw $type $w $l $total]
    dict with row {}

    # Carry the Metal2 minimum area (M2.d) under the source's Via2
    set source_patch 0.72

    # Grow every gate pad outwards to the Metal1 minimum area (M1.d): a pad
    # left alone at one end joins its gate only through the poly.
    set pad_height [expr {max($gate_bar, ceil(0.09 / (2 * $pad_half) * 100 - 1e-6) / 100.0)}]

    # name the net of each diffusion strip
    for {set k 0} {$k <= $total} {incr k} {
        set position [expr {$k - $dummies}]
        if {$position <= 0 || $position >= $active || $position % 2 == 0} {
            set net($k) s
        } else {
            set net($k) d[string tolower [lindex $units [expr {$position / 2}]]]
        }
    }

    # name the device of each finger, with D for a dummy
    for {set k 0} {$k < $total} {incr k} {
        set position [expr {$k - $dummies}]
        if {$position < 0 || $position >= $active} {
            set owner($k) D
        } else {
            set owner($k) [lindex $units [expr {$position / 2}]]
        }
    }

    # Stack pad row, bar and drain rail outwards at each end: A's gates
    # and drains above the fingers, B's below.
    set top_row [list $top_pad [expr {$top_pad + $pad_height}]]
    set bottom_row [list [expr {$bottom_pad - $pad_height}] $bottom_pad]
    set top_low [expr {[lindex $top_row 1] + $metal_spacing}]
    set top_bar [list $top_low [expr {$top_low + $gate_bar}]]
    set bottom_high [expr {[lindex $bottom_row 0] - $metal_spacing}]
    set bottom_bar [list [expr {$bottom_high - $gate_bar}] $bottom_high]
    set da_rail [list [lindex $top_bar 1] [expr {[lindex $top_bar 1] + $rail}]]
    set db_rail [list [expr {[lindex $bottom_bar 0] - $rail}] [lindex $bottom_bar 0]]
    set s_rail [list [expr {-$rail / 2.0}] [expr {$rail / 2.0}]]

    # Draw the drain rails on Metal2 and the source rail on Metal3 along the
    # row centre, since the drain stubs leave the source no Metal2 path out.
    foreach {layer span} [list metal2 $da_rail metal2 $db_rail metal3 $s_rail] {
        jabs::row_rail $row $layer $span
    }

    # join each strip to its rail
    for {set k 0} {$k <= $total} {incr k} {
        jabs::row_strip $row $k
        switch -- $net($k) {
            da {
                jabs::row_stub $row $k $da_rail
            }
            db {
                jabs::row_stub $row $k $db_rail
            }
            s {
                set center [expr {$left + $k * $pitch}]
                set x1 [expr {$center - $via / 2.0}]
                set x2 [expr {$center + $via / 2.0}]
                jabs::rect via1 $x1 [expr {-$via / 2.0}] $x2 [expr {$via / 2.0}]
                jabs::rect metal2 $x1 [expr {-$source_patch / 2.0}] $x2 [expr {$source_patch / 2.0}]
                jabs::rect via2 $x1 [expr {-$via / 2.0}] $x2 [expr {$via / 2.0}]
            }
        }
    }

    # Join A's gates to the top bar and B's to the bottom bar. The pad of
    # each finger at its other end stays alone, one Metal1 space from the bar.
    foreach device {A B} pads [list $top_row $bottom_row] bar [list $top_bar $bottom_bar] \
            other [list $bottom_row $top_row] {
        set first ""
        for {set k 0} {$k < $total} {incr k} {
            if {$owner($k) ne $device} {
                continue
            }
            set gate [expr {$left + ($k + 0.5) * $pitch}]
            set x1 [expr {$gate - $pad_half}]
            set x2 [expr {$gate + $pad_half}]
            set low [expr {min([lindex $pads 0], [lindex $bar 0])}]
            set high [expr {max([lindex $pads 1], [lindex $bar 1])}]
            jabs::rect metal1 $x1 $low $x2 $high
            jabs::rect metal1 $x1 [lindex $other 0] $x2 [lindex $other 1]
            if {$first eq ""} {
                set first $x1
            }
            set last $x2
        }
        jabs::rect metal1 $first [lindex $bar 0] $last [lindex $bar 1]
        set extent($device) [list $first $last]
    }

    # Tie each group of dummy gates at both ends to the outer source strip,
    # whose Metal1 runs up and down to the pad rows.
    if {$dummies > 0} {
        foreach {outer near far} [list \
                0 0 [expr {$dummies - 1}] \
                $total [expr {$total - $dummies}] [expr {$total - 1}]] {
            set center [expr {$left + $outer * $pitch}]
            set x1 [expr {min($center - $strip_width / 2.0, $left + ($near + 0.5) * $pitch - $pad_half)}]
            set x2 [expr {max($center + $strip_width / 2.0, $left + ($far + 0.5) * $pitch + $pad_half)}]
            jabs::rect metal1 [expr {$center - $strip_width / 2.0}] [lindex $bottom_row 0] \
                [expr {$center + $strip_width / 2.0}] [lindex $top_row 1]
            foreach pads [list $top_row $bottom_row] {
                jabs::rect metal1 $x1 [lindex $pads 0] $x2 [lindex $pads 1]
            }
        }
    }

    # place the tie ring or, without one, a tie strip below the device
    jabs::row_tie $row $type $ring [lindex $db_rail 0] [lindex $da_rail 1]

    # label the ports
    jabs::port da metal2 $left [lindex $da_rail 0] $right [lindex $da_rail 1]
    jabs::port db metal2 $left [lindex $db_rail 0] $right [lindex $db_rail 1]
    lassign $extent(A) x1 x2
    jabs::port ga metal1 $x1 [lindex $top_bar 0] $x2 [lindex $top_bar 1]
    lassign $extent(B) x1 x2
    jabs::port gb metal1 $x1 [lindex $bottom_bar 0] $x2 [lindex $bottom_bar 1]
    jabs::port s metal3 $left [lindex $s_rail 0] $right [lindex $s_rail 1]
}

# Two kit devices with the total width over each one's fingers, and no dummies
proc jabs::matched_pair_netlist {cell parameters} {
    set p [jabs::matched_pair_check $parameters]
    dict with p {}
    set size "w=[jabs::um [expr {$w * $fingers}]] l=[jabs::um $l] ng=$fingers m=1"
    set text ".subckt $cell da db ga gb s b\n"
    append text "XMA da ga s b sg13_hv_$type $size\n"
    append text "XMB db gb s b sg13_hv_$type $size\n"
    append text ".ends $cell\n"
    return $text
}
