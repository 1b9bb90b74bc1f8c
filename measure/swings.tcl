source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval ::swings {
    namespace export select_lines read_schedule judge report
}

# TREE

# Level L has 16 >> L muxes, and mux m of level L lies on the path of word w
# when w >> L is m. Level 4 has one mux, whose line is s4.
proc ::swings::select_lines {} {
    set lines {}
    foreach level {1 2 3} {
        for {set mux 0} {$mux < (16 >> $level)} {incr mux} {
            lappend lines [list s${level}_$mux $level $mux]
        }
    }
    lappend lines [list s4 4 0]
    return $lines
}

# SCHEDULE

proc ::swings::read_schedule {path} {
    set reads {}
    set previous {}
    foreach record [cli::schedule $path read {FROM_NS TO_NS WORD}] {
        lassign $record lineNumber where from to word
        foreach {name value} [list FROM_NS $from TO_NS $to] {
            if {![cli::number $value]} {
                error "$where: $name \"$value\" is not a number"
            }
        }
        if {![regexp {^(0|[1-9][0-9]?)$} $word] || $word > 15} {
            error "$where: word \"$word\" is not 0 to 15"
        }
        set from [cli::decimal $from]
        set to [cli::decimal $to]
        if {$to <= $from} {
            error "$where: window ends at $to ns, not after its start at $from ns"
        }
        if {$previous ne "" && $from < $previous} {
            error "$where: window starts at $from ns, inside the one before, which ends at $previous ns"
        }
        set previous $to
        lappend reads [dict create line $lineNumber from $from to $to word $word]
    }
    if {[llength $reads] == 0} {
        error "$path: no reads in the schedule"
    }
    return $reads
}

# JUDGING

# Each crossing of VDD/2 inside a read's window is one swing of that select
# pair, so a pair that goes there and back counts twice.
proc ::swings::judge {table reads vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive voltage"
    }
    set half [expr {$vdd / 2.0}]
    set times [waveform::column $table time]
    set first [lindex $times 0]
    set last [lindex $times end]

    set results {}
    foreach read $reads {
        dict with read {}
        set start [expr {$from / 1e9}]
        set end [expr {$to / 1e9}]
        if {$start < $first || $end > $last} {
            error "schedule line $line: window $from to $to ns lies outside the waveform ([expr {$first * 1e9}] to [expr {$last * 1e9}] ns)"
        }

        set swung {}
        set off {}
        foreach entry [select_lines] {
            lassign $entry name level mux
            set count [llength [waveform::crossings $times [waveform::column $table $name] $half either $start $end]]
            for {set swing 0} {$swing < $count} {incr swing} {
                lappend swung $name
                if {($word >> $level) != $mux} {
                    lappend off $name
                }
            }
        }
        lappend results [dict create line $line word $word from $from swung $swung off $off]
    }
    return $results
}

# REPORT

proc ::swings::report {results} {
    set lines {}
    foreach result $results {
        lappend lines "swings = [llength [dict get $result swung]]"
        lappend lines "off_path_swings = [llength [dict get $result off]]"
    }
    return $lines
}

# COMMAND LINE

proc ::swings::main {argv} {
    set arguments [cli::arguments $argv selects.txt]
    set reads [read_schedule [dict get $arguments schedule]]
    set table [waveform::read_table [dict get $arguments wave]]
    set results [judge $table $reads [dict get $arguments vdd]]
    foreach result $results {
        dict with result {}
        puts stderr [format "read of word %d at %.1f ns: swung %s; off the path %s" $word $from \
            [expr {[llength $swung] ? [join $swung { }] : "none"}] \
            [expr {[llength $off] ? [join $off { }] : "none"}]]
    }
    puts [join [report $results] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cli::run {swings::main $::argv}
}
