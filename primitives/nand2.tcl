# 3.3 V two-input NAND

namespace eval jabs {}

source [file join [file dirname [file normalize [info script]]] logic.tcl]

# wn and wp are the device widths of an x1 inverter; the series nmos are
# drawn at twice wn. Drive sets the number of series pairs.
proc jabs::nand2_defaults {} {
    return {drive 1 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
}

# Refuse a gate off the rated lengths or the kit's widths
proc jabs::nand2_check {parameters} {
    set p [jabs::merge nand2 [jabs::nand2_defaults] $parameters]
    jabs::require nand2 $p {drive wn wp ln lp}
    jabs::logic_check_gate nand2 $p 2 1
    return $p
}

# Draw the series pairs folded about their vss strips, a next to vss
proc jabs::nand2_draw {parameters} {
    set p [jabs::nand2_check $parameters]
    dict with p {}
    set segment [jabs::logic_pair_segment nand2 $drive a b y $wn $wp]
    jabs::logic_draw [list $segment] $ln $lp {a b y vdd vss}
}

# A series pair per drive, a on vss and b on y, and the parallel pmos
proc jabs::nand2_netlist {cell parameters} {
    set p [jabs::nand2_check $parameters]
    dict with p {}
    set text ".subckt $cell a b y vdd vss\n"
    for {set j 1} {$j <= $drive} {incr j} {
        append text [jabs::logic_device XMNA$j m$j a vss vss nmos [expr {2 * $wn}] $ln 1]
        append text [jabs::logic_device XMNB$j y b m$j vss nmos [expr {2 * $wn}] $ln 1]
    }
    append text [jabs::logic_device XMPA y a vdd vdd pmos [expr {$drive * $wp}] $lp $drive]
    append text [jabs::logic_device XMPB y b vdd vdd pmos [expr {$drive * $wp}] $lp $drive]
    append text ".ends $cell\n"
    return $text
}
