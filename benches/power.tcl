# Power sequence: random contents and 16 reads of random addresses at the
# 2 us cycle, from a fixed seed, then a quiet stretch for the standby
# share of the same interval.

source [file join [file dirname [info script]] sequence.tcl]

# Park-Miller generator, so the sequence is the same on every host
set state 20261223
proc random16 {} {
    global state
    set state [expr {($state * 16807) % 2147483647}]
    return [expr {$state & 0xFFFF}]
}

sequence::start
sequence::idle 1000

for {set word 0} {$word < 16} {incr word} {
    set contents($word) [random16]
    sequence::write $word $contents($word)
}

set sequence::read_ns 2000.0
set first $sequence::now
for {set index 0} {$index < 16} {incr index} {
    set word [expr {[random16] % 16}]
    sequence::read $word $contents($word) timed
}
sequence::mark reads $first $sequence::now
sequence::park
sequence::window quiet 4000 2000

sequence::save [lindex $argv 0]
