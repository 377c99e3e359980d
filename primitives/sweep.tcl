# Primitive sweep instances

namespace eval jabs {}

# Cell name, generator and parameters of each instance
set jabs::sweep {
    hv_switch_n2     hv_switch {type nmos w 2.0 l 0.45 fingers 2 dummies 1 ring 1}
    hv_switch_n8     hv_switch {type nmos w 1.0 l 0.45 fingers 8 dummies 2 ring 1}
    hv_switch_p2     hv_switch {type pmos w 2.0 l 0.45 fingers 2 dummies 1 ring 1}
    hv_switch_p8     hv_switch {type pmos w 1.0 l 0.45 fingers 8 dummies 2 ring 1}
    mim_array_2x2    mim_array {unit 4.0 rows 2 columns 2 groups 1}
    mim_array_4x4    mim_array {unit 4.0 rows 4 columns 4 groups 2}
    ptap_ring_small  ptap_ring {width 4.0 height 4.0 ring 0.5 device sg13_hv_nmos}
    ptap_ring_large  ptap_ring {width 40.0 height 25.0 ring 1.0 device sg13_hv_nmos}
}

# Return the generator and parameters of a sweep cell
proc jabs::instance {cell} {
    foreach {name generator parameters} $jabs::sweep {
        if {$name eq $cell} {
            return [list $generator $parameters]
        }
    }
    error "sweep: no instance named '$cell'"
}

# Return the generator and parameters of a sweep cell, or of a parameter file
proc jabs::instance_or_file {cell {path ""}} {
    if {$path eq ""} {
        return [jabs::instance $cell]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {llength $text} length] || $length != 2} {
        error "sweep: $path does not hold a generator and one parameter dict"
    }
    return $text
}
