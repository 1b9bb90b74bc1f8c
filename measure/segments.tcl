source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval ::segments {
    namespace export read_sequence pwl_lines step_lines state_nodes preset_state \
        write_state read_state hold_lines classify_log state_at chain clip merge window_average integral \
        read_figures combine_figures name_storage storage_node
    variable edge_ns 20.0
    variable storage .
}

# SEQUENCE FILE

proc ::segments::Number {where name text} {
    if {![cli::number $text]} {
        error "$where: $name \"$text\" is not a number"
    }
    return [cli::decimal $text]
}

proc ::segments::read_sequence {path} {
    set pins [dict create]
    set quiet {}
    set presets [dict create]
    set marks {}
    set end {}
    foreach record [cli::records $path "sequence file"] {
        lassign $record lineNumber where fields
        set rest [lrange $fields 1 end]
        switch -- [lindex $fields 0] {
            pin {
                set points [lrange $rest 1 end]
                if {[llength $rest] < 3 || [llength $points] % 2} {
                    error "$where: a pin takes a name and time-level pairs"
                }
                set previous {}
                set checked {}
                foreach {t level} $points {
                    set t [Number $where time $t]
                    if {$level ni {0 1}} {
                        error "$where: level \"$level\" is not 0 or 1"
                    }
                    if {$previous ne "" && $t < $previous} {
                        error "$where: time $t goes back from $previous"
                    }
                    set previous $t
                    lappend checked $t $level
                }
                dict set pins [lindex $rest 0] $checked
            }
            quiet {
                if {[llength $rest] != 1} {
                    error "$where: a quiet line takes one time"
                }
                lappend quiet [Number $where time [lindex $rest 0]]
            }
            preset {
                if {[llength $rest] != 18} {
                    error "$where: a preset takes a time, 16 words and the selects"
                }
                set values {}
                foreach word [lrange $rest 1 end] {
                    if {![regexp {^0[xX][0-9a-fA-F]{1,4}$} $word]} {
                        error "$where: \"$word\" is not a 16-bit hex value"
                    }
                    lappend values [expr {$word + 0}]
                }
                if {[lindex $values end] > 0x7FFF} {
                    error "$where: selects [lindex $rest end] have more than 15 bits"
                }
                dict set presets [Number $where time [lindex $rest 0]] \
                    [dict create words [lrange $values 0 15] selects [lindex $values end]]
            }
            mark {
                if {[llength $rest] != 3} {
                    error "$where: a mark takes a name, a start and an end"
                }
                lappend marks [lindex $rest 0] [Number $where start [lindex $rest 1]] [Number $where end [lindex $rest 2]]
            }
            end {
                if {[llength $rest] != 1} {
                    error "$where: an end line takes one time"
                }
                set end [Number $where end [lindex $rest 0]]
            }
            default {
                error "$where: unknown record \"[lindex $fields 0]\""
            }
        }
    }

    # Consistency
    if {[dict size $pins] == 0} {
        error "$path: no pins"
    }
    if {$end eq ""} {
        error "$path: no end line"
    }
    set quiet [lsort -real -unique $quiet]
    if {[lindex $quiet 0] != 0 || [lindex $quiet end] != $end} {
        error "$path: quiet moments must run from 0 to the end at $end ns"
    }
    if {![dict exists $presets 0.0]} {
        error "$path: no preset at time 0, so the first segment has no defined state"
    }
    dict for {t preset} $presets {
        if {$t ni $quiet} {
            error "$path: the preset at $t ns is not at a quiet moment"
        }
    }
    variable edge_ns
    dict for {pin points} $pins {
        foreach {t level} [lrange $points 2 end] {
            foreach moment $quiet {
                if {$moment > $t - $edge_ns && $moment < $t} {
                    error "$path: pin $pin moves across the quiet moment at $moment ns"
                }
            }
        }
    }
    return [dict create pins $pins quiet $quiet presets $presets marks $marks end $end]
}

