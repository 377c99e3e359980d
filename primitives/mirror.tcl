# High-voltage current mirror

namespace eval jabs {}

source [file join [file dirname [file normalize [info script]]] hv_switch.tcl]

proc jabs::mirror_defaults {} {
    return {type "" w "" l "" ratio "" dummies 1 ring 1}
}

# Refuse a mirror that the kit cannot draw or model
proc jabs::mirror_check {parameters} {
    set p [jabs::merge mirror [jabs::mirror_defaults] $parameters]
    jabs::require mirror $p {type w l ratio dummies ring}
    jabs::row_check_device mirror $p [jabs::row_minimum_lengths]
    jabs::count_at_least mirror ratio [dict get $p ratio] 1
    jabs::row_check_ends mirror $p
    return $p
}

# Return the net of each diffusion strip, left to right, dummies included.
# The reference drain takes the middle strip and output drains every second
# strip on both sides. An odd ratio ends the row in output drains of one
# finger each, so its dummies are tied to dout rather than s.
proc jabs::mirror_strips {p} {
    set ratio [dict get $p ratio]
    set dummies [dict get $p dummies]
    set fingers [expr {2 * ($ratio + 1)}]
    set middle [expr {$ratio + 1}]
    set nets {}
    for {set k 0} {$k <= $fingers + 2 * $dummies} {incr k} {
        set active [expr {min(max($k - $dummies, 0), $fingers)}]
        if {$active == $middle} {
            lappend nets din
        } elseif {$active % 2 == $middle % 2} {
            lappend nets dout
        } else {
            lappend nets s
        }
    }
    return $nets
}

# Draw the fingers with the kit generator, then all wiring, ties and ports
proc jabs::mirror_draw {parameters} {
    set p [jabs::mirror_check $parameters]
    dict with p {}
    set fingers [expr {2 * ($ratio + 1)}]
    set total [expr {$fingers + 2 * $dummies}]
    set nets [jabs::mirror_strips $p]

    set row [jabs::row_draw $type $w $l $total]
    dict with row {}

    # place the rails for dout above and s below
    lassign [jabs::row_rails $row] dout_rail s_rail

    # join the active gates at both ends
    lassign [jabs::row_gates $row $dummies $fingers] first last

    # Join the reference drain up to the top gate bar on Metal1, and every
    # other strip to its rail with a via and a Metal2 stub. The bridge fills
    # the whole space between the two gate pads, because a bridge of strip
    # width leaves 0.06 um notches beside it (M1.b).
    set bridge [expr {max($pitch - 2 * $pad_half, $strip_width)}]
    for {set k 0} {$k <= $total} {incr k} {
        set strip [jabs::row_strip $row $k]
        if {[lindex $nets $k] eq "din"} {
            set din_strip $strip
            set center [expr {$left + $k * $pitch}]
            jabs::rect metal1 [expr {$center - $bridge / 2.0}] [expr {$strip_height / 2.0}] \
                [expr {$center + $bridge / 2.0}] [expr {$top_pad + $gate_bar}]
            continue
        }
        jabs::row_stub $row $k [expr {[lindex $nets $k] eq "dout" ? $dout_rail : $s_rail}]
    }

    # place the tie ring or, without one, a tie strip below the device
    jabs::row_tie $row $type $ring [lindex $s_rail 0] [lindex $dout_rail 1]

    # tie the dummy gates
    jabs::row_dummies $row $dummies $fingers $nets $dout_rail $s_rail

    # Label the ports, and the gate bar as g. The label g is no port,
    # because the gates are the net din and the subcircuit has no port g.
    jabs::port din metal1 {*}$din_strip
    jabs::port dout metal2 $left [lindex $dout_rail 0] $right [lindex $dout_rail 1]
    jabs::port s metal2 $left [lindex $s_rail 0] $right [lindex $s_rail 1]
    ::magic::box values ${first}um ${top_pad}um ${last}um [expr {$top_pad + $gate_bar}]um
    ::magic::label g FreeSans 0.2um 0 0 0 c metal1
}

# Write the reference unit and the N output units as one kit device each
proc jabs::mirror_netlist {cell parameters} {
    set p [jabs::mirror_check $parameters]
    dict with p {}
    set model sg13_hv_$type
    set length [jabs::um $l]
    set outputs [expr {2 * $ratio}]
    set text ".subckt $cell din dout s b\n"
    append text "XMR din din s b $model w=[jabs::um [expr {2 * $w}]] l=$length ng=2 m=1\n"
    append text "XMO dout din s b $model w=[jabs::um [expr {$outputs * $w}]] l=$length ng=$outputs m=1\n"
    append text ".ends $cell\n"
    return $text
}
