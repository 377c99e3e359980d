# 3.3 V two-input OR

namespace eval jabs {}

source [file join [file dirname [file normalize [info script]]] logic.tcl]

# A nor2 of drive 1 into an inverter of the given drive, both from the
# x1 inverter widths wn and wp
proc jabs::or2_defaults {} {
    return {drive 1 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
}

# Refuse a gate off the rated lengths or the kit's widths
proc jabs::or2_check {parameters} {
    set p [jabs::merge or2 [jabs::or2_defaults] $parameters]
    jabs::require or2 $p {drive wn wp ln lp}
    jabs::logic_check_gate or2 $p 1 2
    return $p
}

# Draw the nor2 and, to its right, the inverter on yb
proc jabs::or2_draw {parameters} {
    set p [jabs::or2_check $parameters]
    dict with p {}
    set segments [list \
        [jabs::logic_pair_segment nor2 1 a b yb $wn $wp] \
        [jabs::logic_inverter_segment $drive yb y $wn $wp]]
    jabs::logic_draw $segments $ln $lp {a b y vdd vss}
}

# The nor2 on yb, a on vdd and b on yb, then the inverter
proc jabs::or2_netlist {cell parameters} {
    set p [jabs::or2_check $parameters]
    dict with p {}
    set text ".subckt $cell a b y vdd vss\n"
    append text [jabs::logic_device XMNA yb a vss vss nmos $wn $ln 1]
    append text [jabs::logic_device XMNB yb b vss vss nmos $wn $ln 1]
    append text [jabs::logic_device XMPA m a vdd vdd pmos [expr {2 * $wp}] $lp 1]
    append text [jabs::logic_device XMPB yb b m vdd pmos [expr {2 * $wp}] $lp 1]
    append text [jabs::logic_device XMN y yb vss vss nmos [expr {$drive * $wn}] $ln $drive]
    append text [jabs::logic_device XMP y yb vdd vdd pmos [expr {$drive * $wp}] $lp $drive]
    append text ".ends $cell\n"
    return $text
}