# PIN SOURCES

proc ::segments::LevelAt {points t} {
    set level [lindex $points 1]
    foreach {time value} $points {
        if {$time > $t} {
            break
        }
        set level $value
    }
    return $level
}

# PWL sources for the span from start to stop (ns), shifted to start at 0, each
# behind the bench's two kit inverters.
proc ::segments::pwl_lines {sequence start stop} {
    set lines {}
    dict for {pin points} [dict get $sequence pins] {
        set name [string tolower $pin]
        set pairs [list "0 [Rail [LevelAt $points $start]]"]
        foreach {t level} $points {
            if {$t > $start && $t <= $stop} {
                lappend pairs "[format %.1fn [expr {$t - $start}]] [Rail $level]"
            }
        }
        lappend lines "vsource_$name source_$name 0 pwl([join $pairs { }])"
        lappend lines "xdrive1_$name drive_$name source_$name vdrive 0 sg13g2_inv_1"
        lappend lines "xdrive2_$name $name drive_$name vdrive 0 sg13g2_inv_2"
    }
    return $lines
}

proc ::segments::Rail {level} {
    return [expr {$level ? "{vdd}" : 0}]
}

# Breakpoints at a spacing for each pin (a dict of pin name to spacing in
# ns, with "other" for the rest) from the start of each of its edges until a
# window after its end, and at every quiet moment, from a source that drives
# nothing. They bound the step where the memory moves and leave idle
# stretches at the print step. One grid runs from each edge's start, because
# grids from both ends of a ramp interleave where the ramp is no whole number
# of spacings, and cost a few steps for every breakpoint.
# A spacing or window is one number of ns, or a dict of ns by pin with an
# "other" entry for the pins it does not name.
proc ::segments::PinValue {table pin} {
    if {[llength $table] == 1} {
        return $table
    }
    if {[dict exists $table $pin]} {
        return [dict get $table $pin]
    }
    return [dict get $table other]
}

proc ::segments::step_lines {sequence start stop spacing window} {
    set breaks {}
    dict for {pin points} [dict get $sequence pins] {
        set step [PinValue $spacing $pin]
        set reach [PinValue $window $pin]
        foreach {from previous} [lrange $points 0 end-2] {to level} [lrange $points 2 end] {
            if {$level == $previous || $to < $start || $from >= $stop} {
                continue
            }
            set last [expr {min($to + $reach, $stop) - $start}]
            for {set t [expr {$from - $start}]} {$t <= $last} {set t [expr {$t + $step}]} {
                lappend breaks [format %.1f $t]
            }
        }
    }
    foreach moment [dict get $sequence quiet] {
        if {$moment > $start && $moment < $stop} {
            lappend breaks [format %.1f [expr {$moment - $start}]]
        }
    }
    set pairs {}
    set value 0
    foreach t [lsort -real -unique $breaks] {
        if {$t <= 0 || $t >= $stop - $start} {
            continue
        }
        lappend pairs "${t}n $value"
        set value [expr {1 - $value}]
    }
    if {[llength $pairs] == 0} {
        return {}
    }
    return [list "vsteps steps 0 pwl(0 0 [join $pairs { }])" "rsteps steps 0 1g"]
}

# STATE

# The extracted column is flat, so its storage nodes are xbit0_s to xbit15_s.
proc ::segments::name_storage {netlist} {
    variable storage
    set storage [expr {[regexp {\mxbit0_s\M} $netlist] ? "_" : "."}]
}

proc ::segments::storage_node {column word} {
    variable storage
    return $column.xbit$word${storage}s
}

proc ::segments::state_nodes {} {
    set nodes {}
    for {set bit 0} {$bit < 16} {incr bit} {
        for {set word 0} {$word < 16} {incr word} {
            lappend nodes [storage_node xdut.xcolumn$bit $word]
        }
    }
    foreach {level count} {1 8 2 4 3 2} {
        for {set mux 0} {$mux < $count} {incr mux} {
            lappend nodes xdut.xselect.q${level}_$mux
        }
    }
    lappend nodes xdut.xselect.q4
    return $nodes
}

