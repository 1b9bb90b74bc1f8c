source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval ::reads {
    namespace export read_schedule judge report
    variable kinds {prep timed flip}
    variable bits 16
    variable addressPins {a0 a1 a2 a3}
}

# SCHEDULE

proc ::reads::read_schedule {path} {
    variable kinds

    set reads {}
    foreach record [cli::schedule $path read {TIME_NS SAMPLE_NS WORD EXPECTED KIND}] {
        lassign $record lineNumber where time sample word expected kind

        foreach {name value} [list TIME_NS $time SAMPLE_NS $sample] {
            if {![cli::number $value]} {
                error "$where: $name \"$value\" is not a number"
            }
        }
        set time [cli::decimal $time]
        set sample [cli::decimal $sample]
        if {$sample <= $time} {
            error "$where: sample at $sample ns is not after the read starts at $time ns"
        }
        if {![regexp {^[0-9]{1,2}$} $word] || [scan $word %d] > 15} {
            error "$where: word \"$word\" is not an address from 0 to 15"
        }
        if {![regexp {^0[xX][0-9a-fA-F]+$} $expected] || [expr {$expected + 0}] > 0xFFFF} {
            error "$where: expected word \"$expected\" is not a 16-bit hex value like 0x00FF"
        }
        if {$kind ni $kinds} {
            error "$where: kind \"$kind\" is not one of [join $kinds {, }]"
        }
        lappend reads [dict create line $lineNumber time $time sample $sample \
            word [scan $word %d] expected [expr {$expected + 0}] kind $kind]
    }
    if {[llength $reads] == 0} {
        error "$path: no reads in the schedule"
    }

    # Windows in time order
    set reads [lsort -command [list apply {{a b} {
        expr {[dict get $a time] < [dict get $b time] ? -1 : [dict get $a time] > [dict get $b time]}
    }}] $reads]
    set previous {}
    foreach read $reads {
        if {$previous ne "" && [dict get $read time] < [dict get $previous sample]} {
            error "$path: the read on line [dict get $read line] starts at [dict get $read time] ns,\
                inside the window of line [dict get $previous line] (until [dict get $previous sample] ns)"
        }
        set previous $read
    }
    return $reads
}

# JUDGING

proc ::reads::judge {table reads vdd} {
    variable bits
    variable addressPins

    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive voltage"
    }
    set half [expr {$vdd / 2.0}]
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]

    set times [waveform::column $table time]
    foreach pin $addressPins {
        set address($pin) [waveform::column $table $pin]
    }
    for {set b 0} {$b < $bits} {incr b} {
        set dout($b) [waveform::column $table dout$b]
    }

    set results {}
    set errors 0
    foreach read $reads {
        dict with read {}
        set start [expr {$time / 1e9}]
        set end [expr {$sample / 1e9}]

        # Bits at the sample
        set wrong 0
        for {set b 0} {$b < $bits} {incr b} {
            if {[catch {waveform::value_at $times $dout($b) $end} value]} {
                error "schedule line $line: dout$b at $sample ns: $value"
            }
            if {($expected >> $b) & 1} {
                set right [expr {$value > $high}]
            } else {
                set right [expr {$value < $low}]
            }
            if {!$right} {
                incr wrong
            }
        }
        incr errors $wrong

        set result [dict create line $line word $word kind $kind errors $wrong access {}]
        if {$kind eq "prep"} {
            lappend results $result
            continue
        }

        # Address edge
        set edge {}
        foreach pin $addressPins {
            set first [lindex [waveform::crossings $times $address($pin) $half either $start $end] 0]
            if {$first ne "" && ($edge eq "" || $first < $edge)} {
                set edge $first
            }
        }
        if {$edge eq ""} {
            error "schedule line $line: no address pin (a0 to a3) crosses VDD/2 between $time and $sample ns,\
                so the bench drives no edge for this read"
        }

        # Last DOUT crossing
        set latest {}
        for {set b 0} {$b < $bits} {incr b} {
            set last [lindex [waveform::crossings $times $dout($b) $half either $edge $end] end]
            if {$last ne "" && ($latest eq "" || $last > $latest)} {
                set latest $last
            }
        }
        if {$latest ne ""} {
            dict set result access [expr {($latest - $edge) * 1e9}]
        }
        lappend results $result
    }

    # Worst figures
    set access {}
    set flipAccess {}
    set timed 0
    set flips 0
    foreach result $results {
        set kind [dict get $result kind]
        if {$kind eq "flip"} {
            incr flips
        }
        set figure [dict get $result access]
        if {$figure eq ""} {
            continue
        }
        incr timed
        if {$access eq "" || $figure > $access} {
            set access $figure
        }
        if {$kind eq "flip" && ($flipAccess eq "" || $figure > $flipAccess)} {
            set flipAccess $figure
        }
    }
    return [dict create errors $errors access $access flip_access $flipAccess timed $timed flips $flips reads $results]
}

# REPORT

proc ::reads::log_lines {result} {
    set lines {}
    foreach read [dict get $result reads] {
        set word [dict get $read word]
        set wrong [dict get $read errors]
        if {[dict get $read kind] eq "prep"} {
            lappend lines "word $word prep errors $wrong"
        } elseif {[dict get $read access] eq ""} {
            lappend lines "word $word untimed errors $wrong"
        } else {
            lappend lines [format "word %d access %.3f ns errors %d" $word [dict get $read access] $wrong]
        }
    }
    return $lines
}

# A missing figure fails here rather than reading as a zero.
proc ::reads::report {result} {
    if {[dict get $result access] eq ""} {
        error "no timed read gave an access time: no DOUT crossed after any address edge"
    }
    if {[dict get $result flips] > 0 && [dict get $result flip_access] eq ""} {
        error "none of the [dict get $result flips] flip reads gave an access time"
    }
    set lines [list "errors = [dict get $result errors]" [format "access_ns = %.3f" [dict get $result access]]]
    if {[dict get $result flips] > 0} {
        lappend lines [format "flip_access_ns = %.3f" [dict get $result flip_access]]
    }
    lappend lines "timed_reads = [dict get $result timed]"
    return $lines
}

# COMMAND LINE

proc ::reads::main {argv} {
    set arguments [cli::arguments $argv reads.txt]
    set schedule [read_schedule [dict get $arguments schedule]]
    set table [waveform::read_table [dict get $arguments wave]]
    set result [judge $table $schedule [dict get $arguments vdd]]
    foreach line [log_lines $result] {
        puts stderr $line
    }
    puts [join [report $result] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cli::run {reads::main $::argv}
}
