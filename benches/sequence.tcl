namespace eval sequence {
    variable edge_ns 20.0
    variable write_ns 2000.0
    variable read_ns 1000.0
    variable sample_margin_ns 20.0
    variable pins {}
    variable level
    variable points
    variable now 0.0
    variable reads {}
    variable marks {}
    variable quiet {}
    variable presets {}
}

proc sequence::start {} {
    variable pins
    variable level
    variable points
    variable now
    variable reads
    variable marks
    variable quiet
    variable presets

    set pins {}
    foreach name {A0 A1 A2 A3} { lappend pins $name }
    for {set bit 0} {$bit < 16} {incr bit} { lappend pins DIN$bit }
    lappend pins WE WCLK RE
    array unset level
    array unset points
    foreach pin $pins {
        set level($pin) 0
        set points($pin) [list 0 0]
    }
    set now 0.0
    set reads {}
    set marks {}
    set quiet [list 0.0]
    set presets {}
}

# Moves one pin at time t with the bench's edge; no point where it holds.
proc sequence::drive {pin value t} {
    variable level
    variable points
    variable edge_ns

    if {$level($pin) == $value} { return }
    lappend points($pin) $t $level($pin) [expr {$t + $edge_ns}] $value
    set level($pin) $value
}

proc sequence::address {word t} {
    for {set bit 0} {$bit < 4} {incr bit} {
        drive A$bit [expr {($word >> $bit) & 1}] $t
    }
}

proc sequence::data {word t} {
    for {set bit 0} {$bit < 16} {incr bit} {
        drive DIN$bit [expr {($word >> $bit) & 1}] $t
    }
}

# DIN levels from time 0, before any edge
proc sequence::initial_data {word} {
    variable level
    variable points
    variable now

    if {$now != 0} {
        error "initial data must be set at time 0"
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        set level(DIN$bit) [expr {($word >> $bit) & 1}]
        set points(DIN$bit) [list 0 $level(DIN$bit)]
    }
}

proc sequence::idle {ns} {
    variable now
    set now [expr {$now + $ns}]
    rest
}

# A cycle boundary: every pin has held since its last edge and WCLK is low,
# so the storage and select-latch voltages carry the whole state.
proc sequence::rest {} {
    variable now
    variable quiet
    variable level

    if {$level(WCLK)} {
        error "WCLK is high at [format_ns $now], which is no quiet moment"
    }
    if {[lindex $quiet end] != $now} {
        lappend quiet $now
    }
}

# Storage and select-latch state preset at a quiet moment: 16 words, and
# the 15 held selects as bits q1_0..q1_7, q2_0..q2_3, q3_0, q3_1, q4.
proc sequence::preset {words selects} {
    variable now
    variable presets

    if {[llength $words] != 16} {
        error "a preset needs 16 words, got [llength $words]"
    }
    rest
    lappend presets [list $now $words $selects]
}

# WE, A and DIN move at the cycle start with WCLK low; WCLK is high from
# 500 to 1500 ns, so setup and hold at the latch are 500 ns each.
proc sequence::write {word value} {
    variable now
    variable write_ns

    address $word $now
    data $value $now
    drive WE 1 $now
    drive RE 0 $now
    drive WCLK 1 [expr {$now + 0.25 * $write_ns}]
    drive WCLK 0 [expr {$now + 0.75 * $write_ns}]
    set now [expr {$now + $write_ns}]
    rest
}

# Holding DIN at a value during a read lets a bench set the write drivers
# against the cells, as the standby bench does.
proc sequence::read {word expected kind} {
    variable now
    variable read_ns
    variable sample_margin_ns
    variable reads

    address $word $now
    drive WE 0 $now
    drive RE 1 $now
    lappend reads [list $now [expr {$now + $read_ns - $sample_margin_ns}] $word $expected $kind]
    set now [expr {$now + $read_ns}]
    rest
}

proc sequence::park {} {
    variable now
    drive RE 0 $now
    drive WE 0 $now
}

# A named interval, measured on the macro supply by the deck
proc sequence::mark {name from to} {
    variable marks
    lappend marks $name $from $to
}

# Holds every pin for a settling time, then marks a quiet measuring window
proc sequence::window {name settle_ns duration_ns} {
    variable now
    set from [expr {$now + $settle_ns}]
    set now [expr {$from + $duration_ns}]
    mark $name $from $now
    rest
}

proc sequence::format_ns {value} {
    return [format %.1fn $value]
}

# Pin points, quiet moments, presets and marks, read by measure/segments.tcl
proc sequence::text {} {
    variable pins
    variable points
    variable quiet
    variable presets
    variable marks
    variable now

    set lines {}
    foreach pin $pins {
        set pairs {}
        foreach {t value} $points($pin) {
            lappend pairs [format %.1f $t] $value
        }
        lappend lines "pin $pin [join $pairs { }]"
    }
    foreach t $quiet {
        lappend lines [format "quiet %.1f" $t]
    }
    foreach entry $presets {
        lassign $entry t words selects
        set hex [lmap word $words {format 0x%04X $word}]
        lappend lines [format "preset %.1f %s 0x%04X" $t [join $hex { }] $selects]
    }
    foreach {name from to} $marks {
        lappend lines [format "mark %s %.1f %.1f" $name $from $to]
    }
    lappend lines [format "end %.1f" $now]
    return [join $lines \n]
}

proc sequence::schedule {} {
    variable reads

    set lines [list "# time_ns sample_ns word expected kind"]
    foreach entry $reads {
        lassign $entry t sample word expected kind
        lappend lines [format "read %.1f %.1f %d 0x%04X %s" $t $sample $word $expected $kind]
    }
    return [join $lines \n]
}

proc sequence::save {stem} {
    file mkdir [file dirname $stem]
    set out [open $stem.sequence w]
    puts $out "# Generated by benches/[file tail $::argv0] through benches/sequence.tcl"
    puts $out [text]
    close $out

    set out [open $stem.reads w]
    puts $out "# Generated by benches/[file tail $::argv0] through benches/sequence.tcl"
    puts $out [schedule]
    close $out
}
