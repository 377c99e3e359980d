# JABS layout helpers

namespace eval jabs {}

# Paint a rectangle given in microns
proc jabs::rect {layer x1 y1 x2 y2} {
    ::magic::box values ${x1}um ${y1}um ${x2}um ${y2}um
    ::magic::paint $layer
}

# Erase a layer inside a rectangle given in microns
proc jabs::clear {layer x1 y1 x2 y2} {
    ::magic::box values ${x1}um ${y1}um ${x2}um ${y2}um
    ::magic::erase $layer
}

# Label a port on metal in the edit cell
proc jabs::port {name layer x1 y1 x2 y2 {index ""}} {
    ::magic::box values ${x1}um ${y1}um ${x2}um ${y2}um
    ::magic::label $name FreeSans 0.2um 0 0 0 c $layer
    ::magic::select area label
    if {$index eq ""} {
        ::magic::port make
    } else {
        ::magic::port make $index
    }
    ::magic::select clear
}

# Merge defaults with caller parameters, refusing unknown keys
proc jabs::merge {generator defaults parameters} {
    if {[llength $parameters] % 2} {
        error "$generator: parameters must be a dict of key and value"
    }
    dict for {key value} $parameters {
        if {![dict exists $defaults $key]} {
            error "$generator: unknown parameter '$key'"
        }
    }
    return [dict merge $defaults $parameters]
}

# Require parameters without a default
proc jabs::require {generator parameters keys} {
    foreach key $keys {
        if {![dict exists $parameters $key] || [dict get $parameters $key] eq ""} {
            error "$generator: missing parameter '$key'"
        }
    }
}

# Check that a value is a number at least a minimum
proc jabs::at_least {generator key value minimum} {
    if {![string is double -strict $value]} {
        error "$generator: $key '$value' is not a number"
    }
    if {$value < $minimum} {
        error "$generator: $key $value is below the minimum $minimum"
    }
}

# Check that a value is an integer at least a minimum
proc jabs::count_at_least {generator key value minimum} {
    if {![string is integer -strict $value]} {
        error "$generator: $key '$value' is not an integer"
    }
    if {$value < $minimum} {
        error "$generator: $key $value is below the minimum $minimum"
    }
}

# Snap a length in microns to the 5 nm grid
proc jabs::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Format a length in microns for a SPICE line
proc jabs::um {value} {
    return [format "%gu" $value]
}
