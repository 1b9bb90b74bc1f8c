# Each block's shortest bench at the crossings of the supply and temperature
# ranges, through signoff sim. The runs of one bench share its run folder, so
# they follow one another, and the four benches run side by side. Run
# outside CI by make crossings.

source [file join [file dirname [info script]] .. measure cli.tcl]

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

set crossings {
    ff_low_hot  fast {vdd=0.55}
    ss_high_cold slow {vdd=0.70}
    sf_high_hot sf {vdd=0.70 temp=70}
    fs_high_hot fs {vdd=0.70 temp=70}
}
# The write bench runs its nominal sample; the tail draws its 200 seeds itself.
set benches {
    tail signoff/lucem_column.toml {}
    smoke signoff/lucem.toml {}
    standby signoff/lucem.toml {}
    write signoff/lucem.toml {--samples 0}
}

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/crossings.tcl FOLDER"
}
set folder [file normalize [lindex $argv 0]]
file mkdir $folder

# CHAINS
set channels {}
foreach {bench config options} $benches {
    set commands {}
    foreach {crossing corner settings} $crossings {
        set command [list signoff sim $config $bench --corner $corner {*}$options]
        foreach setting $settings {
            lappend command --at $setting
        }
        set log [file join $folder $bench.$crossing.log]
        lappend commands "[join $command] > $log 2>&1 || echo $crossing >> [file join $folder $bench.failed]"
    }
    file delete [file join $folder $bench.failed]
    lappend channels $bench [open |[list sh -c [join $commands "; "]] r]
}
dict for {bench channel} $channels {
    if {[catch {close $channel} message]} {
        fail "the $bench chain failed: $message"
    }
}

# SUMMARY
set failures 0
foreach {bench config options} $benches {
    foreach {crossing corner settings} $crossings {
        set path [file join $folder $bench.$crossing.log]
        if {[catch {cli::read_text $path log} text]} {
            fail $text
        }
        set lines [lsearch -all -inline -regexp [split $text \n] "^($bench |row |SIGNOFF)"]
        if {[llength $lines] == 0} {
            set lines [list "no figures; see $path"]
        }
        puts "$crossing $bench"
        foreach line $lines {
            puts "    $line"
        }
    }
    set failed [file join $folder $bench.failed]
    if {[file exists $failed]} {
        incr failures
        puts "$bench failed at: [join [cli::read_text $failed "failure list"]]"
    }
}
exit [expr {$failures > 0}]
