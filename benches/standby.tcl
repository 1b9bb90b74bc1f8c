# Standby sequence: two stored states, each held with WCLK and RE low.
# State one has every word 0x0000 against DIN 0xFFFF, so every write gate
# leaks. State two is the checkerboard with the held selects alternating
# at every level, so every mux has unequal inputs.

source [file join [file dirname [info script]] sequence.tcl]

proc checkerboard {word} {
    return [expr {$word % 2 ? 0x5555 : 0xAAAA}]
}

sequence::start
sequence::idle 1000

for {set word 0} {$word < 16} {incr word} {
    sequence::write $word 0x0000
}
sequence::data 0xFFFF $sequence::now
sequence::park
sequence::window standby_first 4000 2000

for {set word 0} {$word < 16} {incr word} {
    sequence::write $word [checkerboard $word]
}

# Each read sets the held select of every level on its path to its own
# address bit. The order leaves level 1 mux k at k mod 2, level 2 mux j at
# j mod 2 and level 3 mux i at i mod 2.
foreach word {3 4 11 12 7 8 0 15} {
    sequence::read $word [checkerboard $word] prep
}
sequence::park
sequence::window standby_second 4000 2000

sequence::save [lindex $argv 0]
