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
if {[llength $argv] > 1} {
    set handle [open [lindex $argv 1]]
    set text [read $handle]
    close $handle
    set generator [lindex $text 0]
    set parameters [lindex $text 1]
} else {
    lassign [jabs::instance $cell] generator parameters
}
source $root/primitives/$generator.tcl

# Write the subcircuit to standard output
if {[catch {puts -nonewline [jabs::${generator}_netlist $cell $parameters]} message]} {
    puts stderr "netlist: $cell failed: $message"
    exit 1
}
