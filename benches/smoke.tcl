# Smoke sequence: four words written over a preset that none of them
# matches, then read back. The first read opens on RE alone, with the
# address held from the last write.

source [file join [file dirname [info script]] sequence.tcl]

set values {0 0x0000 15 0xFFFF 6 0xA5A5 9 0x5A5A}

sequence::start
sequence::preset [lrepeat 16 0x3C3C] 0x0000
sequence::idle 1000

foreach {word value} $values {
    sequence::write $word $value
}

sequence::read 9 0x5A5A prep
foreach {word value} $values {
    sequence::read $word $value timed
}
sequence::park
sequence::idle 1000

sequence::save [lindex $argv 0]
