# Smoke sequence: a distinct value in every word, so a wrong word gate
# shows, then every word read after an address neighbour (Gray order).

source [file join [file dirname [info script]] sequence.tcl]

proc value_of {word} {
    switch -- $word {
        6 { return 0xA5A5 }
        9 { return 0x5A5A }
        default { return [expr {$word * 0x1111}] }
    }
}

sequence::start
sequence::idle 1000

for {set word 0} {$word < 16} {incr word} {
    sequence::write $word [value_of $word]
}

sequence::read 15 [value_of 15] prep
foreach word {0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8} {
    sequence::read $word [value_of $word] timed
}
sequence::park

sequence::save [lindex $argv 0]