# Storage node s of bit b in word w is bit b of the word; select latch q holds its address bit.
proc ::segments::preset_state {preset vdd} {
    set state [dict create]
    set words [dict get $preset words]
    for {set bit 0} {$bit < 16} {incr bit} {
        for {set word 0} {$word < 16} {incr word} {
            dict set state [storage_node xdut.xcolumn$bit $word] [expr {(([lindex $words $word] >> $bit) & 1) * $vdd}]
        }
    }
    set index 0
    foreach node [lrange [state_nodes] 256 end] {
        dict set state $node [expr {(([dict get $preset selects] >> $index) & 1) * $vdd}]
        incr index
    }
    return $state
}

proc ::segments::write_state {path state} {
    set lines {}
    foreach node [state_nodes] {
        lappend lines "$node [format %.9e [dict get $state $node]]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::segments::read_state {path vdd} {
    set state [dict create]
    set lineNumber 0
    foreach line [split [cli::read_text $path "state file"] \n] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![cli::number [lindex $fields 1]]} {
            error "$path line $lineNumber: expected a node and a voltage, found \"[string trim $line]\""
        }
        lassign $fields node value
        if {[dict exists $state $node]} {
            error "$path line $lineNumber: node $node appears twice"
        }
        if {$value < -0.1 * $vdd || $value > 1.1 * $vdd} {
            error "$path line $lineNumber: node $node at $value V is outside the supply"
        }
        dict set state $node [scan $value %f]
    }
    foreach node [state_nodes] {
        if {![dict exists $state $node]} {
            error "$path: no voltage for node $node"
        }
    }
    if {[dict size $state] != [llength [state_nodes]]} {
        error "$path: [expr {[dict size $state] - [llength [state_nodes]]}] nodes that are not storage or select-latch nodes"
    }
    return $state
}

# Hold sources: each state node is tied to its voltage by 1 S at the
# operating point (time 0) and let go at the first step. .ic does the same,
# but ngspice then scans every node of the matrix for each .ic node at each
# operating-point iteration, about 0.2 s an iteration on the whole memory
# (doc/failures.rst).
proc ::segments::hold_lines {state} {
    set lines {}
    set index 0
    foreach node [state_nodes] {
        set value [format %.6g [dict get $state $node]]
        lappend lines "bhold$index $node 0 i=(time <= 0) ? (v($node) - $value) : 0"
        incr index
    }
    return $lines
}

# Voltages of every state node at local time t of a linearized table
proc ::segments::state_at {table t} {
    set times [dict get $table time]
    set state [dict create]
    foreach node [state_nodes] {
        dict set state $node [waveform::value_at $times [waveform::column $table $node] $t]
    }
    return $state
}

# ATTEMPT LOGS

