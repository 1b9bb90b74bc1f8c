# Power sequence: random contents as a preset and eight reads of random
# addresses at the 2 us cycle, from a fixed seed, then a quiet stretch for
# the standby share of the same interval.

source [file join [file dirname [info script]] sequence.tcl]

# Park-Miller generator, so the sequence is the same on every host
set state 20261223
proc random16 {} {
    global state
    set state [expr {($state * 16807) % 2147483647}]
    return [expr {$state & 0xFFFF}]
}

set contents {}
for {set word 0} {$word < 16} {incr word} {
    lappend contents [random16]
}

sequence::start
sequence::preset $contents [expr {[random16] & 0x7FFF}]
sequence::idle 1000

set sequence::read_ns 2000.0
set first $sequence::now
for {set index 0} {$index < 8} {incr index} {
    set word [expr {[random16] % 16}]
    sequence::read $word [lindex $contents $word] timed
}
sequence::mark reads $first $sequence::now
sequence::park
sequence::window quiet 2000 2000

sequence::save [lindex $argv 0]
