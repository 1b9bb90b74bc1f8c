set here [file dirname [file normalize [info script]]]

# KNOWN MISSES

proc read_misses {path} {
    set misses [dict create]
    if {![file isfile $path]} {
        return $misses
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set name [lindex [regexp -inline {^\S+} $line] 0]
        dict set misses $name [string trim [string range $line [string length $name] end]]
    }
    return $misses
}

# RUN EVERY FILE

set files [lsort [glob -nocomplain -directory $here *.test.tcl]]
set scratchRoot [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lucem-tests-[pid]]
file delete -force $scratchRoot
file mkdir $scratchRoot

set results {}
foreach file $files {
    set stem [file rootname [file rootname [file tail $file]]]
    set child [interp create]
    try {
        $child eval [list set ::argv0 [info script]]

        # A stray exit in a case would end the whole run without its summary.
        $child eval {
            rename exit {}
            proc exit {args} {
                error "exit called inside a test"
            }
        }
        $child eval [list source [file join $here harness.tcl]]
        $child eval [list set ::harness::scratchRoot [file join $scratchRoot $stem]]

        # An error outside any case is a failure of the file as a whole.
        if {[catch {$child eval [list source $file]} message]} {
            lappend results [list $stem.load 0 [string map {\n \\n} $message]]
        }
        set found [$child eval {set ::harness::results}]
        if {[llength $found] == 0} {
            lappend results [list $stem.load 0 "file defines no case"]
        }
        lappend results {*}$found
    } finally {
        interp delete $child
    }
}
file delete -force $scratchRoot

if {[llength $results] == 0} {
    lappend results [list run.none 0 "no test found under $here"]
}

# SUMMARY

set misses [read_misses [file join $here misses.txt]]
set passed 0
set failed 0
set unlisted 0
set seen [dict create]
foreach result $results {
    lassign $result name ok message
    if {[dict exists $seen $name]} {
        set ok 0
        set message "case name used twice"
    }
    dict set seen $name 1
    if {$ok} {
        incr passed
        continue
    }
    incr failed
    if {[dict exists $misses $name]} {
        puts "FAILED $name (listed miss): $message"
    } else {
        puts "FAILED $name: $message"
        incr unlisted
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0 ? 1 : 0}]
