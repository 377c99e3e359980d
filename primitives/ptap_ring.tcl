# Substrate tie ring

namespace eval jabs {}

proc jabs::ptap_ring_defaults {} {
    return {width "" height "" ring 0.5 net vss x 0 y 0 device none}
}

# Enclosed device: its size, the outline that the kit draws around the origin,
# the space kept to the ring and the metal1 pad over its gate contact
proc jabs::ptap_ring_device {} {
    return {
        w 1.0 l 0.45
        outline_width 1.13 outline_height 1.55
        clearance 0.5
        gate_pad {-0.205 -0.08 0.205 0.15}
    }
}

# Refuse a ring that the kit's rules cannot draw
proc jabs::ptap_ring_check {parameters} {
    set p [jabs::merge ptap_ring [jabs::ptap_ring_defaults] $parameters]
    jabs::require ptap_ring $p {width height ring net}
    dict with p {}

    # check the sizes
    # Keep the hole at least 0.6 um wide: the pSD around the taps leaves a
    # hole 0.06 um narrower, and pSD.l asks for 0.25 um2 of it.
    jabs::at_least ptap_ring width $width 0.6
    jabs::at_least ptap_ring height $height 0.6
    jabs::at_least ptap_ring ring $ring 0.36
    foreach key {x y} {
        if {![string is double -strict [dict get $p $key]]} {
            error "ptap_ring: $key '[dict get $p $key]' is not a number"
        }
    }

    # check the net name
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "ptap_ring: net '$net' is not a plain net name"
    }

    # check the enclosed device
    switch -- $device {
        none {}
        sg13_hv_nmos {
            if {$net in {d g s}} {
                error "ptap_ring: net '$net' is also a port of the enclosed $device"
            }
            set enclosed [jabs::ptap_ring_device]
            set clearance [dict get $enclosed clearance]
            foreach key {width height} {
                set minimum [expr {[dict get $enclosed outline_$key] + 2 * $clearance}]
                if {[dict get $p $key] < $minimum} {
                    error "ptap_ring: $key [dict get $p $key] is below the minimum $minimum that encloses $device"
                }
            }
        }
        default {
            error "ptap_ring: device '$device' is not one of none, sg13_hv_nmos"
        }
    }
    return $p
}

# Draw four sides of tap diffusion with contacts and metal1, and the device
proc jabs::ptap_ring_draw {parameters} {
    set p [jabs::ptap_ring_check $parameters]
    dict with p {}
    set x1 [jabs::grid $x]
    set y1 [jabs::grid $y]
    set x2 [expr {$x1 + [jabs::grid $width]}]
    set y2 [expr {$y1 + [jabs::grid $height]}]
    set r [jabs::grid $ring]
    set left [expr {$x1 - $r}]
    set bottom [expr {$y1 - $r}]
    set right [expr {$x2 + $r}]
    set top [expr {$y2 + $r}]
    set inset 0.07

    # place the enclosed device
    if {$device ne "none"} {
        set centre_x [jabs::grid [expr {($x1 + $x2) / 2.0}]]
        set centre_y [jabs::grid [expr {($y1 + $y2) / 2.0}]]
        jabs::ptap_ring_place $device $centre_x $centre_y
    }

    # draw the sides, overlapping at the corners
    foreach {a b c d} [list \
            $left $bottom $right $y1 \
            $left $y2 $right $top \
            $left $bottom $x1 $top \
            $x2 $bottom $right $top] {
        jabs::rect hvpsubdiff $a $b $c $d
        jabs::rect metal1 $a $b $c $d
        jabs::rect hvpsubdiffcont [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }

    # label the net on the bottom side
    jabs::port $net metal1 $left $bottom $right $y1
}

# Draw the kit's device centred on a point, with d, g and s ports on metal1
proc jabs::ptap_ring_place {device centre_x centre_y} {
    set enclosed [jabs::ptap_ring_device]
    set parent [::magic::cellname list self]
    set scratch ptap_ring_scratch

    # draw the device in a scratch cell
    # The kit's generator always draws at the origin of the cell in the
    # window, so draw it there alone and flatten it into place.
    ::magic::load $scratch -silent
    ::magic::box values 0 0 0 0
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] [list \
            w [dict get $enclosed w] l [dict get $enclosed l] guard 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0 doports 1]]

    # take the kit's labels off, keeping where they were
    # Read them here in the scratch cell: read after the flatten, findlabel
    # returned a garbage box and Magic crashed on the next label.
    set anchors {}
    foreach name {d g s} {
        ::magic::findlabel [string toupper $name]
        lassign [::magic::box values] x1 y1 x2 y2
        dict set anchors $name [list [expr {$x1 + $centre_x}] [expr {$y1 + $centre_y}] \
                [expr {$x2 + $centre_x}] [expr {$y2 + $centre_y}]]
    }
    ::magic::select top cell
    ::magic::erase labels

    # flatten it into the ring cell
    ::magic::load $parent -silent
    ::magic::getcell $scratch child 0 0 parent $centre_x $centre_y
    ::magic::identify ptap_ring_device
    ::magic::flatten -doinplace ptap_ring_device
    ::magic::cellname delete $scratch

    # widen the gate metal
    # The kit's gate contact carries 0.066 um2 of metal1, below the 0.09 um2
    # of M1.d, so extend it towards the poly end, away from drain and source.
    lassign [dict get $anchors g] gate_x gate_y
    lassign [dict get $enclosed gate_pad] x1 y1 x2 y2
    jabs::rect metal1 [expr {$gate_x + $x1}] [expr {$gate_y + $y1}] [expr {$gate_x + $x2}] [expr {$gate_y + $y2}]

    # label the device ports on metal1
    dict for {name anchor} $anchors {
        jabs::port $name metal1 {*}$anchor
    }
}

# Write the subcircuit, with the enclosed device's bulk on the ring net
proc jabs::ptap_ring_netlist {cell parameters} {
    set p [jabs::ptap_ring_check $parameters]
    set net [dict get $p net]
    set device [dict get $p device]
    if {$device eq "none"} {
        return ".subckt $cell $net\n.ends $cell\n"
    }
    set enclosed [jabs::ptap_ring_device]
    set w [jabs::um [dict get $enclosed w]]
    set l [jabs::um [dict get $enclosed l]]
    return ".subckt $cell d g s $net\nXM1 d g s $net $device w=$w l=$l ng=1 m=1\n.ends $cell\n"
}
