# Pattern sequences: the checkerboard and its inverse in all 16 words, each
# read back in a pass that flips a held level-1 select both ways. The step
# to 0 or 1 keeps a0 in the latch of mux 2 (words 4, 5) or mux 6 (words 12,
# 13), so the read after it must flip that select. Each pass is a sequence
# of its own, so the two run side by side; the inverse pass starts from the
# checkerboard as a preset and writes its inverse over it, every bit flipping.
#
#   tclsh benches/pattern.tcl STEM checkerboard|inverse

source [file join [file dirname [info script]] sequence.tcl]

proc checkerboard {word inverse} {
    set value 0
    for {set bit 0} {$bit < 16} {incr bit} {
        if {(($word + $bit) % 2) != $inverse} {
            set value [expr {$value | (1 << $bit)}]
        }
    }
    return $value
}

proc read_pass {inverse} {
    # first read on RE alone, address held from the write of word 15
    foreach word {15 4 0} {
        sequence::read $word [checkerboard $word $inverse] prep
    }
    sequence::read 5 [checkerboard 5 $inverse] flip
    for {set word 0} {$word < 16} {incr word} {
        sequence::read $word [checkerboard $word $inverse] timed
    }
    foreach {first second flip} {12 0 13 5 1 4 13 9 12} {
        sequence::read $first [checkerboard $first $inverse] timed
        sequence::read $second [checkerboard $second $inverse] timed
        sequence::read $flip [checkerboard $flip $inverse] flip
    }
    sequence::park
}

if {[llength $argv] != 2 || [lindex $argv 1] ni {checkerboard inverse}} {
    puts stderr "usage: tclsh benches/pattern.tcl STEM checkerboard|inverse"
    exit 1
}
set inverse [expr {[lindex $argv 1] eq "inverse"}]

# the inverse pass starts from what the checkerboard pass writes
set contents {}
for {set word 0} {$word < 16} {incr word} {
    lappend contents [expr {$inverse ? [checkerboard $word 0] : 0x0000}]
}

sequence::start
sequence::preset $contents 0x0000
sequence::idle 1000

for {set word 0} {$word < 16} {incr word} {
    sequence::write $word [checkerboard $word $inverse]
}
read_pass $inverse
sequence::idle 1000

sequence::save [lindex $argv 0]
