# Primitive sweep instances

namespace eval jabs {}

# Cell name, generator and parameters of each instance
set jabs::sweep {
    hv_switch_n2     hv_switch {type nmos w 2.0 l 0.45 fingers 2 dummies 1 ring 1}
    hv_switch_n8     hv_switch {type nmos w 1.0 l 0.45 fingers 8 dummies 2 ring 1}
    hv_switch_p2     hv_switch {type pmos w 2.0 l 0.45 fingers 2 dummies 1 ring 1}
    hv_switch_p8     hv_switch {type pmos w 1.0 l 0.45 fingers 8 dummies 2 ring 1}
    hv_switch_n4_rated hv_switch {type nmos w 2.0 l 0.6 fingers 4 dummies 1 ring 1}
    hv_switch_p4_rated hv_switch {type pmos w 2.0 l 0.5 fingers 4 dummies 1 ring 1}
    hv_switch_n2_long  hv_switch {type nmos w 1.0 l 3.0 fingers 2 dummies 1 ring 1}
    mim_array_2x2    mim_array {unit 4.0 rows 2 columns 2 groups 1}
    mim_array_4x4    mim_array {unit 4.0 rows 4 columns 4 groups 2}
    ptap_ring_small  ptap_ring {width 4.0 height 4.0 ring 0.5 device sg13_hv_nmos}
    ptap_ring_large  ptap_ring {width 40.0 height 25.0 ring 1.0 device sg13_hv_nmos}
    nwell_ring_small nwell_ring {width 1.6 height 2.05 ring 0.32 device sg13_hv_pmos}
    nwell_ring_large nwell_ring {width 40.0 height 60.0 ring 1.0 device sg13_hv_pmos}
    nwell_ring_t     nwell_ring {width 6.0 height 2.5 ring 0.5 net t device sg13_hv_pmos}
    matched_pair_n_cc  matched_pair {type nmos w 2.0 l 0.6 fingers 4 pattern common_centroid dummies 1 ring 1}
    matched_pair_p_id  matched_pair {type pmos w 2.0 l 0.5 fingers 2 pattern interdigitated dummies 1 ring 1}
    matched_pair_p_cc8 matched_pair {type pmos w 1.0 l 0.5 fingers 8 pattern common_centroid dummies 2 ring 1}
    mirror_n1x4      mirror {type nmos w 2.0 l 0.6 ratio 4 dummies 1 ring 1}
    mirror_p1x2      mirror {type pmos w 2.0 l 0.5 ratio 2 dummies 1 ring 1}
    mirror_p1x3      mirror {type pmos w 1.0 l 0.5 ratio 3 dummies 2 ring 1}
    inverter_x1      inverter {drive 1 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
    inverter_x4      inverter {drive 4 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
    nand2_x1         nand2 {drive 1 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
    nand2_x2         nand2 {drive 2 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
    nor2_x1          nor2 {drive 1 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
    nor2_x2          nor2 {drive 2 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
    or2_x1           or2 {drive 1 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
    or2_x2           or2 {drive 2 wn 1.0 wp 2.0 ln 0.6 lp 0.5}
    delay_s4         delay {stages 4 load 8.0 length 3.0 wn 0.3 wp 0.6}
    delay_s8         delay {stages 8 load 0 length 3.0 wn 0.3 wp 0.6}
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
