set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure segments.tcl]
source [file join $root measure reads.tcl]
source [file join $root measure ngspice.tcl]

proc fail {message} {
    puts stderr "wholememory: $message"
    exit 1
}

proc Copy {path channel} {
    if {[file readable $path]} {
        puts -nonewline $channel [cli::read_text $path output]
    }
}

# The pattern's two passes, each a command of its own in a folder of its
# own, at once; their ngspice output is copied to this one's, and their
# figures are joined.
proc RunPasses {} {
    global env root passes
    set folder $env(SIGNOFF_DIR)
    set script [file join $root benches wholememory.tcl]
    set channels {}
    foreach pass $passes {
        set directory [file join $folder $pass]
        file mkdir $directory
        set env(SIGNOFF_DIR) $directory
        lappend channels $pass [open |[list tclsh $script pattern_$pass [file join $directory figures.txt] \
            > [file join $directory out.txt] 2> [file join $directory err.txt]] w]
    }
    set env(SIGNOFF_DIR) $folder
    set failed {}
    dict for {pass channel} $channels {
        if {[catch {close $channel}]} {
            lappend failed $pass
        }
    }
    set figures {}
    foreach pass $passes {
        set directory [file join $folder $pass]
        Copy [file join $directory out.txt] stdout
        Copy [file join $directory err.txt] stderr
        if {$pass ni $failed} {
            if {[catch {segments::read_figures [file join $directory figures.txt]} read]} {
                fail $read
            }
            lappend figures $read
            foreach {name value} $read {
                if {$name in {errors access_ns iterations}} {
                    puts "${pass}_$name = [Plain $value]"
                }
            }
        }
    }
    if {[llength $failed] > 0} {
        fail "the pattern's [join $failed { and }] pass failed"
    }
    if {[catch {segments::combine_figures $figures} combined]} {
        fail $combined
    }
    dict for {name value} $combined {
        puts "$name = [Plain $value]"
    }
}

# A whole number without its decimal point
proc Plain {value} {
    if {$value == entier($value)} {
        return [expr {entier($value)}]
    }
    return $value
}

# Step settings. Each sets the solver, chgtol, trtol and the integration
# method over the configuration's own.
# trtol stays at 1: at the default of 7 a long step at a write edge at fast
# was accepted with every held cell of a column flipped (doc/failures.rst).
# Trapezoidal integration takes 9 to 21% fewer iterations than gear on the
# same grid, but at sf it stopped at four write cycles of the inverse pass,
# so sf starts on gear (doc/failures.rst).
# A setting with spacing has breakpoints at that spacing after each pin edge
# (WCLK may have its own), for the corner's window or for a window in ns; a
# setting with step has a maximum step over the whole run.
set settings {
    {name trap5 options "klu chgtol=1e-14 trtol=1 method=trap" spacing {other 5} window corner}
    {name trapclock3 options "klu chgtol=1e-14 trtol=1 method=trap" spacing {WCLK 3 other 5} window corner}
    {name edge5 options "klu chgtol=1e-14 trtol=1 method=gear" spacing {other 5} window corner}
    {name clock3 options "klu chgtol=1e-14 trtol=1 method=gear" spacing {WCLK 3 other 5} window corner}
    {name edge3 options "klu chgtol=1e-14 trtol=1 method=gear" spacing {other 3} window 100}
    {name sparse5 options "sparse chgtol=1e-14 trtol=1 method=gear" spacing {other 5} window 100}
    {name klu2 options "klu chgtol=1e-14 trtol=1 method=gear" step 2}
    {name tight options "klu chgtol=1e-16 trtol=1 method=gear" spacing {other 5} window 100}
    {name step1 options "klu chgtol=1e-14 trtol=1 method=gear" step 1}
    {name step05 options "klu chgtol=1e-14 trtol=1 method=gear" step 0.5}
}

# WINDOW AND ORDER AT EACH CORNER
# The window (ns after each edge's start and end) covers the edges where a
# run stopped on a shorter one; the first setting is the cheapest that ran
# the pattern's writes through. Counts in doc/failures.rst.
set corners {
    tt   {window {WCLK 40 other 10} order {trap5 edge5 clock3 edge3 sparse5 klu2 tight step1 step05 trapclock3}}
    slow {window {WCLK 160 other 20} order {trap5 edge5 clock3 edge3 sparse5 klu2 tight step1 step05 trapclock3}}
    fast {window 10 order {trapclock3 clock3 edge3 edge5 sparse5 klu2 tight step1 step05 trap5}}
    sf   {window {WCLK 80 other 10} order {clock3 edge3 edge5 sparse5 klu2 tight step1 step05 trapclock3 trap5}}
    fs   {window {WCLK 60 other 20} order {trap5 edge5 clock3 edge3 sparse5 klu2 tight step1 step05 trapclock3}}
}

