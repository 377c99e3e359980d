# 3.3 V logic cell drawing

namespace eval jabs {}

# Own distances, in um. The rows sit 1.24 um apart, twice the 0.62 um of
# NW.c1 and NW.d1, and each tie 0.5 um from its row, which keeps the tie's
# pSD 0.47 um from the nmos gates (pSD.j1) and the ntap clear of the pmos pSD.
proc jabs::logic_rules {} {
    return {
        rail 0.5
        tie_gap 0.5
        row_gap 1.24
        track_offset 0.30
        track_half 0.13
        pad_half 0.18
        via 0.20
        bus_half 0.15
        pad 0.40
        segment_gap 0.7
        well 0.62
        contact_inset 0.07
        reach 20.0
        width_min 0.30
        nmos_length_min 0.6
        pmos_length_min 0.5
    }
}

# The cap_cmim of capacitors_mod.lib at cap_typ: 1.5 fF/um2 of area and
# 0.04 fF/um of perimeter. The kit's Magic generator draws 2 um to 30 um a
# side (its wmin and lmin); MIM.a would allow 1.14 um, but the generator
# leaves the TopVia1 out below 1.6 um, so 2 um is the smallest it draws whole.
proc jabs::logic_cap_rules {} {
    return {
        area 1.5
        perimeter 0.04
        side_min 2.0
        side_max 30.0
        plate_surround 0.6
        plate_gap 0.6
        island 0.62
        top_half 0.82
        top_inset 0.2
        top_space 1.64
    }
}

# Refuse a value off the 0.01 um grid
proc jabs::logic_on_grid {generator key value} {
    if {abs($value * 100 - round($value * 100)) > 1e-6} {
        error "$generator: $key $value is not a multiple of 0.01 um"
    }
}

# Refuse a finger width that the kit cannot draw or that leaves its far end beyond the tie's reach
proc jabs::logic_check_width {generator key value factor kind} {
    set rules [jabs::logic_rules]
    jabs::at_least $generator $key $value [dict get $rules width_min]
    jabs::logic_on_grid $generator $key $value

    # The tie runs along the row's outer side, so the far end of a finger
    # lies the tie gap and the drawn width away from it.
    set drawn [expr {$factor * $value}]
    set distance [expr {[dict get $rules tie_gap] + $drawn}]
    if {$distance > [dict get $rules reach] + 1e-9} {
        if {$kind eq "nmos"} {
            set tie "vss tie"
            set rule LU.b
        } else {
            set tie "vdd n-well tie"
            set rule LU.a
        }
        error [format "%s: %s %s draws %s fingers %g um wide, whose far end lies %g um from the %s, above the %g um of %s" \
            $generator $key $value $kind $drawn $distance $tie [dict get $rules reach] $rule]
    }
}

# Refuse a channel length below the rated 3.3 V length (Process Specification 2.4, 2.5)
proc jabs::logic_check_length {generator key value kind} {
    jabs::at_least $generator $key $value [dict get [jabs::logic_rules] ${kind}_length_min]
    jabs::logic_on_grid $generator $key $value
}

# Refuse a gate whose drive, widths or lengths the cells cannot draw
proc jabs::logic_check_gate {generator p nmos_factor pmos_factor} {
    jabs::count_at_least $generator drive [dict get $p drive] 1
    jabs::logic_check_width $generator wn [dict get $p wn] $nmos_factor nmos
    jabs::logic_check_width $generator wp [dict get $p wp] $pmos_factor pmos
    jabs::logic_check_length $generator ln [dict get $p ln] nmos
    jabs::logic_check_length $generator lp [dict get $p lp] pmos
}

# Return the cap_cmim side in um for a load in fF, 0 for none
proc jabs::logic_cap_side {generator load} {
    set cap [jabs::logic_cap_rules]
    dict with cap {}
    if {![string is double -strict $load]} {
        error "$generator: load '$load' is not a number"
    }
    if {$load < 0} {
        error "$generator: load $load is below the minimum 0"
    }
    if {$load == 0} {
        return 0
    }

    # check the load against the smallest and largest unit
    set smallest [expr {$area * $side_min ** 2 + 4 * $perimeter * $side_min}]
    set largest [expr {$area * $side_max ** 2 + 4 * $perimeter * $side_max}]
    if {$load < $smallest - 1e-9} {
        error [format "%s: load %s is below the minimum %g fF of a %g x %g um cap_cmim, the smallest that the kit's generator draws" \
            $generator $load $smallest $side_min $side_min]
    }
    if {$load > $largest + 1e-9} {
        error [format "%s: load %s is above the maximum %g fF of a %g x %g um cap_cmim" \
            $generator $load $largest $side_max $side_max]
    }

    # solve the square side and round it to 0.01 um
    set b [expr {4 * $perimeter}]
    set side [expr {(-$b + sqrt($b * $b + 4 * $area * $load)) / (2 * $area)}]
    set side [expr {round($side * 100) / 100.0}]
    return [expr {min(max($side, $side_min), $side_max)}]
}

