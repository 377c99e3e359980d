# Draw one primitive instance in Magic

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/primitives/lib.tcl
source $root/primitives/sweep.tcl

# Take the cell from the environment, since Magic keeps its own argv
if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "build: set CELL to a sweep instance or to a parameter file"
    exit 1
}
set cell $env(CELL)
set out [expr {[info exists env(OUT)] ? $env(OUT) : "."}]

# Read the instance from the sweep, or from a dict file (tests)
set path [expr {[info exists env(PARAMS)] ? $env(PARAMS) : ""}]
if {[catch {
    lassign [jabs::instance_or_file $cell $path] generator parameters
    source $root/primitives/$generator.tcl
} message]} {
    puts stderr "build: $cell failed: $message"
    exit 1
}

# Draw and write the GDS
if {[catch {
    load $cell -silent
    box values 0 0 0 0
    jabs::${generator}_draw $parameters
    select top cell
    puts "build: $cell from $generator, bbox [box values] um"
    gds write [file join $out $cell.gds]
} message]} {
    puts stderr $::errorInfo
    puts stderr "build: $cell failed: $message"
    exit 1
}
puts "build: wrote [file join $out $cell.gds]"
quit -noprompt
