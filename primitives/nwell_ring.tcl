# N-well tie ring

namespace eval jabs {}

source [file join [file dirname [file normalize [info script]]] tie_ring.tcl]

proc jabs::nwell_ring_defaults {} {
    return {width "" height "" ring 0.5 net vdd x 0 y 0 device none}
}

# Enclosed device: its size, the pSD outline that the kit draws around the
# origin, the space kept to the ring (pSD.d1) and the metal1 pad over its
# gate contact. The pmos is drawn at its rated length of 0.5 um, not at the
# 0.4 um that Gat.a4 allows.
proc jabs::nwell_ring_device {} {
    return {
        w 1.0 l 0.5
        outline_width 1.54 outline_height 1.99
        clearance 0.03
        gate_pad {-0.205 -0.08 0.205 0.15}
    }
}

# N-well enclosure of the tie diffusion, in microns (NW.e1)
proc jabs::nwell_ring_well {} {
    return 0.62
}

# Farthest P+ in the n-well from an n-well tie, in microns (LU.a)
proc jabs::nwell_ring_reach {} {
    return 20.0
}

# Refuse a ring that the kit's rules cannot draw
proc jabs::nwell_ring_check {parameters} {
    # Keep the hole at least 0.39 um on each side, so that the tie diffusion
    # encloses the 0.15 um2 of Act.e. Keep the ring at least 0.32 um wide:
    # Magic grows ThickGateOx 0.27 um past each edge, and a narrower ring
    # around a hole wider than 0.86 um leaves it below the 0.86 um of TGO.f.
    return [jabs::tie_ring_check nwell_ring $parameters {width 0.39 height 0.39 ring 0.32} sg13_hv_pmos LU.a]
}

# Draw the n-well, four sides of tap diffusion with contacts and metal1, and the device
proc jabs::nwell_ring_draw {parameters} {
    jabs::tie_ring_draw nwell_ring hvnsubdiff [jabs::nwell_ring_well] $parameters
}

# Write the subcircuit, with the enclosed device's bulk on the ring net
proc jabs::nwell_ring_netlist {cell parameters} {
    return [jabs::tie_ring_netlist nwell_ring $cell $parameters]
}