# Idle stretches run at the print step, which is also the longest step. The
# access and energy figures come from the steps near edges, and the state
# at quiet moments from a table linearized at this step.
set print_ns 250
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
if {![dict exists $corners $corner]} {
    fail "no step window and order for corner \"$corner\""
}
set order [dict get $corners $corner order]
set names [lmap setting $settings {dict get $setting name}]
if {[lsort $order] ne [lsort $names]} {
    fail "the order at $corner must name each of $names once"
}
set cornerWindow [dict get $corners $corner window]
set settings [lmap name $order {
    set setting [lsearch -inline -index 1 $settings $name]
    if {[dict exists $setting window] && [dict get $setting window] eq "corner"} {
        dict set setting window $cornerWindow
    }
    set setting
}]

# ARGUMENTS
# A pass of the pattern may write its figures to a file of their own, for
# the pattern command that runs both passes side by side.
set benches {smoke pattern power standby pattern_checkerboard pattern_inverse}
if {[llength $argv] ni {1 2} || [lindex $argv 0] ni $benches} {
    fail "usage: tclsh benches/wholememory.tcl smoke|pattern|power|standby|pattern_checkerboard|pattern_inverse \[FIGURES\]"
}
set bench [lindex $argv 0]
set figureFile [lindex $argv 1]
set passes {checkerboard inverse}

# ENVIRONMENT
if {[catch {ngspice::environment} vdd]} {
    fail $vdd
}
if {$bench eq "pattern"} {
    RunPasses
    exit 0
}
set stem [file join $root build benches $bench]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stem.sequence $stem.reads [file join $root benches macro.sp]] {
    if {![file readable $path]} {
        fail "can't read $path"
    }
}
if {[catch {segments::read_sequence $stem.sequence} sequence]} {
    fail $sequence
}
set schedule {}
if {$bench ne "standby" && [catch {reads::read_schedule $stem.reads} schedule]} {
    fail $schedule
}

# NGSPICE START-UP
set folder $env(SIGNOFF_DIR)
if {[catch {ngspice::enter $folder $env(PDK_ROOT)} message]} {
    fail $message
}

# MACRO IN ITS BENCH
set macro [string map [list {$ROOT} $root] [cli::read_text [file join $root benches macro.sp] deck]]

set waveVectors {v(a0) v(a1) v(a2) v(a3) v(re) i(vdd)}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend waveVectors v(dout$bit)
}
segments::name_storage [cli::read_text $env(SIGNOFF_NETLIST) netlist]
set stateVectors [lmap node [segments::state_nodes] {format v(%s) $node}]

# FIGURE OUTPUT
set figureLines {}
proc figure {line} {
    lappend ::figureLines $line
}

# ATTEMPTS
set attemptCount 0

