# Substrate tie ring

namespace eval jabs {}

source [file join [file dirname [file normalize [info script]]] tie_ring.tcl]

proc jabs::ptap_ring_defaults {} {
    return {width "" height "" ring 0.5 net vss x 0 y 0 device none}
}

# Enclosed device: its size, the outline that the kit draws around the origin,
# the space kept to the ring and the metal1 pad over its gate contact
proc jabs::ptap_ring_device {} {
    return {
        w 1.0 l 0.45
        outline_width 1.13 outline_height 1.55
        clearance 0.5
        gate_pad {-0.205 -0.08 0.205 0.15}
    }
}

# Farthest N+ from a substrate tie, in microns (LU.b)
proc jabs::ptap_ring_reach {} {
    return 20.0
}

# Refuse a ring that the kit's rules cannot draw
proc jabs::ptap_ring_check {parameters} {
    # Keep the hole at least 0.6 um wide: the pSD around the taps leaves a
    # hole 0.06 um narrower, and pSD.l asks for 0.25 um2 of it.
    return [jabs::tie_ring_check ptap_ring $parameters {width 0.6 height 0.6 ring 0.36} sg13_hv_nmos LU.b]
}

# Draw four sides of tap diffusion with contacts and metal1, and the device
proc jabs::ptap_ring_draw {parameters} {
    jabs::tie_ring_draw ptap_ring hvpsubdiff "" $parameters
}

# Write the subcircuit, with the enclosed device's bulk on the ring net
proc jabs::ptap_ring_netlist {cell parameters} {
    return [jabs::tie_ring_netlist ptap_ring $cell $parameters]
}
