# Pattern sequence: the checkerboard and its inverse in all 16 words, each
# read back in a pass that includes the reads that must flip a held
# level-1 select (0 to 5 after 4, and 0 to 13 after 12).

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
    foreach word {15 4 0} {
        sequence::read $word [checkerboard $word $inverse] prep
    }
    sequence::read 5 [checkerboard 5 $inverse] flip
    for {set word 0} {$word < 16} {incr word} {
        sequence::read $word [checkerboard $word $inverse] timed
    }
    sequence::read 12 [checkerboard 12 $inverse] timed
    sequence::read 0 [checkerboard 0 $inverse] timed
    sequence::read 13 [checkerboard 13 $inverse] flip
}

sequence::start
sequence::idle 1000

foreach inverse {0 1} {
    for {set word 0} {$word < 16} {incr word} {
        sequence::write $word [checkerboard $word $inverse]
    }
    read_pass $inverse
    sequence::park
}

sequence::save [lindex $argv 0]
