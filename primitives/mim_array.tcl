# Matched MIM capacitor array

namespace eval jabs {}

# Lengths in um; pattern is abba, checkerboard or rows of groups 1 and 2, bottom row first
proc jabs::mim_array_defaults {} {
    return {unit "" rows "" columns "" groups 1 pattern abba dummy 1 spacing 2.0 x 0 y 0}
}

# Kit rules and drawn distances, in um. A channel between rows holds a Metal5 bus 0.6 um off the plates
# (M5.f) and beside it a TopMetal1 bus 1.64 um off the pads (TM1.b); a dummy tab keeps its TopVia1 1.2 um
# off the MIM contact, as Magic's own rules ask.
proc jabs::mim_array_rules {} {
    return {
        unit_min 2.0
        unit_max 30.0
        spacing_min 1.8
        channel_width 4.9
        channel_double 8.6
        rim 0.6
        pad_inset 0.2
        pad_min 1.64
        stub 1.64
        overlap 0.1
        m5_bus_low 1.2
        m5_bus_high 1.8
        tm1_bus_high 3.44
        tab_m5 3.6
        tab_tm1 2.4
        tab_via5_outer 2.0
        tab_via5_inner 1.0
        tab_via5_inset 0.34
        tab_via4_outer 3.45
        tab_via4_inner 3.05
        tab_via4_inset 0.1
        dummy_m4_outer 3.55
        dummy_m4_inner 2.95
        m5_spine_outer 5.2
        m5_spine_inner 4.2
        tm1_spine_outer 6.9
        tm1_spine_inner 5.26
    }
}

# Refuse a value off a grid step, given in um
proc jabs::mim_array_on_grid {key value step} {
    set steps [expr {$value / $step}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "mim_array: $key $value is not a multiple of $step um"
    }
}

# Refuse an array that the kit's rules or the routing cannot draw
proc jabs::mim_array_check {parameters} {
    set p [jabs::merge mim_array [jabs::mim_array_defaults] $parameters]
    jabs::require mim_array $p {unit rows columns groups pattern dummy spacing x y}
    set rules [jabs::mim_array_rules]

    # The kit's Magic cap_cmim generator clamps w and l to 2 to 30 um, so refuse what it would change
    set unit [dict get $p unit]
    jabs::at_least mim_array unit $unit [dict get $rules unit_min]
    if {$unit > [dict get $rules unit_max]} {
        error "mim_array: unit $unit is above the maximum [dict get $rules unit_max]"
    }
    jabs::mim_array_on_grid unit $unit 0.01

    # check the counts
    jabs::count_at_least mim_array rows [dict get $p rows] 1
    jabs::count_at_least mim_array columns [dict get $p columns] 1
    jabs::count_at_least mim_array dummy [dict get $p dummy] 0
    set groups [dict get $p groups]
    if {$groups ni {1 2}} {
        error "mim_array: groups '$groups' must be 1 or 2"
    }

    # Keep neighbouring Metal5 plates (0.6 um around each MIM, MIM.c) 0.6 um apart, as M5.f asks beside plates
    # over 10 um wide; this also clears MIM.b and TM1.b
    jabs::at_least mim_array spacing [dict get $p spacing] [dict get $rules spacing_min]
    jabs::mim_array_on_grid spacing [dict get $p spacing] 0.005

    # check the placement
    foreach key {x y} {
        if {![string is double -strict [dict get $p $key]]} {
            error "mim_array: $key '[dict get $p $key]' is not a number"
        }
        jabs::mim_array_on_grid $key [dict get $p $key] 0.005
    }

    # refuse a pattern off the common centroid
    jabs::mim_array_assignment $p
    return $p
}

