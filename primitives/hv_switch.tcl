# High-voltage MOS switch

namespace eval jabs {}

source [file join [file dirname [file normalize [info script]]] ptap_ring.tcl]

proc jabs::hv_switch_defaults {} {
    return {type "" w "" l "" fingers "" dummies 1 ring 1}
}

# Refuse a switch that the kit cannot draw or model
proc jabs::hv_switch_check {parameters} {
    set p [jabs::merge hv_switch [jabs::hv_switch_defaults] $parameters]
    jabs::require hv_switch $p {type w l fingers dummies ring}
    dict with p {}

    if {$type ni {nmos pmos}} {
        error "hv_switch: type '$type' is not nmos or pmos"
    }

    # Take the width minimum from the kit's PCells (nmosHV_minW, pmosHV_minW)
    jabs::at_least hv_switch w $w 0.30
    jabs::at_least hv_switch l $l 0.45
    foreach key {w l} {
        set value [dict get $p $key]
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "hv_switch: $key $value is not a multiple of 0.01 um"
        }
    }

    jabs::count_at_least hv_switch fingers $fingers 1
    jabs::count_at_least hv_switch dummies $dummies 0
    if {$ring ni {0 1}} {
        error "hv_switch: ring '$ring' is not 0 or 1"
    }
    return $p
}

# Draw a tie around an inner rectangle: a closed ring, or the bottom side alone
proc jabs::hv_switch_tie {kind closed x1 y1 x2 y2 width net} {
    set inset 0.07
    set well 0.62

    # cover an n-well tie and everything inside with n-well (NW.e1)
    if {$kind eq "ntap"} {
        jabs::rect nwell [expr {$x1 - $width - $well}] [expr {$y1 - $width - $well}] \
            [expr {$x2 + $width + $well}] [expr {$y2 + ($closed ? $width + $well : 0)}]
    }

    # list the sides, bottom first
    set sides [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1]
    set strips [list [expr {$x1 - $width + $inset}] [expr {$y1 - $width + $inset}] \
        [expr {$x2 + $width - $inset}] [expr {$y1 - $inset}]]
    if {$closed} {
        lappend sides \
            [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}] \
            [expr {$x1 - $width}] $y1 $x1 $y2 \
            $x2 $y1 [expr {$x2 + $width}] $y2
        lappend strips \
            [expr {$x1 - $width + $inset}] [expr {$y2 + $inset}] [expr {$x2 + $width - $inset}] [expr {$y2 + $width - $inset}] \
            [expr {$x1 - $width + $inset}] [expr {$y1 - $inset}] [expr {$x1 - $inset}] [expr {$y2 + $inset}] \
            [expr {$x2 + $inset}] [expr {$y1 - $inset}] [expr {$x2 + $width - $inset}] [expr {$y2 + $inset}]
    }

    # draw the sides and their contact strips
    set diffusion [expr {$kind eq "ntap" ? "hvnsubdiff" : "hvpsubdiff"}]
    foreach {a b c d} $sides {
        jabs::rect $diffusion $a $b $c $d
        jabs::rect metal1 $a $b $c $d
    }
    foreach {a b c d} $strips {
        jabs::rect ${diffusion}cont $a $b $c $d
    }

    # label the net on the bottom side
    jabs::port $net metal1 [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1
}

