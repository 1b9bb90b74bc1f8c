namespace eval ::cli {
    namespace export arguments number decimal read_text write_text records schedule
}

proc ::cli::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Converted with scan so that a leading zero is not taken for octal.
proc ::cli::decimal {text} {
    scan $text %f
}

# The whole text of a file, which the messages call a NOUN
proc ::cli::read_text {path noun} {
    if {![file exists $path]} {
        error "$path: no such $noun"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable $noun"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::cli::write_text {path text} {
    set channel [open $path w]
    try {
        puts $channel $text
    } finally {
        close $channel
    }
}

# The lines of a record file that hold more than a comment, each as its line
# number, its place for messages and its fields
proc ::cli::records {path noun} {
    set records {}
    set lineNumber 0
    foreach line [split [read_text $path $noun] \n] {
        incr lineNumber
        set line [string trim [regsub {#.*} $line ""]]
        if {$line ne ""} {
            lappend records [list $lineNumber "$path line $lineNumber" [regexp -all -inline {\S+} $line]]
        }
    }
    return $records
}

# The records of a schedule file, each the line number, its place for
# messages and the fields after the keyword.
proc ::cli::schedule {path keyword names} {
    set records {}
    foreach record [records $path "schedule file"] {
        lassign $record lineNumber where fields
        if {[lindex $fields 0] ne $keyword} {
            error "$where: expected a $keyword line, found \"[join $fields]\""
        }
        if {[llength $fields] != [llength $names] + 1} {
            error "$where: a $keyword takes [llength $names] fields ([join $names]), found [expr {[llength $fields] - 1}]"
        }
        lappend records [list $lineNumber $where {*}[lrange $fields 1 end]]
    }
    return $records
}

# SCHEDULE ?--wave FILE? ?--vdd VOLTS?, with the wave file and supply taken from
# $SIGNOFF_DIR and $SIGNOFF_VDD when not given.
proc ::cli::arguments {argv waveName} {
    set usage "usage: [file tail $::argv0] SCHEDULE ?--wave FILE? ?--vdd VOLTS?"
    set positional {}
    set options [dict create]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        switch -- $word {
            --wave - --vdd {
                if {$i + 1 >= [llength $argv]} {
                    error "$word needs a value\n$usage"
                }
                if {[dict exists $options $word]} {
                    error "$word given twice\n$usage"
                }
                dict set options $word [lindex $argv [incr i]]
            }
            default {
                if {[string match -* $word]} {
                    error "unknown option $word\n$usage"
                }
                lappend positional $word
            }
        }
    }
    if {[llength $positional] != 1} {
        error "expected one schedule file, got [llength $positional] arguments\n$usage"
    }

    # Wave file
    if {[dict exists $options --wave]} {
        set wave [dict get $options --wave]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set wave [file join $::env(SIGNOFF_DIR) $waveName]
    } else {
        error "no wave file: give --wave FILE or set SIGNOFF_DIR"
    }

    # Supply
    if {[dict exists $options --vdd]} {
        set vdd [dict get $options --vdd]
        set origin "--vdd"
    } elseif {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne ""} {
        set vdd $::env(SIGNOFF_VDD)
        set origin "SIGNOFF_VDD"
    } else {
        error "no supply: give --vdd VOLTS or set SIGNOFF_VDD"
    }
    if {![number $vdd] || [decimal $vdd] <= 0} {
        error "$origin: \"$vdd\" is not a positive voltage"
    }

    return [dict create schedule [lindex $positional 0] wave $wave vdd [decimal $vdd]]
}

# Prints the message of any failure on stderr and exits 1.
proc ::cli::run {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
    exit 0
}
