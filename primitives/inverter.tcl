# 3.3 V inverter

namespace eval jabs {}

source [file join [file dirname [file normalize [info script]]] logic.tcl]

# The x1 sizes, nmos 1.0 / 0.6 um and pmos 2.0 / 0.5 um, fall in 109 ps and
# rise in 123 ps into 20 fF on the schematic at tt. Drive sets the number of
# fingers.
proc jabs::inverter_defaults {} {
    return {drive 1 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
}

# Refuse an inverter off the rated lengths or the kit's widths
proc jabs::inverter_check {parameters} {
    set p [jabs::merge inverter [jabs::inverter_defaults] $parameters]
    jabs::require inverter $p {drive wn wp ln lp}
    jabs::logic_check_gate inverter $p 1 1
    return $p
}

# Draw one row of drive fingers in each well, with the gates shared
proc jabs::inverter_draw {parameters} {
    set p [jabs::inverter_check $parameters]
    dict with p {}
    set segment [jabs::logic_inverter_segment $drive a y $wn $wp]
    jabs::logic_draw [list $segment] $ln $lp {a y vdd vss}
}

# One device of drive fingers in each row
proc jabs::inverter_netlist {cell parameters} {
    set p [jabs::inverter_check $parameters]
    dict with p {}
    set text ".subckt $cell a y vdd vss\n"
    append text [jabs::logic_device XMN y a vss vss nmos [expr {$drive * $wn}] $ln $drive]
    append text [jabs::logic_device XMP y a vdd vdd pmos [expr {$drive * $wp}] $lp $drive]
    append text ".ends $cell\n"
    return $text
}