# Return the group of each active unit, one list a row, bottom row first
proc jabs::mim_array_assignment {p} {
    set rows [dict get $p rows]
    set columns [dict get $p columns]
    set pattern [dict get $p pattern]

    # One group takes every unit
    if {[dict get $p groups] == 1} {
        return [lrepeat $rows [lrepeat $columns 1]]
    }

    # Two groups default to ABBA over BAAB: a unit's group follows its row and column folded about the centre,
    # so the assignment mirrors in both axes and both centroids sit at the centre
    if {$pattern eq "abba"} {
        set assignment {}
        for {set row 0} {$row < $rows} {incr row} {
            set line {}
            set folded_row [expr {min($row, $rows - 1 - $row)}]
            for {set column 0} {$column < $columns} {incr column} {
                set folded_column [expr {min($column, $columns - 1 - $column)}]
                lappend line [expr {1 + ($folded_row + $folded_column) % 2}]
            }
            lappend assignment $line
        }
    } elseif {$pattern eq "checkerboard"} {
        set assignment {}
        for {set row 0} {$row < $rows} {incr row} {
            set line {}
            for {set column 0} {$column < $columns} {incr column} {
                lappend line [expr {1 + ($row + $column) % 2}]
            }
            lappend assignment $line
        }
    } else {
        set assignment $pattern
        if {[catch {llength $assignment}] || [llength $assignment] != $rows} {
            error "mim_array: pattern must be abba, checkerboard or $rows rows of groups"
        }
        foreach line $assignment {
            if {[llength $line] != $columns} {
                error "mim_array: pattern row '$line' must hold $columns groups"
            }
            foreach group $line {
                if {$group ni {1 2}} {
                    error "mim_array: pattern group '$group' must be 1 or 2"
                }
            }
        }
    }

    # Refuse an empty group or a centroid off the centre
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    foreach group {1 2} {
        set count 0
        set row_sum 0.0
        set column_sum 0.0
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[lindex $assignment $row $column] == $group} {
                    incr count
                    set row_sum [expr {$row_sum + $row}]
                    set column_sum [expr {$column_sum + $column}]
                }
            }
        }
        if {$count == 0} {
            error "mim_array: pattern leaves group $group empty"
        }
        set row_mean [expr {$row_sum / $count}]
        set column_mean [expr {$column_sum / $count}]
        if {abs($row_mean - $centre_row) > 1e-9 || abs($column_mean - $centre_column) > 1e-9} {
            error [format "mim_array: pattern puts the centroid of group %d at row %.3g column %.3g, off the centre %.3g %.3g" \
                $group $row_mean $column_mean $centre_row $centre_column]
        }
    }
    return $assignment
}

# Return the groups whose buses run in each active channel, keyed by the grid row above it
proc jabs::mim_array_channels {p} {
    set rows [dict get $p rows]
    set dummy [dict get $p dummy]
    set centre [expr {$rows / 2}]
    set channels {}
    for {set step 0} {$step <= $rows} {incr step} {
        if {[dict get $p groups] == 1} {
            set groups [expr {$step % 2 == 0 ? 1 : ""}]
        } elseif {$rows % 2 || $step < $centre} {
            set groups [expr {($centre - $step) % 2 == 0 ? 1 : 2}]
        } elseif {$step > $centre} {
            set groups [expr {($step - $centre) % 2 ? 1 : 2}]
        } else {
            # Give the centre channel of an even row count both groups' buses, group 1 facing down, since plain
            # alternation would give group 1 one bus more than group 2 and both outer channels
            set groups {1 2}
        }
        dict set channels [expr {$dummy + $step}] $groups
    }
    return $channels
}

# Return the ports in the subcircuit's order
proc jabs::mim_array_ports {p} {
    set ports {t1 b1}
    if {[dict get $p groups] == 2} {
        lappend ports t2 b2
    }
    if {[dict get $p dummy] > 0} {
        lappend ports dum
    }
    return $ports
}

# Paint a rectangle given by any two corners, snapped to the grid
proc jabs::mim_array_paint {layer x1 y1 x2 y2} {
    jabs::rect $layer [jabs::grid [expr {min($x1, $x2)}]] [jabs::grid [expr {min($y1, $y2)}]] \
        [jabs::grid [expr {max($x1, $x2)}]] [jabs::grid [expr {max($y1, $y2)}]]
}