# One device line of a netlist
proc jabs::logic_device {name d g s b type w l fingers} {
    return "$name $d $g $s $b sg13_hv_$type w=[jabs::um $w] l=[jabs::um $l] ng=$fingers m=1\n"
}

# Inverter segment: every finger on the input, strips alternate rail and output
proc jabs::logic_inverter_segment {drive input output wn wp} {
    set gates [lrepeat $drive $input]
    set nmos {}
    set pmos {}
    for {set k 0} {$k <= $drive} {incr k} {
        lappend nmos [expr {$k % 2 ? $output : "vss"}]
        lappend pmos [expr {$k % 2 ? $output : "vdd"}]
    }
    return [dict create gates $gates nmos $nmos pmos $pmos wn $wn wp $wp \
        tracks [list $input A] output $output cap 0]
}

# Two-input segment of drive series pairs, folded as a b b a a b ..., with a
# on the device next to the rail; kind nand2 puts the pairs in the nmos row,
# nor2 in the pmos row
proc jabs::logic_pair_segment {kind drive a b output wn wp} {
    set gates {}
    for {set j 0} {$j < $drive} {incr j} {
        lappend gates {*}[expr {$j % 2 ? [list $b $a] : [list $a $b]}]
    }

    # name the strips of the series row and of the parallel row
    if {$kind eq "nand2"} {
        set series_rail vss
        set parallel_rail vdd
    } else {
        set series_rail vdd
        set parallel_rail vss
    }
    set series_strips {}
    set parallel_strips {}
    for {set k 0} {$k <= 2 * $drive} {incr k} {
        if {$k % 4 == 0} {
            lappend series_strips $series_rail
        } elseif {$k % 4 == 2} {
            lappend series_strips $output
        } else {
            lappend series_strips ${output}_m[expr {($k + 1) / 2}]
        }
        lappend parallel_strips [expr {$k % 2 ? $output : $parallel_rail}]
    }

    # double the width of the series devices
    if {$kind eq "nand2"} {
        return [dict create gates $gates nmos $series_strips pmos $parallel_strips \
            wn [expr {2 * $wn}] wp $wp tracks [list $a A $b B] output $output cap 0]
    }
    return [dict create gates $gates nmos $parallel_strips pmos $series_strips \
        wn $wn wp [expr {2 * $wp}] tracks [list $a A $b B] output $output cap 0]
}

# Draw a kit device or capacitor centred on a point, flattened into the edit cell
proc jabs::logic_place {device parameters x y} {
    variable logic_count
    if {![info exists logic_count]} {
        set logic_count 0
    }
    incr logic_count
    set parent [::magic::cellname list self]
    set scratch logic_scratch_$logic_count

    # The kit's generators always draw at the origin of the cell in the
    # window, so draw there alone and flatten into place, as ptap_ring does.
    ::magic::load $scratch -silent
    ::magic::box values 0 0 0 0
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $parameters]
    ::magic::load $parent -silent
    ::magic::getcell $scratch child 0 0 parent ${x}um ${y}um
    ::magic::identify logic_device_$logic_count
    ::magic::flatten -doinplace logic_device_$logic_count
    ::magic::cellname delete $scratch
}