# completed, or stopped for the step failure that the kit's junction model
# causes. Any other ngspice error fails the attempt.
proc ::segments::classify_log {text} {
    set stopped [regexp -nocase {timestep too small} $text]

    # A singular matrix in the operating point is let through only where gmin
    # or source stepping then found it. At fs, 0.70 V, 70 C the first matrix
    # of a run from its stored state (then set by .ic) was singular at a PSP
    # noise node.
    set lines [split $text \n]
    set transient [lsearch -regexp -nocase $lines {Initial Transient Solution}]
    if {$transient < 0} {
        set transient [llength $lines]
    }
    set solved [expr {[lsearch -regexp -nocase [lrange $lines 0 $transient-1] {(gmin|source) stepping completed}] >= 0}]

    set index 0
    foreach line $lines {
        set inOperatingPoint [expr {[incr index] <= $transient}]
        if {![regexp -nocase {error|fatal|non-existent|aborted|singular|undefined|unknown|not found|cannot|can't} $line]} {
            continue
        }
        if {$inOperatingPoint && $solved && [regexp -nocase {^\s*Warning: singular matrix} $line]} {
            continue
        }
        if {$stopped && [regexp -nocase {timestep too small|run simulation\(s\) aborted|incomplete or empty netlist|no simulations run} $line]} {
            continue
        }
        error "ngspice reported \"[string trim $line]\""
    }
    return [expr {$stopped ? "stopped" : "completed"}]
}

# CHAIN

# Runs the sequence's cycles as attempts. The first setting runs on to the next
# preset or the end; where it stops, the cycle that stopped is run alone with
# each further setting in turn, and the first setting takes over again after
# it. attempt is a command prefix called with a dict of start, stop (ns),
# state and setting index; it returns a dict of status (completed or
# stopped), reached (ns, the last time its data covers), iterations, and a
# state command prefix that gives the state at a time.
proc ::segments::chain {sequence settings vdd attempt} {
    set quiet [dict get $sequence quiet]
    set presets [dict get $sequence presets]
    set last [expr {[llength $quiet] - 1}]
    set position 0
    set level 0
    set floor 0
    set retried 0
    set state [preset_state [dict get $presets 0.0] $vdd]
    set accepted {}
    set cycles [lrepeat [llength $settings] 0]
    set stopped 0
    set iterations 0

    while {$position < $last} {
        if {$level == $floor} {
            set target $last
            foreach moment [lrange $quiet [expr {$position + 1}] end] {
                if {[dict exists $presets $moment]} {
                    set target [lsearch -real -exact $quiet $moment]
                    break
                }
            }
        } else {
            set target [expr {$position + 1}]
        }
        set start [lindex $quiet $position]
        set stop [lindex $quiet $target]
        set result [{*}$attempt [dict create start $start stop $stop state $state setting $level]]
        incr iterations [dict get $result iterations]

        # Last quiet moment the attempt's data covers
        if {[dict get $result status] eq "completed"} {
            set reached $target
        } else {
            incr stopped
            set reached $position
            for {set index [expr {$position + 1}]} {$index < $target} {incr index} {
                if {[lindex $quiet $index] < [dict get $result reached]} {
                    set reached $index
                }
            }
        }

        set progress [expr {$reached > $position}]
        if {$progress} {
            set end [lindex $quiet $reached]
            lappend accepted [dict create start $start stop $end result $result]
            lset cycles $level [expr {[lindex $cycles $level] + $reached - $position}]
            if {[dict exists $presets $end]} {
                set state [preset_state [dict get $presets $end] $vdd]
            } else {
                set state [{*}[dict get $result state] [expr {$end - $start}]]
            }
            set position $reached
        }
        # From the second retried cycle on, the rest of the run starts on the
        # setting that ran the last one through: a run that stops at two
        # cycles stops again, and each stop costs two ngspice starts.
        if {[dict get $result status] eq "completed"} {
            if {$level > $floor} {
                incr retried
                if {$retried >= 2} {
                    set floor $level
                }
            }
            set level $floor
        } elseif {$progress} {
            set level [expr {$floor + 1}]
        } else {
            incr level
        }
        if {$level >= [llength $settings]} {
            error "the cycle from $start ns to [lindex $quiet [expr {$position + 1}]] ns stopped on every one of the [llength $settings] settings"
        }
    }
    return [dict create accepted $accepted cycles $cycles stopped $stopped iterations $iterations]
}

# WAVEFORMS

# Rows of a table in local time whose global time lies from start to stop
proc ::segments::clip {table offset start stop} {
    set times [dict get $table time]
    set first [lsearch -real -sorted -bisect $times [expr {$start - $offset - 1e-15}]]
    incr first
    set last [lsearch -real -sorted -bisect $times [expr {$stop - $offset + 1e-15}]]
    set clipped [dict create]
    dict for {name values} $table {
        set values [lrange $values $first $last]
        if {$name eq "time"} {
            set values [lmap t $values {expr {$t + $offset}}]
        }
        dict set clipped $name $values
    }
    return $clipped
}

# Tables in time order joined into one; a point shared by two is kept once.
proc ::segments::merge {tables} {
    set merged [dict create]
    foreach table $tables {
        if {[dict size $merged] == 0} {
            set merged $table
            continue
        }
        if {[lsort [dict keys $table]] ne [lsort [dict keys $merged]]} {
            error "tables with different columns can't be joined"
        }
        set times [dict get $table time]
        set skip [expr {[llength $times] > 0 && [lindex $times 0] <= [lindex [dict get $merged time] end]}]
        dict for {name values} $table {
            dict lappend merged $name {*}[lrange $values $skip end]
        }
    }
    return $merged
}

# Trapezoidal integral of a column from t1 to t2 (s)
proc ::segments::integral {table name t1 t2} {
    set times [dict get $table time]
    set values [waveform::column $table $name]
    # Rounding of a bound given in other units must not push it out.
    set slack [expr {1e-9 * ([lindex $times end] - [lindex $times 0])}]
    if {$t1 < [lindex $times 0] - $slack || $t2 > [lindex $times end] + $slack || $t2 <= $t1} {
        error "no $name data over the whole interval $t1 to $t2 s"
    }
    set t1 [expr {max($t1, [lindex $times 0])}]
    set t2 [expr {min($t2, [lindex $times end])}]
    set sum 0.0
    set previousTime $t1
    set previousValue [waveform::value_at $times $values $t1]
    set index [expr {[lsearch -real -sorted -bisect $times $t1] + 1}]
    foreach t [lrange $times $index end] value [lrange $values $index end] {
        if {$t eq "" || $t >= $t2} {
            break
        }
        set sum [expr {$sum + 0.5 * ($value + $previousValue) * ($t - $previousTime)}]
        set previousTime $t
        set previousValue $value
    }
    set value [waveform::value_at $times $values $t2]
    return [expr {$sum + 0.5 * ($value + $previousValue) * ($t2 - $previousTime)}]
}

proc ::segments::window_average {table name t1 t2} {
    return [expr {[integral $table $name $t1 $t2] / ($t2 - $t1)}]
}

# FIGURES OF PASSES

# name = value lines of one pass, as a list of name value pairs in order
proc ::segments::read_figures {path} {
    set text [cli::read_text $path "figures file"]
    set figures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "$path: \"$line\" is not a figure line"
        }
        lappend figures $name [Number $path $name $value]
    }
    if {[llength $figures] == 0} {
        error "$path holds no figures"
    }
    return $figures
}

