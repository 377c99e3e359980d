# Write the netlist of one primitive instance

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/primitives/lib.tcl
source $root/primitives/sweep.tcl

# Read the instance from the sweep, or from a dict file (tests)
if {[llength $argv] < 1} {
    puts stderr "netlist: usage tclsh netlist.tcl CELL ?PARAMFILE?"
    exit 1
}
set cell [lindex $argv 0]
if {[catch {
    lassign [jabs::instance_or_file $cell [lindex $argv 1]] generator parameters
    source $root/primitives/$generator.tcl
} message]} {
    puts stderr "netlist: $cell failed: $message"
    exit 1
}

# Write the subcircuit to standard output
if {[catch {puts -nonewline [jabs::${generator}_netlist $cell $parameters]} message]} {
    puts stderr "netlist: $cell failed: $message"
    exit 1
}
