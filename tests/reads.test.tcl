source [measure_file reads.tcl]

set vdd 0.55

# Writes a bench table with a0..a3 and dout0..dout15. SPEC gives breakpoints in ns and
# fractions of VDD for the signals that move; every other pin stays at 0.
proc bench_wave {spec {end 1000}} {
    set signals [dict create]
    foreach name [concat {a0 a1 a2 a3} [lmap b [lseq 16] {format dout%d $b}]] {
        set points {0 0}
        if {[dict exists $spec $name]} {
            set points [dict get $spec $name]
        }
        set volts [list 0 [expr {[lindex $points 1] * $::vdd}]]
        foreach {t fraction} $points {
            lappend volts $t [expr {$fraction * $::vdd}]
        }
        lappend volts $end [lindex $volts end]
        dict set signals $name $volts
    }
    pwl_wave [file join [scratch] reads.txt] $signals
}

proc lseq {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

proc judge {wave schedule} {
    reads::judge [waveform::read_table $wave] [reads::read_schedule [case_file $schedule]] $::vdd
}

# Address edge at 100 ns, dout0 through VDD/2 at 350 ns.
set oneRead {a0 {99 0 101 1} dout0 {349 0 351 1}}

# KNOWN ACCESS

case reads.known_access {
    set result [judge [bench_wave $::oneRead] reads-one.sched]
    expect_equal [dict get $result errors] 0 errors
    expect_near [dict get $result access] 250.0 1e-6 "access (ns)"
    expect_equal [reads::report $result] {{errors = 0} {access_ns = 250.000} {timed_reads = 1}} report
}

case reads.known_access_falling {
    set spec {a0 {0 1 99 1 101 0} dout0 {0 1 349 1 351 0}}
    set result [judge [bench_wave $spec] reads-one.sched]
    expect_equal [dict get $result errors] 1 "errors against 0x0001"
    expect_near [dict get $result access] 250.0 1e-6 "access (ns)"
}

case reads.larger_of_two_first {
    set spec {a0 {99 0 101 1 599 1 601 0} dout0 {349 0 351 1} dout1 {699 0 701 1}}
    set result [judge [bench_wave $spec] reads-two.sched]
    expect_equal [dict get $result errors] 0 errors
    expect_near [dict get $result access] 250.0 1e-6 "worst access (ns)"
    expect_equal [dict get $result timed] 2 "timed reads"
    expect_near [dict get [lindex [dict get $result reads] 1] access] 100.0 1e-6 "second access (ns)"
}

case reads.larger_of_two_second {
    set spec {a0 {99 0 101 1 599 1 601 0} dout0 {199 0 201 1} dout1 {849 0 851 1}}
    set result [judge [bench_wave $spec] reads-two.sched]
    expect_equal [dict get $result errors] 0 errors
    expect_near [dict get $result access] 250.0 1e-6 "worst access (ns)"
    expect_near [dict get [lindex [dict get $result reads] 0] access] 100.0 1e-6 "first access (ns)"
}

case reads.schedule_order {
    set spec {a0 {99 0 101 1 599 1 601 0} dout0 {349 0 351 1} dout1 {699 0 701 1}}
    set result [judge [bench_wave $spec] reads-reversed.sched]
    expect_equal [lmap read [dict get $result reads] {dict get $read word}] {1 0} "words in time order"
    expect_near [dict get $result access] 250.0 1e-6 "worst access (ns)"
}

case reads.leading_zeros_decimal {
    set result [judge [bench_wave $::oneRead] reads-leading-zero.sched]
    expect_near [dict get $result access] 250.0 1e-6 "access (ns)"
    expect_equal [dict get [lindex [dict get $result reads] 0] word] 1 word
}

case reads.address_pins_either_way {
    set spec {a3 {0 1 119 1 121 0} a1 {139 0 141 1} dout0 {349 0 351 1}}
    set result [judge [bench_wave $spec] reads-one.sched]
    expect_near [dict get $result access] 230.0 1e-6 "access from the earliest pin (ns)"
}

# ERRORS AT THE SAMPLE

case reads.stuck_bit_one_error {
    set result [judge [bench_wave $::oneRead] reads-stuck.sched]
    expect_equal [dict get $result errors] 1 errors
    expect_near [dict get $result access] 250.0 1e-6 "access of the bit that moved (ns)"
    expect_equal [lindex [reads::report $result] 0] "errors = 1" "first report line"
}

case reads.half_vdd_is_error {
    set spec [dict merge $::oneRead {dout2 {349 0 351 0.5}}]
    set result [judge [bench_wave $spec] reads-one.sched]
    expect_equal [dict get $result errors] 1 "errors with dout2 at VDD/2 for a 0"

    set spec [dict merge $::oneRead {dout0 {349 0 351 0.5}}]
    set result [judge [bench_wave $spec] reads-one.sched]
    expect_equal [dict get $result errors] 1 "errors with dout0 at VDD/2 for a 1"
}

case reads.weak_levels {
    set spec [dict merge $::oneRead {dout0 {349 0 351 0.85}}]
    expect_equal [dict get [judge [bench_wave $spec] reads-one.sched] errors] 1 "errors with a 1 at 0.85 VDD"
    set spec [dict merge $::oneRead {dout0 {349 0 351 0.95} dout5 {0 0.12}}]
    expect_equal [dict get [judge [bench_wave $spec] reads-one.sched] errors] 1 "errors with a 0 at 0.12 VDD"
    set spec [dict merge $::oneRead {dout0 {349 0 351 0.95} dout5 {0 0.08}}]
    expect_equal [dict get [judge [bench_wave $spec] reads-one.sched] errors] 0 "errors with 0.95 and 0.08 VDD"
}

case reads.prep_counted_not_timed {
    set spec [dict merge $::oneRead {dout7 {0 1 50 1 52 0}}]
    set result [judge [bench_wave $spec] reads-prep.sched]
    expect_equal [dict get $result errors] 0 errors
    expect_equal [dict get $result timed] 1 "timed reads"

    set spec [dict merge $::oneRead {dout7 {0 1}}]
    set result [judge [bench_wave $spec] reads-prep.sched]
    expect_equal [dict get $result errors] 2 "errors of dout7 in both reads"
}

# UNTIMED AND GLITCHES

case reads.same_word_untimed {
    set spec {a0 {99 0 101 1} a1 {599 0 601 1} dout0 {349 0 351 1}}
    set result [judge [bench_wave $spec] reads-same-word.sched]
    expect_equal [dict get $result errors] 0 errors
    expect_equal [dict get $result timed] 1 "timed reads"
    expect_equal [dict get [lindex [dict get $result reads] 1] access] {} "second access"
    expect_equal [lindex [reads::log_lines $result] 1] "word 3 untimed errors 0" "log line"
}

case reads.glitch_counts_last_crossing {
    set spec {a0 {99 0 101 1} a1 {599 0 601 1} dout0 {349 0 351 1 630 1 650 0 670 0 690 1}}
    set result [judge [bench_wave $spec] reads-same-word.sched]
    expect_near [dict get [lindex [dict get $result reads] 1] access] 80.0 1e-6 "glitch access (ns)"
    expect_near [dict get $result access] 250.0 1e-6 "worst access (ns)"
}

case reads.no_figure_fails {
    set result [judge [bench_wave {a0 {99 0 101 1}}] reads-one.sched]
    expect_equal [dict get $result errors] 1 errors
    expect_error {*no timed read*} {reads::report $result}
}

# FLIP READS

case reads.flip_access {
    set spec {a0 {99 0 101 1 599 1 601 0} dout0 {349 0 351 1} dout1 {699 0 701 1}}
    set result [judge [bench_wave $spec] reads-flip.sched]
    expect_equal [reads::report $result] {{errors = 0} {access_ns = 250.000} {flip_access_ns = 100.000} {timed_reads = 2}} report
}

case reads.flip_without_figure_fails {
    set spec {a0 {99 0 101 1 599 1 601 0} dout0 {349 0 351 1}}
    set result [judge [bench_wave $spec] reads-flip.sched]
    expect_equal [dict get $result errors] 1 errors
    expect_error {*flip*} {reads::report $result}
}

# BENCH AND SCHEDULE FAULTS

case reads.no_address_crossing_fails {
    set spec {dout0 {349 0 351 1}}
    expect_error {*line 2*no address pin*98*500*} {judge [bench_wave $spec] reads-one.sched}
}

case reads.missing_column_fails {
    set wave [pwl_wave [file join [scratch] reads.txt] {a0 {0 0 1000 0}}]
    expect_error {*no column a1*} {judge $wave reads-one.sched}
}

case reads.sample_beyond_wave_fails {
    expect_error {*line 2*outside the waveform*} {judge [bench_wave $::oneRead 400] reads-one.sched}
}

case reads.unknown_kind_fails {
    expect_error {*reads-unknown-kind.sched line 2*kind "slow"*} {reads::read_schedule [case_file reads-unknown-kind.sched]}
}

case reads.garbled_line_fails {
    expect_error {*reads-garbled.sched line 2*raed*} {reads::read_schedule [case_file reads-garbled.sched]}
}

case reads.overlap_fails {
    expect_error {*reads-overlap.sched*line 2*inside the window of line 1*} {reads::read_schedule [case_file reads-overlap.sched]}
}

case reads.field_count_fails {
    expect_error {*line 1*5 fields*found 4*} {reads::read_schedule [case_file reads-field-count.sched]}
}

case reads.bad_time_fails {
    expect_error {*line 1*TIME_NS "98ns" is not a number*} {reads::read_schedule [case_file reads-bad-time.sched]}
}

case reads.sample_first_fails {
    expect_error {*line 1*not after*} {reads::read_schedule [case_file reads-sample-first.sched]}
}

case reads.expected_range_fails {
    expect_error {*line 1*0x10000*16-bit*} {reads::read_schedule [case_file reads-wide-word.sched]}
    expect_error {*line 1*65535*16-bit*} {reads::read_schedule [case_file reads-decimal-word.sched]}
}

case reads.address_range_fails {
    expect_error {*line 1*word "16"*} {reads::read_schedule [case_file reads-address.sched]}
}

case reads.empty_schedule_fails {
    expect_error {*no reads*} {reads::read_schedule [case_file reads-empty.sched]}
    expect_error {*no such schedule*} {reads::read_schedule [case_file nothing.sched]}
}

# COMMAND LINE

case reads.command_line {
    set spec {a0 {99 0 101 1 599 1 601 0} dout0 {349 0 351 1} dout1 {699 0 701 1}}
    set wave [bench_wave $spec]
    set run [run_script reads.tcl [case_file reads-flip.sched] --wave $wave --vdd 0.55]
    expect_equal [dict get $run code] 0 "exit code"
    expect_equal [dict get $run out] "errors = 0\naccess_ns = 250.000\nflip_access_ns = 100.000\ntimed_reads = 2\n" stdout
    expect_equal [dict get $run err] "word 1 access 250.000 ns errors 0\nword 0 access 100.000 ns errors 0" stderr
}

case reads.command_line_environment {
    set wave [bench_wave $::oneRead]
    with_env [list SIGNOFF_DIR [file dirname $wave] SIGNOFF_VDD 0.55] {
        set run [run_script reads.tcl [case_file reads-one.sched]]
    }
    expect_equal [dict get $run code] 0 "exit code"
    expect_equal [dict get $run out] "errors = 0\naccess_ns = 250.000\ntimed_reads = 1\n" stdout
}

case reads.command_line_stuck_bit_prints {
    set run [run_script reads.tcl [case_file reads-stuck.sched] --wave [bench_wave $::oneRead] --vdd 0.55]
    expect_equal [dict get $run code] 0 "exit code"
    expect_equal [dict get $run out] "errors = 1\naccess_ns = 250.000\ntimed_reads = 1\n" stdout
}

case reads.command_line_missing_wave_fails {
    set missing [file join [scratch] reads.txt]
    set run [run_script reads.tcl [case_file reads-one.sched] --wave $missing --vdd 0.55]
    expect_equal [dict get $run code] 1 "exit code"
    expect_equal [dict get $run out] "" stdout
    expect_true {[string match "*$missing*no such file*" [dict get $run err]]} "stderr does not name the file: [dict get $run err]"

    with_env {SIGNOFF_DIR {} SIGNOFF_VDD 0.55} {
        set run [run_script reads.tcl [case_file reads-one.sched]]
    }
    expect_equal [dict get $run code] 1 "exit code without SIGNOFF_DIR"
    expect_true {[string match "*SIGNOFF_DIR*" [dict get $run err]]} "stderr: [dict get $run err]"
}

case reads.command_line_supply_fails {
    set wave [bench_wave $::oneRead]
    with_env {SIGNOFF_VDD {}} {
        set run [run_script reads.tcl [case_file reads-one.sched] --wave $wave]
    }
    expect_equal [dict get $run code] 1 "exit code without a supply"
    expect_true {[string match "*SIGNOFF_VDD*" [dict get $run err]]} "stderr: [dict get $run err]"

    set run [run_script reads.tcl [case_file reads-one.sched] --wave $wave --vdd -1]
    expect_equal [dict get $run code] 1 "exit code with a negative supply"
    set run [run_script reads.tcl [case_file reads-one.sched] --wave $wave --vdd 0.55 --speed 2]
    expect_equal [dict get $run code] 1 "exit code with an unknown option"
}

case reads.command_line_no_figure_fails {
    set run [run_script reads.tcl [case_file reads-one.sched] --wave [bench_wave {a0 {99 0 101 1}}] --vdd 0.55]
    expect_equal [dict get $run code] 1 "exit code"
    expect_equal [dict get $run out] "" stdout
}