proc attempt {request} {
    global settings sequence macro waveVectors stateVectors vdd env attemptCount

    set start [dict get $request start]
    set stop [dict get $request stop]
    set setting [lindex $settings [dict get $request setting]]
    set directory [format attempt_%03d [incr attemptCount]]
    file mkdir $directory

    set maximum ""
    set stepLines {}
    if {[dict exists $setting step]} {
        set maximum " 0 [dict get $setting step]n"
    } else {
        set stepLines [segments::step_lines $sequence $start $stop [dict get $setting spacing] [dict get $setting window]]
    }
    # On the smoke at tt the direct operating point from the stored state
    # (then set by .ic) failed after about 100 iterations before dynamic gmin
    # stepping found it, so noopiter goes straight to stepping.
    set lines [list \
        "* LUCEM whole memory from $start to $stop ns, setting [dict get $setting name]" \
        ".include [file normalize $env(SIGNOFF_HEADER)]" \
        ".include [file normalize $env(SIGNOFF_NETLIST)]" \
        ".option [dict get $setting options] noopiter" \
        $macro \
        "* PINS" {*}[segments::pwl_lines $sequence $start $stop] \
        "" "* STEP BOUND" {*}$stepLines \
        "" "* STATE" {*}[segments::hold_lines [dict get $request state]] \
        "" ".tran ${::print_ns}n [format %.1f [expr {$stop - $start}]]n$maximum" \
        ".control" \
        "save [join $waveVectors] [join $stateVectors]" \
        "run" \
        "rusage traniter" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata wave.txt [join $waveVectors]" \
        "linearize [join $stateVectors]" \
        "wrdata state.txt [join $stateVectors]" \
        ".endc" \
        ".end"]
    set where "attempt $directory ($start to $stop ns, [dict get $setting name])"
    file copy -force .spiceinit [file join $directory .spiceinit]

    lassign [Run $directory $lines $where] failed message text

    if {[catch {segments::classify_log $text} status]} {
        fail "$status at $where"
    }
    if {$failed && $status eq "completed"} {
        fail "ngspice failed at $where: $message"
    }
    if {![regexp -line {^Transient iterations\s*=\s*(\d+)} $text -> iterations]} {
        fail "no transient iteration count at $where"
    }

    # A stopped attempt keeps its data up to its last accepted point.
    set limit [expr {$status eq "completed" ? {} : 1.0}]
    set wave [ReadTable [file join $directory wave.txt] $where $limit]
    set reached [expr {$start + 1e9 * [lindex [dict get $wave time] end]}]
    if {$status eq "completed" && $reached < $stop - 1e-3} {
        fail "the data of $where ends at $reached ns with no stop reported"
    }
    if {$status eq "completed"} {
        puts $text
    } else {
        puts stderr "wholememory: $where stopped at [format %.1f $reached] ns"
    }
    set stateTable [ReadTable [file join $directory state.txt] $where [expr {($reached - $start) * 1e-9}]]
    return [dict create status $status reached $reached iterations $iterations \
        wave $wave state [list StateAt $stateTable $directory]]
}

# ngspice on the lines of a deck in the attempt's folder: its exit, message
# and log
proc Run {directory lines where} {
    cli::write_text [file join $directory segment.sp] [join $lines \n]
    cd $directory
    set failed [catch {exec -ignorestderr -- ngspice -b segment.sp -o run.log < /dev/null > ngspice.out 2>@1} message]
    cd ..
    if {[catch {cli::read_text [file join $directory run.log] log} text]} {
        fail "ngspice left no log at $where: $message"
    }
    return [list $failed $message $text]
}

# Rows after the last accepted time (s) are cut before reading, because a
# linearized table runs on past a stop with values that mean nothing.
proc ReadTable {path where {until {}}} {
    if {![file readable $path]} {
        fail "no [file tail $path] from $where"
    }
    if {$until ne ""} {
        set lines [split [cli::read_text $path table] \n]
        set kept [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            set t [lindex $line 0]
            if {$t eq "" || ![string is double -strict $t] || $t > $until * (1 + 1e-9) || [regexp -nocase {nan|inf} $line]} {
                break
            }
            lappend kept $line
        }
        set path $path.kept
        cli::write_text $path [join $kept \n]
    }
    if {[catch {waveform::read_table $path} table]} {
        fail "$where: $table"
    }
    return $table
}

proc StateAt {table directory local} {
    global vdd
    set state [segments::state_at [dict map {name values} $table {
        if {$name eq "time"} { lmap t $values {expr {$t * 1e9}} } else { set values }
    }] $local]
    set path [file join $directory [format state_%.0f.txt $local]]
    segments::write_state $path $state
    if {[catch {segments::read_state $path $vdd} checked]} {
        fail $checked
    }
    return $checked
}

# RUN
set started [clock milliseconds]
if {[catch {segments::chain $sequence $settings $vdd attempt} chain]} {
    fail $chain
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# WAVEFORM OF THE ACCEPTED SPANS
set pieces {}
foreach span [dict get $chain accepted] {
    set start [dict get $span start]
    lappend pieces [segments::clip [dict get $span result wave] \
        [expr {$start * 1e-9}] [expr {$start * 1e-9}] [expr {[dict get $span stop] * 1e-9}]]
}
set table [segments::merge $pieces]

# FIGURES
if {[catch {
    if {$bench ne "standby"} {
        set result [reads::judge $table $schedule $vdd]
        foreach line [reads::log_lines $result] {
            puts stderr $line
        }
        foreach line [reads::report $result] {
            figure $line
        }
        set index 0
        foreach read [dict get $result reads] {
            if {[dict get $read kind] eq "flip" && [dict get $read access] ne ""} {
                figure [format "flip%d_access_ns = %.3f" [incr index] [dict get $read access]]
            }
        }
    }
    foreach {name from to} [dict get $sequence marks] {
        set window($name) [list [expr {$from * 1e-9}] [expr {$to * 1e-9}]]
    }
    switch -- $bench {
        standby {
            # the source current is negative while the macro draws from it
            set worst 0.0
            foreach name {standby_first standby_second} {
                set current [expr {-1e6 * [segments::window_average $table i(vdd) {*}$window($name)]}]
                figure [format "%s_ua = %.5f" $name $current]
                set worst [expr {max($worst, $current)}]
            }
            figure [format "standby_ua = %.5f" $worst]
        }
        power {
            lassign $window(reads) from to
            set drawn [expr {-$vdd * [segments::integral $table i(vdd) $from $to]}]
            set quiet [expr {-$vdd * [segments::window_average $table i(vdd) {*}$window(quiet)] * ($to - $from)}]
            set reads [llength $schedule]
            figure [format "read_energy_fj = %.3f" [expr {1e15 * ($drawn - $quiet) / $reads}]]
            figure [format "average_uw = %.5f" [expr {1e6 * $drawn / ($to - $from)}]]
        }
    }
} message]} {
    fail $message
}

# COST
foreach setting $settings count [dict get $chain cycles] {
    figure "cycles_[dict get $setting name] = $count"
}
figure "stopped_attempts = [dict get $chain stopped]"
figure "attempts = $attemptCount"
figure "iterations = [dict get $chain iterations]"
puts stderr [format "wholememory: %s in %.0f s" $bench $seconds]

if {$figureFile eq ""} {
    puts [join $figureLines \n]
} else {
    cli::write_text $figureFile [join $figureLines \n]
}
