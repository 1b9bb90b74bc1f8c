namespace eval ::harness {
    variable results {}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable scratchRoot {}
    variable scratchCount 0
}

# CASES

proc case {name body} {
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        error "case name \"$name\" has characters other than letters, digits, dot, dash and underscore"
    }
    if {[catch {uplevel #0 [list apply [list {} $body]]} message options]} {
        lappend ::harness::results [list $name 0 [string map {\n \\n} $message]]
    } else {
        lappend ::harness::results [list $name 1 {}]
    }
}

# CHECKS

proc expect_equal {actual expected {what value}} {
    if {$actual ne $expected} {
        error "$what is \"$actual\", expected \"$expected\""
    }
}

proc expect_near {actual expected tolerance {what value}} {
    if {![string is double -strict $actual]} {
        error "$what is \"$actual\", not a number"
    }
    if {abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc expect_true {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# Runs the script in the caller and returns its error message, which must match the glob pattern.
proc expect_error {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected one matching \"$pattern\""
    }
    if {![string match -nocase $pattern $message]} {
        error "error \"[lindex [split $message \n] 0]\" does not match \"$pattern\""
    }
    return $message
}

# FILES

proc case_file {name} {
    file join $::harness::cases $name
}

proc measure_file {name} {
    file join $::harness::root measure $name
}

proc scratch {} {
    set directory [file join $::harness::scratchRoot [incr ::harness::scratchCount]]
    file mkdir $directory
    return $directory
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes a wrdata-style table from breakpoints in ns. Every signal is sampled on the union
# of all breakpoints, so linear interpolation in the reader gives the exact piecewise-linear
# shape. Values are in volts.
proc pwl_wave {path signals} {
    set times {}
    dict for {name points} $signals {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]

    set lines [list [join [concat time [lmap name [dict keys $signals] {format "v(%s)" $name}]] " "]]
    foreach t $times {
        set row [list [format %.10e [expr {$t * 1e-9}]]]
        dict for {name points} $signals {
            lappend row [format %.10e [pwl_value $points $t]]
        }
        lappend lines [join $row " "]
    }
    write_file $path "[join $lines \n]\n"
}

proc pwl_value {points t} {
    set previousTime {}
    foreach {t1 v1} $points {
        if {$t <= $t1} {
            if {$previousTime eq "" || $t1 == $previousTime} {
                return $v1
            }
            return [expr {$previousValue + ($v1 - $previousValue) * ($t - $previousTime) / ($t1 - $previousTime)}]
        }
        set previousTime $t1
        set previousValue $v1
    }
    return $previousValue
}

# SCRIPTS

# Runs a program with its output in a scratch folder. Returns a dict of code, out and err.
proc run_program {what command} {
    set directory [scratch]
    set outputFile [file join $directory stdout.txt]
    set errorFile [file join $directory stderr.txt]
    set code 0
    if {[catch {exec {*}$command > $outputFile 2> $errorFile} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            error "could not run $what: $message"
        }
    }
    return [dict create code $code out [read_text $outputFile] err [string trim [read_text $errorFile]]]
}

# Runs a measure script under this tclsh.
proc run_script {script args} {
    run_program $script [list [info nameofexecutable] [measure_file $script] {*}$args]
}

# Sets environment variables for the length of a script, restoring the old ones after it.
proc with_env {settings script} {
    set saved {}
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $script
    } finally {
        dict for {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}