# Draw one unit with the kit's generator into its own cell, centred on the origin
proc jabs::mim_array_unit {unit} {
    set name jabs_cmim_[string map {. p} [format %.2f $unit]]
    if {$name in [::magic::cellname list allcells]} {
        return $name
    }
    set parent [::magic::cellname list self]
    ::magic::load $name -silent
    ::magic::box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $unit l $unit nx 1 ny 1 doports 0]]
    ::magic::load $parent -silent
    return $name
}

# Draw the units, their routing, the dummy ring and the ports
proc jabs::mim_array_draw {parameters} {
    set p [jabs::mim_array_check $parameters]
    set rules [jabs::mim_array_rules]
    dict with rules {}
    set unit [dict get $p unit]
    set rows [dict get $p rows]
    set columns [dict get $p columns]
    set dummy [dict get $p dummy]
    set groups [dict get $p groups]
    set assignment [jabs::mim_array_assignment $p]
    set ports [jabs::mim_array_ports $p]
    set grid_rows [expr {$rows + 2 * $dummy}]
    set grid_columns [expr {$columns + 2 * $dummy}]
    set pitch_x [expr {$unit + [dict get $p spacing]}]
    set half [expr {$unit / 2.0}]
    set half_pad [expr {max($unit - 2 * $pad_inset, $pad_min) / 2.0}]
    set half_stub [expr {$stub / 2.0}]

    # Place the MIM lower-left corners of the whole grid, dummies included
    set left [dict get $p x]
    set bottom [dict get $p y]
    set unit_x {}
    set unit_y {}
    for {set column 0} {$column < $grid_columns} {incr column} {
        lappend unit_x [jabs::grid [expr {$left + $column * $pitch_x}]]
    }
    set channels [jabs::mim_array_channels $p]
    set y $bottom
    for {set row 0} {$row < $grid_rows} {incr row} {
        if {$row > 0} {
            set double [expr {[dict exists $channels $row] && [llength [dict get $channels $row]] == 2}]
            set y [expr {$y + $unit + ($double ? $channel_double : $channel_width)}]
        }
        lappend unit_y [jabs::grid $y]
    }
    set right [expr {[lindex $unit_x end] + $unit}]
    set top [expr {[lindex $unit_y end] + $unit}]

    # place the units
    set cell [jabs::mim_array_unit $unit]
    foreach y0 $unit_y {
        foreach x0 $unit_x {
            set centre_x [jabs::grid [expr {$x0 + $half}]]
            set centre_y [jabs::grid [expr {$y0 + $half}]]
            ::magic::getcell $cell child 0 0 parent ${centre_x}um ${centre_y}um
        }
    }

    # Run the buses of group 1 out to the left spines and those of group 2 to the right ones
    set first_pad [expr {[lindex $unit_x $dummy] + $half - $half_pad}]
    set last_pad [expr {[lindex $unit_x end-$dummy] + $half + $half_pad}]
    set tm1_reach(1) [list [expr {$left - $tm1_spine_outer}] $last_pad]
    set tm1_reach(2) [list $first_pad [expr {$right + $tm1_spine_outer}]]
    set m5_reach(1) [list [expr {$left - $m5_spine_outer}] $last_pad]
    set m5_reach(2) [list $first_pad [expr {$right + $m5_spine_outer}]]

    # Draw the channel buses, Metal5 beside the row they face and TopMetal1 beyond it
    dict for {channel groups_here} $channels {
        if {$channel == 0} {
            set floor [expr {$bottom - $channel_width}]
        } else {
            set floor [expr {[lindex $unit_y [expr {$channel - 1}]] + $unit}]
        }
        set parts {}
        if {[llength $groups_here] > 0} {
            lappend parts [list [lindex $groups_here 0] [expr {$floor + $m5_bus_high}] [expr {$floor + $tm1_bus_high}] \
                [expr {$floor + $m5_bus_low}] [expr {$floor + $m5_bus_high}]]
        }
        if {[llength $groups_here] == 2} {
            set ceiling [expr {$floor + $channel_double}]
            lappend parts [list [lindex $groups_here 1] [expr {$ceiling - $tm1_bus_high}] [expr {$ceiling - $m5_bus_high}] \
                [expr {$ceiling - $m5_bus_high}] [expr {$ceiling - $m5_bus_low}]]
        }
        foreach part $parts {
            lassign $part group tm1_low tm1_high m5_low m5_high
            lassign $m5_reach($group) x1 x2
            jabs::mim_array_paint metal5 $x1 $m5_low $x2 $m5_high
            lassign $tm1_reach($group) x1 x2
            jabs::mim_array_paint metal6 $x1 $tm1_low $x2 $tm1_high
            lappend tm1_span($group) $tm1_low $tm1_high
            lappend m5_span($group) $m5_low $m5_high
        }
        if {[llength $parts] > 0} {
            set facing_below($channel) [lindex $parts 0]
            set facing_above($channel) [lindex $parts end]
        }
    }

    # Join each active unit to the nearest buses of its group, above or below it
    for {set row 0} {$row < $rows} {incr row} {
        set above [expr {$row + $dummy + 1}]
        set below [expr {$row + $dummy}]
        set y0 [lindex $unit_y $below]
        set centre_y [expr {$y0 + $half}]
        for {set column 0} {$column < $columns} {incr column} {
            set group [lindex $assignment $row $column]
            set centre_x [expr {[lindex $unit_x [expr {$column + $dummy}]] + $half}]
            set x1 [expr {$centre_x - $half_stub}]
            set x2 [expr {$centre_x + $half_stub}]
            if {[info exists facing_below($above)] && [lindex $facing_below($above) 0] == $group} {
                set part $facing_below($above)
                jabs::mim_array_paint metal6 $x1 [expr {$centre_y + $half_pad - $overlap}] $x2 [lindex $part 1]
                jabs::mim_array_paint metal5 $x1 [expr {$y0 + $unit + $rim - $overlap}] $x2 [lindex $part 3]
            } else {
                set part $facing_above($below)
                jabs::mim_array_paint metal6 $x1 [lindex $part 2] $x2 [expr {$centre_y - $half_pad + $overlap}]
                jabs::mim_array_paint metal5 $x1 [lindex $part 4] $x2 [expr {$y0 - $rim + $overlap}]
            }
        }
    }

    # draw the spines and label the ports
    foreach group [lrange {1 2} 0 [expr {$groups - 1}]] {
        set tm1_low [tcl::mathfunc::min {*}$tm1_span($group)]
        set tm1_high [tcl::mathfunc::max {*}$tm1_span($group)]
        set m5_low [tcl::mathfunc::min {*}$m5_span($group)]
        set m5_high [tcl::mathfunc::max {*}$m5_span($group)]
        if {$group == 1} {
            set tm1_x [list [expr {$left - $tm1_spine_outer}] [expr {$left - $tm1_spine_inner}]]
            set m5_x [list [expr {$left - $m5_spine_outer}] [expr {$left - $m5_spine_inner}]]
        } else {
            set tm1_x [list [expr {$right + $tm1_spine_inner}] [expr {$right + $tm1_spine_outer}]]
            set m5_x [list [expr {$right + $m5_spine_inner}] [expr {$right + $m5_spine_outer}]]
        }
        lassign $tm1_x x1 x2
        jabs::mim_array_paint metal6 $x1 $tm1_low $x2 $tm1_high
        jabs::port t$group metal6 [jabs::grid $x1] [jabs::grid $tm1_low] [jabs::grid $x2] [jabs::grid $tm1_high] \
            [expr {[lsearch $ports t$group] + 1}]
        lassign $m5_x x1 x2
        jabs::mim_array_paint metal5 $x1 $m5_low $x2 $m5_high
        jabs::port b$group metal5 [jabs::grid $x1] [jabs::grid $m5_low] [jabs::grid $x2] [jabs::grid $m5_high] \
            [expr {[lsearch $ports b$group] + 1}]
    }

    if {$dummy == 0} {
        return
    }

    # draw the dummy strips on Metal4
    foreach {x1 x2} [list [expr {$left - $dummy_m4_outer}] [expr {$left - $dummy_m4_inner}] \
            [expr {$right + $dummy_m4_inner}] [expr {$right + $dummy_m4_outer}]] {
        jabs::mim_array_paint metal4 $x1 [expr {$bottom - $rim}] $x2 [expr {$top + $rim}]
    }
    set x1 [jabs::grid [expr {$left - $dummy_m4_outer}]]
    set x2 [jabs::grid [expr {$left - $dummy_m4_inner}]]
    jabs::port dum metal4 $x1 [jabs::grid [expr {$bottom - $rim}]] $x2 [jabs::grid [expr {$top + $rim}]] [llength $ports]

    # Merge each run of dummies on both plates and tie it to a strip from its end at the array's side
    for {set row 0} {$row < $grid_rows} {incr row} {
        set y0 [lindex $unit_y $row]
        set centre_y [expr {$y0 + $half}]
        if {$row < $dummy || $row >= $dummy + $rows} {
            set runs [list 0 [expr {$grid_columns - 1}]]
        } else {
            set runs [list 0 [expr {$dummy - 1}] [expr {$grid_columns - $dummy}] [expr {$grid_columns - 1}]]
        }
        foreach {first last} $runs {
            for {set column $first} {$column < $last} {incr column} {
                set x0 [lindex $unit_x $column]
                set next_x [lindex $unit_x [expr {$column + 1}]]
                jabs::mim_array_paint metal5 [expr {$x0 + $unit + $rim - $overlap}] [expr {$y0 - $rim}] \
                    [expr {$next_x - $rim + $overlap}] [expr {$y0 + $unit + $rim}]
                jabs::mim_array_paint metal6 [expr {$x0 + $half + $half_pad - $overlap}] [expr {$centre_y - $half_pad}] \
                    [expr {$next_x + $half - $half_pad + $overlap}] [expr {$centre_y + $half_pad}]
            }
            if {$first == 0} {
                jabs::mim_array_tab $p $left -1 $y0
            }
            if {$last == $grid_columns - 1} {
                jabs::mim_array_tab $p $right 1 $y0
            }
        }
    }
}