# Paint a square of a layer centred on a point
proc jabs::logic_square {type x y size} {
    set half [expr {$size / 2.0}]
    jabs::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw segments of shared-gate columns between a vss and a vdd rail, with
# the ports labelled in the order given
proc jabs::logic_draw {segments ln lp ports} {
    set rules [jabs::logic_rules]
    dict with rules {}
    set kit $sg13g2::ruleset
    set strip_half [expr {[dict get $kit contact_size] / 2.0 + [dict get $kit diff_surround]}]
    set diff_surround [dict get $kit diff_surround]
    set to_contact [dict get $kit gate_to_diffcont]

    # Give both rows the pitch of the longer gate: the shorter device gets a
    # wider gate to contact distance, so the gates line up in one column.
    set pitch [expr {max($ln, $lp) + 2 * $to_contact}]
    set length(nmos) $ln
    set length(pmos) $lp
    set narrow [expr {min($ln, $lp)}]

    # place the segments left to right
    set left 0.0
    set count [llength $segments]
    for {set k 0} {$k < $count} {incr k} {
        set segment [lindex $segments $k]
        set fingers [llength [dict get $segment gates]]
        set x($k) $left
        set width($k) [expr {$fingers * $pitch + 2 * $strip_half}]
        set step [expr {$width($k) + $segment_gap}]
        set side [dict get $segment cap]
        if {$side > 0} {
            set step [expr {max($step, [jabs::logic_cap_pitch $side])}]
        }
        set left [jabs::grid [expr {$left + $step}]]
    }

    # set the rows, the gap between them and the ties
    set wn_max 0
    set wp_max 0
    foreach segment $segments {
        set wn_max [expr {max($wn_max, [dict get $segment wn])}]
        set wp_max [expr {max($wp_max, [dict get $segment wp])}]
    }
    set nmos_top [expr {$rail + $tie_gap + $wn_max}]
    set pmos_bottom [expr {$nmos_top + $row_gap}]
    set vdd_bottom [expr {$pmos_bottom + $wp_max + $tie_gap}]
    set vdd_top [expr {$vdd_bottom + $rail}]
    set level(A) [expr {$nmos_top + $track_offset}]
    set level(B) [expr {$pmos_bottom - $track_offset}]

    # draw the rows and join each nmos gate to the pmos gate above it
    for {set k 0} {$k < $count} {incr k} {
        set segment [lindex $segments $k]
        set fingers [llength [dict get $segment gates]]
        set centre [expr {$x($k) + $width($k) / 2.0}]
        set middle(nmos,$k) [expr {$nmos_top - [dict get $segment wn] / 2.0}]
        set middle(pmos,$k) [expr {$pmos_bottom + [dict get $segment wp] / 2.0}]
        foreach kind {nmos pmos} key {wn wp} {
            jabs::logic_place sg13_hv_$kind [list \
                w [dict get $segment $key] l $length($kind) nf $fingers m 1 \
                gate_to_diffcont [expr {($pitch - $length($kind)) / 2.0}] \
                guard 0 topc 0 botc 0 conn_gates 0 gate_ring 0 full_metal 0 \
                viasrc 0 viadrn 0 viagate 0 doports 0] $centre $middle($kind,$k)
        }
        for {set i 0} {$i < $fingers} {incr i} {
            set gate [expr {$x($k) + $strip_half + ($i + 0.5) * $pitch}]
            jabs::rect poly [expr {$gate - $narrow / 2.0}] $nmos_top [expr {$gate + $narrow / 2.0}] $pmos_bottom
        }
    }

    # find the extent of the rails
    set rail_left 0.0
    set rail_right [expr {$x([expr {$count - 1}]) + $width([expr {$count - 1}])}]
    for {set k 0} {$k < $count} {incr k} {
        set side [dict get [lindex $segments $k] cap]
        if {$side > 0} {
            lassign [jabs::logic_cap_plate [jabs::logic_output_column $segments $k $x($k) $strip_half $pitch] $rail $side] a b c d
            set rail_left [expr {min($rail_left, $a)}]
            set rail_right [expr {max($rail_right, $c)}]
        }
    }

    # draw the ties under their rails, and the n-well over the pmos rows
    jabs::rect nwell [expr {$rail_left - $well}] [expr {$pmos_bottom - $well}] \
        [expr {$rail_right + $well}] [expr {$vdd_top + $well}]
    foreach {diffusion bottom top} [list hvpsubdiff 0 $rail hvnsubdiff $vdd_bottom $vdd_top] {
        jabs::rect $diffusion $rail_left $bottom $rail_right $top
        jabs::rect metal1 $rail_left $bottom $rail_right $top
        jabs::rect ${diffusion}cont [expr {$rail_left + $contact_inset}] [expr {$bottom + $contact_inset}] \
            [expr {$rail_right - $contact_inset}] [expr {$top - $contact_inset}]
    }

    # Cover each strip with metal that holds a via and meets the 0.09 um2 of
    # M1.d, and join the rail strips to their rails
    for {set k 0} {$k < $count} {incr k} {
        set segment [lindex $segments $k]
        foreach kind {nmos pmos} key {wn wp} {
            set w [dict get $segment $key]
            set strip_height [expr {max($w - 2 * $diff_surround, $via + 0.02)}]
            set strip_width [expr {ceil(max($via + 2 * 0.05, 0.09 / $strip_height) * 100 - 1e-6) / 100.0}]
            set low [expr {$middle($kind,$k) - $strip_height / 2.0}]
            set high [expr {$middle($kind,$k) + $strip_height / 2.0}]
            set j 0
            foreach net [dict get $segment $kind] {
                set column [expr {$x($k) + $strip_half + $j * $pitch}]
                set a [expr {$column - $strip_width / 2.0}]
                set c [expr {$column + $strip_width / 2.0}]
                jabs::rect metal1 $a $low $c $high
                if {$net eq "vss"} {
                    jabs::rect metal1 $a 0 $c $middle($kind,$k)
                } elseif {$net eq "vdd"} {
                    jabs::rect metal1 $a $middle($kind,$k) $c $vdd_top
                }
                incr j
            }
        }
    }

    # join the drains of each output with Metal2 on the level of track A
    set buses {}
    for {set k 0} {$k < $count} {incr k} {
        set segment [lindex $segments $k]
        set output [dict get $segment output]
        set columns {}
        foreach kind {nmos pmos} {
            set j 0
            foreach net [dict get $segment $kind] {
                if {$net eq $output} {
                    set column [expr {$x($k) + $strip_half + $j * $pitch}]
                    lappend columns $column
                    jabs::logic_square via1 $column $middle($kind,$k) $via
                    if {$kind eq "nmos"} {
                        jabs::rect metal2 [expr {$column - $bus_half}] [expr {$middle(nmos,$k) - $bus_half}] \
                            [expr {$column + $bus_half}] [expr {$level(A) + $bus_half}]
                    } else {
                        jabs::rect metal2 [expr {$column - $bus_half}] [expr {$level(A) - $bus_half}] \
                            [expr {$column + $bus_half}] [expr {$middle(pmos,$k) + $bus_half}]
                    }
                }
                incr j
            }
        }
        if {[llength $columns] == 0} {
            error "logic: segment $k has no drain on its output '$output'"
        }
        dict set buses $output [list $k [tcl::mathfunc::min {*}$columns] [tcl::mathfunc::max {*}$columns]]
    }

    # Contact each gate on the track of its net. A net that a segment to the
    # left drives arrives on Metal2 over the first strip, which is a rail
    # strip and leaves the gap free, and drops there onto the track.
    set tracks {}
    for {set k 0} {$k < $count} {incr k} {
        set segment [lindex $segments $k]
        foreach {net name} [dict get $segment tracks] {
            set gates {}
            set i 0
            foreach gate_net [dict get $segment gates] {
                if {$gate_net eq $net} {
                    lappend gates [expr {$x($k) + $strip_half + ($i + 0.5) * $pitch}]
                }
                incr i
            }
            set y $level($name)
            foreach gate $gates {
                jabs::logic_square pc $gate $y 0.16
            }
            set a [expr {[tcl::mathfunc::min {*}$gates] - $pad_half}]
            set c [expr {[tcl::mathfunc::max {*}$gates] + $pad_half}]
            if {[dict exists $buses $net]} {
                lassign [dict get $buses $net] from first last
                if {$from != $k - 1 || $name ne "A"} {
                    error "logic: net '$net' must come from the segment just left of segment $k, on track A"
                }
                set column [expr {$x($k) + $strip_half}]
                set a [expr {$column - $bus_half}]
                jabs::logic_square via1 $column $y $via
                dict set buses $net [list $from $first $column]
            }
            jabs::rect metal1 $a [expr {$y - $track_half}] $c [expr {$y + $track_half}]
            dict set tracks $net [list $a [expr {$y - $track_half}] $c [expr {$y + $track_half}]]
        }
    }
    dict for {net bus} $buses {
        lassign $bus from first last
        dict set buses $net [list [expr {$first - $bus_half}] [expr {$level(A) - $bus_half}] \
            [expr {$last + $bus_half}] [expr {$level(A) + $bus_half}]]
        jabs::rect metal2 {*}[dict get $buses $net]
    }

    # draw the load capacitors
    for {set k 0} {$k < $count} {incr k} {
        set side [dict get [lindex $segments $k] cap]
        if {$side > 0} {
            jabs::logic_cap [jabs::logic_output_column $segments $k $x($k) $strip_half $pitch] \
                $middle(nmos,$k) $rail $side
        }
    }

    # label the ports
    set index 0
    foreach net $ports {
        incr index
        if {$net eq "vss"} {
            jabs::port vss metal1 $rail_left 0 $rail_right $rail $index
        } elseif {$net eq "vdd"} {
            jabs::port vdd metal1 $rail_left $vdd_bottom $rail_right $vdd_top $index
        } elseif {[dict exists $tracks $net]} {
            jabs::port $net metal1 {*}[dict get $tracks $net] $index
        } elseif {[dict exists $buses $net]} {
            jabs::port $net metal2 {*}[dict get $buses $net] $index
        } else {
            error "logic: port '$net' is on no track or bus"
        }
    }
}

# Return the column of a segment's rightmost nmos drain
proc jabs::logic_output_column {segments k left strip_half pitch} {
    set segment [lindex $segments $k]
    set column ""
    set j 0
    foreach net [dict get $segment nmos] {
        if {$net eq [dict get $segment output]} {
            set column [expr {$left + $strip_half + $j * $pitch}]
        }
        incr j
    }
    return $column
}

# Return the smallest spacing of two load capacitor columns: TopMetal1 of
# one column must stay 1.64 um from the next pad (TM1.b) and its Metal5
# island 0.6 um from the next plate. The kit's pad is 1.64 um wide or the
# side less 0.2 um each way, whichever is wider.
proc jabs::logic_cap_pitch {side} {
    set cap [jabs::logic_cap_rules]
    dict with cap {}
    set plate [expr {$side + 2 * $plate_surround}]
    set to_centre [expr {$plate_gap + $island / 2.0 + $plate / 2.0}]
    set pad_half [expr {max($top_half, $side / 2.0 - $top_inset)}]
    set by_top_metal [expr {$top_half + $top_space + $to_centre + $pad_half}]
    set by_plate [expr {$island / 2.0 + $plate_gap + $plate + $plate_gap + $island / 2.0}]
    return [jabs::grid [expr {max($by_top_metal, $by_plate)}]]
}

# Return the Metal5 plate of a load capacitor whose tower stands on a column
proc jabs::logic_cap_plate {column rail side} {
    set cap [jabs::logic_cap_rules]
    dict with cap {}
    set plate [expr {$side + 2 * $plate_surround}]
    set right [expr {$column - $island / 2.0 - $plate_gap}]
    return [list [expr {$right - $plate}] [expr {$rail - $plate}] $right $rail]
}

# Draw a load capacitor from an output column to vss: the plate reaches up
# under the vss rail, and a tower on the column carries the output to TopMetal1
proc jabs::logic_cap {column drain rail side} {
    set cap [jabs::logic_cap_rules]
    dict with cap {}
    set rules [jabs::logic_rules]
    set via [dict get $rules via]
    set pad [dict get $rules pad]
    set bus_half [dict get $rules bus_half]
    lassign [jabs::logic_cap_plate $column $rail $side] x1 y1 x2 y2
    set centre_x [expr {($x1 + $x2) / 2.0}]
    set centre_y [expr {($y1 + $y2) / 2.0}]

    # draw the kit's capacitor
    jabs::logic_place cap_cmim [list w $side l $side nx 1 ny 1 doports 0] $centre_x $centre_y

    # stack the plate up to the vss rail
    set middle [expr {$rail / 2.0}]
    jabs::logic_square via1 $centre_x $middle $via
    foreach metal {metal2 metal3 metal4} contact {via2 via3 via4} {
        jabs::logic_square $metal $centre_x $middle $pad
        jabs::logic_square $contact $centre_x $middle $via
    }

    # run the output down its column and stack it up to TopMetal1
    jabs::rect metal2 [expr {$column - $bus_half}] [expr {$centre_y - $pad / 2.0}] \
        [expr {$column + $bus_half}] $drain
    jabs::logic_square via2 $column $centre_y $via
    foreach metal {metal3 metal4} contact {via3 via4} {
        jabs::logic_square $metal $column $centre_y $pad
        jabs::logic_square $contact $column $centre_y $via
    }
    jabs::logic_square via5 $column $centre_y $island

    # join the tower to the top plate's pad on TopMetal1
    jabs::rect metal6 $centre_x [expr {$centre_y - $top_half}] \
        [expr {$column + $top_half}] [expr {$centre_y + $top_half}]
}
