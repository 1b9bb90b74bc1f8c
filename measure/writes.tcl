source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval ::writes {
    namespace export read_schedule judge report
}

# SCHEDULE

proc ::writes::read_schedule {path} {
    set writes {}
    foreach record [cli::schedule $path write {CLOCK NODE POLARITY FROM_NS TO_NS LABEL}] {
        lassign $record lineNumber where clock node polarity from to label
        if {$polarity ni {rise fall}} {
            error "$where: polarity \"$polarity\" is not rise or fall"
        }
        foreach {name value} [list FROM_NS $from TO_NS $to] {
            if {![cli::number $value]} {
                error "$where: $name \"$value\" is not a number"
            }
        }
        set from [cli::decimal $from]
        set to [cli::decimal $to]
        if {$to <= $from} {
            error "$where: window ends at $to ns, not after its start at $from ns"
        }
        lappend writes [dict create line $lineNumber clock $clock node $node polarity $polarity \
            from $from to $to label $label]
    }
    if {[llength $writes] == 0} {
        error "$path: no writes in the schedule"
    }
    return $writes
}

# JUDGING

# Returns one dict per write, with time in ns, or an empty time and a reason when the
# node never reaches its level.
proc ::writes::judge {table writes vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive voltage"
    }
    set half [expr {$vdd / 2.0}]
    set times [waveform::column $table time]

    set results {}
    foreach write $writes {
        dict with write {}
        set start [expr {$from / 1e9}]
        set end [expr {$to / 1e9}]

        set edge [lindex [waveform::crossings $times [waveform::column $table $clock] $half rise $start $end] 0]
        if {$edge eq ""} {
            error "schedule line $line ($label): clock $clock does not rise through VDD/2 between $from and $to ns"
        }

        if {$polarity eq "rise"} {
            set level [expr {0.9 * $vdd}]
        } else {
            set level [expr {0.1 * $vdd}]
        }
        set reached [lindex [waveform::crossings $times [waveform::column $table $node] $level $polarity $edge $end] 0]
        set result [dict create line $line label $label time {} reason {}]
        if {$reached eq ""} {
            dict set result reason [format "%s does not %s through %.3f V between the clock edge at %.3f ns and %s ns" \
                $node $polarity $level [expr {$edge * 1e9}] $to]
        } else {
            dict set result time [expr {($reached - $edge) * 1e9}]
        }
        lappend results $result
    }
    return $results
}

# REPORT

proc ::writes::report {results} {
    set failed {}
    set lines {}
    set worst {}
    foreach result $results {
        if {[dict get $result time] eq ""} {
            lappend failed "write [dict get $result label] failed: [dict get $result reason]"
            continue
        }
        set time [dict get $result time]
        lappend lines [format "write_ns = %.3f" $time]
        if {$worst eq "" || $time > $worst} {
            set worst $time
        }
    }
    if {[llength $failed] > 0} {
        error [join $failed \n]
    }
    lappend lines [format "write_worst_ns = %.3f" $worst]
    return $lines
}

# COMMAND LINE

proc ::writes::main {argv} {
    set arguments [cli::arguments $argv writes.txt]
    set schedule [read_schedule [dict get $arguments schedule]]
    set table [waveform::read_table [dict get $arguments wave]]
    set results [judge $table $schedule [dict get $arguments vdd]]
    foreach result $results {
        if {[dict get $result time] ne ""} {
            puts stderr [format "write %s %.3f ns" [dict get $result label] [dict get $result time]]
        }
    }
    puts [join [report $results] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cli::run {writes::main $::argv}
}