# Tie a dummy run's plates together beyond its end MIM edge and down to Metal4; direction is -1 on the left, 1 on the right
proc jabs::mim_array_tab {p edge direction y0} {
    set rules [jabs::mim_array_rules]
    dict with rules {}
    set unit [dict get $p unit]
    set centre_y [expr {$y0 + $unit / 2.0}]
    set half_pad [expr {max($unit - 2 * $pad_inset, $pad_min) / 2.0}]
    set pad_edge [expr {$unit / 2.0 - $half_pad}]

    # extend the bottom plate
    jabs::mim_array_paint metal5 [expr {$edge + $direction * $tab_m5}] [expr {$y0 - $rim}] \
        [expr {$edge + $direction * ($rim - $overlap)}] [expr {$y0 + $unit + $rim}]

    # extend the top plate over it
    jabs::mim_array_paint metal6 [expr {$edge + $direction * $tab_tm1}] [expr {$centre_y - $half_pad}] \
        [expr {$edge - $direction * ($pad_edge + $overlap)}] [expr {$centre_y + $half_pad}]

    # join the plates with TopVia1
    jabs::mim_array_paint via5 [expr {$edge + $direction * $tab_via5_outer}] [expr {$centre_y - $half_pad + $tab_via5_inset}] \
        [expr {$edge + $direction * $tab_via5_inner}] [expr {$centre_y + $half_pad - $tab_via5_inset}]

    # drop to the Metal4 strip
    jabs::mim_array_paint via4 [expr {$edge + $direction * $tab_via4_outer}] [expr {$y0 - $rim + $tab_via4_inset}] \
        [expr {$edge + $direction * $tab_via4_inner}] [expr {$y0 + $unit + $rim - $tab_via4_inset}]
}

# Write one cap_cmim line per active unit, top plate first
proc jabs::mim_array_netlist {cell parameters} {
    set p [jabs::mim_array_check $parameters]
    set size [jabs::um [dict get $p unit]]
    set text ".subckt $cell [join [jabs::mim_array_ports $p]]\n"
    set index 0
    foreach line [jabs::mim_array_assignment $p] {
        foreach group $line {
            incr index
            append text "XC$index t$group b$group cap_cmim w=$size l=$size m=1\n"
        }
    }
    append text ".ends $cell\n"
    return $text
}
