# Tie rings

namespace eval jabs {}

# Refuse a ring of ptap_ring or nwell_ring that the kit's rules cannot draw
proc jabs::tie_ring_check {generator parameters minimums allowed rule} {
    set p [jabs::merge $generator [jabs::${generator}_defaults] $parameters]
    jabs::require $generator $p {width height ring net}
    dict with p {}

    # check the sizes
    dict for {key minimum} $minimums {
        jabs::at_least $generator $key [dict get $p $key] $minimum
    }
    foreach key {x y} {
        if {![string is double -strict [dict get $p $key]]} {
            error "$generator: $key '[dict get $p $key]' is not a number"
        }
    }

    # check the net name
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "$generator: net '$net' is not a plain net name"
    }

    # check the enclosed device
    if {$device eq "none"} {
        return $p
    }
    if {$device ne $allowed} {
        error "$generator: device '$device' is not one of none, $allowed"
    }
    if {$net in {d g s}} {
        error "$generator: net '$net' is also a port of the enclosed $device"
    }
    set enclosed [jabs::${generator}_device]
    set clearance [dict get $enclosed clearance]
    foreach key {width height} {
        set minimum [expr {[dict get $enclosed outline_$key] + 2 * $clearance}]
        if {[dict get $p $key] < $minimum} {
            error "$generator: $key [dict get $p $key] is below the minimum $minimum that encloses $device"
        }
    }

    # keep the device within reach of the ring
    # The device's diffusion covers the centre of the box, so its farthest
    # point lies half the smaller side from the ring.
    set reach [expr {min([jabs::grid $width], [jabs::grid $height]) / 2.0}]
    set limit [jabs::${generator}_reach]
    if {$reach > $limit} {
        error "$generator: inner box $width x $height leaves $device [format %g $reach] um from the ring, above the $limit um of $rule"
    }
    return $p
}

# Draw the well, four sides of tie diffusion with contacts and metal1, and the device
proc jabs::tie_ring_draw {generator diffusion well parameters} {
    set p [jabs::${generator}_check $parameters]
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

    # cover the ring and the whole box with n-well
    if {$well ne ""} {
        jabs::rect nwell [expr {$left - $well}] [expr {$bottom - $well}] \
            [expr {$right + $well}] [expr {$top + $well}]
    }

    # place the enclosed device
    if {$device ne "none"} {
        set centre_x [jabs::grid [expr {($x1 + $x2) / 2.0}]]
        set centre_y [jabs::grid [expr {($y1 + $y2) / 2.0}]]
        jabs::tie_ring_place $generator $device $centre_x $centre_y
    }

    # draw the sides, overlapping at the corners
    foreach {a b c d} [list \
            $left $bottom $right $y1 \
            $left $y2 $right $top \
            $left $bottom $x1 $top \
            $x2 $bottom $right $top] {
        jabs::tie_ring_side $diffusion $a $b $c $d
    }

    # label the net on the bottom side
    jabs::port $net metal1 $left $bottom $right $y1
}

# Draw one side of tie diffusion with metal1 over it and contacts inside
proc jabs::tie_ring_side {diffusion x1 y1 x2 y2} {
    set inset 0.07
    jabs::rect $diffusion $x1 $y1 $x2 $y2
    jabs::rect metal1 $x1 $y1 $x2 $y2
    jabs::rect ${diffusion}cont [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# Draw the kit's device centred on a point, with d, g and s ports on metal1
proc jabs::tie_ring_place {generator device centre_x centre_y} {
    set enclosed [jabs::${generator}_device]
    set parent [::magic::cellname list self]
    set scratch ${generator}_scratch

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
    ::magic::identify ${generator}_device
    ::magic::flatten -doinplace ${generator}_device
    ::magic::cellname delete $scratch

    # widen the gate metal
    # The kit's gate contact carries 0.066 um2 of metal1 on the nmos and
    # 0.074 um2 on the pmos, below the 0.09 um2 of M1.d, so extend it towards
    # the poly end, away from drain and source.
    lassign [dict get $anchors g] gate_x gate_y
    lassign [dict get $enclosed gate_pad] x1 y1 x2 y2
    jabs::rect metal1 [expr {$gate_x + $x1}] [expr {$gate_y + $y1}] [expr {$gate_x + $x2}] [expr {$gate_y + $y2}]

    # label the device ports on metal1
    dict for {name anchor} $anchors {
        jabs::port $name metal1 {*}$anchor
    }
}

# Write the subcircuit, with the enclosed device's bulk on the ring net
proc jabs::tie_ring_netlist {generator cell parameters} {
    set p [jabs::${generator}_check $parameters]
    set net [dict get $p net]
    set device [dict get $p device]
    if {$device eq "none"} {
        return ".subckt $cell $net\n.ends $cell\n"
    }
    set enclosed [jabs::${generator}_device]
    set w [jabs::um [dict get $enclosed w]]
    set l [jabs::um [dict get $enclosed l]]
    return ".subckt $cell d g s $net\nXM1 d g s $net $device w=$w l=$l ng=1 m=1\n.ends $cell\n"
}
