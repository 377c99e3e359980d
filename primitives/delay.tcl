# 3.3 V delay cell

namespace eval jabs {}

source [file join [file dirname [file normalize [info script]]] logic.tcl]

# A chain of long-channel inverters, each loaded by a cap_cmim to vss. The
# default stage of 0.3 / 3 um and 0.6 / 3 um draws about 0.31 uA per ns of
# delay at 10 MS/s (Design review, Q3). Load is in fF at cap_typ, 0 for none.
proc jabs::delay_defaults {} {
    return {stages "" load 0 length 3.0 wn 0.3 wp 0.6}
}

# Refuse a chain that the kit cannot draw or that runs below the rated length
proc jabs::delay_check {parameters} {
    set p [jabs::merge delay [jabs::delay_defaults] $parameters]
    jabs::require delay $p {stages load length wn wp}
    dict with p {}
    jabs::count_at_least delay stages $stages 2

    # hold both device types to the longer rated length, that of the nmos
    jabs::logic_check_length delay length $length nmos
    jabs::logic_check_width delay wn $wn 1 nmos
    jabs::logic_check_width delay wp $wp 1 pmos
    jabs::logic_cap_side delay $load
    return $p
}

# Draw one inverter column per stage, each with its capacitor below the vss rail
proc jabs::delay_draw {parameters} {
    set p [jabs::delay_check $parameters]
    dict with p {}
    set side [jabs::logic_cap_side delay $load]
    set segments {}
    for {set k 1} {$k <= $stages} {incr k} {
        set input [expr {$k == 1 ? "a" : "n[expr {$k - 1}]"}]
        set output [expr {$k == $stages ? "y" : "n$k"}]
        lappend segments [dict replace [jabs::logic_inverter_segment 1 $input $output $wn $wp] cap $side]
    }
    jabs::logic_draw $segments $length $length {a y vdd vss}
}

# An inverter and a capacitor to vss per stage
proc jabs::delay_netlist {cell parameters} {
    set p [jabs::delay_check $parameters]
    dict with p {}
    set side [jabs::logic_cap_side delay $load]
    set text ".subckt $cell a y vdd vss\n"
    for {set k 1} {$k <= $stages} {incr k} {
        set input [expr {$k == 1 ? "a" : "n[expr {$k - 1}]"}]
        set output [expr {$k == $stages ? "y" : "n$k"}]
        append text [jabs::logic_device XMN$k $output $input vss vss nmos $wn $length 1]
        append text [jabs::logic_device XMP$k $output $input vdd vdd pmos $wp $length 1]
        if {$side > 0} {
            append text "XC$k $output vss cap_cmim w=[jabs::um $side] l=[jabs::um $side] m=1\n"
        }
    }
    append text ".ends $cell\n"
    return $text
}
