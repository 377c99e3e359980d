# High-voltage MOS switch

namespace eval jabs {}

source [file join [file dirname [file normalize [info script]]] row.tcl]
source [file join [file dirname [file normalize [info script]]] ptap_ring.tcl]
source [file join [file dirname [file normalize [info script]]] nwell_ring.tcl]

proc jabs::hv_switch_defaults {} {
    return {type "" w "" l "" fingers "" dummies 1 ring 1}
}

# Refuse a switch that the kit cannot draw or model
proc jabs::hv_switch_check {parameters} {
    set p [jabs::merge hv_switch [jabs::hv_switch_defaults] $parameters]
    jabs::require hv_switch $p {type w l fingers dummies ring}
    jabs::row_check_device hv_switch $p {nmos 0.45 pmos 0.45}
    jabs::count_at_least hv_switch fingers [dict get $p fingers] 1
    jabs::row_check_ends hv_switch $p
    return $p
}

# Draw a tie around an inner rectangle: a closed ring, or the bottom side alone
proc jabs::hv_switch_tie {kind closed x1 y1 x2 y2 width net} {
    # draw a closed ring with the ring generator of its kind
    if {$closed} {
        set generator [dict get {ptap ptap_ring ntap nwell_ring} $kind]
        jabs::${generator}_draw [list width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] \
            ring $width net $net x $x1 y $y1]
        return
    }

    # cover an n-well tie and everything above it with n-well (NW.e1)
    set diffusion hvpsubdiff
    if {$kind eq "ntap"} {
        set diffusion hvnsubdiff
        set well [jabs::nwell_ring_well]
        jabs::rect nwell [expr {$x1 - $width - $well}] [expr {$y1 - $width - $well}] \
            [expr {$x2 + $width + $well}] $y2
    }

    # draw the bottom side and label the net on it
    set side [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1]
    jabs::tie_ring_side $diffusion {*}$side
    jabs::port $net metal1 {*}$side
}

# Draw the fingers with the kit generator, then all wiring, ties and ports
proc jabs::hv_switch_draw {parameters} {
    set p [jabs::hv_switch_check $parameters]
    dict with p {}
    set total [expr {$fingers + 2 * $dummies}]
    set row [jabs::row_draw $type $w $l $total]
    dict with row {}

    # name the net of each diffusion strip
    set outer_right [expr {$fingers % 2 ? "d" : "s"}]
    set nets {}
    for {set k 0} {$k <= $total} {incr k} {
        set active [expr {$k - $dummies}]
        if {$active <= 0} {
            lappend nets s
        } elseif {$active >= $fingers} {
            lappend nets $outer_right
        } else {
            lappend nets [expr {$active % 2 ? "d" : "s"}]
        }
    }

    # place the rails for d above and s below
    lassign [jabs::row_rails $row] d_rail s_rail

    # join each strip to its rail with a via and a Metal2 stub
    for {set k 0} {$k <= $total} {incr k} {
        jabs::row_strip $row $k
        jabs::row_stub $row $k [expr {[lindex $nets $k] eq "d" ? $d_rail : $s_rail}]
    }

    # join the active gates at both ends
    lassign [jabs::row_gates $row $dummies $fingers] first last

    # place the tie ring or, without one, a tie strip below the device
    jabs::row_tie $row $type $ring [lindex $s_rail 0] [lindex $d_rail 1]

    # tie the dummy gates
    jabs::row_dummies $row $dummies $fingers $nets $d_rail $s_rail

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
