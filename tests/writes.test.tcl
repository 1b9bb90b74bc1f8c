source [measure_file writes.tcl]

set vdd 0.55

# Clock wclk rises through VDD/2 at 100 ns, wclk2 at 120 ns. SPEC gives the storage
# nodes as breakpoints in ns and fractions of VDD.
proc write_wave {spec} {
    set signals [dict create wclk {0 0 99 0 101 0.55 300 0.55} wclk2 {0 0 119 0 121 0.55 300 0.55}]
    dict for {name points} $spec {
        set volts {}
        foreach {t fraction} $points {
            lappend volts $t [expr {$fraction * $::vdd}]
        }
        dict set signals $name $volts
    }
    pwl_wave [file join [scratch] writes.txt] $signals
}

proc judge {wave schedule} {
    writes::judge [waveform::read_table $wave] [writes::read_schedule [case_file $schedule]] $::vdd
}

# Node rises from 100 to 110 ns, so it passes 90% at 109 ns and would pass 50% at 105 ns.
set rising {xdut.x0.s {0 0 100 0 110 1 300 1}}

# Node falls from 100 to 120 ns, so it passes 10% at 118 ns and would pass 50% at 110 ns.
set falling {xdut.x0.s {0 1 100 1 120 0 300 0}}

# KNOWN TIMES

case writes.rise_at_ninety_percent {
    set results [judge [write_wave $::rising] writes-one-rise.sched]
    expect_near [dict get [lindex $results 0] time] 9.0 1e-6 "write time (ns)"
    expect_equal [writes::report $results] {{write_ns = 9.000} {write_worst_ns = 9.000}} report
}

case writes.fall_at_ten_percent {
    set results [judge [write_wave $::falling] writes-one-fall.sched]
    expect_near [dict get [lindex $results 0] time] 18.0 1e-6 "write time (ns)"
}

case writes.worst_of_two_first {
    set spec {xdut.x0.s {0 0 100 0 140 1 300 1} xdut.x1.s {0 1 120 1 130 0 300 0}}
    set results [judge [write_wave $spec] writes-two.sched]
    expect_equal [writes::report $results] {{write_ns = 36.000} {write_ns = 9.000} {write_worst_ns = 36.000}} report
}

case writes.worst_of_two_second {
    set spec {xdut.x0.s {0 0 100 0 110 1 300 1} xdut.x1.s {0 1 120 1 160 0 300 0}}
    set results [judge [write_wave $spec] writes-two.sched]
    expect_equal [writes::report $results] {{write_ns = 9.000} {write_ns = 36.000} {write_worst_ns = 36.000}} report
}

# Only the crossing after the clock edge counts, so a node that was already high does not.
case writes.crossing_before_clock_ignored {
    set spec {xdut.x0.s {0 0 50 0 60 1 100 1 105 0 110 0 120 1 300 1}}
    set results [judge [write_wave $spec] writes-one-rise.sched]
    expect_near [dict get [lindex $results 0] time] 19.0 1e-6 "write time (ns)"
}

# FAILED WRITES

case writes.never_reaches_fails {
    set spec {xdut.x0.s {0 0 100 0 110 0.85 300 0.85}}
    set results [judge [write_wave $spec] writes-one-rise.sched]
    expect_equal [dict get [lindex $results 0] time] {} "write time"
    expect_error {*cell0_rise*failed*} {writes::report $results}
}

case writes.wrong_polarity_fails {
    set results [judge [write_wave $::falling] writes-one-rise.sched]
    expect_error {*cell0_rise*} {writes::report $results}
}

case writes.no_clock_edge_fails {
    expect_error {*line 1*late_window*wclk does not rise*} {judge [write_wave $::rising] writes-no-clock.sched}
}

case writes.schedule_faults {
    expect_error {*line 1*polarity "up"*} {writes::read_schedule [case_file writes-bad-polarity.sched]}
    expect_error {*line 1*6 fields*found 5*} {writes::read_schedule [case_file writes-field-count.sched]}
    expect_error {*line 1*not after*} {writes::read_schedule [case_file writes-window.sched]}
    expect_error {*line 1*expected a write line*} {writes::read_schedule [case_file writes-garbled.sched]}
    expect_error {*no writes*} {writes::read_schedule [case_file writes-empty.sched]}
}

case writes.missing_node_fails {
    expect_error {*no column xdut.x0.s*} {judge [write_wave {other {0 0 300 0}}] writes-one-rise.sched}
}

# COMMAND LINE

case writes.command_line {
    set spec {xdut.x0.s {0 0 100 0 140 1 300 1} xdut.x1.s {0 1 120 1 130 0 300 0}}
    set wave [write_wave $spec]
    set run [run_script writes.tcl [case_file writes-two.sched] --wave $wave --vdd 0.55]
    expect_equal [dict get $run code] 0 "exit code"
    expect_equal [dict get $run out] "write_ns = 36.000\nwrite_ns = 9.000\nwrite_worst_ns = 36.000\n" stdout

    with_env [list SIGNOFF_DIR [file dirname $wave] SIGNOFF_VDD 0.55] {
        set run [run_script writes.tcl [case_file writes-two.sched]]
    }
    expect_equal [dict get $run out] "write_ns = 36.000\nwrite_ns = 9.000\nwrite_worst_ns = 36.000\n" "stdout from the environment"
}

case writes.command_line_failed_write {
    set spec {xdut.x0.s {0 0 100 0 110 1 300 1} xdut.x1.s {0 1 120 1 130 0.5 300 0.5}}
    set run [run_script writes.tcl [case_file writes-two.sched] --wave [write_wave $spec] --vdd 0.55]
    expect_equal [dict get $run code] 1 "exit code"
    expect_equal [dict get $run out] "" stdout
    expect_true {[string match "*cell1_fall*" [dict get $run err]]} "stderr does not name the write: [dict get $run err]"
}

case writes.command_line_missing_wave_fails {
    set missing [file join [scratch] writes.txt]
    set run [run_script writes.tcl [case_file writes-one-rise.sched] --wave $missing --vdd 0.55]
    expect_equal [dict get $run code] 1 "exit code"
    expect_true {[string match "*$missing*" [dict get $run err]]} "stderr: [dict get $run err]"
}
