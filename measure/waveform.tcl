source [file join [file dirname [file normalize [info script]]] cli.tcl]

namespace eval ::waveform {
    namespace export read_table column crossings value_at
}

# TABLE FILE

proc ::waveform::read_table {path} {
    set text [cli::read_text $path file]

    set names {}
    set rows {}
    set lineNumber 0
    set previous {}
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        # Header
        if {$names eq ""} {
            set names [regexp -all -inline {\S+} $line]
            if {[lindex $names 0] ne "time"} {
                error "$path line $lineNumber: header must start with time, found \"[lindex $names 0]\""
            }
            if {[llength $names] < 2} {
                error "$path line $lineNumber: header names no signal beside time"
            }
            set seen {}
            foreach name $names {
                if {[dict exists $seen $name]} {
                    error "$path line $lineNumber: column $name appears twice"
                }
                dict set seen $name 1
            }
            set count [llength $names]
            set headerLine $lineNumber
            continue
        }

        # Data row, screened as a whole first because tables run to 10^5 rows. The
        # character screen also keeps out hex and leading-zero octal, which Tcl would
        # otherwise read as numbers.
        if {[regexp {[^-+0-9.eE \t]|(?:^|\s)[-+]?0[0-9]} $line]
                || [catch {::tcl::mathop::+ {*}$line}]} {
            foreach field [regexp -all -inline {\S+} $line] column $names {
                if {![cli::number $field] || [regexp {^[-+]?0[0-9]} $field]} {
                    if {$column eq ""} {
                        break
                    }
                    error "$path line $lineNumber: \"$field\" is not a number (column $column)"
                }
            }
            set found [llength [regexp -all -inline {\S+} $line]]
            if {$found != $count} {
                error "$path line $lineNumber: $found values where the header on line $headerLine names $count"
            }
            error "$path line $lineNumber: garbled row"
        }
        set fields [list {*}$line]
        if {[llength $fields] != $count} {
            error "$path line $lineNumber: [llength $fields] values where the header on line $headerLine names $count"
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time < $previous} {
            error "$path line $lineNumber: time $time goes back from $previous"
        }
        set previous $time
        lappend rows $fields
    }

    if {$names eq ""} {
        error "$path: empty file"
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows after the header on line $headerLine"
    }

    set table [dict create]
    set i 0
    foreach name $names {
        dict set table $name [lsearch -all -inline -index $i -subindices -glob $rows *]
        incr i
    }
    return $table
}

# COLUMN LOOKUP

# The bench writes v(node) while schedules name the bare node, so both spellings resolve.
proc ::waveform::column {table name} {
    set candidates [list $name "v($name)"]
    if {[regexp {^[vV]\((.*)\)$} $name -> bare]} {
        lappend candidates $bare
    }
    foreach candidate $candidates {
        if {[dict exists $table $candidate]} {
            return [dict get $table $candidate]
        }
    }
    set lower [string tolower $name]
    foreach key [dict keys $table] {
        set bare [string tolower $key]
        regexp {^v\((.*)\)$} $bare -> bare
        if {$bare eq $lower || "v($bare)" eq $lower} {
            return [dict get $table $key]
        }
    }
    error "no column $name in the waveform table (it has: [join [dict keys $table] { }])"
}

# INTERPOLATION

proc ::waveform::Check {times values} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length ([llength $times] and [llength $values])"
    }
    if {[llength $times] == 0} {
        error "empty waveform"
    }
}

# Last index whose time is at or before t, or -1.
proc ::waveform::IndexAt {times t} {
    set low -1
    set high [llength $times]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc ::waveform::value_at {times values t} {
    Check $times $values
    if {![string is double -strict $t]} {
        error "value_at: time \"$t\" is not a number"
    }
    set first [lindex $times 0]
    set last [lindex $times end]

    # Rounding of a time given in other units must not push a sample at either end out.
    set slack [expr {1e-9 * ($last - $first)}]
    if {$t < $first - $slack || $t > $last + $slack} {
        error "value_at: time $t is outside the waveform ($first to $last)"
    }
    set t [expr {min(max($t, $first), $last)}]
    set i [IndexAt $times $t]
    if {$i == [llength $times] - 1} {
        return [lindex $values $i]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# CROSSINGS

# A run of points exactly at the level is a crossing only when the signal leaves on the
# other side, and it is timed at the first point of the run.
proc ::waveform::crossings {times values level {direction either} {from {}} {to {}}} {
    Check $times $values
    if {$direction ni {rise fall either}} {
        error "crossings: direction must be rise, fall or either, not \"$direction\""
    }
    foreach {name bound} [list level $level from $from to $to] {
        if {$bound ne "" && ![string is double -strict $bound]} {
            error "crossings: $name \"$bound\" is not a number"
        }
    }

    # Start of scan
    set start 0
    if {$from ne ""} {
        set start [expr {max(0, [IndexAt $times $from])}]
        while {$start > 0 && [lindex $values $start] == $level} {
            incr start -1
        }
    }

    set found {}
    set side 0
    set pending -1
    set count [llength $times]
    for {set i $start} {$i < $count} {incr i} {
        if {$to ne "" && $pending < 0 && $i > 0 && [lindex $times $i-1] > $to} {
            break
        }
        set v [lindex $values $i]
        if {$v == $level} {
            if {$side != 0 && $pending < 0} {
                set pending $i
            }
            continue
        }
        set now [expr {$v > $level ? 1 : -1}]
        if {$side != 0 && $now != $side} {
            if {$pending >= 0} {
                set t [lindex $times $pending]
            } else {
                set t0 [lindex $times $i-1]
                set v0 [lindex $values $i-1]
                set t [expr {$t0 + ($level - $v0) * ([lindex $times $i] - $t0) / ($v - $v0)}]
            }
            set wanted [expr {$direction eq "either" || ($direction eq "rise") == ($now > 0)}]
            if {$wanted && ($from eq "" || $t >= $from) && ($to eq "" || $t <= $to)} {
                lappend found $t
            }
        }
        set side $now
        set pending -1
    }
    return $found
}
