set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure segments.tcl]
source [file join $root measure reads.tcl]

proc fail {message} {
    puts stderr "wholememory: $message"
    exit 1
}

# Step settings in the order they are tried on a cycle that stopped. chgtol
# and trtol are set by each, because the configuration's own options are
# tighter than the first setting needs.
set settings {
    {name edge5 options "klu chgtol=1e-14 trtol=7" edge 5}
    {name edge3 options "klu chgtol=1e-14 trtol=7" edge 3}
    {name sparse5 options "sparse chgtol=1e-14 trtol=7" edge 5}
    {name klu2 options "klu chgtol=1e-14 trtol=7" step 2}
    {name tight options "klu chgtol=1e-16 trtol=1" edge 5}
    {name step1 options "klu chgtol=1e-14 trtol=7" step 1}
    {name step05 options "klu chgtol=1e-14 trtol=7" step 0.5}
}
set edge_window_ns 100

# ARGUMENTS
if {[llength $argv] != 1 || [lindex $argv 0] ni {smoke pattern power standby}} {
    fail "usage: tclsh benches/wholememory.tcl smoke|pattern|power|standby"
}
set bench [lindex $argv 0]

# ENVIRONMENT
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD \"$vdd\" is not a positive voltage"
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

set folder $env(SIGNOFF_DIR)
if {![file isdirectory $folder]} {
    fail "run folder $folder does not exist"
}
cd $folder

# NGSPICE START-UP
set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file readable $init]} {
    fail "can't read the kit's ngspice start-up file $init"
}
file copy -force $init .spiceinit
set handle [open .spiceinit a]
puts $handle "set num_threads=1"
close $handle
set env(PDK) ihp-sg13g2

# MACRO IN ITS BENCH
set handle [open [file join $root benches macro.sp]]
set macro [string map [list {$ROOT} $root] [read $handle]]
close $handle

set waveVectors {v(a0) v(a1) v(a2) v(a3) v(re) i(vdd)}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend waveVectors v(dout$bit)
}
set stateVectors [lmap node [segments::state_nodes] {format v(%s) $node}]

# ATTEMPTS
set attemptCount 0

proc attempt {request} {
    global settings edge_window_ns sequence macro waveVectors stateVectors vdd env attemptCount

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
        set stepLines [segments::step_lines $sequence $start $stop [dict get $setting edge] $edge_window_ns]
    }
    set lines [list \
        "* LUCEM whole memory from $start to $stop ns, setting [dict get $setting name]" \
        ".include [file normalize $env(SIGNOFF_HEADER)]" \
        ".include [file normalize $env(SIGNOFF_NETLIST)]" \
        ".option [dict get $setting options]" \
        $macro \
        "* PINS" {*}[segments::pwl_lines $sequence $start $stop] \
        "" "* STEP BOUND" {*}$stepLines \
        "" "* STATE" [segments::ic_line [dict get $request state]] \
        "" ".tran 50n [format %.1f [expr {$stop - $start}]]n$maximum" \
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
    set handle [open [file join $directory segment.sp] w]
    puts $handle [join $lines \n]
    close $handle

    set log [file join $directory run.log]
    file copy -force .spiceinit [file join $directory .spiceinit]
    cd $directory
    set failed [catch {exec -ignorestderr -- ngspice -b segment.sp -o run.log < /dev/null > ngspice.out 2>@1} message]
    cd ..
    set where "attempt $directory ($start to $stop ns, [dict get $setting name])"
    if {![file readable $log]} {
        fail "ngspice left no log at $where: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle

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

# Rows after the last accepted time (s) are cut before reading, because a
# linearized table runs on past a stop with values that mean nothing.
proc ReadTable {path where {until {}}} {
    if {![file readable $path]} {
        fail "no [file tail $path] from $where"
    }
    if {$until ne ""} {
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        set kept [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            set t [lindex $line 0]
            if {$t eq "" || ![string is double -strict $t] || $t > $until * (1 + 1e-9) || [regexp -nocase {nan|inf} $line]} {
                break
            }
            lappend kept $line
        }
        set path $path.kept
        set handle [open $path w]
        puts $handle [join $kept \n]
        close $handle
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
        puts [join [reads::report $result] \n]
        set index 0
        foreach read [dict get $result reads] {
            if {[dict get $read kind] eq "flip" && [dict get $read access] ne ""} {
                puts [format "flip%d_access_ns = %.3f" [incr index] [dict get $read access]]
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
                puts [format "%s_ua = %.5f" $name $current]
                set worst [expr {max($worst, $current)}]
            }
            puts [format "standby_ua = %.5f" $worst]
        }
        power {
            lassign $window(reads) from to
            set drawn [expr {-$vdd * [segments::integral $table i(vdd) $from $to]}]
            set quiet [expr {-$vdd * [segments::window_average $table i(vdd) {*}$window(quiet)] * ($to - $from)}]
            set reads [llength $schedule]
            puts [format "read_energy_fj = %.3f" [expr {1e15 * ($drawn - $quiet) / $reads}]]
            puts [format "average_uw = %.5f" [expr {1e6 * $drawn / ($to - $from)}]]
        }
    }
} message]} {
    fail $message
}

# COST
foreach setting $settings count [dict get $chain cycles] {
    puts "cycles_[dict get $setting name] = $count"
}
puts "stopped_attempts = [dict get $chain stopped]"
puts "attempts = $attemptCount"
puts "iterations = [dict get $chain iterations]"
puts stderr [format "wholememory: %s in %.0f s" $bench $seconds]
