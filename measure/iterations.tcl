# Prints the transient Newton iteration count that ngspice's rusage wrote
# into the run log, as the bench's cost figure.

set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]
if {![file readable $path]} {
    puts stderr "iterations: no run log at $path"
    exit 1
}
set handle [open $path]
set text [read $handle]
close $handle

if {![regexp {Transient iterations\s*=\s*(\d+)} $text -> count]} {
    puts stderr "iterations: $path has no transient iteration count"
    exit 1
}
puts "iterations = $count"