# Figures of passes run side by side, as one bench's: counts add up, a time
# is the worst of the passes, and the flip reads are numbered on through the
# passes in their order. The cost figures come last, as in one pass. A
# figure of no known kind is an error.
proc ::segments::combine_figures {passes} {
    set results [dict create]
    set costs [dict create]
    set flips 0
    foreach figures $passes {
        set numbered 0
        foreach {name value} $figures {
            if {[regexp {^flip(\d+)_access_ns$} $name -> index]} {
                set numbered [expr {max($numbered, $index)}]
                dict set results [format flip%d_access_ns [expr {$flips + $index}]] $value
            } elseif {[regexp {^(errors|timed_reads)$} $name]} {
                dict set results $name [expr {([dict exists $results $name] ? [dict get $results $name] : 0) + $value}]
            } elseif {[regexp {^(cycles_\w+|stopped_attempts|attempts|iterations)$} $name]} {
                dict set costs $name [expr {([dict exists $costs $name] ? [dict get $costs $name] : 0) + $value}]
            } elseif {$name in {access_ns flip_access_ns}} {
                dict set results $name [expr {[dict exists $results $name] ? max([dict get $results $name], $value) : $value}]
            } else {
                error "no rule joins the figure $name of two passes"
            }
        }
        incr flips $numbered
    }
    return [dict merge $results $costs]
}