# Draw the fingers with the kit generator, then all wiring, ties and ports
proc jabs::hv_switch_draw {parameters} {
    set p [jabs::hv_switch_check $parameters]
    dict with p {}
    set total [expr {$fingers + 2 * $dummies}]

    # read the kit's device rules
    set rules $sg13g2::ruleset
    set contact [dict get $rules contact_size]
    set diff_surround [dict get $rules diff_surround]
    set poly_surround [dict get $rules poly_surround]
    set metal_surround [dict get $rules metal_surround]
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

    # Size the strip metal for a via and the Metal1 minimum area. Narrow
    # fingers get wider strips, as their height may grow by only 0.03 um.
    set strip_height [expr {max($w - 2 * $diff_surround, $via + 0.02)}]
    set strip_width [expr {ceil(max($via + 2 * $via_cover, 0.09 / $strip_height) * 100 - 1e-6) / 100.0}]

    # name the net of each diffusion strip
    set outer_right [expr {$fingers % 2 ? "d" : "s"}]
    for {set k 0} {$k <= $total} {incr k} {
        set active [expr {$k - $dummies}]
        if {$active <= 0} {
            set net($k) s
        } elseif {$active >= $fingers} {
            set net($k) $outer_right
        } else {
            set net($k) [expr {$active % 2 ? "d" : "s"}]
        }
    }

    # place the rails for d above and s below
    set top_pad [expr {$y1 + $gate_to_poly - $contact / 2.0}]
    set bottom_pad [expr {$y0 - $gate_to_poly + $contact / 2.0}]
    set d_rail [list [expr {$top_pad + $gate_bar}] [expr {$top_pad + $gate_bar + $rail}]]
    set s_rail [list [expr {$bottom_pad - $gate_bar - $rail}] [expr {$bottom_pad - $gate_bar}]]
    set left [expr {$x0 + $strip_half}]
    set right [expr {$x0 + $strip_half + $total * $pitch}]
    foreach span [list $d_rail $s_rail] {
        jabs::rect metal2 [expr {$left - $via / 2.0}] [lindex $span 0] \
            [expr {$right + $via / 2.0}] [lindex $span 1]
    }

    # join each strip to its rail with a via and a Metal2 stub
    for {set k 0} {$k <= $total} {incr k} {
        set center [expr {$x0 + $strip_half + $k * $pitch}]
        jabs::rect metal1 [expr {$center - $strip_width / 2.0}] [expr {-$strip_height / 2.0}] \
            [expr {$center + $strip_width / 2.0}] [expr {$strip_height / 2.0}]
        jabs::rect via1 [expr {$center - $via / 2.0}] [expr {-$via / 2.0}] \
            [expr {$center + $via / 2.0}] [expr {$via / 2.0}]
        if {$net($k) eq "d"} {
            jabs::rect metal2 [expr {$center - $via / 2.0}] [expr {-$via / 2.0 - $via_end}] \
                [expr {$center + $via / 2.0}] [lindex $d_rail 1]
        } else {
            jabs::rect metal2 [expr {$center - $via / 2.0}] [lindex $s_rail 0] \
                [expr {$center + $via / 2.0}] [expr {$via / 2.0 + $via_end}]
        }
    }

    # join the active gates at both ends
    set first [expr {$x0 + $strip_half + ($dummies + 0.5) * $pitch - $pad_half}]
    set last [expr {$x0 + $strip_half + ($dummies + $fingers - 0.5) * $pitch + $pad_half}]
    jabs::rect metal1 $first $top_pad $last [expr {$top_pad + $gate_bar}]
    jabs::rect metal1 $first [expr {$bottom_pad - $gate_bar}] $last $bottom_pad

    # place the tie ring or, without one, a tie strip below the device
    set inner_left [expr {min($x0, $left - $strip_width / 2.0) - $ring_gap}]
    set inner_right [expr {-$inner_left}]
    set inner_bottom [lindex $s_rail 0]
    set inner_top [lindex $d_rail 1]
    if {$ring && $type eq "nmos"} {
        jabs::ptap_ring_draw [list width [expr {$inner_right - $inner_left}] \
            height [expr {$inner_top - $inner_bottom}] ring $ring_width net b \
            x $inner_left y $inner_bottom]
    } else {
        jabs::hv_switch_tie [expr {$type eq "nmos" ? "ptap" : "ntap"}] $ring \
            $inner_left $inner_bottom $inner_right $inner_top $ring_width b
    }

    # Tie each dummy gate to the diffusion on its sides, at the end where that
    # net's rail runs: signoff drops a dummy only when gate, source and drain
    # are one net. The pads at the other end join through the poly and only
    # need the Metal1 minimum area.
    set bottom_bar [list [expr {$bottom_pad - $gate_bar}] $bottom_pad]
    set top_bar [list $top_pad [expr {$top_pad + $gate_bar}]]
    set groups {}
    if {$dummies > 0} {
        set groups [list 0 [expr {$dummies + $fingers}]]
    }
    foreach start $groups {
        set a [expr {$x0 + $strip_half + ($start + 0.5) * $pitch - $pad_half}]
        set c [expr {$x0 + $strip_half + ($start + $dummies - 0.5) * $pitch + $pad_half}]
        foreach bar [list $bottom_bar $top_bar] {
            jabs::rect metal1 $a [lindex $bar 0] $c [lindex $bar 1]
        }

        # drop a via from the tying bar onto a Metal2 patch joined to the rail
        if {$net($start) eq "s"} {
            lassign $bottom_bar low high
            set span [list [lindex $s_rail 0] $high]
        } else {
            lassign $top_bar low high
            set span [list $low [lindex $d_rail 1]]
        }
        set middle [expr {($a + $c) / 2.0}]
        set level [expr {($low + $high) / 2.0}]
        jabs::rect via1 [expr {$middle - $via / 2.0}] [expr {$level - $via / 2.0}] \
            [expr {$middle + $via / 2.0}] [expr {$level + $via / 2.0}]
        set edge [expr {$x0 + $strip_half + $start * $pitch}]
        jabs::rect metal2 [expr {$edge - $via / 2.0}] [lindex $span 0] \
            [expr {$edge + $dummies * $pitch + $via / 2.0}] [lindex $span 1]
    }

    # label the ports
    jabs::port d metal2 $left [lindex $d_rail 0] $right [lindex $d_rail 1]
    jabs::port g metal1 $first $top_pad $last [expr {$top_pad + $gate_bar}]
    jabs::port s metal2 $left [lindex $s_rail 0] $right [lindex $s_rail 1]
}

# One kit device with the total width over all fingers, and no dummies
proc jabs::hv_switch_netlist {cell parameters} {
    set p [jabs::hv_switch_check $parameters]
    dict with p {}
    set device "XM1 d g s b sg13_hv_$type w=[jabs::um [expr {$w * $fingers}]] l=[jabs::um $l] ng=$fingers m=1"
    return ".subckt $cell d g s b\n$device\n.ends $cell\n"
}
