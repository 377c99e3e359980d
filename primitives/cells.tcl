# List the sweep cells, optionally of one generator

source [file join [file dirname [file normalize [info script]]] sweep.tcl]

# Print one cell name a line
foreach {name generator parameters} $jabs::sweep {
    if {[llength $argv] == 0 || $generator in $argv} {
        puts $name
    }
}
