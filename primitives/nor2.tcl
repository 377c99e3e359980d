# 3.3 V two-input NOR

namespace eval jabs {}

source [file join [file dirname [file normalize [info script]]] logic.tcl]

# wn and wp are the device widths of an x1 inverter; the series pmos are
# drawn at twice wp. Drive sets the number of series pairs.
proc jabs::nor2_defaults {} {
    return {drive 1 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
}

# Refuse a gate off the rated lengths or the kit's widths
proc jabs::nor2_check {parameters} {
    set p [jabs::merge nor2 [jabs::nor2_defaults] $parameters]
    jabs::require nor2 $p {drive wn wp ln lp}
    jabs::logic_check_gate nor2 $p 1 2
    return $p
}

# Draw the series pairs folded about their vdd strips, a next to vdd
proc jabs::nor2_draw {parameters} {
    set p [jabs::nor2_check $parameters]
    dict with p {}
    set segment [jabs::logic_pair_segment nor2 $drive a b y $wn $wp]
    jabs::logic_draw [list $segment] $ln $lp {a b y vdd vss}
}

# A series pair per drive, a on vdd and b on y, and the parallel nmos
proc jabs::nor2_netlist {cell parameters} {
    set p [jabs::nor2_check $parameters]
    dict with p {}
    set text ".subckt $cell a b y vdd vss\n"
    append text [jabs::logic_device XMNA y a vss vss nmos [expr {$drive * $wn}] $ln $drive]
    append text [jabs::logic_device XMNB y b vss vss nmos [expr {$drive * $wn}] $ln $drive]
    for {set j 1} {$j <= $drive} {incr j} {
        append text [jabs::logic_device XMPA$j m$j a vdd vdd pmos [expr {2 * $wp}] $lp 1]
        append text [jabs::logic_device XMPB$j y b m$j vdd pmos [expr {2 * $wp}] $lp 1]
    }
    append text ".ends $cell\n"
    return $text
}
