# Standby sequence: two stored states as presets, each held with WCLK and
# RE low and DIN at 0xFFFF. State one has every word 0x0000, so every write
# gate leaks. State two is the checkerboard with the held selects
# alternating at every level, so every mux has unequal inputs.

source [file join [file dirname [info script]] sequence.tcl]

set checkerboard {}
for {set word 0} {$word < 16} {incr word} {
    lappend checkerboard [expr {$word % 2 ? 0x5555 : 0xAAAA}]
}

# level 1 mux k holds k mod 2, level 2 mux j holds j mod 2, level 3 mux i holds i mod 2
set alternating [expr {0x55 | (0x5 << 8) | (0x1 << 12)}]

sequence::start
sequence::initial_data 0xFFFF
sequence::preset [lrepeat 16 0x0000] 0x0000
sequence::window standby_first 2000 2000
sequence::preset $checkerboard $alternating
sequence::window standby_second 2000 2000

sequence::save [lindex $argv 0]
